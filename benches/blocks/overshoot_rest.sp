Lioq overshoot: rest current of the pull-down on VOUT
.param vdd=3.3 iref=100n imsp=1.1u

* VOUT is held at 1.2 V. XMb and XMref take their gate from a unit PMOS on an
* ideal 100 nA, and V1 comes from a diode copy of MSP at its no-load 1.1 uA, so
* the copy of MSP wins in the comparator and the discharge path stays off.
vsup vin 0 {vdd}
ibias vbp 0 {iref}
xunit vbp vbp vin vin sg13_hv_pmos w=1u l=4u ng=1
imsp v1 0 {imsp}
xmsp v1 v1 vin vin sg13_hv_pmos w=80u l=0.4u ng=8
vout_src vout 0 1.2
voff off 0 0
xdut vin vout 0 vbp v1 off vin overshoot

* The gate starts at VSS and settles through the 5 Mohm string and Cr, about
* 10 us, so the current is read after 14 time constants.
.ic v(xdut.npg)=0

.control
tran 0.2u 150u
meas tran ipd avg i(vout_src) from=140u to=150u
meas tran npg_early find v(xdut.npg) at=2u
meas tran npg_end find v(xdut.npg) at=150u
meas tran nbd_end find v(xdut.nbd) at=150u
meas tran ndis_end max v(xdut.ndis) from=100u to=150u

* the gate must have moved from VSS to the diode, and the discharge must be off
let settled = abs(npg_end - nbd_end) lt 2m
let started = npg_early lt 0.9*nbd_end
let quiet = ndis_end lt 0.2
if settled and started and quiet
  let ipd_na = -ipd*1e9
  let npg_v = npg_end
  let ndis_v = ndis_end
  print ipd_na npg_v ndis_v
else
  echo "pull-down bias not settled: npg $&npg_end V, nbd $&nbd_end V, ndis $&ndis_end V"
end
rusage all
.endc
.end
