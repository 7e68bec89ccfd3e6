Lioq power_good: rising and falling thresholds of PG in VOUT, on the divider's string
.param vdd=3.3 vref=0.5 iunit=100.1n

* VBN comes from a unit NMOS diode on the corner's unit current, as bias_gen's
* amplifier line gives it, with XCDN's 0.6 pF to VSS. One source is VSNS, the
* divider's low side and the cell's VOUT alike. The divider sits at code 0.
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
vout vout 0 0.9

* From 1.0 V with the default 100 iterations and no shunt, the first point of some
* samples failed every stepping method and ended in ngspice's transient fallback, which
* can leave PG's latch in either state; these changes each removed some of those cases,
* and together none was left in 60 runs. 1 Tohm on each node adds a few pA against the
* cell's nanoamperes.
.option rshunt=1e12 itl1=500

* The thresholds are read in DC, with no sweep rate behind them. A transient at
* 0.2 mV/us read both 4 to 5 mV late, because the comparator and the filter lag
* PGS by about 20 us near the threshold. Each sweep starts where only one state
* exists, PG low at 0.9 V and PG high at 1.2 V, and follows its branch of the
* hysteresis in 0.5 mV steps until PG crosses half of VOUT.
.control
dc vout 0.9 1.17 0.0005
let half = v(pg) - v(vout)/2
let low_start = v(pg)[0]
set low_start = "$&low_start"
meas dc rise_at when half=0 rise=1
set rise_at = "$&rise_at"
dc vout 1.2 1.0 -0.0005
let half = v(pg) - v(vout)/2
let high_start = v(pg)[0]
meas dc fall_at when half=0 fall=1
if ($low_start lt 0.1) and (high_start gt 1.1)
  let rise_v = $rise_at
  let fall_v = fall_at
  let hysteresis_mv = 1e3*(rise_v - fall_v)
  print rise_v fall_v hysteresis_mv
else
  echo "PG did not start low at 0.9 V ($low_start V) and high at 1.2 V ($&high_start V)"
end
rusage all
.endc
.end
