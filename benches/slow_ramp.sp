Lioq slow ramp: VIN from 0 V to its corner value in tramp, no load, 100 pF
.param vref=0.5 vdd=3.3 vin_min=1.6 cload=100p trim0=0 trim1=0 trim2=0 trim3=0 tramp=1m
.csparam tramp={tramp}
.csparam vdd={vdd}
.csparam vin_min={vin_min}
.include fixture.inc

vsup vsup 0 pwl(0 0 {tramp} {vdd})
rin vsup vin 1

* 5,000 points over the ramp. With the second-order gear steps, a bound of 2 us
* stopped with 'timestep too small' (trouble with node vref) where the hold lets
* go on the 1 ms ramp at fast, and the 100 ms ramp at fast stopped there at 1 us
* as at 2 us. A ramp longer than 10 ms is therefore integrated by backward Euler
* (order 1), which gets through the release in the short steps that its edge forces.
* The 1 ms ramp keeps the second-order steps, which damp the output less after the
* release, with a bound of 0.5 us: its peak read within 0.11 mV of the 0.2 us bound
* at every corner in under half the CPU time, where 1 us stopped with 'timestep too
* small' at tt and fast.
* The 100 ms ramp takes a bound of 20 us. At fast its peak read 1.22976 V against
* 1.22987 V with 10 us, in 51,015 Newton iterations against 57,171; with 50 us it
* stopped with 'timestep too small' at vref in the release (42.69 ms).
.tran {tramp > 10e-3 ? 20e-6 : 0.2e-6} {tramp + 200e-6} 0 {tramp > 10e-3 ? 20e-6 : 0.5e-6}

.control
let t_stop = tramp + 200u
let t_final = tramp + 180u

* The deck's own transient, started by 'run', takes up an option given while it is
* paused, and 'resume' after the end would start it again from rest.
if tramp gt 10m
  option maxord=1

  * hold release at the default factor
  * On the 100 ms ramp the hold line chatters for some 15 us where it lets go, with
  * ok at the first inverter's threshold, and that release takes most of the Newton
  * iterations. ngspice's truncation-error factor is 20 in place of 7 on the
  * quasi-static ramp, and 7 from VIN at 1 V until 50 us after VOUT reaches 1.1 V.
  * The release comes at VIN of about 1.41 V at tt and fast and 1.43 V at slow, where
  * the supply only reaches 1.6 V, so the window is set by VIN and VOUT, not by time.
  * At slow the peak read 1.20216 V as with 7 throughout and 10 us steps, in 33,957
  * iterations against 46,135. A factor of 12 through the release saved a further
  * 4,700 to 7,700 iterations a corner and moved the peak by at most 0.8 mV, but with
  * the change to 12 made at ok = 0.3 V, slow stopped with 'timestep too small' at
  * vref in the release (89.62 ms), while the change made at VIN = 1 V ran. At fast
  * with 20 through the release the peak read 1.2107 V against 1.2299 V, and with 20
  * until VOUT reached 5 mV 1.2137 V.
  option trtol=20
  stop when v(vin) > 1
  run
  delete all
  let last = length(time) - 1
  if v(vin)[last] gt 1
    option trtol=7
    stop when v(vout) > 1.1
    resume
    delete all
    let last = length(time) - 1
    if v(vout)[last] gt 1.1
      let t_back = time[last] + 50u
      stop when time > $&t_back
      resume
      delete all
      let last = length(time) - 1
      if time[last] gt t_back
        option trtol=20
        resume
      end
    end
  end
else
  run
end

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
