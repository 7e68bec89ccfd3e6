Lioq macro quiescent: no-load input current after a supply ramp, on the extracted macro
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1

.control
tran 20n 300u 0 500n

* window after ten time constants of the pull-down gate
meas tran iin avg i(vsup) from=200u to=300u
meas tran chk_vout avg v(vout) from=200u to=300u
meas tran chk_nres avg v(xdut.xbias_nres) from=200u to=300u
meas tran pg_gate avg v(xdut.xos_npg) from=200u to=300u
meas tran pg_bias avg v(xdut.xos_nbd) from=200u to=300u
meas tran chk_dis avg v(xdut.xos_ndis) from=200u to=300u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include ../alive.inc
if alive
  let iq_ua = -iin*1e6
  print iq_ua
end
rusage all
.endc
.end
