# Feedback divider layout: matching, steps and the fights on the way

The cell is drawn by `layout/feedback_divider.tcl` from the kit's generators. The 1.2 Mohm string fills the upper part of the cell as one row of twenty rhigh columns, 2 um wide, at a 3 um pitch. One column, XRT9, is split in two pieces for the power-good sense point PGS, which leaves on Metal4 at the west edge. The fifteen tap segments lie in order in a straight row below it, and under them the tap tree steps down in four rows of switches to VFB, which leaves on the bottom edge. The four level shifters sit to the right of the tree, one beside each row of switches, each with its preset capacitor, and the two speed-up capacitors sit to the right of the string.

The cell is 99.5 um by 150.06 um, 14,931 um2, the same outline as before the split. In `signoff run signoff/feedback_divider.toml` on the script with the split, LVS matched 94 devices and 10 ports, and the extraction gave 713.9 fF of wiring capacitance (713.3 fF before the split).

| port | layer | edge |
|---|---|---|
| VSNS | Metal2 | right |
| PGS | Metal4 | left, (-6.5, 70.33) to (-6.0, 70.61) um |
| VFB | Metal3 | bottom |
| VIN | TopMetal1 | bottom |
| VOUT | Metal1 | bottom |
| VSS | Metal1 | left |
| TRIM0 to TRIM3 | Metal3 | right |

## String and matching
The ten columns above the taps (95.77 um) and the eight below (85.14 um) share one row in the order T B T B T B T B T T B T B T B T B T. Each group is symmetric about the row's centre, and every column is centred on the same height, so both groups have their centroid on one point. The script computes both centroids from the placed pieces, each column weighted by its pieces' resistance (80 ohm + 708.3 ohm/um x l), and stops with an error if they are more than 1 nm apart. In the script with the split both lie at (25.5, 94.3) um, and the difference is only rounding. Each group is joined in series by straps that alternate between the top and the bottom heads. The upper group's straps run above the ends of the shorter pieces, and the lower group's straps cross the bodies of the longer pieces on Metal1 and Metal2. VSNS, tap_m8, tap_p7 and the VSS end all come out at the bottom of the row.

## Power-good sense point
PGS sits inside XRT9, at 0.44843 of VSNS, so it reaches VREF = 0.5 V at 1.115 V of VSNS. XRT9 is the first column of the row (x = 0), and it is drawn as two generator pieces, XRT9 (71.38 um, top9 at its top head) over XRT9L (24.28 um, tap_m8 at its bottom head), with 0.4 um between their poly. A Metal1 and Metal2 strap joins the two inner heads, and PGS is that strap, at (0, 70.47) um. The second pair of heads is worth 0.113 um of body, which the two lengths give up, so at tt the string's total and every tap fraction stay as they were (the other corners are in the trim-step section). The pair is placed so that its resistance-weighted centre stays at 94.3 um, so the column reaches 0.27 um higher and 0.88 um lower than the single piece did, and the outline does not grow.

From the strap, vias go up to Metal4, and a 0.2 um wire runs 6.5 um west over the dummy and the VSS ring to the pin on the west edge. In the macro, power_good sits in the channel beside that edge, so the sense point needs no route across the cell. The wire keeps clear of the tap row, the tree, VFB and every tap's strap.

| PGS's capacitance to | extracted cell |
|---|---|
| VSS | 0.760 fF |
| the bodies of the string's rhigh pieces (floating nodes in the netlist) | 0.521 fF |
| total | 1.281 fF |

The figures are the sum of every capacitor on PGS in `build/extracted/feedback_divider.spice`, written by `make cell-extracted CELL=feedback_divider`, coupling included. The bound is 10 fF, and the macro's wire to power_good comes on top (counted by `layout/top_wiring.py`). A first route took PGS east over the string, through the gap between the bottom plates of XCT and XCB and down to a pin above VSNS on the east edge. It read 9.007 fF (6.619 fF to VSS, 1.980 fF to the string's bodies, 0.297 fF to VSNS and 0.111 fF to tap_0, where it passed under the TopMetal1 strap that joins the two capacitors' top plates), and a pin lower on that edge would have come within the extraction's 8 um coupling halo of the top level shifter's bit0_n.

The row has a dummy piece of the upper length at each end, with both of its heads strapped to the VSS ring around the string. LVS drops a shorted dummy, and the extracted netlist simulates each dummy as a resistor from VSS to VSS.

## Tap segments and heads
The segments XRSM7 to XRSP7 stand side by side in order at a 3.2 um pitch, each with its own two heads, and are joined alternately at the top and the bottom, so tap node n lies at x = n * 3.2 um. Every node drops on Metal3 straight into its switch of the first tree row. tap_m8 and tap_p7 come down from the string on Metal2 to the two ends of the row. tap_0 also rises on Metal4 to the top plates of XCT and XCB.

The kit's rhigh model counts the two heads of each instance itself (80 ohm for a 2 um piece). Each drawn piece is one generator instance with its own two heads, as in the schematic, so the heads are counted the same way before and after layout. The extracted netlist holds 36 rhigh instances, all at w = 2u, and their lengths are exactly the schematic's: nine pieces at 95.77u and two dummies at 95.77u, XRT9 at 71.38u and XRT9L at 24.28u, eight at 85.14u, and the fifteen segments at 3.70u down to 3.20u.

## Tap tree and level shifters
Each pair of switches meets on a Metal1 strap between them, and the strap's centre is the input of the next row, so the tree places itself from the tap positions. In every row the L switches take their gate from a Metal2 bus above the row (bitK_n) and the H switches from a bus below it (bitK). In the last row the left input is sel2_1, so XMDH is on the left. The rows are 11 um apart, the pitch of the level shifters. Each shifter's gates go up on Metal2 to Metal3 tracks above it, its drains go down to tracks below it, and three Metal2 risers at its left end join the tracks of bit_n, trim_n and bit.

## Trim steps on the drawn divider
The row `trim_step` of `signoff/feedback_divider.toml` runs `benches/blocks/feedback_divider_steps.sp` on the extracted cell, with VSNS and VOUT at 1.2 V and VIN at the corner's supply. One DC sweep steps the 16 codes at -20, 27 and 85 C. The deck takes VOUT = VREF / (V(VFB)/V(VSNS)) at each code, as the model bench does, and prints the largest deviation of any step from 6.000 mV.

| corner | extracted layout | schematic | extracted layout before the split |
|---|---|---|---|
| tt | 0.0072731 mV | 0.0072739 mV | 0.0072843 mV |
| slow | 0.043982 mV | 0.043981 mV | 0.043918 mV |
| fast | 0.070991 mV | 0.070992 mV | 0.070845 mV |

The layout column comes from `signoff run signoff/feedback_divider.toml` on the script with the split and PGS at the west edge, and the schematic column from `signoff sim signoff/feedback_divider.toml steps --schematic` at each corner. The last column is the clean-clone run of commit 1274214, before the split. The steps move by at most 0.15 uV. At tt the two pieces add up to the single piece within 2.1 ohm, but the kit's heads do not follow the sheet corners as the bodies do. In an operating point of the lone resistors at 27 C (ngspice by hand), the pair reads 17.4 ohm less than one 95.77 um piece at wcs and 21.6 ohm more at bcs. That is 1.2e-5 and 2.4e-5 of the string, so every tap fraction moves by that much, VOUT by about -14 uV at slow and +29 uV at fast (estimated from the resistances), and the steps by 6 mV times the same fraction. The model bench's steps with the split cell drawn (`signoff sim signoff/lioq.toml model_steps --corner tt`) read 0.0072718 mV, against 0.0072859 mV in the clean-clone run. The bound is 0.3 mV.

The planted fault `tests/faults/divider_segment_short.patch` draws XRSP3 at 3.03 um in the script and the schematic alike. Applied by hand to a copy, with the layout rebuilt, it read 0.5214 mV at tt in `model_steps` (on the first drawn version and again on the landed script) and in `trim_step` (on the first drawn version). The sign-off run of the script with the split runs the same patch as its fault and catches it at 0.459 to 0.559 mV over the three corners.

## Model and regulation after the split
The regulator's model bench simulates the divider among the other leaves, and the regulation bench runs the whole regulator. Both were run once at tt on the extracted cells with the split, while PGS still took the route to the east edge (`signoff sim signoff/lioq.toml model --corner tt` and `signoff sim signoff/lioq.toml regulation --corner tt`) and are compared here with the clean-clone run of commit 1274214.

| figure at tt | with the split | clean clone |
|---|---|---|
| model against transistors (vout_error_mv) | 0.00149215 mV | 0.00149399 mV |
| VOUT on the transistors at code 0, 3.3 V, 27 C | 1.200354 V | 1.200352 V |
| model output noise | 89.8417 uVrms | 89.8458 uVrms |
| divider's share of the noise | 34.474 % | 34.480 % |
| divider sigma over 20 samples | 0.097919 % | 0.103026 % |
| untrimmed sigma | 0.413726 % | 0.417216 % |
| trimmed accuracy | 0.380788 % | 0.347389 % |
| untrimmed spread | 1.77352 % | 1.66897 % |
| regulation, VOUT at 0, 1 and 10 mA | 1.200440, 1.200352, 1.200343 V | 1.200438, 1.200350, 1.200340 V |
| regulation row | 0.036667 % | 0.0365 % |

The nominal figures move by 2 to 3 uV, as the 2.1 ohm of the split at tt predicts. The sampled figures move more, because the kit draws mismatch in netlist order. XRT9L is one more device in every divider, so each of the model bench's 20 divider samples, which sit in one deck, gets other draws, and the model's spread is drawn from those samples. The amplifier's samples hold no divider and read as before (offset 0.14845 mV, sigma 2.0567 mV). Over 20 samples, a sigma is only known to about 16 %, and the split leaves the divider's mismatch as it was, because the two pieces' sheet mismatch adds up to that of one piece of their total length.

## Magic crashed writing the GDS
The first script placed XCT and XCB straight in the top cell, and Magic stopped with a segmentation fault halfway through `gds write`, in its cell binning (bpBinAdd, under CIFGenSubcells). Either capacitor alone was written without trouble, and so were both of them alone in a new cell. The two capacitors now sit in a cell of their own, feedback_divider_speedup, placed at the origin.

## Metal1 area of the 0.3 um PMOS
The kit's deck found 16 M1.d violations (0.063 um2 against 0.09 um2) on the drain and source stripes of XMLkP and XMRkP, which are 0.3 um wide. The gate contact lies 0.06 um from these stripes sideways, so they could not grow towards it. Each stripe now grows by 0.3 um outwards, away from the gate.

## Thick oxide along the ring sides
The kit's deck found 13 TGO.f violations, a band of ThickGateOx 0.84 um wide along the top side of every shifter ring and of the string's ring. Magic grows thick oxide 0.27 um around the ring's 0.3 um of diffusion and merges it with the devices' oxide only where a device lies close below. A first try added the band through the THKOX mask hints of the top cell, but nothing was added over the shifter rings. Every ring is now drawn with 0.34 um of diffusion, so its band is 0.88 um wide.

## rhigh marks
Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). `make layout` runs `layout/rhigh_marks.py` on the GDS after Magic, and the script adds both marks over the 36 pieces, about 9,090 um2 of each.

## VIN through the last preset capacitor
VIN reaches TopMetal1 below the last shifter. When the rows moved 11 um apart (see the last section), the first two placements of that tap failed. The via stack sat on bit3's lower track and shorted it to VIN (LVS found 50 nets against 51). The next one put the TopMetal1 strap 0.58 um from the top plate of XCP3 (TM1.b, 1.64 um) and 0.38 um from its MIM (MIM.e, 0.6 um). The strap now lies 1.76 um below the plate.

## Regulation at slow stopped in the supply ramp
With the first drawn version, the regulator's regulation bench at slow (`signoff sim signoff/lioq.toml regulation --corner slow`) stopped with "Timestep too small" 5.94 us into the supply ramp, trouble with node vref. At that point VIN was 0.95 V and VFB was falling from about 0.69 V. The schematic top with the same divider schematic, Cw_vfb removed, ran (0.0293 %). The extracted cell had 7.4 to 7.6 fF between each bitK and bitK_n, because their tracks in the shifter ran side by side 0.6 um apart. Until VOUT comes up, bitK is held only by its capacitances, against the preset that lifts bitK_n with VIN, so that coupling lifts bitK. At VIN = 0.95 V, bit0 stood at 0.32 V, against 0.18 V on the schematic.

Taking only those four capacitors out of the extracted netlist let the run through. Taking out all of the divider's wiring capacitance, or zeroing its junction areas, did as well, so the stall is as sensitive as the start-up stalls in `timestep.md`. Adding 10 fF on VFB did not help. The shifters now keep the tracks of bit and bit_n 1.6 um and 1.8 um apart, with trim_n's riser between their risers. The coupling fell to 2.0 to 2.2 fF, bit0 stands at 0.26 V at the same point, and the bench ran, with 0.0293 % at slow, as before the cell was drawn.

## XCB made smaller
XCB went from 24.15u to 20.5u (0.88 to 0.64 pF) once the error amplifier's input pair doubled, because the tap lagged VOUT on the fast rises of start-up and the peaks at fast passed 1.32 V (offset-budget.md, its last section). The capacitor keeps its lower edge at 74.425 um, where the TopMetal1 strap from XCT's top plate meets it, so its centre moved down with its size, and the Metal5 line to its bottom plate still ends 0.13 um short of the top plate's left edge, on the bottom plate's margin, as it did before.
