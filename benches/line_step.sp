Lioq line transient: VIN from its high end to vlow and back, 1 us edges, iload, 100 pF
.param vref=0.5 vdd=3.3 vin_max=3.3 vlow=2.0 iload=0 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

* The bench drives VIN itself: up to the high end of the supply range, down to vlow in
* 1 us at 250 us, and back up in 1 us at 300 us. The first edge waits 250 us: at slow
* the pull-down gate settles with a time constant of about 22 us after the start-up,
* and at 140 to 150 us it was still 10.4 mV from its bias, past the regulation check.
vsup vsup 0 pwl(0 0 10u {vin_max} 250u {vin_max} 251u {vlow} 300u {vlow} 301u {vin_max})
rin vsup vin 1
* The load fades out below 0.3 V, so an output that has dropped out is not driven below
* VSS. At 1.2 V it is an exact iload sink.
bload vout 0 i = tanh(max(v(vout), 0)/0.1)*{iload}*min(max((time - 100u)/1u, 0), 1)

.control
* Steps of up to 100 ns: the peak read within 0.1 mV of 50 ns steps at slow,
* in two thirds of the CPU time.
tran 20n 400u 0 100n

* supply and output for the datasheet
set wr_singlescale
set wr_vecnames
wrdata line_step.txt v(vin) v(vout)

* regulation before the first edge
meas tran chk_vout avg v(vout) from=240u to=250u
meas tran chk_nres avg v(xdut.xbias.nres) from=240u to=250u
meas tran pg_gate avg v(xdut.xos.npg) from=240u to=250u
meas tran pg_bias avg v(xdut.xos.nbd) from=240u to=250u
meas tran chk_dis avg v(xdut.xos.ndis) from=240u to=250u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* each edge against the settled output before it
meas tran v_low_settled avg v(vout) from=290u to=300u
meas tran v_high_settled avg v(vout) from=390u to=400u
meas tran fall_max max v(vout) from=250u to=300u
meas tran fall_min min v(vout) from=250u to=300u
meas tran rise_max max v(vout) from=300u to=400u
meas tran rise_min min v(vout) from=300u to=400u

* recovery: the last exit from 2 % of the settled output after each edge
let band_fall = abs(v(vout) - v_low_settled) - 0.02*v_low_settled
let band_rise = abs(v(vout) - v_high_settled) - 0.02*v_high_settled
let exit_fall = 0
let exit_rise = 0
meas tran exit_fall when band_fall=0 fall=last from=250u to=300u
meas tran exit_rise when band_rise=0 fall=last from=300u to=400u

* PG against VOUT from before the load comes on to the end
let pg_sag = v(vout) - v(pg)
meas tran pg_sag_max max pg_sag from=90u to=400u
if alive
  let fall_peak_mv = 1000*(fall_max - chk_vout)
  let fall_dip_mv = 1000*(chk_vout - fall_min)
  let rise_peak_mv = 1000*(rise_max - v_low_settled)
  let rise_dip_mv = 1000*(v_low_settled - rise_min)
  let fall_recovery_us = 0
  if exit_fall gt 0
    let fall_recovery_us = (exit_fall - 250u)*1e6
  end
  let rise_recovery_us = 0
  if exit_rise gt 0
    let rise_recovery_us = (exit_rise - 300u)*1e6
  end
  let peak_v = fall_max
  if rise_max gt peak_v
    let peak_v = rise_max
  end
  let low_v = fall_min
  if rise_min lt low_v
    let low_v = rise_min
  end
  print fall_peak_mv fall_dip_mv fall_recovery_us rise_peak_mv rise_dip_mv rise_recovery_us peak_v low_v
  let pg_sag_v = pg_sag_max
  print pg_sag_v
end
rusage all
.endc
.end
