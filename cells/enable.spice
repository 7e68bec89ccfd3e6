* enable: EN threshold with hysteresis, on and off lines at VIN levels, VOUT pull-down
.subckt enable VIN VSS EN VOUT ON OFF

* threshold
XMin  sense EN  VSS VSS sg13_hv_nmos w=1u l=28u      $ W/L 1/28 keeps the falling point at fast above 0.4 V
* Each pull-up is one long channel with no inner node. A stack of 250u pieces left
* its inner nodes floating while gated off, and ngspice drove them below -10 V and
* stopped with 'Timestep too small' on a supply ramp.
XMon  sense OFF VIN VIN sg13_hv_pmos w=0.15u l=750u  $ on-state pull-up, 3.4 to 3.7 nA at 1.6 V, 21 to 27 nA at 3.3 V
XMhy  nhy   VSS VIN VIN sg13_hv_pmos w=0.15u l=270u  $ off-state pull-up, 2.8 times XMon for the hysteresis
XMsw  sense ON  nhy VIN sg13_hv_pmos w=0.3u l=0.4u   $ connects XMhy only while off
* XMon is gated by OFF rather than VSS so that a supply ramp with EN low finds its
* channel off: its 0.5 pF to the gate would otherwise hold sense down and read on.
XCs   ncs   VIN cap_cmim w=17u l=17u                 $ 0.43 pF, sense follows a 10 us supply ramp; 0.22 pF let the cell read on at fast
XMcs  sense ON  ncs VIN sg13_hv_pmos w=1u l=0.4u     $ XCs only while off, so EN falling turns off within 30 us

* sense to ON and OFF
XMi1p n1    sense VIN VIN sg13_hv_pmos w=4u l=0.5u   $ trips with sense 0.4 to 0.8 V below VIN
XMi1n n1    sense VSS VSS sg13_hv_nmos w=0.15u l=30u $ weak, keeps the trip close to VIN
XMcn  VSS   n1  VSS VSS sg13_hv_nmos w=2u l=2u       $ 18 fF, holds n1 low while VIN ramps
XMi2p OFF   n1  VIN VIN sg13_hv_pmos w=4u l=0.45u    $ OFF follows VIN from the start of a ramp
XMi2n OFF   n1  VSS VSS sg13_hv_nmos w=1u l=0.45u
XMco  VIN   OFF VIN VIN sg13_hv_pmos w=4u l=4u       $ couples OFF to VIN while it is not yet driven
XMi3p ON    OFF VIN VIN sg13_hv_pmos w=0.3u l=2u     $ weaker than XMi2p, so OFF wins a ramp
XMi3n ON    OFF VSS VSS sg13_hv_nmos w=1u l=0.45u
* The PMOS clamps elsewhere couple ON up with VIN. Held low by XCon on a ramp, ON keeps
* XMcs on, so XCs lifts sense and the cell comes up off.
XCon  ON    VSS cap_cmim w=12u l=12u                 $ 0.22 pF, several times the PMOS gates on ON
* OFF carries the NMOS clamps and the VOUT switch, whose gates couple it to VSS. XCoff lifts it
* with VIN, so the clamps, the hold and the pull-down act early in a ramp with EN low. With
* OFF at half of VIN until 0.8 V, MP lifted VOUT by 0.16 V at tt on a 10 us ramp with 100 pF.
XCoff VIN   OFF cap_cmim w=14u l=14u                 $ 0.29 pF

* EN pull-down
* The gate is on OFF, not VIN: with its gate at VIN this device would take 0.5 uA
* from EN at 3.3 V, ten times the budget of the on state.
XMpd  EN    OFF VSS VSS sg13_hv_nmos w=0.15u l=100u  $ holds a floating EN low while off, up to 0.54 uA from EN at 0.9 V with VIN at 3.3 V; short, so OFF carries little gate

* VOUT pull-down
XRpd  VOUT  npd VSS rhigh w=2u l=14.7u               $ 7.35 squares, 10 kohm at tt
XMsp  npd   OFF VSS VSS sg13_hv_nmos w=20u l=1u      $ 0.3 to 0.4 kohm at 1.6 V, small against XRpd

* estimated wire loads
Cw_sense sense VSS 5f  $ estimated wire load
Cw_n1    n1    VSS 5f  $ estimated wire load
.ends enable
