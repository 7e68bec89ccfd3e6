# VOUT lifted by MP on a supply ramp with EN low

## What was seen
With EN low from the start, a 10 us ramp of VIN from 0 to 3.3 V lifted VOUT to 0.25 V at tt with no output capacitor, and to 0.134 V with 100 pF, against the project's row of at most 0.1 V (single scratch transients of the shutdown bench's free copy, schematic with the extracted core, a first enable cell in place). The peak came at VIN near 0.7 V, about 2.4 us into the ramp.

## Cause
Below about 0.7 V of VIN no transistor conducts well, so every node follows VIN by capacitive division. V2 sits at about 30 % of VIN, held down by its 4 pF Miller capacitor to a VOUT near 0 V, while MP's gate capacitance to VIN is only about 1.5 pF. MP then sees 0.4 to 0.5 V of VSG, and 700 um of it in weak inversion puts tens of microamperes into VOUT. The hold line, whose PMOS gates couple it to VIN, read off until its inverters worked near 0.7 V, and the off line sat at half of VIN, so the clamps and the 10 kohm pull-down acted late.

## Attempts
1. XMH2 raised from 2u to 10u, and an NMOS on the hold line gated by OFF (XMCN8), so the hold acts before its inverters do. With the first enable cell the peak at 100 pF fell from 0.134 to 0.065 V at tt. XMH2 at 20u gave 0.063 V, and XMH2 at 10u without XMCN8 gave 0.091 V. Kept at 10u with XMCN8; the load step at slow read 235.66 mV against 235.61 mV before.
2. With the enable cell as designed on its own bench, the peak rose to 0.158 V at tt. Its ON line was coupled up with VIN by the PMOS clamps' gates, which kept XMcs off and let sense lag, so the cell first read on. 96 fF from ON to VSS (XCon) brought the cell up off, but OFF still sat at half of VIN until VIN reached 0.8 V, because the NMOS gates on it couple it to VSS, the EN keeper's 90 um2 most of all.
3. XCon raised to 0.22 pF, 0.29 pF from VIN to OFF (XCoff), and the EN keeper shortened from 0.3u/300u to 0.15u/100u. The peak fell to 0.071 V at tt (scratch transient). PMOS clamps on V1 and V2 gated by ON, 40u and 4u, took it further to 0.058 V, but were left out because the enable cell alone meets the row.

## With the power stage drawn
With power_stage, overshoot and feedback_divider extracted, the peak through the ramp with EN low rose to 0.0968 V at tt and 0.0990 V at fast against the row's 0.1 V (`signoff sim signoff/lioq.toml shutdown` at each corner; 0.0835 V at tt with power_stage alone left as a schematic). At fast the peak comes 1.93 us into the ramp, with VIN at 0.636 V and V2 81 mV below it, so MP leaks into VOUT in weak inversion as before. In a scratch copy of the fast run, leaving out every wiring capacitance of the extracted power stage gave 0.0935 V, leaving out VIN to VOUT alone 0.0989 V and V2's two capacitances 0.1033 V, so the wiring explains about 6 mV and the drawn fingers' junctions the rest. The row holds with 1 mV to spare. XCv1, the 31 fF capacitor from V1 to VIN added to power_stage for the ring, brought the peak at fast to 0.0976 V. The next step, if the macro's wiring takes it over, is the pair of PMOS clamps on V1 and V2 gated by ON from attempt 3, which would add gate and junction capacitance on V1 that the undershoot feels.

## With bias_gen, enable and the top drawn
With every leaf extracted and the drawn top's wiring, the peak through the ramp with EN low reads 0.187 V at fast against the row's 0.1 V (`signoff sim signoff/lioq.toml shutdown --corner fast`), up from 0.0976 V. In a scratch copy of that run, cut to the first 40 us, the schematic bias_gen and enable in place of the drawn ones gave 0.112 V, the schematic bias_gen alone 0.136 V and the schematic enable alone 0.140 V. The top's wiring puts 1.1 fF on HOLD to VSS, where the estimated include had 40 fF. The drawn cells add capacitance to VSS on OFF and HOLD, so at VIN of 0.5 V OFF sits at 74 % of VIN instead of 85 %, HOLD stays at half of VIN, and XMCN8 pulls the hold line down about 0.3 us later. V2 meanwhile follows VIN only by the capacitive division of MP's gate against the 4 pF Miller capacitor (0.12 V at 0.5 V of VIN), so MP leaks into VOUT until the hold takes V2 up.

Attempts, each a scratch copy of the fast run:
1. 40 fF from HOLD to VSS, the load of the old estimate: 0.164 V.
2. 150 fF more from VIN to OFF, beside XCoff: 0.153 V; with the 40 fF on HOLD as well, 0.140 V.
3. 100 fF on HOLD with the 150 fF on OFF: 0.123 V.

None reaches 0.1 V, because below about 0.6 V of VIN the hold's PMOS pull-ups have too little overdrive whatever their gate does. The next step is a PMOS clamp on V2 gated by ON, which sits at VSS through the whole off-state ramp: attempt 3 of the first round took the peak from 0.071 to 0.058 V with it. It needs an ON port on power_stage or a V2 port on enable, so the row stays in `signoff/pending` with its figure.

## A clamp on V2 gated by ON
ON sits at VSS through the whole ramp with EN low, so power_stage now has an ON port and a PMOS clamp from V2 to VIN on it (XMC2, 10u/0.5u, the mirror image of XMH2 in the lower row). The attempts below are scratch copies of the slow run cut to the first 40 us, with only the copy whose EN is low, on the extracted cells with the Miller capacitor split behind XRz and without XCv1 (load-step-slow.md). The cut deck reads 0.2085 V where the whole bench reads 0.2088 V.

| clamp on V2 | clamp on V1 | peak at slow |
|---|---|---|
| none | none | 0.2085 V |
| 10u/0.5u | none | 0.1335 V |
| 40u/0.5u | none | 0.1229 V |
| 100u/0.5u | none | 0.1474 V |
| 10u/0.5u | 2u/0.5u | 0.1322 V |
| 20u/0.5u | 2u/0.5u | 0.1208 V |
| 40u/0.5u | 2u/0.5u | 0.1184 V |
| 40u/0.5u | 4u/0.5u | 0.1199 V |

Below about 0.9 V of VIN at slow, V2 and ON both sit near a tenth of VIN until the hold acts, 5.5 us into the ramp with VIN at 0.88 V. The clamp then has the same VSG as MP, which is 70 times wider and charges 100 pF while the clamp charges the few pF of V2. A wider clamp puts more gate on ON, which the PMOS gates couple up with VIN against XCon, so 100u did worse than 40u. V1 lags VIN too (0.2 V at 0.8 V of VIN), but MSP is a ninth of MP and a clamp on V1 gained 1 to 5 mV, so none is drawn. We draw 10u, the one finger that fits beside the V2 spine. With it, drawn and extracted, the bench reads 0.1435 V at slow (0.2088 V before) and 0.1352 V at fast (0.189 V before), against the row's 0.1 V (`signoff sim signoff/lioq.toml shutdown` at each corner). The input current with EN low is unchanged (2.55 nA at slow, 23.95 nA at fast).

The row stays missed. The clamp cannot do more while ON rises with VIN and the hold acts late, so the next step lies in the enable cell and bias_gen: ON held nearer VSS on the ramp (a larger XCon, which would also let a wider clamp work) or the hold pulled down earlier.

## ON held lower, a shorter clamp and a lighter VOUT switch
The clamp's drive comes from VIN less ON, and in the cut slow deck ON still sat at a tenth of VIN while the peak built up, about as high as V2, so XMC2 had no more VSG than MP. Three changes act on that without touching V1 or the on state:

| device | before | now | why |
|---|---|---|---|
| XCon (enable) | 12u x 12u, 0.22 pF | 19u x 12.8u, 0.36 pF | holds ON nearer VSS, so XMC2 gets more VSG than MP |
| XMC2 (power_stage) | 10u/0.5u | 10u/0.4u | more current for less gate on ON, in the same finger |
| XMsp (enable) | 20u/1u | 6u/1u | a third of the gate on OFF, so OFF, the hold and the pull-downs follow VIN sooner |

XCon now fills the free space above XCoff out to the east edge, and its top plate is reached from the ON port's riser above the bottom plate. The VOUT switch stays small against XRpd. The enable bench reads 1.2 V over 76.8 to 159 uA with VOUT held, which is 7.5 to 15.6 kohm for the whole pull-down, inside the bench's 5 to 20 kohm.

The attempts below are scratch copies of the cut slow deck and its tt and fast twins, with each change edited into the extracted netlist. Rows up to the 18u x 14u one start from the cells before these changes. The rows marked as a variant start from the drawn 0.4u XMC2 with XCon drawn at 19u x 13u for slow and fast and at 19u x 12.8u for tt, and the two rows marked drawn are whole shutdown benches (`signoff sim signoff/lioq.toml shutdown`) on the drawn cells with XMsp still at 20u/1u.

| XCon | XMC2 | other | slow | tt | fast |
|---|---|---|---|---|---|
| 12u x 12u | 10u/0.5u | before | 0.1446 V | not run | 0.1326 V |
| 20u x 20u | 10u/0.5u | | 0.0996 V | not run | not run |
| 17u x 12u | 10u/0.5u | | 0.1248 V | not run | not run |
| 17u x 13u | 10u/0.5u | | 0.1209 V | not run | not run |
| 17u x 13u | 20u/0.5u | | 0.1077 V | not run | not run |
| 17u x 13u | 40u/0.5u | | 0.1015 V | not run | not run |
| 17u x 17u | 20u/0.5u | | 0.0961 V | not run | not run |
| 17u x 17u | 40u/0.5u | | 0.0882 V | not run | not run |
| 12u x 12u | 10u/0.4u | | 0.1238 V | not run | not run |
| 17u x 13u | 10u/0.4u | | 0.1019 V | not run | not run |
| 18u x 14u | 10u/0.4u | | 0.0969 V | not run | 0.0966 V |
| 19u x 13u | 10u/0.4u | drawn | 0.0977 V | not run | 0.0971 V |
| 19u x 12.8u | 10u/0.4u | drawn | 0.0982 V | 0.1016 V | 0.0974 V |
| variant | 10u/0.4u | XMH1 and XMH2 at 0.4u | 0.0970 V | 0.1003 V | 0.0946 V |
| variant | 10u/0.4u | XMi3n 2u/0.45u | 0.0969 V | not run | 0.0946 V |
| variant | 10u/0.4u | XMi3n 4u/0.45u | 0.0967 V | 0.0990 V | 0.0924 V |
| variant | 10u/0.4u | XMsp 40u/1u | not run | 0.1095 V | not run |
| variant | 10u/0.4u | XMsp 20u/0.5u | 0.0940 V | 0.0964 V | 0.0926 V |
| variant | 10u/0.4u | XMsp 10u/1u | 0.0953 V | 0.0988 V | not run |
| variant | 10u/0.4u | XMsp 6u/1u | not run | 0.0980 V | not run |

A 17u square and a wider clamp do better, but neither fits. The cell's height above XCoff leaves about 13 um, and a second finger of XMC2 would move the V2 spine and its port. XMsp at 0.5u does best of the switch sizes but moves its stripes onto the OFF port's riser, so 6u/1u is drawn in the same place. The hold pull-ups at 0.4u and a wider XMi3n gain 1 to 3 mV each and are left out.

The size of XCon was then set by the enable bench, not by the ramp. With 19u x 13u drawn, the regulator's enable bench stopped with 'Timestep too small' (trouble with node vin) 6.0 us into the supply ramp at slow and 3.3 V. With 18.8u x 13u it stopped at the falling EN edge at fast and 3.3 V (59.92 ms), and the cell's own sign-off (`signoff run signoff/enable.toml`) stopped 4.1 us into the supply ramp at tt and 3.3 V on the drawn 19u x 12.8u with XMsp at 6u, before a strip of TopMetal1 at XCon's top plate was widened for DRC. None of these runs showed anything out of the way on the cell's nodes before the stop, and a scratch copy of the first one ran through without KLU, so we take it for the solver's trouble with this netlist rather than a fault of the circuit. In scratch copies of the slow 3.3 V deck, with only the capacitor's size edited, about half of the sizes between 12u x 12u and 19u x 13.2u stopped the same way, the old 12u x 12u among them. 19u x 12.8u ran through at every point of both benches and is drawn. Any later change to the enable cell should rerun both benches at all six points for this reason.

With the three changes drawn and extracted, `signoff sim signoff/lioq.toml shutdown --corner tt,slow,fast -j 2` reads 0.0974 V at tt, 0.0946 V at slow and 0.0942 V at fast, against 0.1448 V at slow and 0.1328 V at fast before, and the row's 0.1 V. The input current with EN low reads 10.28 nA at tt, and 2.75 nA at slow and 23.96 nA at fast as before. The extracted power stage carries the same capacitances on V1 as before, and 0.25 fF more wiring from V2 to VIN. The rest of the drawn regulator reads as follows (`signoff sim signoff/lioq.toml BENCH`, corners as given).

| bench | corners | figure |
|---|---|---|
| enable | tt, slow, fast | rising 0.83805 V (slow, 3.3 V), falling 0.42666 V (fast, 1.6 V), hysteresis 62.42 mV (slow, 1.6 V), 28.59 nA with EN high |
| enable_edges | slow, fast | exactly one change of state of ON and of OFF on each edge, at 0 and 10 mA |
| wake | slow | settling 43.51 us from the EN edge (43.85 us before), 48.40 us after the supply, peak 1.2017 V |
| load_step | slow | undershoot 212.22 mV, overshoot 138.70 mV, settling 5.61 us |

`signoff run signoff/power_stage.toml` and `signoff run signoff/enable.toml` pass, and so do `signoff run signoff/lioq_ldo.toml --only drc` and `--only lvs` on the macro rebuilt with `make top`; the macro's other items and its wiring include were not rerun. The row holds with 2.6 mV to spare at tt, so capacitance that the macro adds on ON, or that it takes from OFF, will show here first.

## Charge into VOUT at the NMOS and PMOS corners apart
The peak through the ramp with EN low is a charge budget. Whatever flows into VOUT before the enable cell's pull-down gets going stays on the 100 pF, so 1 pC is 10 mV. To see where it comes from we cut the shutdown bench to its copy with EN low and the first 40 us, and put a zero-volt sensor in every leaf's VOUT port and in the drains of MP, MSP and the two replicas, integrated up to the peak. power_stage is the extracted netlist of commit 03891a4 with XMrsp, XMrp, XML1 and XML2 added as schematic devices, every other leaf is extracted and the drawn top's wiring is in. The cut deck reads 0.0973 V at tt, 0.0943 V at slow and 0.0943 V at fast, against the whole bench's 0.0974, 0.0946 and 0.0942 V in the review. Beside the three corners we ran scratch corners with the MOS corners apart: sf (slow NMOS, fast PMOS) and fs at 3.3 V and 27 C, at 3.3 V and 85 C with the bcs resistors and capacitors, and at 1.6 V and -20 C with wcs, and ss and ff at 3.3 V and 27 C, which separate the process from the supply and temperature.

The charges up to the peak, in pC, before any change (the rest is error_amp, the divider, overshoot, bias_gen, and power_stage's and the top's wiring to VOUT):

| corner | MOS | VIN, temp | peak | MP | MSP | Miller capacitors | replicas | enable pull-down | rest |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 3.3 V, 27 C | 97.3 mV | 5.94 | 0.81 | 2.87 | 0.10 | -0.27 | 0.27 |
| scratch | ss | 3.3 V, 27 C | 101.9 mV | 6.16 | 0.83 | 3.15 | 0.10 | -0.34 | 0.30 |
| scratch | ff | 3.3 V, 27 C | 92.0 mV | 5.70 | 0.79 | 2.62 | 0.10 | -0.24 | 0.23 |
| scratch | sf | 3.3 V, 27 C | 114.5 mV | 6.27 | 2.20 | 2.84 | 0.13 | -0.23 | 0.25 |
| scratch | fs | 3.3 V, 27 C | 81.4 mV | 4.89 | 0.31 | 2.91 | 0.08 | -0.34 | 0.30 |
| slow | ss | 1.6 V, -20 C | 94.3 mV | 5.26 | 0.62 | 3.46 | 0.09 | -0.31 | 0.32 |
| scratch | sf | 1.6 V, -20 C | 107.7 mV | 5.33 | 2.10 | 3.16 | 0.11 | -0.19 | 0.26 |
| scratch | fs | 1.6 V, -20 C | 74.6 mV | 4.01 | 0.20 | 3.18 | 0.06 | -0.31 | 0.32 |
| fast | ff | 3.3 V, 85 C | 94.3 mV | 6.37 | 0.94 | 2.06 | 0.11 | -0.21 | 0.15 |
| scratch | sf | 3.3 V, 85 C | 115.2 mV | 6.99 | 2.19 | 2.25 | 0.14 | -0.20 | 0.15 |
| scratch | fs | 3.3 V, 85 C | 84.1 mV | 5.58 | 0.46 | 2.34 | 0.09 | -0.28 | 0.22 |

MP's channel carries most of it. Its channel current (the PSP model's ids, integrated) is 5.83 of MP's 5.94 pC at tt and 6.16 of 6.27 pC at sf, so its drain junction and overlap bring about 0.1 pC. MP conducts from 1.3 to 2.3 us into the ramp at tt, with VIN between 0.45 and 0.75 V, and peaks at 10 uA near 2 us, while V2 sits at 0.09 to 0.17 V. Until then V2 only follows VIN through MP's gate capacitance against the 4 pF Miller capacitors to VOUT, and XMC2 on the on line (at 0.06 V then) has too little VSG to pull it up. MSP is the same story on V1, which has no clamp on the on line. Its pull-up XMH1 waits for the hold line, and an NMOS (XMCN8, gated by OFF) pulls that line down. With a slow NMOS the hold comes late (0.30 V at 2.25 us at sf against 0.08 V at tt), and a fast PMOS MSP leaks more meanwhile, so MSP's share grows from 0.8 pC at tt to 2.2 pC at sf. The Miller capacitors bring 2.1 to 3.5 pC as V2 comes up to VIN. That charge moves with V2 but cannot be avoided, since V2 must end at VIN, and an earlier V2 only brings it earlier. The replicas return 0.06 to 0.14 pC through current_limit's sense resistor (XMrp 0.087 and XMrsp 0.013 pC at tt), and the lifts stay off, since XMoff holds LIFT at VIN. The enable cell's pull-down takes only 0.2 to 0.34 pC before the peak, because its switch waits for OFF.

At 3.3 V and 27 C a slow NMOS adds 20 to 22 mV (ss against fs, sf against ff) and a fast PMOS 10 to 13 mV (sf against ss, ff against fs). The corner with both, sf, reads 0.1145 V, and 0.1152 V at 85 C, above the 0.1 V row, while the three locked corners pair the NMOS and PMOS alike and land between 0.094 and 0.097 V.

Attempts, each a scratch copy of the cut deck with the netlist edited. The rows marked all corners were run at the nine corners above other than ss and ff at 27 C, the others at the corners named.

| attempt | where | tt | sf, 27 C | other corners |
|---|---|---|---|---|
| none | | 97.3 mV | 114.5 mV | worst 115.2 mV (sf, 85 C) |
| V1 clamp on ON, 1u/0.4u | power_stage | 92.1 mV | 96.4 mV | |
| XMC2 20u/0.4u | power_stage | 81.6 mV | 99.4 mV | |
| XMC2 40u/0.4u, all corners | power_stage | 71.8 mV | 90.3 mV | worst 90.3 mV (sf, 27 C) |
| XMCN8 4u/0.5u | bias_gen | 92.2 mV | 104.4 mV | |
| XMH1 and XMH2 gated by ON instead of HOLD | a bound for a hold as early as ON | | 88.5 mV | 86.0 mV (sf, 85 C) |
| V1 clamp 1u/0.4u and XMCN8 4u, all corners | both | 90.6 mV | 96.5 mV | worst 97.4 mV (sf, 85 C) |
| XMC2 20u and XMCN8 4u | both | | 87.6 mV | 85.1 mV (sf, 85 C) |
| XMC2 30u and XMCN8 4u, all corners | both | 70.4 mV | 80.9 mV | worst 80.9 mV (sf, 27 C) |
| XMC2 40u and XMCN8 4u, all corners | both | 66.9 mV | 77.4 mV | worst 77.6 mV (sf, -20 C) |
| XMC2 40u and XMCN8 8u | both | | 74.6 mV | 69.1 mV (sf, 85 C) |
| XMC2 40u and XMCN8 2u | both | | 80.7 mV | 79.6 mV (sf, -20 C) |

A clamp on V1 takes MSP's share away (2.20 to 0.16 pC at sf) but leaves MP's, and even a hold as early as the on line leaves 88.5 mV at sf. A wider XMC2 halves MP's share at every corner (6.27 to 2.99 pC at sf with 40u), but at sf MSP's share then grows to 2.9 pC and the peak stays at 0.090 V. A wider XMCN8 brings the hold, and with it XMH1 on V1, forward at a slow NMOS, and that takes MSP's share back down, to 1.6 pC with 4u and 1.9 pC with 2u. We take XMC2 at 40u with XMCN8 at 2u/0.5u, which is off V1 and keeps bias_gen's rows of units as they are: 2u is the widest unit of XMCN8's row already, and 4u would have raised the row. XMC2's three new fingers add about 12 um2 of gate to the on line, which now rises a little further with VIN (0.083 V against 0.062 V at 2 us at tt), and their drain junctions and overlaps to V2 (3.4 um2 and 21 um of junction each), but nothing to V1. The clamp on the supply-fall follower's node nm (see the note on that node with EN low) adds gate to the on line too, and on its own raised the peak at tt from 97.3 to 98.3 mV.

With XMCN8 at 2u drawn, overshoot drawn with its clamp on nm, and XMC2 at 40u as four fingers of the extracted 10u one in the scratch power_stage, the cut deck reads:

| corner | MOS | VIN, temp | peak | MP | MSP | Miller capacitors |
|---|---|---|---|---|---|---|
| tt | tt | 3.3 V, 27 C | 68.7 mV | 3.03 | 0.70 | 3.02 |
| scratch | ss | 3.3 V, 27 C | 72.8 mV | 3.18 | 0.72 | 3.24 |
| scratch | ff | 3.3 V, 27 C | 64.2 mV | 2.87 | 0.67 | 2.78 |
| scratch | sf | 3.3 V, 27 C | 81.2 mV | 3.06 | 1.90 | 3.01 |
| scratch | fs | 3.3 V, 27 C | 60.6 mV | 2.72 | 0.25 | 2.98 |
| slow | ss | 1.6 V, -20 C | 71.9 mV | 2.94 | 0.52 | 3.50 |
| scratch | sf | 1.6 V, -20 C | 80.2 mV | 2.83 | 1.69 | 3.31 |
| scratch | fs | 1.6 V, -20 C | 59.7 mV | 2.42 | 0.15 | 3.20 |
| fast | ff | 3.3 V, 85 C | 61.4 mV | 3.04 | 0.80 | 2.24 |
| scratch | sf | 3.3 V, 85 C | 77.5 mV | 3.22 | 2.00 | 2.43 |
| scratch | fs | 3.3 V, 85 C | 58.2 mV | 2.92 | 0.37 | 2.47 |

The whole shutdown bench on the same netlists reads 68.7 mV at tt, 71.9 mV at slow, 61.4 mV at fast and 81.3 mV at sf (3.3 V, 27 C), and with power_stage as its schematic (XMC2 at w=40u ng=4) 64.9, 67.9, 58.5 and 74.7 mV. The project's own row of at most 0.09 V, beside the 0.1 V one, holds this figure at every corner. The largest share left is MSP's at sf, where the hold still comes late. With XMC2 at one 10u finger and the other two changes, the cut deck read 94.9 mV at tt, 93.4 mV at slow, 90.1 mV at fast and 107.9 mV at sf, so the four fingers are what meets the row.

The same netlists against the benches that the three changes touch, in scratch runs beside runs of the netlists before the changes: the load step at slow reads 212.30 mV of undershoot (212.23 mV before); wake at slow settles in 43.50 us at worst (43.48 us) and 48.42 us after the supply (48.43 us); the lowest output after a fast fall at fast is 1.1643 V (1.1654 V), 2.67 us outside 2 % (2.47 us); the line step's peak at fast is 1.2872 V as before. The EN edge bench at slow and fast counts exactly one change of state of ON and of OFF on each edge, and start-up at tt settles in 16.6 us with a peak of 1.2165 V. These figures carry the wiring of the power stage as it was drawn before the replicas, and none for the new fingers of XMC2, so they must be taken again once power_stage is drawn. The enable cell's own bench loads ON with 400 fF in place of the regulator's gates, and was left as it is.

## Drawn
XMC2 is drawn as one device of four 10u fingers below the V2 spine, its outer stripes the drains (`doc/notes/power-stage-layout.md`), with the current limit's replicas, lifts and kick in the same cell and the top's wiring of the current limit and of overshoot's new ON pin. On that netlist the whole shutdown bench read 74.4 mV at tt, 79.5 mV at slow and 64.6 mV at fast (`signoff sim signoff/lioq.toml shutdown` at each corner, commit b593395), and with the current limit's replicas at half size 73.0, 78.0 and 63.5 mV in the clean-clone `.ci/run` of commit 1274214, against the row's 90 mV. The rise over the scratch netlist's 68.7, 71.9 and 61.4 mV comes with the drawn cell, whose clamp drains put more junction on V2 than the kit's model assumes for the schematic and whose extracted wiring was not in the scratch runs. The skewed corners were not run on the drawn netlist.
