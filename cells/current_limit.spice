* current_limit: output current limit on the replicas of MSP and MP
.subckt current_limit VIN VSS VOUT ISP IMP LIFT KICK ON
* sense: both replicas return to VOUT through XRs
XRsp   ISP  IMP  VSS rhigh w=1u l=1u           $ keeps the two ports apart
XRs    IMP  VOUT VSS rhigh w=2u l=9u           $ sense, about 6 kohm against the replicas' 1:150
* detector against its own threshold
XMdet  LIFT IMP  VOUT VSS sg13_hv_nmos w=2u l=1u   $ on above its threshold
XMdio  LIFT LIFT VIN VIN sg13_hv_pmos w=1u l=0.4u  $ lift mirror input
* kick of V2 alone on a fast rise of VOUT
* It has its own line so that V1 is left alone: a kick of both lifts held V1 near VIN after
* the 10 to 0 mA step and made its settling at slow 0.07 us longer.
XCk    nk   VOUT cap_cmim w=11.5u l=11.5u          $ 0.2 pF
XMkd   nk   nk   VSS  VSS sg13_hv_nmos w=1u l=1u
XMk    KICK nk   VSS  VSS sg13_hv_nmos w=4u l=1u
XMkp   KICK KICK VIN  VIN sg13_hv_pmos w=1u l=0.4u   $ mirror input of the kick device in power_stage, 1:10
* off state
XMoff  LIFT ON   VIN VIN sg13_hv_pmos w=0.5u l=0.4u $ lifts off while EN is low
XMkoff2 KICK ON  VIN VIN sg13_hv_pmos w=0.5u l=0.4u $ kick off while EN is low
* A fall of VOUT takes nk below VSS, where the diode is off. XMkoff brings it back within
* the 100 us of a short, so that the kick is ready when the short goes.
XMkoff nk   VSS  VSS VSS sg13_hv_nmos w=0.3u l=1u
.ends current_limit
