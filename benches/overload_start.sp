Lioq start into a short: a 10 us supply ramp with VOUT already shorted by 1 ohm, 100 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1

* The short is on from the start and goes in decades over 1 us at 130 us.
vmeas vout nload 0
vg g 0 pwl(0 1 130u 1 130.3u 0.1 130.6u 10m 130.9u 1m 131u 0)
bshort nload 0 i = v(nload)*v(g)

.control
tran 20n 200u 0 0.5u

* the current from 20 us after the ramp, and the output once the short has gone
meas tran i_high max i(vmeas) from=30u to=130u
meas tran i_held avg i(vmeas) from=110u to=130u
meas tran chk_vout avg v(vout) from=190u to=200u
meas tran chk_nres avg v(xdut.xbias.nres) from=190u to=200u
meas tran pg_gate avg v(xdut.xos.npg) from=190u to=200u
meas tran pg_bias avg v(xdut.xos.nbd) from=190u to=200u
meas tran chk_dis avg v(xdut.xos.ndis) from=190u to=200u
meas tran peak max v(vout) from=130u to=200u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc
if alive
  let start_high_ma = 1000*i_high
  let start_held_ma = 1000*i_held
  let start_recovery_peak_v = peak
  print start_high_ma start_held_ma start_recovery_peak_v
end
rusage all
.endc
.end
