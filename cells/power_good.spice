* power_good: PGS against VREF with hysteresis, a filter on the falling edge, and a slew-limited PG driver
.subckt power_good VIN VSS VOUT PGS VREF VBN HOLD OFF PG

* local PMOS bias line
* PMOS gates on the shared VBP line cost the fast fall at 10 mA and 1.6 V 36 mV of its
* lowest output, so the cell makes its own line from a tenth of a unit on VBN, at the
* current density of VBP's unit. The line has no capacitor to VIN: with 54 fF there, the
* regulator's quiescent run stopped with 'Timestep too small' at VREF just after the
* corner of the supply ramp in 5 of 20 samples.
XMbn   bp   VBN  VSS  VSS sg13_hv_nmos w=0.3u l=12u  $ a tenth of VBN's 1u/4u unit, 10 nA at tt
XMbp   bp   bp   VIN  VIN sg13_hv_pmos w=0.3u l=12u  $ VBP's unit density, so bp sits where VBP does

* comparator, good while PGS is above VREF
* The tail is a whole unit: at a third, PG's fall 10 mV under the falling threshold
* took 34.7 us at slow on the drawn cell, and at two thirds 32.6 us, against 30 us.
XMt    tail bp   VIN  VIN sg13_hv_pmos w=1u l=4u     $ a unit, 110 nA at tt
* The pair sits in a well of its own on the tail, so a fast VIN step reaches neither
* PGS nor VREF through the gates' capacitance to the well. With the well on VIN, the fall
* to 1.6 V at 10 mA peaked 10 mV higher.
XMa    na   PGS  tail tail sg13_hv_pmos w=3u l=4u    $ 12 um2 a side, 3.5 mV of PGS in sigma with the mirror
XMb    out1 VREF tail tail sg13_hv_pmos w=3u l=4u
XMna   na   na   VSS  VSS sg13_hv_nmos w=4u l=4u     $ 16 um2 a side for the NMOS's larger spread
XMnb   out1 na   VSS  VSS sg13_hv_nmos w=4u l=4u

* hysteresis, only once PG is up, so the rising threshold stays at PGS = VREF. It is
* switched by d, which rises at the end of PG's rise. Switched by cmd, it closed a loop
* round the comparator that snapped within nanoseconds, and the regulator's quiescent
* run stopped there with 'Timestep too small' at VREF in 4 of 20 samples.
XMnh   na   na   nh   VSS sg13_hv_nmos w=2u l=4u     $ half the diode again, n Vt ln 1.5 down on the way out
XMhs   nh   d    VSS  VSS sg13_hv_nmos w=1u l=1u

* second stage and filter
XMs    out2 out1 VSS  VSS sg13_hv_nmos w=1u l=1u
XMsp   out2 bp   VIN  VIN sg13_hv_pmos w=0.3u l=6u   $ 27 nA at tt into XCf once PGS falls
XCf    out2 VSS  cap_cmim w=6.25u l=16u              $ 150 fF, 3.5 to 6.4 us of filter to the gate's threshold
* out2 starts high, so PG rises on a start only once the comparator reads VOUT good.
* Left to XMsp, it charged through the filter's time after the hold let go, and PG rose
* with VOUT at 1.03 V at fast and 1.05 V at slow. The preset is off while OFF is high:
* there the unbiased comparator let XMs draw on it, and the shutdown bench's input
* current at slow did not settle.
XMrs   out2 HOLD nrs  VIN sg13_hv_pmos w=0.5u l=0.5u
XMrs2  nrs  OFF  VIN  VIN sg13_hv_pmos w=0.5u l=0.5u

* gating, cmd high releases PG
XMhi_p hold_n HOLD VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XMhi_n hold_n HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMg1   ng1  hold_n VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XMg2   ng2  out2   ng1 VIN sg13_hv_pmos w=0.5u l=0.5u
XMg3   cmd  off_d  ng2 VIN sg13_hv_pmos w=0.5u l=0.5u
XMgn1  cmd  out2   VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMgn2  cmd  hold_n VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMgn3  cmd  off_d  VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMci_p cmd_n cmd VIN VIN sg13_hv_pmos w=0.5u l=0.5u
* cmd snapped within nanoseconds when the comparator flipped on a start, and the
* regulator's quiescent run stopped there with 'Timestep too small' at VREF in 2 of 20
* samples. 54 fF slow it to tens of nanoseconds; PG's fall on OFF does not pass cmd.
XCcmd  cmd  VSS  cap_cmim w=6u l=6u                  $ 54 fF
XMci_n cmd_n cmd VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* off line
* The hold turns the pass devices off a few ns after OFF passes the NMOS threshold, and
* at 10 mA VOUT then falls 0.1 V/ns. off_n is a pseudo-NMOS gate against 10 nA, so it
* falls near that threshold and XMpo and XMgo take PG down before the hold acts.
XMod   off_n OFF  VSS VSS sg13_hv_nmos w=2u l=0.5u
XMol   off_n bp   VIN VIN sg13_hv_pmos w=0.3u l=12u  $ 10 nA at tt, nothing while off, when bp sits at VIN
XMoi_p off_d off_n VIN VIN sg13_hv_pmos w=2u l=0.5u  $ off_d spans the strip (30 fF); at 0.5u VOUT had fallen 64 mV at fast when PG passed 0.2 V
XMoi_n off_d off_n VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMpo   PG   off_d VSS VSS  sg13_hv_nmos w=4u l=0.5u  $ four times XMpd, ahead of the gating
XMgo   g    off_n vp   vp   sg13_hv_pmos w=2u l=0.5u $ turns XMpu off at the same time, against XCm

* driver
* The driver and its gate's pull-ups run from vp, behind XRv. Straight on VOUT, PG's
* 1 pF and XCm stood on VOUT through XMpu alone, and the ring of the loop at no load and
* no capacitor read 22.95 % at slow against 20.48 % without the cell; through 40 kohm it
* read 20.64 %, and with XRv drawn 20.31 % (the loop bench at slow, Gear steps). XRv
* adds its drop to PG's with 1 Mohm to VSS, 1.2 uA through about 43 kohm at slow on top
* of XMpu's 24 kohm, against the 0.1 V of that row.
XRv    VOUT vp   VSS  rhigh w=0.5u l=10u              $ 33 kohm at tt, damps PG's load as seen from VOUT
* XMpu rises at the slew that the sink on g sets through XCm, whatever the load, and
* ends fully on. cmd_n and cmd come at VIN levels, above VOUT, so they turn XMgu off.
XMpu   PG   g    vp   vp   sg13_hv_pmos w=1u l=0.5u   $ 20 kohm at tt fully on, 24 kohm at slow
XMpd   PG   cmd_n VSS VSS  sg13_hv_nmos w=1u l=0.5u
XMgu   g    cmd  vp   vp   sg13_hv_pmos w=1u l=0.5u
XCm    g    PG   cap_cmim w=6.25u l=21.16u            $ 0.2 pF

* slew current
* XMc1's threshold stands across XR, so the current rises with VGS and falls with XR,
* both higher at slow, and the rise time spreads 1.8:1 over the corners. XMib feeds
* XMc1 only while cmd is high, and XMbd stops the whole branch at the end of the rise.
XMib   nib  bp   VIN  VIN sg13_hv_pmos w=0.3u l=8u   $ 20 nA at tt, so XMc1 sits near its threshold
XMibs  b    cmd_n nib VIN sg13_hv_pmos w=0.5u l=0.5u
XMbo   b    cmd_n VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMbd   b    d    VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XMc1   b    a    VSS  VSS sg13_hv_nmos w=1u l=1u
XMc2   c    b    a    VSS sg13_hv_nmos w=9u l=1u      $ wide, so b stays 0.14 V under VIN at slow
* 325 kohm at tt in four segments, each 24.93 um long so that their four sets of
* heads add up to those of a single 100 um resistor
XR1    a    r1   VSS  rhigh w=0.5u l=24.93u
XR2    r1   r2   VSS  rhigh w=0.5u l=24.93u
XR3    r2   r3   VSS  rhigh w=0.5u l=24.93u
XR4    r3   VSS  VSS  rhigh w=0.5u l=24.93u
XMcp   c    c    VIN  VIN sg13_hv_pmos w=9u l=1u      $ 1.6 uA at tt through XR while PG rises
XMco   m    c    VIN  VIN sg13_hv_pmos w=1u l=1u      $ 1:9
XMni   m    m    VSS  VSS sg13_hv_nmos w=3.75u l=2u
XMno   g    m    VSS  VSS sg13_hv_nmos w=0.5u l=2u    $ 1:7.5, 24 nA at tt on g

* end of the rise
* XMr copies XMpu at a twentieth. Through the slew XMpu carries 1.2 pF times the slew
* rate, six times the sink's current, so XMr stays under XMnd's copy of the sink. Once PG
* is up, g falls, XMr takes d high, and d holds g at VSS and stops the slew current.
XMr    d    g    vp   vp   sg13_hv_pmos w=0.3u l=3u   $ 1:20 of XMpu
XMnd   d    m    VSS  VSS sg13_hv_nmos w=0.5u l=2u
XMdr   d    cmd_n VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
* XMgd is weak: at 1u/0.5u the latch of d and g snapped within nanoseconds at the end
* of every rise, and the regulator's runs stopped there with 'Timestep too small' at
* VREF (the quiescent run's sample 11, the loop bench's starts from rest with no
* capacitor). It only has to hold g at VSS once PG is up.
XMgd   g    d    VSS  VSS  sg13_hv_nmos w=0.3u l=2u
.ends power_good
