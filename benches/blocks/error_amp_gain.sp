Lioq error_amp: open-loop DC gain from VREF to V1 at the no-load operating point
.param vdd=3.3 vref=0.5 iref=100n imsp=1.1u
.include ../../cells/power_stage.spice
.include ../../cells/second_stage.spice

* The bias lines come from ideal 100 nA unit currents, VBP and VBN from 1u/4u
* diodes and the cascode lines from replicas drawn as in the bias generator.
vsup vin 0 {vdd}
ibp vbp 0 {iref}
xbp vbp vbp vin vin sg13_hv_pmos w=1u l=4u ng=1
ibn vin vbn {iref}
xbn vbn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
ibnc vin vbnc {iref}
xbnc vbnc vbnc nbnc 0 sg13_hv_nmos w=2u l=1u ng=1
xrbnc nbnc 0 0 rhigh w=0.5u l=770u
ibpc vbpc 0 {iref}
xrbpc vin nbpc 0 rhigh w=0.5u l=789u
xbpc vbpc vbpc nbpc vin sg13_hv_pmos w=2u l=1u ng=1

* VOUT is held at 1.2 V, and V1 drives the real MSP and the second stage, which
* keeps MP off at this current.
vout_src vout 0 1.2
vref_src vref 0 dc {vref} ac 1
xdut vin 0 vref vfb v1 vout vbp vbpc vbn vbnc error_amp
vmsp vout_pw vout 0
xpw vin vout_pw v1 v2 vin vin vout_pw vout_pw vin vin power_stage
xss vin 0 v1 v2 vbp vout second_stage

* Two servos set the operating point at DC and let go of it for AC, through
* inductors of 1e15 H. One holds V1 where MSP carries imsp, the other moves VFB
* until the amplifier's own output current is zero. The capacitor grounds VFB
* for AC, so the AC gain is the open-loop one, with V1 free on its load. Both
* are bounded by tanh, because unbounded servos let Newton settle at fast on a
* state with V1 far above VIN.
bv1 nv1 0 v = {vdd} - 0.6 + 0.5*tanh(2e8*(i(vmsp) - {imsp}))
lv1 nv1 nv1b 1e15
vea nv1b v1 0
bfb nfb 0 v = v(vref) + 0.05*tanh(2e10*i(vea))
lfb nfb vfb 1e15
cfb vfb 0 1e15

.control
op
let msp_ua = i(vmsp)*1e6
let v1_v = v(v1)
let offset_mv = (v(vfb) - v(vref))*1e3
let supply = v(vin)
let ea_na = i(vea)*1e9
let alive = (abs(msp_ua/1.1 - 1) lt 0.05) and (abs(ea_na) lt 0.01) and (abs(offset_mv) lt 20) and (v1_v gt 0.2) and (v1_v lt supply - 0.2)
set op_plot = $curplot
ac dec 20 0.1 1g
let gain = v(v1)/v(vref)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=0.1
meas ac unity_gain_hz when gain_db=0 fall=1
let alive_ok = {$op_plot}.alive
let msp_ua = {$op_plot}.msp_ua
let v1_v = {$op_plot}.v1_v
let offset_mv = {$op_plot}.offset_mv
if alive_ok
  print dc_gain_db unity_gain_hz msp_ua v1_v offset_mv
else
  echo "error amplifier not at its operating point: MSP $&msp_ua uA, V1 $&v1_v V, VFB - VREF $&offset_mv mV"
end
rusage all
.endc
.end
