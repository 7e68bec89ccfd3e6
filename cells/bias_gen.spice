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
XMN2 nb vbn_core nres VSS sg13_hv_nmos w=1u l=4u ng=1 m=8  $ K = 8 gives about 83 mV across XRREF
XMN2C VBP vbnc_core nb VSS sg13_hv_nmos w=2u l=1u ng=1  $ unit cascode
XRREF nres VSS VSS rhigh w=0.5u l=255u  $ 826 kohm at tt, sets 100 nA

* vbnc_core replica
* The unit sink VDS is the drop across XRNC, because XMN3C is a copy of the unit cascode
* with the same current and body bias. It is PTAT (0.20 V at slow, 0.35 V at fast), so the
* 0.2 to 0.35 V window has only a few mV of margin at the corners.
XMN3C vbnc_core vbnc_core nc VSS sg13_hv_nmos w=2u l=1u ng=1  $ diode copy of the unit cascode
XRNC nc VSS VSS rhigh w=0.5u l=770u  $ 2.5 Mohm, 0.26 V at tt

* VBPC replica
XRPC VIN pd VSS rhigh w=0.5u l=789u  $ slightly longer than XRNC because the PMOS cascode has less DIBL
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
XRBNC vbnc_core VBNC VSS rhigh w=0.5u l=770u  $ 2.5 Mohm, gates only behind it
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
XMST1 nst1 VSS VIN VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST2 nst2 VSS nst1 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST3 nst3 VSS nst2 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST4 nst4 VSS nst3 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST5 nst5 VSS nst4 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST6 nst6 VSS nst5 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST7 nst7 VSS nst6 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST8 nst8 VSS nst7 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST9 nst9 VSS nst8 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMST10 nsr VSS nst9 VIN sg13_hv_pmos w=0.3u l=300u ng=1
XMSD nsr nsr VSS VSS sg13_hv_nmos w=1u l=4u ng=1  $ stack current into a diode
XMSM det nsr VSS VSS sg13_hv_nmos w=1u l=8u ng=1  $ half of it onto det
XCDT det VSS cap_cmim w=6u l=6u  $ 54 fF, det starts low
XMSP1 nsp VBP VIN VIN sg13_hv_pmos w=0.5u l=16u ng=1  $ an eighth of a unit, against half the stack current
XMSP1C det VBPC nsp VIN sg13_hv_pmos w=0.5u l=2u ng=1  $ an eighth of the unit cascode, so the copy starves with the loop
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
XRRH nrt nrr VSS rhigh w=0.5u l=1020u  $ four times XRREF at half its current, so twice V(nres)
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
XMCN8 HOLD OFF VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1  $ hold on early in a VIN ramp, before the inverters work

* estimated wire loads
Cw_vbp VBP VSS 30f  $ estimated wire load
Cw_vbpc VBPC VSS 30f  $ estimated wire load
Cw_vbn VBN VSS 30f  $ estimated wire load
Cw_vbnco vbn_core VSS 10f  $ estimated wire load
Cw_vbnc VBNC VSS 30f  $ estimated wire load
Cw_vbncco vbnc_core VSS 10f  $ estimated wire load
Cw_vbps VBPS VSS 10f  $ estimated wire load
Cw_nst1 nst1 VSS 2f  $ estimated wire load
Cw_nst2 nst2 VSS 2f  $ estimated wire load
Cw_nst3 nst3 VSS 2f  $ estimated wire load
Cw_nst4 nst4 VSS 2f  $ estimated wire load
Cw_nst5 nst5 VSS 2f  $ estimated wire load
Cw_nst6 nst6 VSS 2f  $ estimated wire load
Cw_nst7 nst7 VSS 2f  $ estimated wire load
Cw_nst8 nst8 VSS 2f  $ estimated wire load
Cw_nst9 nst9 VSS 2f  $ estimated wire load
Cw_det det VSS 5f  $ estimated wire load
Cw_nsp nsp VSS 2f  $ estimated wire load
Cw_nsr nsr VSS 2f  $ estimated wire load
Cw_detn detn VSS 2f  $ estimated wire load
Cw_ok ok VSS 5f  $ estimated wire load
Cw_deadlow deadlow VSS 2f  $ estimated wire load

.ends bias_gen
