bias_gen tiny bench: start-up, unit currents and VIN current

* corners by hand: mos_ss res_wcs cap_wcs at -20 C and 1.6 V, mos_ff res_bcs cap_bcs at 85 C and 3.3 V
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../cells/bias_gen.spice

.param vsup=3.3
.temp 27
.option gear reltol=1e-4

* supply ramp behind 1 ohm
VSUP vsrc 0 pwl(0 0 10u {vsup})
RSUP vsrc vin 1
VCELL vin vin_cell 0

* enabled: ON at VIN, OFF at VSS
XBIAS vin_cell 0 vbp vbpc vbn vbnc vbps vref hold vout vin_cell 0 bias_gen

* reference pin, pass-device gates and an output still at VSS
VREFB vref 0 0.5
CV1 v1 0 100f
CV2 v2 0 100f
VOUTB vout 0 0

* unit loads
XLP1 sp vbp vin vin sg13_hv_pmos w=1u l=4u ng=1
XLP2 dp vbpc sp vin sg13_hv_pmos w=2u l=1u ng=1
VLP dp 0 0
XLN1 sn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1
XLN2 dn vbnc sn 0 sg13_hv_nmos w=2u l=1u ng=1
VLN vin dn 0

* gate load of the other blocks
CGP vbp vin 200f
CGPC vbpc 0 200f
CGN vbn 0 200f
CGNC vbnc 0 200f

.control
set num_threads=1
save v(nres) v(xbias.nres) i(VCELL) i(VLP) i(VLN) v(vin) v(sp) v(sn) v(vbp) v(vbn) v(vbpc) v(vbnc)
tran 20n 200u
let vnres = v(xbias.nres)
meas tran vnres_final avg vnres from=180u to=200u
let err = abs(vnres/vnres_final - 1)
meas tran settle_s when err=0.1 cross=last
meas tran iunit_p avg i(VLP) from=180u to=200u
meas tran iunit_n avg i(VLN) from=180u to=200u
meas tran iin avg i(VCELL) from=180u to=200u
let vsdp = v(vin)-v(sp)
meas tran vsd_unit_p avg vsdp from=180u to=200u
meas tran vds_unit_n avg v(sn) from=180u to=200u
let settle_us = settle_s*1e6
let iunit_p_na = iunit_p*1e9
let iunit_n_na = iunit_n*1e9
let iin_ua = iin*1e6
let vnres_mv = vnres_final*1e3

* live means both unit currents within 10 % of 100 nA, which holds at tt only
let live = (abs(iunit_p_na/100 - 1) lt 0.1) and (abs(iunit_n_na/100 - 1) lt 0.1)
print live iunit_p_na iunit_n_na vnres_mv settle_us iin_ua vsd_unit_p vds_unit_n
.endc

.end
