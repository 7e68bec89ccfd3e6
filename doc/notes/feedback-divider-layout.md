# Feedback divider layout: matching, steps and the fights on the way

The cell is drawn by `layout/feedback_divider.tcl` from the kit's generators. The 1.2 Mohm string fills the upper part of the cell as one row of twenty rhigh pieces, 2 um wide, at a 3 um pitch. The fifteen tap segments lie in order in a straight row below it, and under them the tap tree steps down in four rows of switches to VFB, which leaves on the bottom edge. The four level shifters sit to the right of the tree, one beside each row of switches, each with its preset capacitor, and the two speed-up capacitors sit to the right of the string.

The cell is 99.5 um by 150.06 um, 14,931 um2. In `signoff run signoff/feedback_divider.toml` on the landed script, LVS matched 93 devices and 9 ports, and the extraction gave 713.3 fF of wiring capacitance. That run took 75 CPU-s, the planted fault included.

| port | layer | edge |
|---|---|---|
| VSNS | Metal2 | right |
| VFB | Metal3 | bottom |
| VIN | TopMetal1 | bottom |
| VOUT | Metal1 | bottom |
| VSS | Metal1 | left |
| TRIM0 to TRIM3 | Metal3 | right |

## String and matching
The ten pieces above the taps (95.77 um) and the eight below (85.14 um) share one row in the order T B T B T B T B T T B T B T B T B T. Each group is symmetric about the row's centre, and every piece is centred on the same height, so both groups have their centroid on one point. The script computes both centroids from the placed cells and stops with an error if they are more than 1 nm apart. In the landed script both lie at (25.5, 94.3) um, and the difference is only rounding (1.4e-14 um). Each group is joined in series by straps that alternate between the top and the bottom heads. The upper group's straps run above the ends of the shorter pieces, and the lower group's straps cross the bodies of the longer pieces on Metal1 and Metal2. VSNS, tap_m8, tap_p7 and the VSS end all come out at the bottom of the row.

The row has a dummy piece of the upper length at each end, with both of its heads strapped to the VSS ring around the string. LVS drops a shorted dummy, and the extracted netlist simulates each dummy as a resistor from VSS to VSS.

## Tap segments and heads
The segments XRSM7 to XRSP7 stand side by side in order at a 3.2 um pitch, each with its own two heads, and are joined alternately at the top and the bottom, so tap node n lies at x = n * 3.2 um. Every node drops on Metal3 straight into its switch of the first tree row. tap_m8 and tap_p7 come down from the string on Metal2 to the two ends of the row. tap_0 also rises on Metal4 to the top plates of XCT and XCB.

The kit's rhigh model counts the two heads of each instance itself (80 ohm for a 2 um piece). Each drawn piece is one generator instance with its own two heads, as in the schematic, so the heads are counted the same way before and after layout. The extracted netlist holds 35 rhigh instances, all at w = 2u, and their lengths are exactly the schematic's: ten pieces at 95.77u and two dummies at 95.77u, eight at 85.14u, and the fifteen segments at 3.70u down to 3.20u.

## Tap tree and level shifters
Each pair of switches meets on a Metal1 strap between them, and the strap's centre is the input of the next row, so the tree places itself from the tap positions. In every row the L switches take their gate from a Metal2 bus above the row (bitK_n) and the H switches from a bus below it (bitK). In the last row the left input is sel2_1, so XMDH is on the left. The rows are 11 um apart, the pitch of the level shifters. Each shifter's gates go up on Metal2 to Metal3 tracks above it, its drains go down to tracks below it, and three Metal2 risers at its left end join the tracks of bit_n, trim_n and bit.

## Trim steps on the drawn divider
The row `trim_step` of `signoff/feedback_divider.toml` runs `benches/blocks/feedback_divider_steps.sp` on the extracted cell, with VSNS and VOUT at 1.2 V and VIN at the corner's supply. One DC sweep steps the 16 codes at -20, 27 and 85 C. The deck takes VOUT = VREF / (V(VFB)/V(VSNS)) at each code, as the model bench does, and prints the largest deviation of any step from 6.000 mV.

| corner | extracted layout | schematic |
|---|---|---|
| tt | 0.0072843 mV | 0.0072836 mV |
| slow | 0.043918 mV | 0.043921 mV |
| fast | 0.070845 mV | 0.070846 mV |

The layout column comes from `signoff run signoff/feedback_divider.toml` on the landed script, and the schematic column from `signoff sim signoff/feedback_divider.toml steps --schematic` at each corner. The model bench's steps with the cell drawn (`signoff sim signoff/lioq.toml model_steps --corner tt`) read 0.0072838 mV, against 0.0072836 mV on the schematic. The bound is 0.3 mV.

The planted fault `tests/faults/divider_segment_short.patch` draws XRSP3 at 3.03 um in the script and the schematic alike. Applied by hand to a copy, with the layout rebuilt, it read 0.5214 mV at tt in `model_steps` (on the first drawn version and again on the landed script) and in `trim_step` (on the first drawn version). The sign-off run of the landed script runs the same patch as its fault and passes it.

## Magic crashed writing the GDS
The first script placed XCT and XCB straight in the top cell, and Magic stopped with a segmentation fault halfway through `gds write`, in its cell binning (bpBinAdd, under CIFGenSubcells). Either capacitor alone was written without trouble, and so were both of them alone in a new cell. The two capacitors now sit in a cell of their own, feedback_divider_speedup, placed at the origin.

## Metal1 area of the 0.3 um PMOS
The kit's deck found 16 M1.d violations (0.063 um2 against 0.09 um2) on the drain and source stripes of XMLkP and XMRkP, which are 0.3 um wide. The gate contact lies 0.06 um from these stripes sideways, so they could not grow towards it. Each stripe now grows by 0.3 um outwards, away from the gate.

## Thick oxide along the ring sides
The kit's deck found 13 TGO.f violations, a band of ThickGateOx 0.84 um wide along the top side of every shifter ring and of the string's ring. Magic grows thick oxide 0.27 um around the ring's 0.3 um of diffusion and merges it with the devices' oxide only where a device lies close below. A first try added the band through the THKOX mask hints of the top cell, but nothing was added over the shifter rings. Every ring is now drawn with 0.34 um of diffusion, so its band is 0.88 um wide.

## rhigh marks
Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). `make layout` runs `layout/rhigh_marks.py` on the GDS after Magic, and the script adds both marks over the 35 pieces, about 9,080 um2 of each.

## VIN through the last preset capacitor
VIN reaches TopMetal1 below the last shifter. When the rows moved 11 um apart (see the last section), the first two placements of that tap failed. The via stack sat on bit3's lower track and shorted it to VIN (LVS found 50 nets against 51). The next one put the TopMetal1 strap 0.58 um from the top plate of XCP3 (TM1.b, 1.64 um) and 0.38 um from its MIM (MIM.e, 0.6 um). The strap now lies 1.76 um below the plate.

## Regulation at slow stopped in the supply ramp
With the first drawn version, the regulator's regulation bench at slow (`signoff sim signoff/lioq.toml regulation --corner slow`) stopped with "Timestep too small" 5.94 us into the supply ramp, trouble with node vref. At that point VIN was 0.95 V and VFB was falling from about 0.69 V. The schematic top with the same divider schematic, Cw_vfb removed, ran (0.0293 %). The extracted cell had 7.4 to 7.6 fF between each bitK and bitK_n, because their tracks in the shifter ran side by side 0.6 um apart. Until VOUT comes up, bitK is held only by its capacitances, against the preset that lifts bitK_n with VIN, so that coupling lifts bitK. At VIN = 0.95 V, bit0 stood at 0.32 V, against 0.18 V on the schematic.

Taking only those four capacitors out of the extracted netlist let the run through. Taking out all of the divider's wiring capacitance, or zeroing its junction areas, did as well, so the stall is as sensitive as the start-up stalls in `timestep.md`. Adding 10 fF on VFB did not help. The shifters now keep the tracks of bit and bit_n 1.6 um and 1.8 um apart, with trim_n's riser between their risers. The coupling fell to 2.0 to 2.2 fF, bit0 stands at 0.26 V at the same point, and the bench ran, with 0.0293 % at slow, as before the cell was drawn.

## XCB made smaller
XCB went from 24.15u to 20.5u (0.88 to 0.64 pF) once the error amplifier's input pair doubled, because the tap lagged VOUT on the fast rises of start-up and the peaks at fast passed 1.32 V (offset-budget.md, its last section). The capacitor keeps its lower edge at 74.425 um, where the TopMetal1 strap from XCT's top plate meets it, so its centre moved down with its size, and the Metal5 line to its bottom plate still ends 0.13 um short of the top plate's left edge, on the bottom plate's margin, as it did before.
