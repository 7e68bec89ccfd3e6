Lioq power_good: PG through a dip of VOUT under the falling threshold, and its fall when VOUT stays under
.param vdd=3.3 vref=0.5 iunit=100.1n dip_us=1.0 dip_v=1.0 step_mv=10

vsup vin 0 {vdd}
iunit vin vbn {iunit}
xunit vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
cline vbn 0 0.6p
vref vref 0 {vref}
vhold hold 0 {vdd}
voff off 0 0
xdiv vout 0 vfb vin vout 0 0 0 0 pgs feedback_divider
xdut vin 0 vout pgs vref vbn hold off pg power_good
cload pg 0 1p

* The falling threshold is read first, in a DC sweep down from 1.2 V as in the
* thresholds bench. Then VOUT comes up from 1.0 V to 1.2 V, so PG rises, dips to
* dip_v for dip_us (flat, between 0.1 us edges) at 60 us, and at 100 us steps to
* step_mv under the threshold just read and stays there.
vramp ramp 0 1.2
vdip dip 0 pwl(0 1.0 10u 1.0 20u 1.2 60u 1.2 60.1u 1.2 60.2u {dip_v} {60.2u + dip_us*1u} {dip_v} {60.3u + dip_us*1u} 1.2)
vsel sel 0 pwl(0 0 100u 0 100.01u 1)
vlevel level 0 1.0
vmode mode 0 1
bout vout 0 v = v(mode)*v(ramp) + (1 - v(mode))*(v(dip) + v(sel)*(v(level) - v(dip)))
vpar_dip par_dip 0 {dip_us}
vpar_step par_step 0 {step_mv}
vpar_level par_level 0 {dip_v}
.option rshunt=1e12 itl1=500

.control
op
let dip_len = v(par_dip)
let step_depth = v(par_step)
set dip_len = "$&dip_len"
set step_depth = "$&step_depth"
let dip_level = v(par_level)
set dip_level = "$&dip_level"

dc vramp 1.2 1.0 -0.0005
let half = v(pg) - v(vout)/2
meas dc fall_v when half=0 fall=1
set fall_v = "$&fall_v"

* the dip and the step
alter vmode dc = 0
let level = $fall_v - 1e-3*$step_depth
alter vlevel dc = level
tran 0.05u 140u
meas tran rose when v(pg)=0.6 rise=1
meas tran pg_low min v(pg) from=59u to=99u
meas tran filter_peak max v(xdut.out2) from=59u to=99u
meas tran fell when v(pg)=v(vout)/2 fall=1
if rose lt 60u
  let dip_drop_mv = 1e3*($dip_level - pg_low)
  let filter_peak_v = filter_peak
  let fall_delay_us = 1e6*(fell - 100.01u)
  let dip_us = $dip_len
  let step_under_mv = $step_depth
  let fall_threshold_v = $fall_v
  print dip_drop_mv filter_peak_v fall_delay_us dip_us step_under_mv fall_threshold_v
else
  echo "PG did not rise before the dip"
end
rusage all
.endc
.end
