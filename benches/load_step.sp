Lioq load step: 0 to 10 mA and back in 1 us with 100 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1
iload vout 0 pwl(0 0 150u 0 151u 10m 200u 10m 201u 0 250u 0)

.control
* Steps of up to 150 ns: over the thirteen runs of every corner and crossing of the
* supply and temperature ends, undershoot, overshoot and settling read within 0.37 mV
* and 0.01 us of 100 ns steps, in this bench and the macro's, in 84 % of the Newton
* iterations (100 ns had read within 0.7 mV and 0.02 us of 20 ns at slow). 200 ns
* stopped the start-up at tt, -20 C and 1.6 V with 'Timestep too small'.
tran 20n 250u 0 150n

* output and PG for the datasheet
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) v(pg)

meas tran chk_vout avg v(vout) from=140u to=150u
meas tran chk_nres avg v(xdut.xbias.nres) from=140u to=150u
meas tran pg_gate avg v(xdut.xos.npg) from=140u to=150u
meas tran pg_bias avg v(xdut.xos.nbd) from=140u to=150u
meas tran chk_dis avg v(xdut.xos.ndis) from=140u to=150u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* bias lines before the step and their largest excursion over both edges
* VBP is taken as its VSG, because VIN itself drops by 10 mV across rin.
let vsg_bp = v(vin) - v(xdut.vbp)
meas tran vbp_rest avg vsg_bp from=140u to=150u
meas tran vbn_rest avg v(xdut.vbn) from=140u to=150u
let dev_vbp = abs(vsg_bp - vbp_rest)
let dev_vbn = abs(v(xdut.vbn) - vbn_rest)
let dev_ref = abs(v(xdut.xbias.nres) - chk_nres)
meas tran vbp_dev max dev_vbp from=150u to=250u
meas tran vbn_dev max dev_vbn from=150u to=250u
meas tran ref_dev max dev_ref from=150u to=250u

* edges at 150 us and 200 us, final values over the last 5 us of each
meas tran v_low min v(vout) from=150u to=200u
meas tran v_final_up avg v(vout) from=195u to=200u
meas tran v_high max v(vout) from=200u to=250u
meas tran v_final_down avg v(vout) from=245u to=250u

* settling: the last exit from the 1 % band after each edge
let band_up = abs(v(vout) - v_final_up) - 0.01*v_final_up
let band_down = abs(v(vout) - v_final_down) - 0.01*v_final_down
meas tran exit_up when band_up=0 fall=last from=150u to=200u
meas tran exit_down when band_down=0 fall=last from=200u to=250u

* PG against VOUT through both edges: it follows VOUT down unless it falls
let pg_sag = v(vout) - v(pg)
meas tran pg_sag_max max pg_sag from=140u to=250u
if alive
  let undershoot_mv = 1000*(chk_vout - v_low)
  let overshoot_mv = 1000*(v_high - v_final_up)
  let settle_up = 0
  let settle_down = 0
  if exit_up gt 0
    let settle_up = (exit_up - 150u)*1e6
  end
  if exit_down gt 0
    let settle_down = (exit_down - 200u)*1e6
  end
  let settle_us = settle_up
  if settle_down gt settle_us
    let settle_us = settle_down
  end
  let vbp_excursion_mv = 1000*vbp_dev
  let vbp_excursion_pct = 100*vbp_dev/vbp_rest
  let vbn_excursion_mv = 1000*vbn_dev
  let vbn_excursion_pct = 100*vbn_dev/vbn_rest
  let ref_excursion_mv = 1000*ref_dev
  let ref_excursion_pct = 100*ref_dev/chk_nres
  print undershoot_mv overshoot_mv settle_up settle_down settle_us
  print vbp_excursion_mv vbp_excursion_pct vbn_excursion_mv vbn_excursion_pct ref_excursion_mv ref_excursion_pct
  let pg_sag_v = pg_sag_max
  print pg_sag_v
end
rusage all
.endc
.end
