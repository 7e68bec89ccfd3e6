Lioq second_stage: wake-up threshold, the MSP current at which MP starts to conduct
.param vdd=3.3 iref=100n
.include ../../cells/power_stage.spice

* VOUT is held at 1.2 V and V1 is swept down from VIN. XMs takes its gate from a
* unit PMOS on an ideal 100 nA, the bias generator's nominal unit current, so the
* spread of the reference over the corners is not in this figure.
vsup vin 0 {vdd}
vout_src vout 0 1.2
ibias vbp 0 {iref}
xunit vbp vbp vin vin sg13_hv_pmos w=1u l=4u ng=1
vgate vin v1 dc 0
xdut vin 0 v1 v2 vbp vout second_stage

* The real load on V2 is the power stage, with HOLD and ON at VIN as in the on state. A
* second copy with MP held off gives the MSP current alone, so MP's share is the difference.
vtotal vout tot 0
xpw vin tot v1 v2 vin vin vout vout vin vin power_stage
vsub vout sub 0
xmsp vin sub v1 vin vin vin vout vout vin vin power_stage

* With MSP off, n2 hangs on leakage alone, and at slow the first point fails every
* Newton fallback but the transient one. The nodeset starts it where it settles.
.nodeset v(xdut.n2)=0 v(v2)={vdd}

.control
dc vgate 0 1.5 2m
let imsp = -i(vsub)
let imp = -i(vtotal) - imsp
let ratio = imp/imsp
let v2_off = v(v2)[0]
let v2_on = v(v2)[length(v(v2)) - 1]

* the stage holds V2 at VIN while MSP is off, and pulls it low at full MSP current
let supply = v(vin)[0]
let alive = (v2_off gt supply - 0.05) and (v2_on lt 0.3*supply)
if alive
  * MP's share only rises past the threshold, so the last upward crossing is the one
  meas dc vsg_th when ratio=0.1 rise=last
  meas dc imsp_th find imsp at=vsg_th
  meas dc v2_th find v(v2) at=vsg_th
  let ith_ua = imsp_th*1e6
  let ith_v2_v = v2_th
  let ith_vsg_v = vsg_th
  print ith_ua ith_v2_v ith_vsg_v
else
  echo "second stage not working: V2 $&v2_off V with MSP off, $&v2_on V at full MSP current"
end
rusage all
.endc
.end
