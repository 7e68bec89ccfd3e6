Lioq quiescent: no-load input current after a supply ramp
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1

* The deck's own transient, started by 'run', takes up an option given while it is
* paused; a 'tran' command keeps the options it started with.
.tran 20n 300u 0 500n

.control
* Steps of up to 500 ns: the settled current reads within 0.01 nA of 20 ns steps
* at tt (200 ns steps, and 500 ns within 1 pA of those), for under a fifth of the CPU time.
* The truncation-error factor is 20 in place of ngspice's 7 from 50 us on: the current
* read within 0.03 nA at each corner in 13 to 16 % fewer Newton iterations (copies of the
* run folders of the clean-clone run of commit 60491ec). Through the start it stays at 7,
* because at 20 the release of the hold stopped 3 of the 20 mismatch samples at tt with
* 'Timestep too small' at VREF once power_good was in.
* The run solves at abstol 1e-12 in place of the configured 1e-13. With power_good's
* cmd spine moved off off_n, the start at fast stopped with 'Timestep too small' at
* VREF 17 us in, at the comparator's turn, and at 1e-12 it ran and read the current
* within 1 pA, as 400 ns steps or a factor of 5 through the start did too.
option abstol=1e-12
stop when time > 50u
run
delete all
option trtol=20
resume

* window after ten time constants of the pull-down gate
meas tran iin avg i(vsup) from=200u to=300u
meas tran chk_vout avg v(vout) from=200u to=300u
meas tran chk_nres avg v(xdut.xbias.nres) from=200u to=300u
meas tran pg_gate avg v(xdut.xos.npg) from=200u to=300u
meas tran pg_bias avg v(xdut.xos.nbd) from=200u to=300u
meas tran chk_dis avg v(xdut.xos.ndis) from=200u to=300u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc
if alive
  let iq_ua = -iin*1e6
  print iq_ua
end
rusage all
.endc
.end
