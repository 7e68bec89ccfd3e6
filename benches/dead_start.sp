Lioq start from a dead bias with VIN already steady, no load, 100 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

* VIN is at its corner value from t = 0. The operating point is solved with the bias lines
* held at their dead values and the pass devices off, and the lines are released at t = 0,
* so only the start-up path can bring the loop up. That operating point fails gmin and
* source stepping in the divider string at some corners, and a failed one silently becomes
* a live transient one. A 1 Tohm shunt on every node, 3.3 pA at most, lets it converge.
.option rshunt=1e12
vsup vsup 0 {vdd}
rin vsup vin 1
.ic v(xdut.vbn)=0 v(xdut.vbnc)=0 v(xdut.xbias.vbn_core)=0 v(xdut.xbias.vbnc_core)=0 v(xdut.xbias.nres)=0
.ic v(xdut.vbp)={vdd} v(xdut.vbpc)={vdd} v(xdut.vbps)={vdd} v(xdut.v1)={vdd} v(xdut.v2)={vdd} v(vout)=0

.control
* That held operating point is solved with Sparse 1.3, not the configuration's KLU:
* with KLU, Newton, gmin and source stepping all failed at fast and the transient
* operating point stopped with 'Timestep too small'.
option sparse
* Steps of up to 100 ns: the settling reads within 0.03 us of 20 ns steps at every
* corner, in a third of the CPU time. The peak reads higher, by 0.4 mV at slow and
* 4.8 mV at fast.
tran 20n 200u 0 100n

meas tran v_start find v(xdut.xbias.nres) at=0
meas tran v_final avg v(vout) from=180u to=200u
meas tran nres_final avg v(xdut.xbias.nres) from=180u to=200u
meas tran pg_gate avg v(xdut.xos.npg) from=180u to=200u
meas tran pg_bias avg v(xdut.xos.nbd) from=180u to=200u
meas tran chk_dis avg v(xdut.xos.ndis) from=180u to=200u
meas tran vout_peak max v(vout) from=0 to=200u
meas tran det_final avg v(xdut.xbias.det) from=180u to=200u
meas tran vin_final avg v(vin) from=180u to=200u
let chk_target = 1.2
let chk_vout = v_final
let chk_nres = nres_final
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* the last exit from each band, counted from the release
let band_out = abs(v(vout) - v_final) - 0.02*v_final
let band_bias = abs(v(xdut.xbias.nres) - nres_final) - 0.1*nres_final
meas tran exit_out when band_out=0 fall=last from=0 to=200u
meas tran exit_bias when band_bias=0 fall=last from=0 to=200u
if alive
  let start_nres_mv = 1000*v_start
  let settle_us = exit_out*1e6
  let bias_settle_us = exit_bias*1e6
  let peak_v = vout_peak
  let nres_mv = 1000*nres_final
  * the injection devices see VIN less det across their gates at rest
  let injector_vsg_mv = 1000*(vin_final - det_final)
  print start_nres_mv settle_us bias_settle_us peak_v nres_mv injector_vsg_mv
end
rusage all
.endc
.end
