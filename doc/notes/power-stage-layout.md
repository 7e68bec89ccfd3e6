# Power stage layout: straps, cut counts and ring surprises

The cell is drawn by `layout/power_stage.tcl` from the kit's hv PMOS generator. MP and MSP stand in two rows of 10 um fingers, with MSP at the east end of each row. Every source and drain stripe carries a 0.48 um Metal2 line over its whole finger. In the upper row the sources run up to a VIN strap and the drains down to the VOUT strap between the rows. The lower row does the same the other way round, so each row is fed from both sides and no finger is more than one finger length from a strap. A strap is a stack of plates from Metal2 to TopMetal1 over the same box, with full via arrays between them.

| device | units | place |
|---|---|---|
| MP | 2 x 35 fingers of 10u/0.4u | west part of both rows |
| MSP | 2 x 4 fingers of 10u/0.4u | east end of both rows, facing error_amp |
| XMH2 | 1 finger of 10u/0.5u | west end of the upper row, beside the V2 spine |
| XMH1 | 1 finger of 2u/0.5u | east end of the upper row, beside the V1 spine |
| XMC2 | 4 fingers of 10u/0.4u, one device | west end of the lower row, centred below the V2 spine |
| XMrp | 1 finger of 5u/0.4u | lower half of the lower row, its drain stripe one pitch (0.78 um) west of MP's first stripe |
| XML2 | 1 finger of 4u/0.4u | between the rows at the west end, below XMH2, west of the V2 spine |
| XMrsp | 1 finger of 0.5u/0.4u | lower row, on the row's centre line just east of the V1 spine |
| XML1 | 1 finger of 1u/0.4u | lower row, above XMrsp |
| XMK2 | 1 finger of 10u/0.4u | upper row, between the V2 spine and MP |

The current limit's replicas and lifts sit in the lower row, and the kick of V2 (XMK2) in the upper row. The replica of MP (XMrp) is half a 10 um finger at MP's west end, with the same length, orientation and strap feed. It fills the lower half of its place, from the bottom edge of MP's fingers to the row's centre line, so it differs from the lower half of an MP finger only in its own diffusion and its drain, which stays on its finger. The replica of MSP (XMrsp) is a 0.5 um finger of the same length on the centre line of MSP's lower-row fingers. XMK2 takes the empty place between the V2 spine and MP's first finger in the upper row, with its drain on the spine and its source stripe up to the upper VIN strap. Both replicas, both lifts and the kick lie inside the one ntap ring.

One ntap ring runs round everything, with its top and bottom sides under the VIN straps and tied to them by a row of Via1 cuts. The hold pull-ups, XML2, XMrsp and XML1 take their sources from the ring sides next to them, and XMrp and XMC2 take theirs down into the lower VIN strap. Both gate lines of every row reach V2 at the west end and V1 at the east end, on a Metal2 spine except for the lower row's lower V2 line, which reaches V2 through a drain of XMC2 (see the four-finger ON clamp below). XMrp is drawn without its top gate contact, and its bottom contact lies on the lower row's lower V2 gate line. XMrsp's gate reaches the V1 spine on a 1.5 um Metal1 line. The lifts' drains join the spines on Metal2. The HOLD line runs on Metal1 along the top of the upper row, and the ON line that gates XMC2 along the bottom of the lower row, each 0.6 um beyond its pin's level and clear of the gate lines, and each steps to a via and its Metal2 pin on the east edge. The lifts' gate line (LIFT) and XMrp's drain line (IMP) run east on Metal3 over the lower row, near its top and its bottom (LIFT from a drop below XML2), and XMrsp's drain (ISP) goes up to Metal3 just east of its drain stripe and runs east on the row's centre line. East of the ring all three step down on Metal3 across ON to their pins.

The KICK line must stay clear of V1, and the V1 spine runs almost the whole height of the cell, so KICK goes round below it. XMK2 is drawn without its top gate contact, so the upper V2 gate line passes over the end of its gate. Its bottom contact carries KICK, and the upper row's lower V2 gate line steps 0.48 um down round that contact to reach the spine. From the contact, KICK runs west on Metal1 to a via stack beside the V2 spine (x = 3.9), down the west end on Metal4 outside the strap plates, and east on Metal1 under the lower VIN strap at y = 0.1, below the ring, to its pin. Its closest approach to the V1 spine is the 4.9 um below the spine's foot, with the ON line and the ring side between them.

The cell is 46.48 um by 38.75 um (1,801 um2, the area that LVS prints), with its bounding box from (0, -0.35) to (46.48, 38.4). It was 40.18 um by 38.4 um (1,543 um2) until the 31 fF capacitor XCv1 from V1 to VIN was added east of the ring (`doc/notes/loop-damping.md`, its sixth part). XCv1 has since been taken out again (the seventh part of the same note). The outline is kept, down to the 0.35 um under the lower VIN strap that its plate took, so that the macro's floorplan holds. The current limit's devices fit inside it: MP, MSP, the V1 spine and the east end of the ring moved 2.84 um east into the room that XCv1 had left, the ring's east side now lies at x = 42.02 um, and the new pins use the rest. The kick and the four-finger ON clamp took no room from the outline.

## Pins

The west edge lies on the macro's edge, second_stage lies north of MP and error_amp east of MSP.

| pin | layer | place (cell coordinates, um) |
|---|---|---|
| VIN | TopMetal2, 12 um by 38.4 um | west edge, over both VIN straps, joined to them by TopVia2 |
| VOUT | TopMetal1, the 6 um VOUT strap | west edge, under the VIN bar |
| V2 | Metal2 | north edge, top of the V2 spine at x = 3.2 |
| V1 | Metal2 | east edge, y = 30.8 |
| HOLD | Metal2 | east edge, y = 33.5 |
| ON | Metal2 | east edge, y = 4.9, level with the bottom of the lower row |
| LIFT | Metal2, 0.4 um | east edge, y = 3.1, from x = 44.4 |
| ISP | Metal2, 0.4 um | east edge, y = 2.1, from x = 43.7 |
| IMP | Metal2, 0.4 um | east edge, y = 1.1, from x = 43.0 |
| KICK | Metal2, 0.4 um | east edge, y = 0.1, from x = 42.3 |

The four pins of the current limit lie together at the south end of the east edge, below ON, 1.0 um apart with their centres 0.45 to 3.45 um above the cell's south edge, so that current_limit can reach them from the east or round the south-east corner from below.

Note that the VOUT pin lies under the VIN bar, so the macro must reach VOUT on TopMetal1 from the west and VIN on TopMetal2.

## Resistance and current density

The extraction is capacitance only, so the script counts each power path itself from its own geometry. `layout/path_resistance.tcl` takes a path as a list of metal pieces and via arrays, and sums them with the typical sheet and cut resistances of the SG13G2 Process Specification (sections 2.13 and 2.14). It judges every piece at 35 mA, the most that the current limit holds into a short, against the current rule of section 2.15 of the same document, which holds for 11 years at 105 C. The script stops with an error if either path is over 0.25 ohm or any piece is over its rule, and then writes no GDS.

We make these simplifications:
- The plates of a strap carry current only across their thickness, between arrays stacked over the same box.
- The TopMetal1 of a strap, the Metal2 plate and each finger's stripe are fed from one end and give up their current evenly along their length, so each counts a third of its end-to-end resistance.
- The short run of a stripe from its finger to its strap carries the whole current of that stripe.
- Every cut of an array carries an equal share.
- The whole current is taken through MP's and MSP's stripes together. The replicas, the lifts, the kick and the ON clamp are left out, since they carry a 140th and a 160th of it or nothing. The contacts and the Metal1 of the fingers are left out, since every stripe has a Via1 cut every 0.41 um along it.

The figures below were printed by `make cell CELL=power_stage` for this commit (script geometry, not extraction), at 35 mA.

| piece | VIN | VOUT |
|---|---|---|
| TopMetal2 bar | 0.0066 ohm, 17.5 mA in 5 um of 80 | |
| TopVia2 | 24 cuts, 0.0458 ohm, 1.46 mA/cut of 10 | |
| TopMetal1 straps | 0.0200 ohm, 17.5 mA in 5 um of 75 | 0.0482 ohm, 35 mA in 6 um of 90 |
| TopVia1 | 400 cuts, 0.0055 ohm, 0.088 mA/cut of 1.4 | 240 cuts, 0.0092 ohm, 0.146 mA/cut of 1.4 |
| Via4, Via3, Via2 | 1,440 cuts each, 0.0063 ohm each, 0.024 mA/cut of 0.4 | 864 cuts each, 0.0104 ohm each, 0.041 mA/cut of 0.4 |
| Metal2 plates | 0.0021 ohm | 0.0013 ohm |
| Metal2 stripes | 42 stripes, 0.0172 ohm, 0.83 mA of 0.96 | 40 stripes, 0.0180 ohm, 0.88 mA of 0.96 |
| Via1 | 1,008 cuts, 0.0089 ohm, 0.035 mA/cut of 0.4 | 960 cuts, 0.0094 ohm, 0.036 mA/cut of 0.4 |
| total | 0.1248 ohm (4.37 mV) | 0.1173 ohm (4.10 mV) |

The densest pieces are the stripes, at 87 % of the rule on VIN and 91 % on VOUT, so nothing had to be widened for 35 mA. The next densest piece is the VOUT strap's TopMetal1, at 39 %. The cut counts were checked against the written GDS, where KLayout found 2,304 cuts on each of Via2, Via3 and Via4 besides the 9 Via2 and 2 Via3 cuts of the signal lines, 640 on TopVia1 and 24 on TopVia2, and 24 Via1 cuts on each of the 82 stripes of MP and MSP. The cuts are the largest share. With the kit's highest cut resistances (20 ohm for Via1 to Via4, 4 ohm for TopVia1 and 2.2 ohm for TopVia2) the same pieces give 0.209 ohm for VIN and 0.174 ohm for VOUT. `tests/test_path_resistance.py` checks the count and the sum on a path with a known number of cuts at each level.

## Results

`signoff run signoff/power_stage.toml` passes DRC, LVS and extraction, and its planted fault (the lower row's gate lines left off both spines) is caught by LVS. The drop row gives MP's source-drain drop at 10 mA with V2 at 0.15 V on the extracted cell. Its deck ties ISP and IMP to VOUT and LIFT and KICK to VIN, so the lifts and the kick are off and XMrp carries its 71st share of the load into VOUT beside MP. The figures before the current limit are in parentheses.

| corner | drop |
|---|---|
| tt | 0.0694 V (0.0704 V) |
| slow | 0.2088 V (0.2132 V) |
| fast | 0.0627 V (0.0636 V) |

Before the current limit, the extraction gave 317 fF of wiring, most of it VIN to VOUT (189 fF, mainly between the interleaved stripes) and V2 to VIN (64 fF). Without XCv1, V1 carries 16.6 fF of wiring (18.6 fF with it). The schematic's estimate of 50 fF on VOUT is gone. With the cell drawn, `signoff sim signoff/lioq.toml load_step --corner slow` gave an undershoot of 222.83 mV (235.46 mV before), an overshoot of 145.58 mV (154.58 mV) and a settling time of 5.108 us (4.907 us). The line row at slow stayed at 0.0183 % (`signoff sim signoff/lioq.toml line --corner slow`). The larger VIN to VOUT capacitance acts as output capacitance here because VIN is an ideal source, and the capacitance on V2 slows the settling.

## Via1 at the HOLD exit
The first DRC run reported V1.c and V1.c1 at the HOLD via. The HOLD line was 0.2 um tall, which leaves 0.005 um of Metal1 round a 0.19 um cut. The via now sits on a 0.3 um pad, and the line moved up 0.08 um to keep 0.18 um from the gate lines below it.

## Thick oxide over a lone ring side
The same run reported TGO.f on the ring's top side. Magic writes the thick-oxide marker 0.27 um beyond the hv tap diffusion, which gives 0.84 um over the 0.3 um ring, under the 0.86 um minimum. The sides near the devices merge with the devices' marker, but the top and bottom sides lie 2.5 um away. The script widens the tap diffusion of those two sides by 0.04 um on each edge.

## NWell round the widened tap
The wider tap then missed NW.e1 by 0.01 um, because the script's NWell reached only 0.8 um beyond the ring's centre line. It now reaches 1.0 um above and below.

LVS matched at the first run.

## ON clamp
XMC2 and its ON line passed DRC and LVS at the first run (`signoff run signoff/power_stage.toml`, SIGNOFF PASS, planted fault caught). The ON line crosses under the V1 spine and adds 0.50 fF on V1, and the drain of XMC2 and the line add 3.7 fF from ON to V2. The drop row takes ON at VIN in its deck, benches/blocks/power_stage_drop.sp.

## Current limit devices
XMrp, XML2, XMrsp and XML1 and the three pins were drawn inside the old outline, as the floorplan above describes. LVS matched at the first run. The first DRC run reported M1.d (0.09 um2 of Metal1 at least) at the lower gate contacts of XML2, XMrsp and XML1, which nothing is wired to, because the generator's contact pad is only 0.36 um by 0.16 um. Leaving those contacts out with the generator's own option moved each device 0.095 um down against its drawn wiring, and XMrsp's gate line then came within 0.17 um of its source's Metal1 to the ring (M1.b). The contacts are therefore kept, and the script widens each to 0.48 um by 0.21 um. The second run passed DRC and LVS, and `signoff run signoff/power_stage.toml` ended in SIGNOFF PASS with the planted fault caught by LVS.

The capacitance below is the sum of every extracted capacitance on the net in build/extracted/power_stage.spice, before the current limit (the cell of commit 03891a4, whose ON clamp makes it more than the 317 fF above) and after it.

| net | before | after | added |
|---|---|---|---|
| V1 | 16.89 fF | 17.74 fF | 0.85 fF |
| V2 | 98.29 fF | 100.74 fF | 2.45 fF |
| ISP | | 2.66 fF | |
| IMP | | 11.14 fF | |
| LIFT | | 7.65 fF | |
| all wiring | 326.8 fF | 349.5 fF | 22.7 fF |

Most of V1's addition is ISP's drain line beside the V1 spine (0.41 fF) and 0.43 fF more to VIN, where XMrsp's gate line and XML1's drain lie beside their sources' Metal1. The Metal3 lines add 0.21 fF (LIFT) and 0.10 fF (IMP) where they cross the spine. V2 gains 0.76 fF to IMP and 0.59 fF to LIFT from the Metal3 lines over the lower row, 0.36 fF to each of HOLD and ON, whose lines grew by 2.84 um with the rows, and 0.32 fF net to VIN and VOUT. The V1 and V2 additions on the macro still take the top wiring on top of these.

The regulator was then simulated with this extracted cell in place of the schematic power_stage (current_limit still a schematic, every other leaf extracted), with `signoff sim` on a copy of the regulator's configuration. The schematic figures come from the same command on the same configuration with power_stage as a schematic.

| run | power_stage schematic | power_stage extracted |
|---|---|---|
| load_step, slow: undershoot | 222.67 mV | 212.23 mV |
| load_step, slow: overshoot | 147.88 mV | 138.14 mV |
| load_step, slow: settling | 5.542 us | 5.638 us |
| overload, tt: knee | 20.10 mA | 20.10 mA |
| overload, tt: held into 1 ohm, 100 pF and 0 pF | 18.94 mA and 18.94 mA | 18.94 mA and 18.94 mA |
| overload, tt: peak after the short, 100 pF and 0 pF | 1.308 V and 1.208 V | 1.290 V and 1.208 V |
| overload, tt: settling after the short, 100 pF and 0 pF | 1.39 us and 0.94 us | 1.25 us and 0.94 us |
| overload, tt: peak and settling after the step from the limit to no load | 1.218 V, 0.91 us | 1.214 V, 0.92 us |

As before, the drawn cell's VIN to VOUT capacitance acts as output capacitance with an ideal VIN, which lowers the undershoot and the peaks. Only these two benches at these corners were run on the new cell.

## Kick of V2
XMK2, its KICK line and the KICK pin were drawn inside the outline as described above. The first run of `signoff run signoff/power_stage.toml` passed DRC and LVS (10 devices and 10 ports) and ended in SIGNOFF PASS, with the planted fault caught by LVS. The patch of that fault was regenerated for the new line numbers of the script. The drop row read 0.0694 V at tt, 0.2088 V at slow and 0.0627 V at fast, the same as before to the fourth digit, with KICK at VIN in its deck.

Note that the generator centres a device drawn without its top gate contact 0.095 um higher on its finger, so the script places XMK2 that much lower to keep its finger level with MP's.

The capacitance below is the sum of every extracted capacitance on the net in build/extracted/power_stage.spice from `make cell-extracted CELL=power_stage`, before XMK2 (a copy of the extraction of the cell above) and after it.

| net | before | after | added |
|---|---|---|---|
| V1 | 17.738 fF | 17.738 fF | -0.0004 fF |
| V2 | 100.74 fF | 103.80 fF | 3.07 fF |
| KICK | | 10.60 fF | |
| all wiring | 349.5 fF | 360.6 fF | 11.1 fF |

V1 has no capacitance to KICK, and its other terms changed by less than 0.001 fF. Of V2's addition, 1.94 fF is to VIN and 1.04 fF to KICK. Most of KICK's own wiring is to VIN (4.58 fF) and to the substrate (3.57 fF), and its longest piece is the 39 um of Metal1 under the lower VIN strap, outside the well. A drain plate of XMK2 cut down to a 1 um link to the spine saved only 0.25 fF on V2, so the plate is kept at full height like those of XMH2 and XMC2. With the kick, the current limit adds 0.85 fF to V1 and 5.52 fF to V2 in this cell, before the top wiring. No regulator bench was run on this cell.

## Four-finger ON clamp
XMC2 grew from one finger to four fingers of 10u/0.4u, so that V2 follows a supply ramp with EN low before MP leaks into VOUT. It is one generator device with nf 4 at the west end of the lower row, centred below the V2 spine, in the room from the ring to XMrp that the single finger and XML2 had shared. Its outer and middle stripes are drains. The device is drawn without its top gate contact, so the lower row's upper V2 gate line runs on west over the ends of its gates, and each drain joins that line on Metal1. The V2 spine therefore stops at the line. The two sources take a via at their lower ends and Metal2 down to the lower VIN strap. The gates are joined on the generator's lower contact row, which lies on the ON line.

That contact row takes the west end of the lower row's lower V2 gate line, so this line now starts just east of the clamp and reaches V2 through a short Metal1 link up to the clamp's east drain. XML2 moved to the gap between the rows at the west end, below XMH2 and west of the spine. Its source lies on the ring, its drain on the spine, and its gate goes down to a via stack above the clamp and on Metal3 to the LIFT line. The outline, every pin box, MP, MSP and the straps are unchanged, so the path figures above stand. `make cell CELL=power_stage` printed them again for this cell, 0.1248 ohm for VIN and 0.1173 ohm for VOUT, with the stripes at 87 % and 91 % of their rule.

The generator's Metal2 over each stripe is left off the clamp (its via options at 0). Drawn with that Metal2, and with the sources on 0.48 um Metal2 like MP's, the clamp first added 9.3 fF on V2, 8.4 fF of it to VIN along the fingers. The first DRC run reported M3.c1 at XML2's via stack, where the Metal3 down to LIFT ended at the cut's centre; the line now runs 0.15 um past it. The second run passed DRC and LVS, with XMC2 matched at W = 40 um (a copy of the schematic with the old 10u clamp fails LVS on that width), and `signoff run signoff/power_stage.toml` ended in SIGNOFF PASS with the planted fault caught by LVS. The fault's patch was regenerated at the new lines. The drop row read 0.0694 V at tt, 0.2088 V at slow and 0.0627 V at fast, the same as before to the fourth digit.

The capacitance below is the sum of every extracted capacitance on the net in build/extracted/power_stage.spice from `make cell-extracted CELL=power_stage`, before the four fingers (a copy of the extraction of the kick's cell above) and after them.

| net | before | after | added |
|---|---|---|---|
| V1 | 17.738 fF | 17.738 fF | 0 |
| V2 | 103.80 fF | 106.16 fF | 2.35 fF |
| ON | 9.61 fF | 12.33 fF | 2.72 fF |
| LIFT | 7.68 fF | 8.02 fF | 0.34 fF |
| all wiring | 360.6 fF | 364.7 fF | 4.2 fF |

Every term on V1 is the same as before to the last digit that Magic writes. Of V2's addition, 1.97 fF is to VIN and 0.42 fF to ON, and LIFT's Metal3 over the clamp adds 0.06 fF. With the four fingers, the current limit and the kick, the cell adds 0.85 fF to V1 and 7.9 fF to V2 against the cell of commit 03891a4, before the top wiring.

Note that the clamp's drains are the outer stripes, so its drain diffusion on V2 is 10.6 um2 with 62.1 um of edge in the extraction, where the kit's model assumes inner drains for ng = 4 in the schematic (7.6 um2 and 41.5 um). The single finger had 3.4 um2. By the kit's junction parameters (0.81 fF/um2 of area and 0.043 fF/um of edge) the extra 3 um2 and 21 um come to about 3.3 fF at zero bias, and less with V2 below VIN. This figure is worked from the parameters and was not simulated. The inner order would leave the lower V2 line without a drain to reach. No regulator bench was run on this cell.

## Replicas at half size
The replicas were halved in the schematic (XMrsp 0.5u/0.4u, XMrp 5u/0.4u) to take gate off V1 and to let less of MP's replica current into VOUT while V2 lags VIN. The layout followed, and the wiring on V1 that the current limit had added was moved where it could be:
- XMrp is a 5 um finger in the lower half of its place, without its top gate contact, and its source still runs down to the lower VIN strap.
- XMrsp is a 0.5 um finger. Its source stripe has no Metal2, so the drain's Metal2 reaches east over the gate to a Via2, and ISP runs east on Metal3 on the row's centre line. It used to run 3 um down beside the V1 spine on Metal2.
- The ON line used to run 0.28 um below the lower row's lower gate lines, along MSP's V1 line as well as MP's V2 line, and the HOLD line the same distance above the upper row's upper gate lines. Both runs moved 0.6 um away from the rows, under the plates of the VIN straps, and step back to their vias at the east end, so both pins stay where they were.

The first DRC run reported M2.d (0.144 um2 of Metal2 at least) on both stripes of the 0.5 um finger, whose generator Metal2 is only as tall as the finger. The source stripe is now drawn without it and the drain's Metal2 is widened to the via. The second run passed DRC and LVS, and `signoff run signoff/power_stage.toml` ended in SIGNOFF PASS with the planted fault caught by LVS. The fault's patch was regenerated at the new lines. `make cell CELL=power_stage` printed the same path figures as before, 0.1248 ohm for VIN and 0.1173 ohm for VOUT at 35 mA, with the stripes at 87 % and 91 % of their rule. The drop row read 0.0699 V at tt, 0.2109 V at slow and 0.0632 V at fast (0.0694, 0.2088 and 0.0627 V before), because the half-size replica carries a smaller share of the load beside MP.

The capacitance below is the sum of every extracted capacitance on the net in build/extracted/power_stage.spice from `make cell-extracted CELL=power_stage`, before the change (a copy of the extraction of the four-finger clamp's cell above) and after it.

| net | before | after | change |
|---|---|---|---|
| V1 | 17.738 fF | 16.966 fF | -0.772 fF |
| V2 | 106.16 fF | 101.41 fF | -4.75 fF |
| ISP | 2.66 fF | 2.43 fF | -0.23 fF |
| IMP | 11.32 fF | 8.71 fF | -2.60 fF |
| ON | 12.33 fF | 10.52 fF | -1.81 fF |
| HOLD | 10.61 fF | 8.48 fF | -2.13 fF |
| all wiring | 364.7 fF | 358.7 fF | -6.0 fF |

V1 now carries 0.08 fF more wiring than the cell of commit 03891a4 (16.89 fF), and 0.77 fF less than before the change. The steps were measured one at a time on the same extraction. The replicas and the new ISP route took 0.205 fF off V1 (ISP to V1 from 0.407 to 0.163 fF), the lower ON run 0.283 fF (ON to V1 from 0.510 to 0.152 fF) and the higher HOLD run 0.284 fF (HOLD to V1 from 0.794 to 0.436 fF). V1 to VIN rose from 11.302 to 11.458 fF, because the gate lines now see more of the strap plates that ON and HOLD had screened. XMrsp's own gate, half of what it was, is device capacitance and does not appear in these sums. On V2 the ON and HOLD runs took 2.47 and 2.65 fF off, and the shorter drain of XMrp 0.18 fF to IMP.

Three other moves were tried and not kept. ISP taken down 0.9 um and east on Metal2 below the device gave 17.590 fF on V1, more than the Metal3 route. LIFT and IMP carried over the V1 spine on Metal4 hops saved 0.028 fF, and the Metal2 and Metal1 links of XML1 narrowed to 0.3 um saved 0.008 fF, too little for the extra cuts and jogs. No regulator bench was run on this cell.
