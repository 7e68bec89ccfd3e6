* overshoot: coupled pull-down on VOUT
.subckt overshoot VIN VOUT VSS VBP V1 OFF
XMb    nbd  VBP  VIN VIN sg13_hv_pmos w=1u l=12u    $ about 33 nA for the gate bias
XMbd   nbd  nbd  VSS VSS sg13_hv_nmos w=1u l=4u     $ bias diode, keeps the kick off VBN
XMpd   VOUT npg VSS VSS sg13_hv_nmos w=10u l=4u     $ 10x the diode, about 330 nA at rest
XCr    npg  VOUT cap_cmim w=36u l=36u               $ about 2 pF couples VOUT edges onto the gate
* gate bias resistor, 8 pieces of 0.63 Mohm, so 5 Mohm with Cr gives a 10 us time constant
XRb1   npg  nrb1 VSS rhigh w=0.5u l=212u
XRb2   nrb1 nrb2 VSS rhigh w=0.5u l=212u
XRb3   nrb2 nrb3 VSS rhigh w=0.5u l=212u
XRb4   nrb3 nrb4 VSS rhigh w=0.5u l=212u
XRb5   nrb4 nrb5 VSS rhigh w=0.5u l=212u
XRb6   nrb5 nrb6 VSS rhigh w=0.5u l=212u
XRb7   nrb6 nrb7 VSS rhigh w=0.5u l=212u
XRb8   nrb7 nbd  VSS rhigh w=0.5u l=212u

* discharge path, on only while MSP is cut off
* A 1:80 copy of MSP, mirrored four times, fights a 33 nA source. At rest the
* copy wins and holds ndis at VSS; once MSP carries less than about 0.7 uA the
* source wins and ndis rises to VIN. Comparing currents keeps the threshold
* below the rest current at every corner, where a voltage on V1 could not.
XMcs   ncs  V1   VIN VIN sg13_hv_pmos w=1u l=0.4u   $ 1:80 copy of MSP, about 18 nA at rest
XMcd   ncs  ncs  VSS VSS sg13_hv_nmos w=1u l=4u     $ copy diode
XMcm   ndis ncs  VSS VSS sg13_hv_nmos w=4u l=4u     $ four times the copy
XMref  ndis VBP  VIN VIN sg13_hv_pmos w=1u l=12u    $ about 33 nA reference, matched to XMb
XMdis  VOUT ndis VSS VSS sg13_hv_nmos w=10u l=1u    $ discharge device, mA when its gate is at VIN

* off state
* With the bias dead nothing else drives either gate, and a floating discharge gate could
* turn XMdis on against a source that holds VOUT up.
XMCpg  npg  OFF  VSS VSS sg13_hv_nmos w=0.3u l=1u   $ clamp, Cr pulls the gate below VSS as VOUT falls
XMCdis ndis OFF  VSS VSS sg13_hv_nmos w=0.3u l=1u   $ clamp
.ends overshoot
