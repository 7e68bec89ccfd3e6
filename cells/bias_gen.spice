* bias_gen: rhigh-degenerated beta-multiplier reference, 100 nA per unit branch

.subckt bias_gen VIN VSS VBP VBPC VBN VBNC VBPS VREF HOLD VOUT ON OFF

* PMOS sources and cascodes
XMP1 pa VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source, so VBP fits the other blocks
XMP1C vbn_core VBPC pa VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode
XMP2 pb VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source
XMP2C VBP VBPC pb VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode, diode side of the loop
XCPB VIN VBP cap_cmim w=10u l=10u  $ 0.15 pF, VBP follows a fast fall of VIN so the sources keep their VSG
XMP3 pc VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source, feeds the vbnc_core replica
XMP3C vbnc_core VBPC pc VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode

* NMOS pair and degeneration
XMN1 na vbn_core VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ unit sink, so vbn_core fits the other blocks
XMN1C vbn_core vbnc_core na VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XMN2_1 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1  $ K = 8 gives about 83 mV across XRREF
XMN2_2 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2_3 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2_4 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2_5 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2_6 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2_7 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2_8 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2C VBP vbnc_core nb VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
* Long resistors are split into equal segments, each (L - (N - 1) x 0.0989 um) / N long,
* because every segment adds the rhigh model's 320 ohm of heads (0.0989 um of body);
* each total is within 0.005 % of the single resistor of length L at tt.
XRREF_1 nres nref1 VSS rhigh w=0.5u l=84.93u  $ 826 kohm at tt in all, sets 100 nA
XRREF_2 nref1 nref2 VSS rhigh w=0.5u l=84.93u
XRREF_3 nref2 VSS VSS rhigh w=0.5u l=84.93u

* vbnc_core replica
* The unit sink VDS is the drop across XRNC, because XMN3C is a copy of the unit cascode
* with the same current and body bias. It is PTAT (0.20 V at slow, 0.35 V at fast), so the
* 0.2 to 0.35 V window has only a few mV of margin at the corners.
XMN3C vbnc_core vbnc_core nc VSS sg13_hv_nmos w=2u l=1u ng=1  $ diode copy of the unit cascode
XRNC_1 nc nnc1 VSS rhigh w=0.5u l=85.47u  $ 2.5 Mohm in all, 0.26 V at tt
XRNC_2 nnc1 nnc2 VSS rhigh w=0.5u l=85.47u
XRNC_3 nnc2 nnc3 VSS rhigh w=0.5u l=85.47u
XRNC_4 nnc3 nnc4 VSS rhigh w=0.5u l=85.47u
XRNC_5 nnc4 nnc5 VSS rhigh w=0.5u l=85.47u
XRNC_6 nnc5 nnc6 VSS rhigh w=0.5u l=85.47u
XRNC_7 nnc6 nnc7 VSS rhigh w=0.5u l=85.47u
XRNC_8 nnc7 nnc8 VSS rhigh w=0.5u l=85.47u
XRNC_9 nnc8 VSS VSS rhigh w=0.5u l=85.47u

* VBPC replica
XRPC_1 VIN npc1 VSS rhigh w=0.5u l=87.58u  $ slightly longer than XRNC because the PMOS cascode has less DIBL
XRPC_2 npc1 npc2 VSS rhigh w=0.5u l=87.58u
XRPC_3 npc2 npc3 VSS rhigh w=0.5u l=87.58u
XRPC_4 npc3 npc4 VSS rhigh w=0.5u l=87.58u
XRPC_5 npc4 npc5 VSS rhigh w=0.5u l=87.58u
XRPC_6 npc5 npc6 VSS rhigh w=0.5u l=87.58u
XRPC_7 npc6 npc7 VSS rhigh w=0.5u l=87.58u
XRPC_8 npc7 npc8 VSS rhigh w=0.5u l=87.58u
XRPC_9 npc8 pd VSS rhigh w=0.5u l=87.58u
XMP4C VBPC VBPC pd VIN sg13_hv_pmos w=2u l=1u ng=1  $ diode copy of the unit cascode, bulk at VIN like it
XMN4C VBPC vbnc_core nd VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XMN4 nd vbn_core VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ unit sink
XCPC VIN VBPC cap_cmim w=14u l=14u  $ 0.3 pF, VBPC follows a fast fall of VIN so the cascodes keep their VSG

* error amplifier line
* The dynamic tail ceiling in the error amplifier (50u/4u on VBN) has its source on a node
* that swings with the load, and it kicked the shared VBN by 13 mV and the reference by 9 %
* on a 10 mA step. The amplifier therefore gets its own copy of the NMOS diode, fed by a
* unit PMOS branch, and its kicks no longer reach vbn_core.
XMP6 pe VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit source
XMP6C VBN VBPC pe VIN sg13_hv_pmos w=2u l=1u ng=1  $ unit cascode
XMN6 ne VBN VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ diode copy of XMN1
XMN6C VBN vbnc_core ne VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XCDN VBN VSS cap_cmim w=20u l=20u  $ 0.6 pF, holds the line against the same kicks

* error amplifier cascode line
* The amplifier's cascodes (32u/1u) kick VBNC by tens of mV on a load step. They sit
* behind an RC, so vbnc_core carries only the loop's own cascodes and its start-up kick.
XRBNC_1 vbnc_core nbnc1 VSS rhigh w=0.5u l=85.47u  $ 2.5 Mohm in all, gates only behind it
XRBNC_2 nbnc1 nbnc2 VSS rhigh w=0.5u l=85.47u
XRBNC_3 nbnc2 nbnc3 VSS rhigh w=0.5u l=85.47u
XRBNC_4 nbnc3 nbnc4 VSS rhigh w=0.5u l=85.47u
XRBNC_5 nbnc4 nbnc5 VSS rhigh w=0.5u l=85.47u
XRBNC_6 nbnc5 nbnc6 VSS rhigh w=0.5u l=85.47u
XRBNC_7 nbnc6 nbnc7 VSS rhigh w=0.5u l=85.47u
XRBNC_8 nbnc7 nbnc8 VSS rhigh w=0.5u l=85.47u
XRBNC_9 nbnc8 VBNC VSS rhigh w=0.5u l=85.47u
XCDNC VBNC VSS cap_cmim w=20u l=20u  $ 0.6 pF, 1.5 us with XRBNC

* local line for the V2 pull-up
* The pull-up in the second stage has about 400 um2 of gate, mostly gate to drain while it
* sits in triode, and V2 swings by volts on a load step. It gets this line of its own, so
* the step does not reach VBP. XMN5 sees only the gate to drain overlap of its cascode.
XMN5 ns vbn_core VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ unit sink
XMN5C VBPS vbnc_core ns VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XMP5 VBPS VBPS VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit diode, so the pull-up is 100 units
* The line's capacitor is split. The part to VIN lets the pull-up keep its VSG when VIN
* falls fast, so V2 follows VIN down and MP does not overshoot the load. The part to VSS
* lifts the pull-up's VSG while VIN rises fast, so V2 follows VIN up and MP does not
* flood VOUT. All to VIN, a 1 us rise from 2.0 V at 10 mA peaked at 1.354 V at slow; all
* to VSS, VOUT stayed outside 2 % for 19 us after a 1 us fall to 1.6 V.
XCSS VBPS VIN cap_cmim w=17.3u l=17.3u  $ 0.45 pF, and both parts hold the line on a V2 edge
XCSSG VBPS VSS cap_cmim w=10u l=10u  $ 0.15 pF

* dead-state detector and injection
* det is high while the bias is alive and low while it is dead. A copy of the current in
* the PMOS diode, taken through a copy of its cascode, pulls it up. That current flows only
* when the whole loop conducts, because VBP comes down only through the loop's NMOS side
* and the injection never touches it, and because the copy starves with the loop's own
* branches when the cascode lines do. Without the cascode, a fast fall of VIN left VBP low
* and both cascode lines starving every branch, and the copy read that dead state alive.
* Against it a reference that does not depend on the bias pulls det down: a 3 mm stack of
* minimum-width PMOS in strong inversion, about 10 nA at tt and 1.4 nA at slow, mirrored at
* half its current. The stack's gate area makes it a line with a time constant near 1 ms,
* so XCDT holds det at VSS at power-up until the loop proves itself. While det is low,
* XMI3 and XMI4 lift the NMOS cascode and gate lines and XMI2 pulls the PMOS cascode line
* down, which turns every branch on. XMI5 lifts the amplifier's VBN line as well: a dead
* amplifier leaves its folding node near VIN with Cc behind it, and its own unit branch
* needs about 10 us to charge VBN's 0.6 pF before the sinks can pull that node down.
* The detector has no hysteresis. A latch here (a whole unit switched onto det once it
* read alive) made ngspice's transient operating point fail with 'Timestep too small' at
* about a quarter of the loop bench's points, and the reference needs none: once its loop
* carries a few percent of its current it regenerates to the operating point by itself.
* XMSP1 releases the injection once the loop's unit current passes four times the stack
* current, about 6 nA at slow. At rest det sits 5 to 35 mV below VIN over the corners.
* The copy is half a unit against the whole stack current, so det charges four times as
* fast as with an eighth against half, and the hold lets go about 6 us earlier on a wake.
* Each 300 um device of the stack is drawn as three 100 um pieces in series.
XMST1_1 nst1a VSS VIN VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST1_2 nst1b VSS nst1a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST1_3 nst1 VSS nst1b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST2_1 nst2a VSS nst1 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST2_2 nst2b VSS nst2a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST2_3 nst2 VSS nst2b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST3_1 nst3a VSS nst2 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST3_2 nst3b VSS nst3a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST3_3 nst3 VSS nst3b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST4_1 nst4a VSS nst3 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST4_2 nst4b VSS nst4a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST4_3 nst4 VSS nst4b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST5_1 nst5a VSS nst4 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST5_2 nst5b VSS nst5a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST5_3 nst5 VSS nst5b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST6_1 nst6a VSS nst5 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST6_2 nst6b VSS nst6a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST6_3 nst6 VSS nst6b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST7_1 nst7a VSS nst6 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST7_2 nst7b VSS nst7a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST7_3 nst7 VSS nst7b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST8_1 nst8a VSS nst7 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST8_2 nst8b VSS nst8a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST8_3 nst8 VSS nst8b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST9_1 nst9a VSS nst8 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST9_2 nst9b VSS nst9a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST9_3 nst9 VSS nst9b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST10_1 nst10a VSS nst9 VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST10_2 nst10b VSS nst10a VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMST10_3 nsr VSS nst10b VIN sg13_hv_pmos w=0.3u l=100u ng=1
XMSD nsr nsr VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ stack current into a diode
XMSM det nsr VSS VSS sg13_hv_nmos w=1u l=2u ng=1  $ twice the stack current onto det, at the width of its row
XCDT det VSS cap_cmim w=6u l=6u  $ 54 fF, det starts low
XMSP1 nsp VBP VIN VIN sg13_hv_pmos w=0.5u l=4u ng=1  $ half a unit, against twice the stack current
XMSP1C det VBPC nsp VIN sg13_hv_pmos w=1u l=1u ng=1  $ half the unit cascode, so the copy starves with the loop
XMDTP detn det VIN VIN sg13_hv_pmos w=0.3u l=4u ng=1  $ detn is high while the bias is dead
XMDTN detn det VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1
XMI2 VBPC detn ni2 VSS sg13_hv_nmos w=0.3u l=4u ng=1  $ a few uA while the bias is dead, off at rest
XMI2S ni2 ON VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1  $ cuts XMI2 while off, where it would fight the VBPC clamp
XMIS ninj OFF VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1  $ injection supply, cut while off so det at VSS fights no clamp
XMI3 vbnc_core det ninj VIN sg13_hv_pmos w=0.3u l=4u ng=1  $ lifts the NMOS cascode line
XMI4 vbn_core det ninj VIN sg13_hv_pmos w=0.3u l=8u ng=1  $ lifts the NMOS gate line
XMI5 VBN det ninj VIN sg13_hv_pmos w=0.3u l=8u ng=1  $ lifts the amplifier's NMOS line, so its sinks drain the folding node early

* hold of the pass devices
* The error amplifier needs about 1.35 V of VIN before it can pull V1 up again. Below that
* it leaves MSP and MP fully on, and VOUT follows a slow VIN ramp past its target. V1 and V2
* are therefore held at VIN while VIN is short of that headroom, or while the bias is dead
* and VOUT is still down. The
* replica chain (XMRT, XRRH, XMRP) must carry the current of XMRS with XMRP's gate at VREF,
* so it releases near VREF + VSG + 2 x V(nres), 1.42 to 1.45 V over the corners. The
* resistor's drop is PTAT and makes up for the VSG falling with temperature. XMRD keeps
* the hold on while the detector reads dead and VOUT is below about 0.6 V, so a restart
* from a dead bias at power-up begins with both pass devices off. Without it, V1 drifted
* while the amplifier had no bias, and a dead start at fast peaked at 1.366 V. With the
* rail up, a restart leaves the pass devices to the loop: holding them off there would
* drop VOUT at 100 mV/us under 10 mA for the whole restart.
XMRT nrt VBP VIN VIN sg13_hv_pmos w=1u l=4u ng=1  $ unit, twice XMRS, so the source stays near VIN at the threshold
XRRH_1 nrt nrh1 VSS rhigh w=0.5u l=84.91u  $ four times XRREF at half its current, so twice V(nres)
XRRH_2 nrh1 nrh2 VSS rhigh w=0.5u l=84.91u
XRRH_3 nrh2 nrh3 VSS rhigh w=0.5u l=84.91u
XRRH_4 nrh3 nrh4 VSS rhigh w=0.5u l=84.91u
XRRH_5 nrh4 nrh5 VSS rhigh w=0.5u l=84.91u
XRRH_6 nrh5 nrh6 VSS rhigh w=0.5u l=84.91u
XRRH_7 nrh6 nrh7 VSS rhigh w=0.5u l=84.91u
XRRH_8 nrh7 nrh8 VSS rhigh w=0.5u l=84.91u
XRRH_9 nrh8 nrh9 VSS rhigh w=0.5u l=84.91u
XRRH_10 nrh9 nrh10 VSS rhigh w=0.5u l=84.91u
XRRH_11 nrh10 nrh11 VSS rhigh w=0.5u l=84.91u
XRRH_12 nrh11 nrr VSS rhigh w=0.5u l=84.91u
XMRP ok VREF nrr nrr sg13_hv_pmos w=1u l=2u ng=1  $ replica of the input pair at a higher current density
XMRS ok vbn_core VSS VSS sg13_hv_nmos w=1u l=8u ng=1  $ half a unit
XMRD ok deadlow VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1  $ hold while the bias is dead and VOUT is down
XMG1 deadlow det ng1 VIN sg13_hv_pmos w=0.3u l=8u ng=1  $ weak, so a live VOUT overrules it
XMG1S ng1 OFF VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1  $ cut while off, where a VOUT held up from outside turns XMG3 on against it
XMG2 deadlow det VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1  $ no hold from here while the bias is alive
XMG3 deadlow VOUT VSS VSS sg13_hv_nmos w=1u l=1u ng=1  $ VOUT above about 0.6 V keeps the pass devices on through a restart
XMB1P okn ok VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1  $ two inverters square up ok
XMB1N okn ok VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
XMB2P HOLD okn VIN VIN sg13_hv_pmos w=0.3u l=2u ng=1  $ drives the hold line, low to hold
XMB2N HOLD okn VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
* The hold's pull-ups on V1 and V2 sit in power_stage, beside the pass devices, so only
* the hold line crosses the macro and V1 and V2 stay short.

* start-up coupling
* During a VIN ramp these lift the NMOS gate and cascode lines. Each capacitor acts through
* a diode, so a falling or drooping VIN leaves the bias alone. Wired straight to the lines
* they pulled VBN and VBNC down when VIN fell and stopped the reference. The PMOS lines have
* no such capacitors. Held low through diodes, they stayed low for the whole 10 us ramp
* and ran the loop at twice its current, which delayed the hold and raised the peak.
XCSN VIN kn cap_cmim w=20u l=20u  $ 0.6 pF
XMDN kn kn vbn_core VSS sg13_hv_nmos w=1u l=1u ng=1  $ passes the kick up into vbn_core only
XCSNC VIN knc cap_cmim w=20u l=20u  $ 0.6 pF
XMDNC knc knc vbnc_core VSS sg13_hv_nmos w=1u l=1u ng=1  $ same for the cascode line

* off state
* EN low forces the dead state that the restart already handles, with every line at a
* rail. det is held at VSS too, so every wake starts from the dead-start state however
* short the off state was; left alone it keeps its live level for tens of microseconds.
* The 3 mm stack keeps running, because a switch in it would leave its channel charge to
* drain onto det for hundreds of microseconds after a wake. ok low drives the hold line low, which holds V1 and V2 at VIN in power_stage.
XMCP1 VBP ON VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1  $ clamps only, nothing fights them while off
XMCP2 VBPC ON VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMCP3 VBPS ON VIN VIN sg13_hv_pmos w=0.3u l=1u ng=1
XMCN1 vbn_core OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMCN2 vbnc_core OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMCN3 VBN OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMCN4 VBNC OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMCN5 det OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1  $ across XCDT
XMCN6 deadlow OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMCN7 ok OFF VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1  $ hold on, V1 and V2 at VIN
XMCN8 HOLD OFF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1  $ hold on early in a VIN ramp, before the inverters work; 2u, the row's widest unit, for a slow NMOS

.ends bias_gen
