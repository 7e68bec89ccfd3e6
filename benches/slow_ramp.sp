Lioq slow ramp: VIN from 0 V to its corner value in tramp, no load, 100 pF
.param vref=0.5 vdd=3.3 vin_min=1.6 cload=100p trim0=0 trim1=0 trim2=0 trim3=0 tramp=1m
.csparam tramp={tramp}
.csparam vdd={vdd}
.csparam vin_min={vin_min}
.include fixture.inc

vsup vsup 0 pwl(0 0 {tramp} {vdd})
rin vsup vin 1

.control
* 5,000 points over the ramp. With the second-order gear steps, a bound of 2 us
* stopped with 'timestep too small' (trouble with node vref) where the hold lets
* go on the 1 ms ramp at fast, and the 100 ms ramp at fast stopped there at 1 us
* as at 2 us. A ramp
* longer than 10 ms is therefore integrated by backward Euler (order 1), which
* gets through the release in the short steps that its edge forces, with a
* bound of 10 us: the 100 ms ramp at fast then read its peak within 0.03 mV of
* the 2 us bound in a third of the CPU time. The 1 ms ramp keeps the second-order
* steps, which damp the output less after the release, with a bound of 0.5 us: its
* peak read within 0.11 mV of the 0.2 us bound at every corner in under half the
* CPU time, where 1 us stopped with 'timestep too small' at tt and fast.
let t_stop = tramp + 200u
let t_step = tramp/5000
let t_bound = 0.5u
if tramp gt 10m
  option maxord=1
  let t_bound = 10u
end
if t_step gt t_bound
  let t_step = t_bound
end
let t_final = tramp + 180u
tran $&t_step $&t_stop 0 $&t_bound

meas tran v_final avg v(vout) from=$&t_final to=$&t_stop
meas tran nres_final avg v(xdut.xbias.nres) from=$&t_final to=$&t_stop
meas tran pg_gate avg v(xdut.xos.npg) from=$&t_final to=$&t_stop
meas tran pg_bias avg v(xdut.xos.nbd) from=$&t_final to=$&t_stop
meas tran chk_dis avg v(xdut.xos.ndis) from=$&t_final to=$&t_stop
meas tran vout_peak max v(vout) from=0 to=$&t_stop
let chk_target = 1.2
let chk_vout = v_final
let chk_nres = nres_final
let chk_pgoff = pg_gate - pg_bias
.include alive.inc

* settling counted from the moment VIN reaches the low end of the supply range
let t_supply = tramp*vin_min/vdd
let band_out = abs(v(vout) - v_final) - 0.02*v_final
let exit_out = 0
meas tran exit_out when band_out=0 fall=last from=0 to=$&t_stop
if alive
  let peak_v = vout_peak
  let settle_us = 0
  if exit_out gt t_supply
    let settle_us = (exit_out - t_supply)*1e6
  end
  print peak_v settle_us
end
rusage all
.endc
.end
