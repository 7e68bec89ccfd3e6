Lioq power_good: the cell's current from VIN and VOUT with PG high and with PG low
.param vdd=3.3 vref=0.5 iunit=100.1n

* VOUT comes up to 1.2 V at 10 us, PG rises and settles, and the current is read
* over 150 to 200 us. VOUT then drops to 1.05 V at 200 us, PG falls, and the
* current is read again over 300 to 350 us. The cell's own supplies pass through
* ammeters, so the divider's current is not counted.
vsup vin 0 {vdd}
iunit vin vbn {iunit}
xunit vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
cline vbn 0 0.6p
vref vref 0 {vref}
vout vout 0 pwl(0 1.05 10u 1.05 20u 1.2 200u 1.2 210u 1.05)
vhold hold 0 {vdd}
voff off 0 0
xdiv vout 0 vfb vin vout 0 0 0 0 pgs feedback_divider
vin_cell vin vin_cell 0
vout_cell vout vout_cell 0
xdut vin_cell 0 vout_cell pgs vref vbn hold off pg power_good
cload pg 0 1p

.control
tran 0.2u 350u
meas tran high_vin avg i(vin_cell) from=150u to=200u
meas tran high_vout avg i(vout_cell) from=150u to=200u
meas tran low_vin avg i(vin_cell) from=300u to=350u
meas tran low_vout avg i(vout_cell) from=300u to=350u
meas tran pg_high find v(pg) at=190u
meas tran pg_low find v(pg) at=340u
if (pg_high gt 1.1) and (pg_low lt 0.1)
  let high_na = 1e9*(high_vin + high_vout)
  let high_vin_na = 1e9*high_vin
  let high_vout_na = 1e9*high_vout
  let low_na = 1e9*(low_vin + low_vout)
  print high_na high_vin_na high_vout_na low_na
else
  echo "PG did not switch: $&pg_high V at 190 us, $&pg_low V at 340 us"
end
rusage all
.endc
.end
