Lioq macro load step: 0 to 10 mA and back in 1 us with 100 pF, on the extracted macro
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1
iload vout 0 pwl(0 0 150u 0 151u 10m 200u 10m 201u 0 250u 0)

.control
* steps of up to 150 ns, as in the regulator's load step bench
tran 20n 250u 0 150n

* The extracted netlist is flat, so the probes inside the leaves carry the
* instance name with an underscore.
meas tran chk_vout avg v(vout) from=140u to=150u
meas tran chk_nres avg v(xdut.xbias_nres) from=140u to=150u
meas tran pg_gate avg v(xdut.xos_npg) from=140u to=150u
meas tran pg_bias avg v(xdut.xos_nbd) from=140u to=150u
meas tran chk_dis avg v(xdut.xos_ndis) from=140u to=150u
let chk_target = 1.2
let chk_pgoff = pg_gate - pg_bias
.include ../alive.inc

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
  print undershoot_mv overshoot_mv settle_up settle_down settle_us
end
rusage all
.endc
.end
