Lioq EN edges: EN up and down at 1 V/ms with VIN steady, iload, 100 pF, changes of state of ON and OFF
.param vref=0.5 vdd=3.3 iload=0 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include regulator.inc

* VIN comes up with EN low and stays at the corner's value. EN rises at 1 V/ms from
* 0 V at 20 us to 1.0 V, is held there for 200 us and falls at 1 V/ms back to 0 V.
vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1
ven en_src 0 pwl(0 0 20u 0 1020u 1.0 1220u 1.0 2220u 0)
ren en_src en 10k

* The load fades out below 0.4 V, as in the wake bench, so an output that is off is not
* driven below VSS.
bload vout 0 i = 0.5*(1 + tanh((v(vout) - 0.25)/0.04))*{iload}

* The deck's own transient, started by 'run', takes up an option given while it is
* paused; a 'tran' command keeps the options it started with.
.tran 100n 2230u 0 5u

.control
* Backward Euler, which the static off state needs (see the wake bench). Steps of up
* to 5 us while nothing moves; each switching of the enable cell forces its own short
* steps. At ngspice's default truncation-error factor of 7 those steps were a few
* nanoseconds long and nearly every second one was rejected. The factor is 20 until
* EN has come back down to 0.9 V, and 12 after: 20 throughout stopped the run with
* 'Timestep too small' where the regulator turns off (slow, 10 mA). There 7 took
* 27,813 Newton iterations, 12 took 25,878 and 15 took 25,266, with the same edges,
* and 12 ran both loads at every corner in 7 to 8 % fewer iterations than 7. With MSP
* at 120u, 12 stopped at fast and 10 mA as the regulator turned off (1.74 ms), where 10
* and 15 ran both loads at every corner with the same edges; 15 took 4 to 6 % fewer
* iterations than 10.
option maxord=1 trtol=20
stop when time > 1320u
run
delete all
option trtol=15
resume

* regulation at the end of the hold
meas tran chk_vout avg v(vout) from=1170u to=1220u
meas tran chk_nres avg v(xdut.xbias.nres) from=1170u to=1220u
meas tran pg_gate avg v(xdut.xos.npg) from=1170u to=1220u
meas tran pg_bias avg v(xdut.xos.nbd) from=1170u to=1220u
meas tran chk_dis avg v(xdut.xos.ndis) from=1170u to=1220u
meas tran vmid avg v(vin) from=1170u to=1220u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* changes of state: crossings of VIN/2 either way, counted once VIN is up (OFF rises
* with it), the rising edge of EN before the hold ends and the falling edge after it
let vhalf = vmid/2
let on_high = v(xdut.on) gt vhalf
let off_high = v(xdut.off) gt vhalf
let last = length(time) - 1
let late = time[1,last] gt 1220u
let counted = time[1,last] gt 15u
let on_step = abs(on_high[1,last] - on_high[0,last - 1])*counted
let off_step = abs(off_high[1,last] - off_high[0,last - 1])*counted
let on_rise_edges = floor(mean(on_step*(1 - late))*length(on_step) + 0.5)
let on_fall_edges = floor(mean(on_step*late)*length(on_step) + 0.5)
let off_rise_edges = floor(mean(off_step*(1 - late))*length(off_step) + 0.5)
let off_fall_edges = floor(mean(off_step*late)*length(off_step) + 0.5)
if alive
  print on_rise_edges on_fall_edges off_rise_edges off_fall_edges
end
rusage all
.endc
.end
