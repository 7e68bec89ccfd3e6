* power_stage: sub-power and main power PMOS, their replicas and lifts, and the hold that keeps both off
.subckt power_stage VIN VOUT V1 V2 HOLD ON ISP IMP LIFT KICK
XMsp   VOUT V1 VIN VIN sg13_hv_pmos w=120u l=0.4u ng=12  $ 1.2 mA at 1.6 V ss -20 C with V1 at 0.35 V; at 80u a 0 to 10 mA step at ss, 1.6 V, 85 C dipped 305 mV before MP woke
XMp    VOUT V2 VIN VIN sg13_hv_pmos w=660u l=0.4u ng=66  $ 10 mA within VSD 0.35 V, ss -20 C, V2 at 0.15 V (0.23 V on the cell's bench); shares the rows' 78 fingers with MSP
* hold of the pass devices: bias_gen pulls HOLD low while VIN lacks headroom, while the
* bias is dead with VOUT down, and while EN is low
XMH1   V1 HOLD VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1     $ outruns the error amplifier on V1
XMH2   V2 HOLD VIN VIN sg13_hv_pmos w=10u l=0.5u ng=1    $ outruns the second stage on V2, and lifts V2 ahead of MP on a ramp with EN low
* ON sits at VSS through a supply ramp with EN low, where the hold comes late
XMC2   V2 ON   VIN VIN sg13_hv_pmos w=40u l=0.4u ng=4    $ four fingers of 10u, so V2 follows a ramp with EN low before MP leaks; the least length for the most drive per gate on ON

* current limit: replicas into current_limit, lifts on its LIFT line
XMrsp  ISP V1  VIN VIN sg13_hv_pmos w=0.75u l=0.4u ng=1  $ 1:160 replica of MSP, at its length
XMrp   IMP V2  VIN VIN sg13_hv_pmos w=4.7u l=0.4u ng=1   $ 1:140 replica of MP, under half a finger, so that it passes half as much into VOUT while V2 lags VIN
XML1   V1 LIFT VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1     $ V1 lift, outruns the error amplifier's ceiling
XML2   V2 LIFT VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1     $ V2 lift
XMK2   V2 KICK VIN VIN sg13_hv_pmos w=10u l=0.4u ng=1    $ kick of V2 after a short, 10x its mirror input in current_limit
.ends power_stage
