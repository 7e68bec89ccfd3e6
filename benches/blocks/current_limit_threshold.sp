Lioq current_limit: threshold of the limit, as the output current at which the lifts conduct 10 uA
.param vdd=3.3

* VOUT is held at VSS, as in the short where the limit acts. With VOUT at 1.2 V
* and VIN at 1.6 V, LIFT cannot fall below VOUT, so the lifts stay under 0.1 nA
* whatever the replicas carry. The on state is set (ON at VIN). One 5u/0.4u PMOS
* stands for the two lifts of power_stage, its drain held at half the supply
* through vlift.

* The sweep is of the output current, ctl in mA. MP carries 8/9 of it and MSP
* the other 1/9 (an eighth of MP's share), and each replica feeds its share
* through its own ratio: 1:140 into IMP and 1:160 into ISP.
.param mp_ratio=140 msp_ratio=160 msp_share={1/9}
vsup vin 0 {vdd}
vout_src vout 0 0
von on 0 {vdd}
vctl ctl 0 0
gimp vin imp ctl 0 {(1 - msp_share) * 1m / mp_ratio}
gisp vin isp ctl 0 {msp_share * 1m / msp_ratio}
xdut vin 0 vout isp imp lift kick on current_limit
xlift drain lift vin vin sg13_hv_pmos w=5u l=0.4u ng=1
vlift drain mid 0
vmid mid 0 {vdd/2}

.control
dc vctl 0 67.5 0.075
let ilift = i(vlift)
let lift_off = ilift[0]
let lift_on = ilift[length(ilift) - 1]

* the lifts must be off with no replica current and past twice the criterion at the top
if (lift_off lt 10n) and (lift_on gt 20u)
  meas dc ctl_th when ilift=10u rise=1
  meas dc sense_th find v(imp) at=ctl_th
  let limit_ma = ctl_th
  let sense_v = sense_th
  let lift_full_ua = 1e6*lift_on
  print limit_ma sense_v lift_full_ua
else
  echo "limit not working: lift $&lift_off A with no replica current, $&lift_on A at the top"
end
rusage all
.endc
.end
