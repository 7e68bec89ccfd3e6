Lioq power_good: PG's edges into 1 pF and its levels against 1 Mohm
.param vdd=3.3 vref=0.5 iunit=100.1n

* VOUT sits at 1.2 V, so the comparator reads good. HOLD rises at 10 us and lets
* PG rise, and OFF rises at 60 us and pulls it down.
vsup vin 0 {vdd}
iunit vin vbn {iunit}
xunit vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
cline vbn 0 0.6p
vref vref 0 {vref}
vout vout 0 1.2
vhold hold 0 pwl(0 0 10u 0 10.01u {vdd})
voff off 0 pwl(0 0 60u 0 60.01u {vdd})
xdiv vout 0 vfb vin vout 0 0 0 0 pgs feedback_divider
xdut vin 0 vout pgs vref vbn hold off pg power_good
cload pg 0 1p
* the 1 Mohm loads, left open in the first run
rdown pg 0 1e15
rup pg vout 1e15

.control
tran 0.02u 80u
meas tran t_r10 when v(pg)=0.12 rise=1
meas tran t_r90 when v(pg)=1.08 rise=1
meas tran t_f90 when v(pg)=1.08 fall=1
meas tran t_f10 when v(pg)=0.12 fall=1
meas tran pg_top find v(pg) at=59u
let rise_us = 1e6*(t_r90 - t_r10)
let fall_us = 1e6*(t_f10 - t_f90)
set rise_us = "$&rise_us"
set fall_us = "$&fall_us"
set pg_top = "$&pg_top"

* PG high against 1 Mohm to VSS, then low against 1 Mohm to VOUT
alter rdown = 1e6
tran 0.1u 80u
meas tran high_v find v(pg) at=59u
meas tran low_v find v(pg) at=79u
set high_v = "$&high_v"
set low_v = "$&low_v"
alter rdown = 1e15
alter rup = 1e6
tran 0.1u 80u
meas tran low_up find v(pg) at=79u
meas tran high_up find v(pg) at=59u

if ($pg_top gt 1.19) and ($high_v gt 1.0) and (high_up gt 1.19)
  let rise_us = $rise_us
  let fall_us = $fall_us
  let high_drop_mv = 1e3*(1.2 - $high_v)
  let low_mv = 1e3*low_up
  print rise_us fall_us high_drop_mv low_mv
else
  echo "PG did not come up: $pg_top V unloaded, $high_v V against 1 Mohm to VSS"
end
rusage all
.endc
.end
