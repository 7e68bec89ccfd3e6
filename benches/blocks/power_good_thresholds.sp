Lioq power_good: rising and falling thresholds of PG in VOUT, on the divider's string
.param vdd=3.3 vref=0.5 iunit=100.1n

* VBP comes from a unit PMOS diode on the corner's unit current, as bias_gen's
* lines would give it. One source is VSNS, the divider's low side and the cell's
* VOUT alike. The divider sits at code 0, PG carries 1 pF.
vsup vin 0 {vdd}
iunit vbp 0 {iunit}
xunit vbp vbp vin vin sg13_hv_pmos w=1u l=4u ng=1
cline vbp vin 150f
vref vref 0 {vref}
vhold hold 0 {vdd}
voff off 0 0
xdiv vout 0 vfb vin vout 0 0 0 0 pgs feedback_divider
xdut vin 0 vout pgs vref vbp hold off pg power_good
cload pg 0 1p

* VOUT rises through 1.07 to 1.17 V and falls through 1.15 to 1.00 V at 0.2 mV/us,
* with quick steps between. PG lags the comparator by the filter on the way down
* (at most 7.5 us, so 1.5 mV) and by its own slew on the way up.
vout vout 0 pwl(0 1.07 10u 1.07 510u 1.17 520u 1.2 540u 1.2 550u 1.15 1300u 1.0)

.control
tran 1u 1300u
meas tran rise_v find v(vout) when v(pg)=v(vout)/2 rise=1
meas tran fall_v find v(vout) when v(pg)=v(vout)/2 fall=1
let hysteresis_mv = 1e3*(rise_v - fall_v)
print rise_v fall_v hysteresis_mv
.endc
.end
