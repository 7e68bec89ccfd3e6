* overshoot: coupled pull-down on VOUT
.subckt overshoot VIN VOUT VSS VBP V1 OFF ON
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
XMcs   ncs  V1   VIN VIN sg13_hv_pmos w=1.5u l=0.4u $ 1:80 copy of MSP, about 18 nA at rest
XMcd   ncs  ncs  VSS VSS sg13_hv_nmos w=1u l=4u     $ copy diode
XMcm   ndis ncs  VSS VSS sg13_hv_nmos w=4u l=4u     $ four times the copy
XMref  ndis VBP  VIN VIN sg13_hv_pmos w=1u l=12u    $ about 33 nA reference, matched to XMb
XMdis  VOUT ndis VSS VSS sg13_hv_nmos w=10u l=1u    $ discharge device, mA when its gate is at VIN

* supply-fall follower on V1
* A falling VIN pulls nsen below VSS through XCs, and XMsp then draws the capacitor's
* current out of nm against the copy XMk. Once the copy loses, XMq follows nm down and
* takes V1 with it, so MSP conducts again during the edge and covers what V2's Miller
* capacitor takes out of VOUT. Nothing flows at rest.
XCs    nsen VIN  cap_cmim w=16.2u l=5u              $ 0.12 pF, about 0.2 uA on a 1.7 V/us fall
XMsd   nsen nsen VSS VSS sg13_hv_nmos w=1u l=4u     $ clamp on a rising VIN; nsen then rests near 0.45 V, so a fall under about 0.5 V never reaches XMsp
XMsp   nm   nbd  nsen VSS sg13_hv_nmos w=1u l=1u    $ common gate on the bias diode, on once nsen falls below VSS
XMk    nm   V1   VIN VIN sg13_hv_pmos w=0.75u l=0.45u $ copy of MSP, about 1:180, holds nm at VIN; small for V1, and 0.45u so that its stripes clear the V1 pin
XMq    VSS  nm   V1  VIN sg13_hv_pmos w=0.5u l=1u   $ follower onto V1, 0.3 fF on it; 1u so that its source stripe lies under the V1 pin
XCc    nm   VIN  cap_cmim w=4u l=4u                 $ 24 fF holds nm near VIN on the start-up ramp, while V1 sits at VIN and XMk is off

* off state
* With the bias dead nothing else drives either gate, and a floating discharge gate could
* turn XMdis on against a source that holds VOUT up.
XMCpg  npg  OFF  VSS VSS sg13_hv_nmos w=0.3u l=1u   $ clamp, Cr pulls the gate below VSS as VOUT falls
XMCdis ndis OFF  VSS VSS sg13_hv_nmos w=0.3u l=1u   $ clamp
* With V1 at VIN the copy XMk is off too, and nm was left to XCc and leakage. In 4 ms off
* it fell by up to 0.9 V, and XMq then pulled V1 below VIN against the hold.
XMCnm  nm   ON   VIN VIN sg13_hv_pmos w=1u l=0.4u   $ clamp to VIN, drawn as XMcs
.ends overshoot
