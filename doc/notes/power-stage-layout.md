# Power stage layout: straps, cut counts and ring surprises

The cell is drawn by `layout/power_stage.tcl` from the kit's hv PMOS generator. MP and MSP stand in two rows of 10 um fingers, with MSP at the east end of each row. Every source and drain stripe carries a 0.48 um Metal2 line over its whole finger. In the upper row the sources run up to a VIN strap and the drains down to the VOUT strap between the rows. The lower row does the same the other way round, so each row is fed from both sides and no finger is more than one finger length from a strap. A strap is a stack of plates from Metal2 to TopMetal1 over the same box, with full via arrays between them.

| device | units | place |
|---|---|---|
| MP | 2 x 35 fingers of 10u/0.4u | west part of both rows |
| MSP | 2 x 4 fingers of 10u/0.4u | east end of both rows, facing error_amp |
| XMH2 | 1 finger of 10u/0.5u | west end of the upper row, beside the V2 spine |
| XMH1 | 1 finger of 2u/0.5u | east end of the upper row, beside the V1 spine |
| XMC2 | 1 finger of 10u/0.5u | west end of the lower row, below XMH2, beside the V2 spine |

One ntap ring runs round everything, with its top and bottom sides under the VIN straps and tied to them by a row of Via1 cuts. The hold pull-ups take their sources from the ring sides next to them. Both gate lines of every row reach a Metal2 spine, V2 at the west end and V1 at the east end. The HOLD line runs on Metal1 along the top of the upper row, and the ON line that gates XMC2 along the bottom of the lower row, each out through a via to its Metal2 pin on the east edge.

The cell is 46.48 um by 38.75 um (1,801 um2, the area that LVS prints). It was 40.18 um by 38.4 um (1,543 um2) until the 31 fF capacitor XCv1 from V1 to VIN was added east of the ring (`doc/notes/loop-damping.md`, its sixth part). XCv1 has since been taken out again (the seventh part of the same note). The outline is kept, down to the 0.35 um under the lower VIN strap that its plate took, so that the macro's floorplan holds, and the V1 and HOLD pins run out to the old east edge.

## Pins

The west edge lies on the macro's edge, second_stage lies north of MP and error_amp east of MSP.

| pin | layer | place |
|---|---|---|
| VIN | TopMetal2, 12 um by 38.4 um | west edge, over both VIN straps, joined to them by TopVia2 |
| VOUT | TopMetal1, the 6 um VOUT strap | west edge, under the VIN bar |
| V2 | Metal2 | north edge, top of the V2 spine |
| V1 | Metal2 | east edge |
| HOLD | Metal2 | east edge |
| ON | Metal2 | east edge, level with the bottom of the lower row |

Note that the VOUT pin lies under the VIN bar, so the macro must reach VOUT on TopMetal1 from the west and VIN on TopMetal2.

## Resistance and current density

The extraction is capacitance only, so the script counts each power path itself from its own geometry. `layout/path_resistance.tcl` takes a path as a list of metal pieces and via arrays, and sums them with the typical sheet and cut resistances of the SG13G2 Process Specification (sections 2.13 and 2.14). It judges every piece at 10 mA against the current rule of section 2.15 of the same document, which holds for 11 years at 105 C. The script stops with an error if either path is over 0.25 ohm or any piece is over its rule, and then writes no GDS.

We make these simplifications:
- The plates of a strap carry current only across their thickness, between arrays stacked over the same box.
- The TopMetal1 of a strap, the Metal2 plate and each finger's stripe are fed from one end and give up their current evenly along their length, so each counts a third of its end-to-end resistance.
- The short run of a stripe from its finger to its strap carries the whole current of that stripe.
- Every cut of an array carries an equal share.
- The whole 10 mA is taken through MP's and MSP's stripes together. The contacts and the Metal1 of the fingers are left out, since every stripe has a Via1 cut every 0.41 um along it.

The figures below were printed by `make layout` for this commit (script geometry, not extraction).

| piece | VIN | VOUT |
|---|---|---|
| TopMetal2 bar | 0.0066 ohm | |
| TopVia2 | 24 cuts, 0.0458 ohm, 0.42 mA/cut of 10 | |
| TopMetal1 straps | 0.0183 ohm, 5 mA in 5 um of 75 | 0.0444 ohm, 10 mA in 6 um of 90 |
| TopVia1 | 380 cuts, 0.0058 ohm | 228 cuts, 0.0096 ohm, 0.044 mA/cut of 1.4 |
| Via4, Via3, Via2 | 1,340 cuts each, 0.0067 ohm each | 804 cuts each, 0.0112 ohm each |
| Metal2 plates | 0.0023 ohm | 0.0014 ohm |
| Metal2 stripes | 42 stripes, 0.0172 ohm, 0.24 mA of 0.96 | 40 stripes, 0.0180 ohm, 0.25 mA of 0.96 |
| Via1 | 1,008 cuts, 0.0089 ohm | 960 cuts, 0.0094 ohm |
| total | 0.1250 ohm (1.25 mV) | 0.1163 ohm (1.16 mV) |

The densest pieces are the stripes, at 25 % and 26 % of the rule. The cut counts were checked once against the written GDS, where KLayout found 2,144 cuts on each of Via2 to Via4, 608 on TopVia1 and 24 on TopVia2, and 24 Via1 cuts on each of the 82 stripes. The cuts are the largest share. With the kit's highest cut resistances (20 ohm for Via1 to Via4, 4 ohm for TopVia1 and 2.2 ohm for TopVia2) the same pieces would give about 0.21 ohm for VIN and 0.18 ohm for VOUT. `tests/test_path_resistance.py` checks the count and the sum on a path with a known number of cuts at each level.

## Results

`signoff run signoff/power_stage.toml` passes DRC, LVS and extraction, and its planted fault (the lower row's gate lines left off both spines) is caught by LVS. The drop row gives MP's source-drain drop at 10 mA with V2 at 0.15 V on the extracted cell.

| corner | drop |
|---|---|
| tt | 0.0704 V |
| slow | 0.2132 V |
| fast | 0.0636 V |

The extraction gives 317 fF of wiring, most of it VIN to VOUT (189 fF, mainly between the interleaved stripes) and V2 to VIN (64 fF). Without XCv1, V1 carries 16.6 fF of wiring (18.6 fF with it). The schematic's estimate of 50 fF on VOUT is gone. With the cell drawn, `signoff sim signoff/lioq.toml load_step --corner slow` gave an undershoot of 222.83 mV (235.46 mV before), an overshoot of 145.58 mV (154.58 mV) and a settling time of 5.108 us (4.907 us). The line row at slow stayed at 0.0183 % (`signoff sim signoff/lioq.toml line --corner slow`). The larger VIN to VOUT capacitance acts as output capacitance here because VIN is an ideal source, and the capacitance on V2 slows the settling.

## Via1 at the HOLD exit
The first DRC run reported V1.c and V1.c1 at the HOLD via. The HOLD line was 0.2 um tall, which leaves 0.005 um of Metal1 round a 0.19 um cut. The via now sits on a 0.3 um pad, and the line moved up 0.08 um to keep 0.18 um from the gate lines below it.

## Thick oxide over a lone ring side
The same run reported TGO.f on the ring's top side. Magic writes the thick-oxide marker 0.27 um beyond the hv tap diffusion, which gives 0.84 um over the 0.3 um ring, under the 0.86 um minimum. The sides near the devices merge with the devices' marker, but the top and bottom sides lie 2.5 um away. The script widens the tap diffusion of those two sides by 0.04 um on each edge.

## NWell round the widened tap
The wider tap then missed NW.e1 by 0.01 um, because the script's NWell reached only 0.8 um beyond the ring's centre line. It now reaches 1.0 um above and below.

LVS matched at the first run.

## ON clamp
XMC2 and its ON line passed DRC and LVS at the first run (`signoff run signoff/power_stage.toml`, SIGNOFF PASS, planted fault caught). The ON line crosses under the V1 spine and adds 0.50 fF on V1, and the drain of XMC2 and the line add 3.7 fF from ON to V2. The drop row takes ON at VIN in its own deck, benches/blocks/power_stage_drop_on.sp, because the new port changes the cell's instance line.
