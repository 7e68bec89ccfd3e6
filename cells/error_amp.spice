* error_amp: PMOS-input folded cascode with dynamic bias and cascode compensation
.subckt error_amp VIN VSS VREF VFB V1 VOUT VBP VBPC VBN VBNC

* tail
XMt    ntail VBP  VIN VIN sg13_hv_pmos w=1u l=4u    $ one unit, 100 nA static tail
XMtd   ntail npd  VIN VIN sg13_hv_pmos w=4u l=1u    $ dynamic tail, 1:1 with XMpd

* input pair, VFB on the side that feeds the mirror input
XM1    nfb  VFB  ntail VIN sg13_hv_pmos w=32u l=2u  $ 64 um2, and deep weak inversion so that the sinks and loads refer less offset
XM2    nfa  VREF ntail VIN sg13_hv_pmos w=32u l=2u  $ matched to XM1

* folding sinks
XMsa   nfa  VBN  VSS VSS sg13_hv_nmos w=6u l=16u    $ 150 nA static, 100 nA left for the cascode; 96 um2 for offset
XMsb   nfb  VBN  VSS VSS sg13_hv_nmos w=6u l=16u    $ matched to XMsa
XMsad  nfa  nd   VSS VSS sg13_hv_nmos w=24u l=4u    $ 6x the copy: 2x for the input device, 4x for the cascode gm
XMsbd  nfb  nd   VSS VSS sg13_hv_nmos w=24u l=4u    $ matched to XMsad

* NMOS cascodes
XMca   V1   VBNC nfa VSS sg13_hv_nmos w=32u l=1u    $ wide, so 10 uA of dynamic current leaves the sinks in saturation
XMcb   nmir VBNC nfb VSS sg13_hv_nmos w=32u l=1u    $ matched to XMca

* PMOS mirror, plain so that it still carries the full dynamic current at 1.6 V
XMla   V1   nmir VIN VIN sg13_hv_pmos w=8u l=3u     $ 100 nA static, 14 uA at the fast ceiling; 3u for offset, no longer so that the mirror pole stays high
XMlb   nmir nmir VIN VIN sg13_hv_pmos w=8u l=3u     $ matched to XMla

* dynamic bias from a 1:80 copy of MSP
XMcc   ncp  VBP  VIN VIN sg13_hv_pmos w=3u l=1u     $ ceiling near 1.2 uA on the copy, which the plain PMOS mirror outruns at 1.6 V
XMcp   nd   V1   ncp VIN sg13_hv_pmos w=1.5u l=0.4u $ 1:80 copy of MSP (12 x 10u/0.4u)
XMnd   nd   nd   VSS VSS sg13_hv_nmos w=4u l=4u     $ copy diode
XMnt   npd  nd   VSS VSS sg13_hv_nmos w=16u l=4u    $ 4x the copy toward the tail, so the input pair carries its share; the copy's ceiling bounds it
XMpd   npd  npd  VIN VIN sg13_hv_pmos w=4u l=1u     $ tail mirror input

* compensation
XCc    nfa  VOUT cap_cmim w=35.3u l=29u             $ 1.54 pF from VOUT into the folding node, 60 deg at fast, no load, 100 pF
XCm1   V1   VOUT cap_cmim w=12.5u l=11.9u           $ 0.22 pF direct Miller across MSP damps the cascode loop at light load; V1 swings against it on a load step

.ends error_amp
