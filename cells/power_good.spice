* power_good: PGS against VREF with hysteresis, a filter on the falling edge, and a slew-limited PG driver
.subckt power_good VIN VSS VOUT PGS VREF VBP HOLD OFF PG

* comparator, good while PGS is above VREF
XMt    tail VBP  VIN  VIN sg13_hv_pmos w=0.5u l=6u   $ a third of a unit, 32 nA at tt
XMa    na   PGS  tail VIN sg13_hv_pmos w=3u l=4u     $ 12 um2 a side for the threshold's spread
XMb    out1 VREF tail VIN sg13_hv_pmos w=3u l=4u
XMna   na   na   VSS  VSS sg13_hv_nmos w=4u l=4u
XMnb   out1 na   VSS  VSS sg13_hv_nmos w=4u l=4u

* hysteresis in the good state
XMnh   na   na   nh   VSS sg13_hv_nmos w=2u l=4u     $ half of the diode again, n Vt ln 1.5 lower on the way down
XMhs   nh   cmd  VSS  VSS sg13_hv_nmos w=1u l=1u

* second stage and filter
XMs    out2 out1 VSS  VSS sg13_hv_nmos w=1u l=1u
XMsp   out2 VBP  VIN  VIN sg13_hv_pmos w=0.3u l=6u   $ 20 nA at tt charges XCf after PGS falls
XCf    out2 VSS  cap_cmim w=10u l=10u                $ 150 fF

* gating, cmd high lets PG rise
XMhi_p hold_n HOLD VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XMhi_n hold_n HOLD VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMg1   ng1  hold_n VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XMg2   ng2  out2   ng1 VIN sg13_hv_pmos w=0.5u l=0.5u
XMg3   cmd  OFF    ng2 VIN sg13_hv_pmos w=0.5u l=0.5u
XMgn1  cmd  out2   VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMgn2  cmd  hold_n VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMgn3  cmd  OFF    VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMci_p cmd_n cmd VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XMci_n cmd_n cmd VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* driver
XMpu   PG   g    VOUT VOUT sg13_hv_pmos w=1u l=0.5u   $ 20 kohm at tt fully on
XMpd   PG   cmd_n VSS VSS  sg13_hv_nmos w=1u l=0.5u
XMgu   g    cmd  VOUT VOUT sg13_hv_pmos w=1u l=0.5u
XCm    g    PG   cap_cmim w=11.5u l=11.5u             $ 0.2 pF, sets the slew with the sink on g

* slew current, an NMOS threshold across rhigh, only while PG rises
XMib   nib  VBP  VIN  VIN sg13_hv_pmos w=0.3u l=8u   $ 15 nA at tt
XMibs  b    cmd_n nib VIN sg13_hv_pmos w=0.5u l=0.5u
XMbo   b    cmd_n VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XMbd   b    d    VSS  VSS sg13_hv_nmos w=0.5u l=0.5u
XMc1   b    a    VSS  VSS sg13_hv_nmos w=1u l=1u
XMc2   c    b    a    VSS sg13_hv_nmos w=9u l=1u
* 325 kohm at tt in four segments, each 24.93 um long so that their four sets of
* heads add up to those of a single 100 um resistor
XR1    a    r1   VSS  rhigh w=0.5u l=24.93u
XR2    r1   r2   VSS  rhigh w=0.5u l=24.93u
XR3    r2   r3   VSS  rhigh w=0.5u l=24.93u
XR4    r3   VSS  VSS  rhigh w=0.5u l=24.93u
XMcp   c    c    VIN  VIN sg13_hv_pmos w=9u l=1u
XMco   m    c    VIN  VIN sg13_hv_pmos w=1u l=1u      $ 1:9
XMni   m    m    VSS  VSS sg13_hv_nmos w=3.75u l=2u
XMno   g    m    VSS  VSS sg13_hv_nmos w=0.5u l=2u    $ 1:7.5

* end of the rise
XMr    d    g    VOUT VOUT sg13_hv_pmos w=0.3u l=3u   $ 1:20 of XMpu
XMnd   d    m    VSS  VSS sg13_hv_nmos w=0.5u l=2u
XMdr   d    cmd_n VSS VSS  sg13_hv_nmos w=0.5u l=0.5u
XMgd   g    d    VSS  VSS  sg13_hv_nmos w=1u l=0.5u
.ends power_good
