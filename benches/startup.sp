Lioq start-up: 10 us supply ramp from 0 V, no load, 100 pF
.param vref=0.5 vdd=3.3 cload=100p trim0=0 trim1=0 trim2=0 trim3=0
.include fixture.inc

vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1

.control
* Steps of up to 100 ns: the settling times read within 0.01 us of 20 ns steps at
* every corner, in a quarter of the CPU time. The peak reads higher, by 0.4 mV at
* slow and 5.2 mV at fast.
tran 20n 200u 0 100n

* supply, output and bias reference for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(vout) v(xdut.xbias.nres)

meas tran v_final avg v(vout) from=190u to=200u
meas tran nres_final avg v(xdut.xbias.nres) from=190u to=200u
meas tran pg_gate avg v(xdut.xos.npg) from=190u to=200u
meas tran pg_bias avg v(xdut.xos.nbd) from=190u to=200u
meas tran chk_dis avg v(xdut.xos.ndis) from=190u to=200u
meas tran vout_peak max v(vout) from=0 to=200u
let chk_target = 1.2
let chk_vout = v_final
let chk_nres = nres_final
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* the last exit from each band, counted from the start of the ramp
let band_out = abs(v(vout) - v_final) - 0.02*v_final
let band_bias = abs(v(xdut.xbias.nres) - nres_final) - 0.1*nres_final
meas tran exit_out when band_out=0 fall=last from=0 to=200u
meas tran exit_bias when band_bias=0 fall=last from=0 to=200u
if alive
  let settle_us = exit_out*1e6
  let bias_settle_us = exit_bias*1e6
  let peak_v = vout_peak
  let pulldown_offset_mv = 1000*chk_pgoff
  print settle_us bias_settle_us peak_v pulldown_offset_mv
end
.endc
.end
