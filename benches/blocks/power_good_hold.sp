Lioq power_good: PG held low while OFF is high or HOLD is low, and through a supply ramp
.param vdd=3.3 vref=0.5 iunit=100.1n

* First run, VOUT good at 1.2 V and the bias up: HOLD low until 40 us, then HOLD
* high with OFF high until 80 us, then OFF low so that PG must rise.
* Second run, the start: VIN ramps from 0 in 10 us with HOLD low and VBN without
* its current, and VOUT follows VIN up to 1.2 V, more than the held pass devices
* would let through.
vsup vin 0 pwl(0 {vdd} 1 {vdd})
vramp ramp 0 pwl(0 0 10u {vdd})
vmode mode 0 0
bsup vsupply 0 v = v(mode)*v(ramp) + (1 - v(mode))*v(vin)
iunit vsupply vbn {iunit}
xunit vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
cline vbn 0 0.6p
vref vref 0 {vref}
bout vout 0 v = min(v(vsupply), 1.2)
bhold hold 0 v = (1 - v(mode))*v(holdwave)
vholdwave holdwave 0 pwl(0 0 40u 0 40.01u {vdd})
boff off 0 v = (1 - v(mode))*v(offwave)
voffwave offwave 0 pwl(0 0 40u 0 40.01u {vdd} 80u {vdd} 80.01u 0)
xdiv vout 0 vfb vsupply vout 0 0 0 0 pgs feedback_divider
xdut vsupply 0 vout pgs vref vbn hold off pg power_good
cload pg 0 1p

.control
tran 0.1u 120u
meas tran hold_max max v(pg) from=5u to=40u
meas tran off_max max v(pg) from=45u to=80u
meas tran rose when v(pg)=0.6 rise=1
set hold_max = "$&hold_max"
set off_max = "$&off_max"
set rose = "$&rose"

alter vmode dc = 1
alter iunit dc = 0
tran 0.1u 40u
meas tran start_max max v(pg) from=0 to=40u

if ($rose gt 80u) and ($rose lt 120u)
  let hold_low_mv = 1e3*$hold_max
  let off_low_mv = 1e3*$off_max
  let start_low_mv = 1e3*start_max
  print hold_low_mv off_low_mv start_low_mv
else
  echo "PG did not rise after OFF fell"
end
rusage all
.endc
.end
