* enable: EN threshold with hysteresis, on and off lines at VIN levels, VOUT pull-down
.subckt enable VIN VSS EN VOUT ON OFF

* threshold
XMin  sense EN  VSS VSS sg13_hv_nmos w=1u l=28u      $ W/L 1/28 keeps the falling point at fast above 0.4 V
* The pull-up is one chain of 25 0.15u/30u pieces from VIN to sense, short enough to draw,
* with every gate at VSS so that no inner node floats. A stack of 250u pieces gated off left
* its inner nodes floating, and ngspice drove them below -10 V and stopped with 'Timestep
* too small' on a supply ramp.
* While off, XMsw shorts the 16 pieces next to VIN, so 9 pieces pull sense up (2.8 times the
* current of all 25) and set the rising threshold. XMsw opens at the VIN end as the cell
* turns on, so the current into sense can only fall from its off-state value while the upper
* pieces come down from VIN. With a separate on-state chain switched in at sense, its inner
* nodes, left at VIN while off, emptied into sense as the cell turned on, and ON chattered on
* a 1 V/ms EN edge (doc/notes/enable-chatter.md).
XMon1  non1  VSS VIN   VIN sg13_hv_pmos w=0.15u l=30u  $ 25 x 30u, 3.4 to 3.7 nA at 1.6 V, 21 to 27 nA at 3.3 V while on
XMon2  non2  VSS non1  VIN sg13_hv_pmos w=0.15u l=30u
XMon3  non3  VSS non2  VIN sg13_hv_pmos w=0.15u l=30u
XMon4  non4  VSS non3  VIN sg13_hv_pmos w=0.15u l=30u
XMon5  non5  VSS non4  VIN sg13_hv_pmos w=0.15u l=30u
XMon6  non6  VSS non5  VIN sg13_hv_pmos w=0.15u l=30u
XMon7  non7  VSS non6  VIN sg13_hv_pmos w=0.15u l=30u
XMon8  non8  VSS non7  VIN sg13_hv_pmos w=0.15u l=30u
XMon9  non9  VSS non8  VIN sg13_hv_pmos w=0.15u l=30u
XMon10 non10 VSS non9  VIN sg13_hv_pmos w=0.15u l=30u
XMon11 non11 VSS non10 VIN sg13_hv_pmos w=0.15u l=30u
XMon12 non12 VSS non11 VIN sg13_hv_pmos w=0.15u l=30u
XMon13 non13 VSS non12 VIN sg13_hv_pmos w=0.15u l=30u
XMon14 non14 VSS non13 VIN sg13_hv_pmos w=0.15u l=30u
XMon15 non15 VSS non14 VIN sg13_hv_pmos w=0.15u l=30u
XMon16 nhy   VSS non15 VIN sg13_hv_pmos w=0.15u l=30u
XMon17 non17 VSS nhy   VIN sg13_hv_pmos w=0.15u l=30u  $ the 9 pieces that pull up while off
XMon18 non18 VSS non17 VIN sg13_hv_pmos w=0.15u l=30u
XMon19 non19 VSS non18 VIN sg13_hv_pmos w=0.15u l=30u
XMon20 non20 VSS non19 VIN sg13_hv_pmos w=0.15u l=30u
XMon21 non21 VSS non20 VIN sg13_hv_pmos w=0.15u l=30u
XMon22 non22 VSS non21 VIN sg13_hv_pmos w=0.15u l=30u
XMon23 non23 VSS non22 VIN sg13_hv_pmos w=0.15u l=30u
XMon24 non24 VSS non23 VIN sg13_hv_pmos w=0.15u l=30u
XMon25 sense VSS non24 VIN sg13_hv_pmos w=0.15u l=30u
XMsw  nhy   ON  VIN VIN sg13_hv_pmos w=0.3u l=0.4u   $ shorts the upper 16 pieces only while off
XCh   sense nhy cap_cmim w=2.5u l=2.5u               $ 9 fF; with nhy bare, the regulator's enable bench stopped with 'Timestep too small' on the supply ramp at slow and 3.3 V
XCs   ncs   VIN cap_cmim w=17u l=17u                 $ 0.43 pF, sense follows a 10 us supply ramp; 0.22 pF let the cell read on at fast
XMcs  sense ON  ncs VIN sg13_hv_pmos w=1u l=0.4u     $ XCs only while off, so EN falling turns off within 50 us
* While on, XMcr holds the free plate of XCs at VIN, so XCs lifts sense when it comes back
* at the falling edge. Left floating through a long on state, the plate leaked to 0.8 V with
* sense at 1.19 V (fast, 1.6 V), XCs pulled sense back under the trip, and ON turned on
* again three times before ngspice stopped with 'Timestep too small'. It must stay weak:
* OFF falls before ON opens XMcs, and a 0.3u/7u clamp made ON chatter at the rising edge.
XMcr  ncs   OFF VIN VIN sg13_hv_pmos w=0.15u l=30u   $ one strip, recharges XCs in tens of us
* ON's edges couple sense through XMcs against the change of state, and XCs comes back on
* sense at the level it was left at. XCf couples sense to OFF, whose edge comes first and
* runs the other way, so sense moves on past the trip at both edges. Without it the falling
* edge chattered three to seven times, and 10 fF was not enough at tt and 1.6 V.
XCf   sense OFF cap_cmim w=5.2u l=5.2u               $ 41 fF, about twice the least that kept both edges clean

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
* With KLU, about half of the sizes near this one stopped the enable benches with 'Timestep
* too small', so both must run at all six points after any change to this cell.
XCon  ON    VSS cap_cmim w=19u l=12.8u               $ 0.36 pF, the most that fits above XCoff; holds ON down so that the V2 clamp acts early in a ramp
* OFF carries the NMOS clamps and the VOUT switch, whose gates couple it to VSS. XCoff lifts it
* with VIN, so the clamps, the hold and the pull-down act early in a ramp with EN low. With
* OFF at half of VIN until 0.8 V, MP lifted VOUT by 0.16 V at tt on a 10 us ramp with 100 pF.
XCoff VIN   OFF cap_cmim w=14u l=14u                 $ 0.29 pF

* EN pull-down
* Four 0.15u/25u pieces. Only XMpd4, at VSS, is gated by OFF: with the whole chain gated
* at VIN it would take 0.5 uA from EN at 3.3 V, ten times the budget of the on state. The
* other three are gated at VIN and on, so their inner nodes follow EN and never float.
XMpd1 npd1  VIN EN  VSS sg13_hv_nmos w=0.15u l=25u   $ holds a floating EN low while off, up to 0.54 uA from EN at 0.9 V with VIN at 3.3 V
XMpd2 npd2  VIN npd1 VSS sg13_hv_nmos w=0.15u l=25u
XMpd3 npd3  VIN npd2 VSS sg13_hv_nmos w=0.15u l=25u
XMpd4 VSS   OFF npd3 VSS sg13_hv_nmos w=0.15u l=25u

* VOUT pull-down
XRpd  VOUT  npd VSS rhigh w=2u l=14.7u               $ 7.35 squares, 10 kohm at tt
XMsp  npd   OFF VSS VSS sg13_hv_nmos w=6u l=1u       $ 7.5 to 15.6 kohm with XRpd; a third of the gate of 20u, so OFF follows VIN early in a ramp
.ends enable
