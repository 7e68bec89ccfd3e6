Lioq wake-up: EN to 0.9 V in 1 us after 1 ms and after 2 us off, 0 and 10 mA, 0 and 100 pF
.param vref=0.5 vdd=3.3
.include ../cells/lioq_ldo.spice

* Four copies share VIN, the reference source and the EN driver, each through its own pin
* impedances: 0 mA and 0 pF, 0 mA and 100 pF, 10 mA and 0 pF, 10 mA and 100 pF. The load
* fades out smoothly below 0.4 V, so an output that is off is not driven below VSS. A
* load with a kink at 0 V, as the other benches use, stalled the 0 pF copy at a wake.
.subckt wake_copy vsup en_src vref_src vout iload=0
rin vsup vin 1
rref vref_src vref 20k
cref vref 0 1p
rtrim0 trim0 0 10k
rtrim1 trim1 0 10k
rtrim2 trim2 0 10k
rtrim3 trim3 0 10k
ren en_src en 10k
xdut vin 0 vout vout vref trim0 trim1 trim2 trim3 en lioq_ldo
bload vout 0 i = 0.5*(1 + tanh((v(vout) - 0.25)/0.04))*{iload}
.ends wake_copy

vsup vsup 0 pwl(0 0 10u {vdd})
vref_src vref_src 0 {vref}
xc00 vsup en_src vref_src vout00 wake_copy iload=0
xc01 vsup en_src vref_src vout01 wake_copy iload=0
xc10 vsup en_src vref_src vout10 wake_copy iload=10m
xc11 vsup en_src vref_src vout11 wake_copy iload=10m
cl01 vout01 0 100p
cl11 vout11 0 100p

* VIN ramps up with EN low, so the regulator starts in the off state. The first wake
* comes 20 us after the ramp; then EN is low for 1 ms, and later for 2 us.
ven en_src 0 pwl(0 0 30u 0 31u 0.9 175u 0.9 176u 0 1176u 0 1177u 0.9 1325u 0.9 1326u 0 1328u 0 1329u 0.9 1475u 0.9)

.control
* Backward Euler (order 1). With the second-order steps the inner nodes of the bias
* generator's 3 mm stack ran to several volts below VSS once the steps grew in the
* static off state, and the run stopped with 'Timestep too small'.
option maxord=1
tran 20n 1475u 0 1u

* EN, output and bias reference of the 10 mA, 100 pF copy for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en_src) v(vout11) v(xc11.xdut.xbias.nres)

* EN edges start at 30, 1176 and 1328 us; each window ends as EN falls again, and its
* last 10 us give the final values
let settle = 0
let peak = 0
let det_high = 0
let worst_error = 0
let chk_nres = 1
let chk_pgoff = 0
let chk_dis = 0
foreach k 00 01 10 11
  meas tran det0_{$k} find v(xc{$k}.xdut.xbias.det) at=30u
  meas tran fin0_{$k} avg v(vout{$k}) from=165u to=175u
  let band = abs(v(vout{$k}) - fin0_{$k}) - 0.02*fin0_{$k}
  meas tran exit0_{$k} when band=0 fall=last from=30u to=175u
  meas tran peak0_{$k} max v(vout{$k}) from=30u to=175u
  meas tran nres0_{$k} avg v(xc{$k}.xdut.xbias.nres) from=165u to=175u
  let pgoff = v(xc{$k}.xdut.xos.npg) - v(xc{$k}.xdut.xos.nbd)
  meas tran pgoff0_{$k} avg pgoff from=165u to=175u
  meas tran dis0_{$k} avg v(xc{$k}.xdut.xos.ndis) from=165u to=175u
  let settle0_{$k} = exit0_{$k} - 30u
  if settle0_{$k} gt settle
    let settle = settle0_{$k}
  end
  if peak0_{$k} gt peak
    let peak = peak0_{$k}
  end
  if det0_{$k} gt det_high
    let det_high = det0_{$k}
  end
  if abs(fin0_{$k}/1.2 - 1) gt worst_error
    let worst_error = abs(fin0_{$k}/1.2 - 1)
  end
  if nres0_{$k} lt chk_nres
    let chk_nres = nres0_{$k}
  end
  if abs(pgoff0_{$k}) gt chk_pgoff
    let chk_pgoff = abs(pgoff0_{$k})
  end
  if dis0_{$k} gt chk_dis
    let chk_dis = dis0_{$k}
  end
  meas tran det1_{$k} find v(xc{$k}.xdut.xbias.det) at=1176u
  meas tran fin1_{$k} avg v(vout{$k}) from=1315u to=1325u
  let band = abs(v(vout{$k}) - fin1_{$k}) - 0.02*fin1_{$k}
  meas tran exit1_{$k} when band=0 fall=last from=1176u to=1325u
  meas tran peak1_{$k} max v(vout{$k}) from=1176u to=1325u
  meas tran nres1_{$k} avg v(xc{$k}.xdut.xbias.nres) from=1315u to=1325u
  let pgoff = v(xc{$k}.xdut.xos.npg) - v(xc{$k}.xdut.xos.nbd)
  meas tran pgoff1_{$k} avg pgoff from=1315u to=1325u
  meas tran dis1_{$k} avg v(xc{$k}.xdut.xos.ndis) from=1315u to=1325u
  let settle1_{$k} = exit1_{$k} - 1176u
  if settle1_{$k} gt settle
    let settle = settle1_{$k}
  end
  if peak1_{$k} gt peak
    let peak = peak1_{$k}
  end
  if det1_{$k} gt det_high
    let det_high = det1_{$k}
  end
  if abs(fin1_{$k}/1.2 - 1) gt worst_error
    let worst_error = abs(fin1_{$k}/1.2 - 1)
  end
  if nres1_{$k} lt chk_nres
    let chk_nres = nres1_{$k}
  end
  if abs(pgoff1_{$k}) gt chk_pgoff
    let chk_pgoff = abs(pgoff1_{$k})
  end
  if dis1_{$k} gt chk_dis
    let chk_dis = dis1_{$k}
  end
  meas tran det2_{$k} find v(xc{$k}.xdut.xbias.det) at=1328u
  meas tran fin2_{$k} avg v(vout{$k}) from=1465u to=1475u
  let band = abs(v(vout{$k}) - fin2_{$k}) - 0.02*fin2_{$k}
  meas tran exit2_{$k} when band=0 fall=last from=1328u to=1475u
  meas tran peak2_{$k} max v(vout{$k}) from=1328u to=1475u
  meas tran nres2_{$k} avg v(xc{$k}.xdut.xbias.nres) from=1465u to=1475u
  let pgoff = v(xc{$k}.xdut.xos.npg) - v(xc{$k}.xdut.xos.nbd)
  meas tran pgoff2_{$k} avg pgoff from=1465u to=1475u
  meas tran dis2_{$k} avg v(xc{$k}.xdut.xos.ndis) from=1465u to=1475u
  let settle2_{$k} = exit2_{$k} - 1328u
  if settle2_{$k} gt settle
    let settle = settle2_{$k}
  end
  if peak2_{$k} gt peak
    let peak = peak2_{$k}
  end
  if det2_{$k} gt det_high
    let det_high = det2_{$k}
  end
  if abs(fin2_{$k}/1.2 - 1) gt worst_error
    let worst_error = abs(fin2_{$k}/1.2 - 1)
  end
  if nres2_{$k} lt chk_nres
    let chk_nres = nres2_{$k}
  end
  if abs(pgoff2_{$k}) gt chk_pgoff
    let chk_pgoff = abs(pgoff2_{$k})
  end
  if dis2_{$k} gt chk_dis
    let chk_dis = dis2_{$k}
  end
  print settle0_{$k} settle1_{$k} settle2_{$k} peak0_{$k} peak1_{$k} peak2_{$k}
end
let chk_target = 1.2
let chk_vout = 1.2*(1 + worst_error)
.include alive.inc
if alive
  let settle_us = settle*1e6
  let peak_v = peak
  let det_at_wake_mv = 1000*det_high
  print settle_us peak_v det_at_wake_mv
end
.endc
.end
