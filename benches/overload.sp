Lioq overload: the knee, a 1 ohm short held and removed, and a step from the limit to no load, 100 pF and 0 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1

* The load is a 10 mA sink that fades out below 0.4 V and a conductance, both behind
* vmeas. The 100 pF case runs first: the conductance rises from 100 us to 400 us until
* the output is well past the knee, then the load falls from the limit to none, and the
* short comes at 530 us on top of the 10 mA, held for 100 us. The 0 pF case takes the
* short alone, at 100 us, with the 10 mA drawn from the start. The short rises and falls in decades over 1 us, because a
* linear 1 S/us edge stopped the solver at its first point with 'Timestep too small'.
vmeas vout nload 0
vlevel level 0 pwl(0 0 50u 0 51u 10m 630u 10m 631u 0)
vg g 0 pwl(0 0 100u 0 400u 41.7m 401u 0 530u 0 530.1u 1m 530.4u 10m 530.7u 0.1 531u 1
+ 630u 1 630.3u 0.1 630.6u 10m 630.9u 1m 631u 0)
bload nload 0 i = 0.5*(1 + tanh((v(nload) - 0.25)/0.04))*v(level) + v(nload)*v(g)

.tran 20n 700u 0 0.5u

.control
* 100 pF
run

set wr_singlescale
set wr_vecnames
wrdata overload_100p.txt v(vout) i(vmeas) i(vsup) v(xdut.v1) v(xdut.v2) v(xdut.lift) v(vin)

meas tran chk_vout avg v(vout) from=90u to=100u
meas tran chk_nres avg v(xdut.xbias.nres) from=90u to=100u
meas tran pg_gate avg v(xdut.xos.npg) from=90u to=100u
meas tran pg_bias avg v(xdut.xos.nbd) from=90u to=100u
meas tran chk_dis avg v(xdut.xos.ndis) from=90u to=100u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* knee: the output current where VOUT has fallen 1 % on the rising conductance
let v_knee = 0.99*chk_vout
meas tran t_knee when v(vout)=v_knee fall=1 from=100u to=400u
meas tran i_knee find i(vmeas) at=t_knee

* from the limit to no load at 400 us
meas tran release_final avg v(vout) from=440u to=450u
meas tran release_max max v(vout) from=400u to=450u
let band = abs(v(vout) - release_final) - 0.02*release_final
let exit_release = 0
meas tran exit_release when band=0 fall=last from=400u to=450u

* short from 530 us to 630 us
meas tran i_held avg i(vmeas) from=610u to=630u
meas tran i_high max i(vmeas) from=550u to=630u
meas tran i_low min i(vmeas) from=550u to=630u
meas tran short_final avg v(vout) from=690u to=700u
meas tran short_max max v(vout) from=630u to=700u
let band = abs(v(vout) - short_final) - 0.02*short_final
let exit_short = 0
meas tran exit_short when band=0 fall=last from=630u to=700u

let knee_ma = 1000*i_knee
let held_ma = 1000*i_held
let spread = i_high - i_held
if i_held - i_low gt spread
  let spread = i_held - i_low
end
let short_spread_pct = 100*spread/i_held
let recovery_peak_v = short_max
let recovery_settle_us = 0
if exit_short gt 630u
  let recovery_settle_us = (exit_short - 630u)*1e6
end
let release_peak_v = release_max
let release_settle_us = 0
if exit_release gt 400u
  let release_settle_us = (exit_release - 400u)*1e6
end

if alive
  print knee_ma held_ma short_spread_pct recovery_peak_v recovery_settle_us release_peak_v release_settle_us
end

* 0 pF
* Sources that only a second case used stopped the first one with 'Timestep too small'
* at their own edges, so the 0 pF schedule is written into the same sources here.
alter cl 0
alter @vlevel[pwl] = [ 0 10m 270u 10m ]
alter @vg[pwl] = [ 0 0 100u 0 100.1u 1m 100.4u 10m 100.7u 0.1 101u 1 200u 1 200.3u 0.1 200.6u 10m 200.9u 1m 201u 0 ]
tran 20n 270u 0 0.5u

wrdata overload_0p.txt v(vout) i(vmeas) i(vsup)

meas tran chk_vout avg v(vout) from=90u to=100u
meas tran chk_nres avg v(xdut.xbias.nres) from=90u to=100u
meas tran pg_gate avg v(xdut.xos.npg) from=90u to=100u
meas tran pg_bias avg v(xdut.xos.nbd) from=90u to=100u
meas tran chk_dis avg v(xdut.xos.ndis) from=90u to=100u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

meas tran i_held0 avg i(vmeas) from=180u to=200u
meas tran i_high0 max i(vmeas) from=120u to=200u
meas tran i_low0 min i(vmeas) from=120u to=200u
meas tran short_final0 avg v(vout) from=260u to=270u
meas tran short_max0 max v(vout) from=200u to=270u
let band0 = abs(v(vout) - short_final0) - 0.02*short_final0
let exit_short0 = 0
meas tran exit_short0 when band0=0 fall=last from=200u to=270u

if alive
  let held_0p_ma = 1000*i_held0
  let spread0 = i_high0 - i_held0
  if i_held0 - i_low0 gt spread0
    let spread0 = i_held0 - i_low0
  end
  let short_spread_0p_pct = 100*spread0/i_held0
  let recovery_peak_0p_v = short_max0
  let recovery_settle_0p_us = 0
  if exit_short0 gt 200u
    let recovery_settle_0p_us = (exit_short0 - 200u)*1e6
  end
  print held_0p_ma short_spread_0p_pct recovery_peak_0p_v recovery_settle_0p_us
end
.endc
.end
