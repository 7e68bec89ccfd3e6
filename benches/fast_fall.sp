Lioq fast supply fall: VIN from its high end to vfall in 1 us and held there, iload, 100 pF
.param vref=0.5 vdd=3.3 vin_max=3.3 vfall=2.0 iload=0 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

* The bench drives VIN itself: up to the high end of the supply range, then down to vfall
* in 1 us at 150 us, then held for 200 us.
vsup vsup 0 pwl(0 0 10u {vin_max} 150u {vin_max} 151u {vfall})
rin vsup vin 1
* The load fades out below 0.3 V, so an output that has dropped out is not driven below
* VSS. At 1.2 V it is an exact iload sink.
bload vout 0 i = tanh(max(v(vout), 0)/0.1)*{iload}*min(max((time - 100u)/1u, 0), 1)

.control
* Steps of up to 100 ns: every figure read within 0.6 mV and 0.09 us of 50 ns
* steps at slow, in half the CPU time. At fast the start-up peak reads 2.1 mV
* higher and the time outside 2 % at no load up to 0.24 us longer.
tran 20n 350u 0 100n

* regulation before the fall
meas tran chk_vout avg v(vout) from=140u to=150u
meas tran chk_nres avg v(xdut.xbias.nres) from=140u to=150u
meas tran pg_gate avg v(xdut.xos.npg) from=140u to=150u
meas tran pg_bias avg v(xdut.xos.nbd) from=140u to=150u
meas tran chk_dis avg v(xdut.xos.ndis) from=140u to=150u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* the reference and the output at the end, against the state before the fall
meas tran nres_end avg v(xdut.xbias.nres) from=340u to=350u
meas tran vout_end avg v(vout) from=340u to=350u
meas tran vout_peak max v(vout) from=0 to=350u
meas tran vout_low min v(vout) from=150u to=350u
meas tran nres_low min v(xdut.xbias.nres) from=150u to=350u

* time spent outside 2 % of 1.2 V after the fall
let outside = abs(v(vout) - 1.2) gt 0.024
meas tran outside_time integ outside from=150u to=350u

* PG against VOUT from before the load comes on to the end
let pg_sag = v(vout) - v(pg)
meas tran pg_sag_max max pg_sag from=90u to=350u
if alive
  let ref_before_mv = 1000*chk_nres
  let ref_end_mv = 1000*nres_end
  let ref_change_pct = 100*abs(nres_end/chk_nres - 1)
  let ref_low_pct = 100*nres_low/chk_nres
  let vout_end_v = vout_end
  let vout_end_error_pct = 100*abs(vout_end/1.2 - 1)
  let peak_v = vout_peak
  let low_v = vout_low
  let outside_us = outside_time*1e6
  print ref_before_mv ref_end_mv ref_change_pct ref_low_pct vout_end_v vout_end_error_pct peak_v low_v outside_us
  let pg_sag_v = pg_sag_max
  print pg_sag_v
end
rusage all
.endc
.end
