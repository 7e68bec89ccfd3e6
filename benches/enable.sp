Lioq enable: EN thresholds with hysteresis and the current with EN high
.param vdd=3.3

* supply ramp with EN low, then EN up and down across both thresholds at 20 V/s,
* then EN held at VIN and at 0.9 V
vsup vsup 0 pwl(0 0 10u {vdd})
rin vsup vin 1
ven en_src 0 pwl(0 0 200u 0 205u 0.3 35.205m 1.0 35.21m 1.2 35.31m 1.2 35.315m 1.0
+ 70.315m 0.3 70.32m 0 70.52m 0 70.525m {vdd} 71.025m {vdd} 71.03m 0.9 71.53m 0.9)
ren en_src en 10k

xen vin 0 en vout on off enable

* about 20 clamp gates on each line, and VOUT held up from outside
con on 0 400f
coff off 0 400f
vhold vhold 0 1.2
rhold vhold vout 10

* shunts at every node, see the step below
.option rshunt=1e12

.control
* Steps of up to 5 us, and 1e12 ohm from every node to ground (the rshunt option
* above). With the pull-ups drawn as chains of 30u pieces, ngspice stopped with
* 'Timestep too small' as a chain switched onto sense, at some corners and supplies,
* with steps of 5, 10 and 25 us and with gear and trapezoidal integration alike. The
* shunts let every point finish. They add 1.6 to 3.3 pA for each node, about 0.3 nA to
* the cell's current (4.09 against 3.77 nA at slow and 1.6 V), and leave the thresholds
* within 0.1 mV. The schematic's thresholds read within 0.6 mV of 25 us steps, and
* within 3 mV of a ramp four times slower.
* With the shunts, 10 us ran the regulator's configuration at every corner, thresholds
* within 0.18 mV of 5 us in 131,000 Newton iterations against 208,000, and the skewed
* corners sf and fs (27 C, a scratch configuration), where 5 us stops at fs and 3.3 V
* 70.5 ms in; but it stopped the enable cell's own configuration at tt and 1.6 V,
* 15.9 ms in (clean-clone run of commit 9905a86), so the bench keeps 5 us.
tran 1u 71.53m 0 5u

let ivdd = -i(vsup) - i(ven)
let ipull = -i(vhold)

* off after the supply ramp
meas tran vmid avg v(vin) from=150u to=200u
meas tran ramp_on max v(on) from=1u to=200u
meas tran ramp_off avg v(off) from=150u to=200u
meas tran ilow avg ivdd from=100u to=200u
meas tran pull_off avg ipull from=100u to=200u

* on at EN = 1.2 V, off again at EN = 0
meas tran on_high avg v(on) from=35.26m to=35.31m
meas tran on_offline avg v(off) from=35.26m to=35.31m
meas tran back_on avg v(on) from=70.42m to=70.52m
meas tran back_off avg v(off) from=70.42m to=70.52m

* thresholds, read 2 us before ON crosses VIN/2, where the OFF edge no longer kicks EN
let t_rise = -1
let t_fall = -1
let vhalf = vmid/2
meas tran t_rise when v(on)=$&vhalf rise=1 from=205u to=35.205m
meas tran t_fall when v(on)=$&vhalf fall=1 from=35.315m to=70.315m
let t_rise_read = t_rise - 2u
let t_fall_read = t_fall - 2u
let rise_read = 0
let fall_read = 0
if t_rise gt 0
  meas tran rise_read find v(en) at=$&t_rise_read
end
if t_fall gt 0
  meas tran fall_read find v(en) at=$&t_fall_read
end

* EN high: VIN current and EN pin current over the last 300 us of each hold
meas tran ihigh_vdd avg ivdd from=70.725m to=71.025m
meas tran ihigh_09 avg ivdd from=71.23m to=71.53m
meas tran vdd_on avg v(on) from=70.725m to=71.025m
meas tran vdd_off avg v(off) from=70.725m to=71.025m
meas tran n09_on avg v(on) from=71.23m to=71.53m
meas tran n09_off avg v(off) from=71.23m to=71.53m
meas tran pull_on avg ipull from=71.23m to=71.53m

* Figures only if both thresholds were crossed, ON and OFF reached their rails in
* every state, and the VOUT pull-down held 5 to 20 kohm while off and let go while on.
let rails_off = (ramp_on lt 0.1*vmid) and (ramp_off gt 0.95*vmid) and (back_on lt 0.05*vmid) and (back_off gt 0.95*vmid)
let rails_on = (on_high gt 0.95*vmid) and (on_offline lt 0.05*vmid) and (vdd_on gt 0.95*vmid) and (vdd_off lt 0.05*vmid) and (n09_on gt 0.95*vmid) and (n09_off lt 0.05*vmid)
let pulls = (pull_off gt 60u) and (pull_off lt 240u) and (abs(pull_on) lt 1u)
let switched = (t_rise gt 0) and (t_fall gt 0) and rails_off and rails_on and pulls
if switched
  let rise_v = rise_read
  let fall_v = fall_read
  let hysteresis_mv = 1000*(rise_read - fall_read)
  let en_high_na = 1e9*ihigh_vdd
  if ihigh_09 gt ihigh_vdd
    let en_high_na = 1e9*ihigh_09
  end
  let en_low_na = 1e9*ilow
  print rise_v fall_v hysteresis_mv en_high_na en_low_na
else
  echo "did not switch: rise at $&t_rise s, fall at $&t_fall s, rails off $&rails_off, rails on $&rails_on, pull-down $&pulls"
end
rusage all
.endc
.end
