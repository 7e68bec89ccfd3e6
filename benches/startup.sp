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

* supply, output, bias reference, PG and VREF for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(vout) v(xdut.xbias.nres) v(pg) v(vref)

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

* PG: the output when PG first passes 0.2 V, and the time it reaches 1.08 V (90 % of
* 1.2 V). Its rising edge is taken from 0.12 V to 10 us after 1.08 V.
meas tran t_pg_release when v(pg)=0.2 rise=1 from=0 to=200u
meas tran vout_at_release find v(vout) at=t_pg_release
meas tran t_pg_low when v(pg)=0.12 rise=1 from=0 to=200u
meas tran t_pg_high when v(pg)=1.08 rise=1 from=0 to=200u
let edge_end = t_pg_high + 10u
set edge_from = "$&t_pg_low"
set edge_to = "$&edge_end"
set regulating = "$&alive"
if alive
  let settle_us = exit_out*1e6
  let bias_settle_us = exit_bias*1e6
  let peak_v = vout_peak
  let pulldown_offset_mv = 1000*chk_pgoff
  print settle_us bias_settle_us peak_v pulldown_offset_mv
  let pg_release_vout_v = vout_at_release
  let pg_high_us = 1e6*t_pg_high
  print pg_release_vout_v pg_high_us
end

* VOUT and VREF still move through PG's edge as the start-up settles, above all at fast,
* so PG's own share is read against a second start with PG's load at 1 fF, both runs
* taken onto 20 ns steps and subtracted.
linearize v(vout) v(vref)
set loaded = $curplot
alter cpg = 1f
tran 20n 200u 0 100n
linearize v(vout) v(vref)
let vout_share = abs(v(vout) - {$loaded}.v(vout))
let vref_share = abs(v(vref) - {$loaded}.v(vref))
meas tran vout_edge max vout_share from=$edge_from to=$edge_to
meas tran vref_edge max vref_share from=$edge_from to=$edge_to
if $regulating
  let pg_edge_vout_mv = 1000*vout_edge
  let pg_edge_vref_mv = 1000*vref_edge
  print pg_edge_vout_mv pg_edge_vref_mv
end
rusage all
.endc
.end
