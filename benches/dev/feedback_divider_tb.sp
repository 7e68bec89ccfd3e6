feedback_divider: tap ratio, trim steps and supply currents for every code

* Corner tt. For slow use mos_ss, res_wcs, cap_wcs, vin_supply=1.6 and .temp -20,
* for fast mos_ff, res_bcs, cap_bcs, vin_supply=3.3 and .temp 85.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vin_supply=3.3
.temp 27

.include ../../cells/feedback_divider.spice

.param vout_supply=1.2
.param slot=4u
.param start=4u
.param edge=100n

* Supplies
Vvin vin_src 0 dc {vin_supply} pwl(0 0 1u {vin_supply})
Rvin vin_src VIN 1
Vvout vout_src 0 dc {vout_supply} pwl(0 0 1u {vout_supply})
Rvout vout_src VOUT 1
Vsns VSNS 0 dc 1.2 pwl(0 0 1u 1.2) ac 1

* Trim code counts 0000 to 1111, one code per slot
Vtrim0 trim0_src 0 pulse(0 1.2 {start+slot} {edge} {edge} {slot-edge} {2*slot})
Vtrim1 trim1_src 0 pulse(0 1.2 {start+2*slot} {edge} {edge} {2*slot-edge} {4*slot})
Vtrim2 trim2_src 0 pulse(0 1.2 {start+4*slot} {edge} {edge} {4*slot-edge} {8*slot})
Vtrim3 trim3_src 0 pulse(0 1.2 {start+8*slot} {edge} {edge} {8*slot-edge} {16*slot})
Rtrim0 trim0_src TRIM0 10k
Rtrim1 trim1_src TRIM1 10k
Rtrim2 trim2_src TRIM2 10k
Rtrim3 trim3_src TRIM3 10k

* Error amplifier input gate
Cgate VFB 0 20f

* Probe for the impedance of VFB
Iprobe 0 VFB dc 0 ac 0

X1 VSNS 0 VFB VIN VOUT TRIM0 TRIM1 TRIM2 TRIM3 PGS feedback_divider

.option gear reltol=1e-5
.control
set num_threads=1
save VFB VSNS VIN VOUT x1.bit0 x1.bit0_n x1.bit1 x1.bit1_n x1.bit2 x1.bit2_n x1.bit3 x1.bit3_n i(vvin) i(vvout) i(vsns)
tran 10n 68u

* One measurement near the end of every slot, times as in start and slot above
let ratio = vector(16)
let vreg = vector(16)
let ivin = vector(16)
let ivout = vector(16)
let istring = vector(16)
let gate_worst = 0
let index = 0
while index < 16
  let t_meas = 4u + (index + 1) * 4u - 200n
  meas tran vfb_at find v(VFB) at=$&t_meas
  meas tran vsns_at find v(VSNS) at=$&t_meas
  meas tran vin_at find v(VIN) at=$&t_meas
  let t_from = t_meas - 1u
  meas tran ivin_at avg i(vvin) from=$&t_from to=$&t_meas
  meas tran ivout_at avg i(vvout) from=$&t_from to=$&t_meas
  meas tran isns_at avg i(vsns) from=$&t_from to=$&t_meas
  let ratio[index] = vfb_at / vsns_at
  let vreg[index] = 0.5 / ratio[index]
  let ivin[index] = -ivin_at
  let ivout[index] = -ivout_at
  let istring[index] = -isns_at
  foreach gate x1.bit0 x1.bit0_n x1.bit1 x1.bit1_n x1.bit2 x1.bit2_n x1.bit3 x1.bit3_n
    meas tran gate_at find v($gate) at=$&t_meas
    let gate_off = min(abs(gate_at), abs(vin_at - gate_at))
    if gate_off > gate_worst
      let gate_worst = gate_off
    end
  end
  let index = index + 1
end

* Refuse figures unless every gate sits at a rail and VFB stays in the trim window
let vfb_window = 1
let index = 0
while index < 16
  if ratio[index] < 0.39
    let vfb_window = 0
  end
  if ratio[index] > 0.45
    let vfb_window = 0
  end
  let index = index + 1
end
let gate_worst_mv = gate_worst * 1000
echo "gate_off_rail_mv = $&gate_worst_mv"
if gate_worst > 0.01
  echo "ERROR: a switch gate is more than 10 mV off VIN or VSS"
  quit 1
end
if vfb_window = 0
  echo "ERROR: VFB is outside the trim window"
  quit 1
end

* Codes in order -8 to +7, index = code mod 16
let code = -8
let step_worst = 0
let ivin_max = 0
let ivout_max = 0
let istring_max = 0
while code < 8
  if code < 0
    let index = code + 16
    let label = -code
    set name = m$&label
  else
    let index = code
    set name = p$&code
  end
  let ratio_code = ratio[index]
  let vreg_code = vreg[index]
  let ivin_code = ivin[index] * 1e6
  let ivout_code = ivout[index] * 1e6
  let istring_code = istring[index] * 1e6
  echo "ratio_$name = $&ratio_code"
  echo "vreg_$name = $&vreg_code"
  echo "ivin_ua_$name = $&ivin_code"
  echo "ivout_ua_$name = $&ivout_code"
  echo "istring_ua_$name = $&istring_code"
  if code > -8
    let below = index - 1
    if code = 0
      let below = 15
    end
    let step_error = abs(vreg[index] - vreg[below] - 0.006) / 1.2 * 100
    if step_error > step_worst
      let step_worst = step_error
    end
  end
  if ivin[index] > ivin_max
    let ivin_max = ivin[index]
  end
  if ivout[index] > ivout_max
    let ivout_max = ivout[index]
  end
  if istring[index] > istring_max
    let istring_max = istring[index]
  end
  let code = code + 1
end
let code0_error = (vreg[0] - 1.2) / 1.2 * 100
let ivin_max_ua = ivin_max * 1e6
let ivout_max_ua = ivout_max * 1e6
let istring_max_ua = istring_max * 1e6
echo "code0_error_pct = $&code0_error"
echo "step_error_worst_pct = $&step_worst"
echo "ivin_max_ua = $&ivin_max_ua"
echo "ivout_max_ua = $&ivout_max_ua"
echo "istring_max_ua = $&istring_max_ua"

* VFB node at code 0, from the operating point
* The speed-up capacitors leave no plain pole, so the phase lag is given at the loop's
* frequencies and the pole is taken where the lag reaches 45 degrees.
op
ac dec 50 1k 1g
let gain = abs(v(VFB))
let phase = 180 / pi * ph(v(VFB))
meas ac ratio_dc find gain at=1k
meas ac gain_1meg find gain at=1meg
meas ac gain_10meg find gain at=10meg
meas ac phase_1meg find phase at=1meg
meas ac phase_3meg find phase at=3meg
meas ac phase_10meg find phase at=10meg
meas ac vfb_pole_hz when phase=-45 fall=1
if abs(ratio_dc - tran1.ratio[0]) > 1e-5
  echo "ERROR: the operating point is not at code 0"
  quit 1
end
let gain_1meg_rel = gain_1meg / ratio_dc
let gain_10meg_rel = gain_10meg / ratio_dc
echo "vfb_gain_1meg_rel = $&gain_1meg_rel"
echo "vfb_gain_10meg_rel = $&gain_10meg_rel"
echo "vfb_phase_1meg_deg = $&phase_1meg"
echo "vfb_phase_3meg_deg = $&phase_3meg"
echo "vfb_phase_10meg_deg = $&phase_10meg"
echo "vfb_pole_hz = $&vfb_pole_hz"
alter vsns acmag=0
alter iprobe acmag=1
ac dec 50 1k 1g
let impedance = abs(v(VFB))
meas ac vfb_r_ohm find impedance at=1k
meas ac vfb_z_10meg_ohm find impedance at=10meg
echo "vfb_r_ohm = $&vfb_r_ohm"
echo "vfb_z_10meg_ohm = $&vfb_z_10meg_ohm"
quit 0
.endc
.end
