* bias_gen: rhigh-degenerated beta-multiplier reference, 100 nA per unit branch

.subckt bias_gen VIN VSS VBP VBPC VBN VBNC

* PMOS sources and cascodes
XMP1 pa VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source, so VBP fits the other blocks
XMP1C VBN VBPC pa VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode
XMP2 pb VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source
XMP2C VBP VBPC pb VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode, diode side of the loop
XMP3 pc VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source, feeds the VBNC replica
XMP3C VBNC VBPC pc VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode

* NMOS pair and degeneration
XMN1 na VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ unit sink, so VBN fits the other blocks
XMN1C VBN VBNC na VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XMN2 nb VBN nres VSS sg13_hv_nmos w=1u l=4u ng=1 m=8  $ K = 8 gives about 83 mV across XRREF
XMN2C VBP VBNC nb VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XRREF nres VSS VSS rhigh w=0.5u l=255u  $ 826 kohm at tt, sets 100 nA

* VBNC replica
* The unit sink VDS is the drop across XRNC, because XMN3C is a copy of the unit cascode
* with the same current and body bias. It is PTAT (0.20 V at slow, 0.35 V at fast), so the
* 0.2 to 0.35 V window has only a few mV of margin at the corners.
XMN3C VBNC VBNC nc VSS sg13_hv_nmos w=2u l=1u ng=1  $ diode copy of the unit cascode
XRNC nc VSS VSS rhigh w=0.5u l=770u  $ 2.5 Mohm, 0.26 V at tt

* VBPC replica
XRPC VIN pd VSS rhigh w=0.5u l=789u  $ slightly longer than XRNC because the PMOS cascode has less DIBL
XMP4C VBPC VBPC pd VIN sg13_hv_pmos w=2u l=1u ng=1  $ diode copy of the unit cascode, bulk at VIN like it
XMN4C VBPC VBNC nd VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XMN4 nd VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ unit sink

* start-up coupling
* The loop stays dead without these. During the VIN ramp they lift the NMOS gates and hold
* the PMOS gates low, and they carry no current once VIN is steady.
XCSN VIN VBN cap_cmim w=20u l=20u  $ 0.6 pF, starts a 1 ms ramp too
XCSNC VIN VBNC cap_cmim w=20u l=20u
XCSP VBP VSS cap_cmim w=20u l=20u
XCSPC VBPC VSS cap_cmim w=20u l=20u

* estimated wire loads
Cw_vbp VBP VSS 30f  $ estimated wire load
Cw_vbpc VBPC VSS 30f  $ estimated wire load
Cw_vbn VBN VSS 30f  $ estimated wire load
Cw_vbnc VBNC VSS 30f  $ estimated wire load

.ends bias_gen
