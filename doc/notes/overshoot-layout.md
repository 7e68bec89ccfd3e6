# Overshoot layout: floorplan, matching and the fights on the way

The cell is drawn by `layout/overshoot.tcl` from the kit's generators and measures 215.21 um by 38.48 um (8281.3 um2, the area figure of `signoff run signoff/overshoot.toml`). The eight rhigh pieces of the gate resistor make one array along the bottom edge, turned so that each 212 um piece runs the length of the cell, at a pitch of 0.98 um. Their ends are joined on Metal1 at alternate ends, so both ends of the string, npg on the top piece and nbd on the bottom one, come out at the left. The transistors sit in three rows above the left end of the array, and Cr (one 36u by 36u MIM) sits to their right, over the middle of the array. Poly and Metal1 are all the array uses there, so the capacitor costs no height.

Every transistor is a generator device in its own guard ring, with the rings of a row joined on Metal1. Drains and gates leave on Metal2 to Metal3 buses in the channels between the rows, and Metal4 takes nbd and VOUT across rows.

| row | devices | how they are drawn |
|---|---|---|
| bottom | XMpd, XMbd | XMpd as two devices of five 1u/4u fingers, one on each side of the 1u/4u diode XMbd, all in the same orientation |
| middle | XMcm, XMcd, XMdis, XMCpg, XMCdis | XMcm as two devices of two 1u/4u fingers around the 1u/4u diode XMcd, XMdis as five 2u/1u fingers, and the clamps beside it |
| middle, east end | XMsp, XMsd | the follower's common gate and clamp, joined to the middle row's rings |
| top | XMb, XMref, XMcs | the two 1u/12u sources side by side in the same orientation, then the 1u/0.4u copy of MSP |
| above XMcs | XMq, XMk | the supply-fall follower and its copy of MSP, one above the other under the V1 pin |

The script stops with an error if the centroid of either split device is more than 1 nm from its diode. npg runs from the pull-down's gates along one Metal3 bus, which goes left and down to the top resistor piece and right to the top plate of Cr, about 66 um in all. The only row on VIN is two rows above it. The extraction gives it 36 fF to VSS, against the 5 fF that the schematic used to estimate, and 4.8 fF to VOUT.

| port | layer | edge |
|---|---|---|
| VIN | Metal1 | top |
| VBP | Metal2 | top |
| V1 | Metal2 | top |
| VOUT | Metal5 (the bottom plate of Cr) | top |
| VSS | Metal1 | left |
| OFF | Metal3 | left |

## Rest current on the drawn cell
The block's own bench (`benches/blocks/overshoot_rest.sp`) holds VOUT at 1.2 V, feeds VBP from a unit PMOS on an ideal 100 nA and sets V1 with a diode copy of MSP at its no-load 1.1 uA. The gate starts at VSS, and the current into VOUT is averaged from 140 to 150 us. These figures are from `signoff run signoff/overshoot.toml` on the extracted layout.

| corner | current into VOUT | npg | ndis |
|---|---|---|---|
| tt | 325.4 nA | 0.577 V | 12 mV |
| slow | 315.4 nA | 0.667 V | 21 mV |
| fast | 326.7 nA | 0.467 V | 12 mV |

## The regulator with the drawn cell
Each figure is from one `signoff sim signoff/lioq.toml` run, with error_amp, second_stage and overshoot extracted and the other blocks as schematics. The figures before come from the same runs on the project as it was before the cell was drawn, with overshoot as a schematic carrying its two wire estimates.

| bench, corner | figure | before | drawn |
|---|---|---|---|
| load_step, slow | undershoot | 235.46 mV | 236.53 mV |
| load_step, slow | overshoot | 154.58 mV | 155.87 mV |
| load_step, slow | settling | 4.907 us | 5.401 us |
| quiescent, tt | no-load input current | 3.079 uA | 3.021 uA |

Settling after the step down to no load is set by the discharge path. VOUT sits about 150 mV high until the comparator fires, and the settling time is the last exit from the 1 % band in the dip that follows. The firing time depends on the few femtofarads on ndis, so this figure moves far more than the others. With the schematic and its wire estimates removed it read 3.97 us, and with the first drawn cut 6.04 us (below).

## The supply-fall follower
The follower of doc/notes/fast-fall-dip.md adds four transistors and two capacitors in the space above the top row, left of Cr, so the cell keeps its outline and its pins. Every femtofarad on V1 costs the load step's undershoot at slow about 0.4 mV, so V1 gets no wire of its own. XMq (0.5u/1u) sits just above XMcs with its source stripe under the V1 pin, whose Metal2 then merges with the stripe's, and XMk (0.5u/0.45u) sits above XMq with a Via1 from the pin onto its lower gate contact. Their lengths are set by the layout as much as by the circuit: at 1u and 0.45u the stripes on either side of the pin stay 0.21 um clear of it. nm leaves XMk's drain on Metal2, steps east away from the pin and drops onto the middle of XMq's upper gate contact, then runs east on Metal3 to XCc's top plate and down to XMsp's drain in the middle row. XMq's drain reaches VSS on a Metal3 line over the middle row and a Metal2 drop onto XMsd's ring. XCc and XCs lie over the space above the top row with their bottom plates joined on Metal5 and fed with VIN from XMq's ring, and each top plate is reached from below by a Metal5 pad, TopVia1 and a TopMetal1 strap, as Cr is from the side.

The extraction gives V1 3.04 fF of wiring in the cell, against 1.73 fF before, of which 0.44 fF is to nm. The first cut put XMk and XMq beside XMcs in the top row with V1 on a Metal3 bus to them, which added 1.95 fF of wiring, and the undershoot at slow read 232.33 mV against 231.81 mV now.

Three DRC findings came on the way. A Via1 at the end of a Metal2 line needs 0.05 um of the line beyond the cut (M2.c1), so the drop onto XMsd's ring starts below its cut. XMk's source stripe alone is 0.088 um2 of Metal2 at 0.5 um wide, under M2.d's 0.144 um2, so its Metal2 is widened away from the pin. The joined well of XMcs, XMq and XMk had a notch 1.4 um tall on its west side, where XMq's well is narrower than its neighbours', under the 1.5 um that NBL.b allows, so a piece of NWell fills it.

## rhigh without EXTBlock and nSD
Magic writes rhigh as PolyRes under SalBlock and pSD, without EXTBlock (111/0) and nSD (7/0). With the GDS as Magic wrote it, the kit's DRC deck passed, because it does not recognise a resistor there and so never applies its Rhi rules, while LVS found no rhigh at all. `layout/rhigh_marks.py` now copies the pSD outline of every such body onto both layers, which is what Rhi.b, Rhi.c and Rhi.e ask for and how the kit's rhigh PCell for KLayout draws them. It stops if that pSD also covers diffusion, because nSD would then land on p+ taps. `make layout` runs it after Magic. As a check that the deck now sees the resistors, nSD shrunk by 50 nm gave 18 Rhi.c errors.

The cap_cmim generator lists 30 um as its largest side, but that limit is not applied when the cell is made from a script, and the kit's MIM.g allows 5625 um2 for one device, so Cr is one 36u by 36u device as in the schematic.

## Small pads of the generators
The first DRC run found the Metal2 pads on the resistor heads at 0.133 um2, under the 0.144 um2 of M2.d, so the script lengthens each towards the body. The clamps' 0.3u stripes were under the minimum Metal1 and Metal2 areas (M1.d, M2.d). Widening the drain's Metal1 up and down then broke M1.b, because in a ringed device the gate contacts run right up to the stripes. The drain's Metal1 now grows only sideways, to 0.18 um from the ring and from the gate's via, and the source keeps its Metal2 longer.

## The planted fault in the layout
`tests/faults/overshoot_pulldown_short.patch` now shortens XMpd to 0.4u in the script and the schematic together. On its first try LVS failed on the patched copy with the NMOS bodies on an untied substrate. The VSS pin and the Metal1 between the two NMOS rows were placed for the 4u pull-down, and the shorter device's ring no longer reached them. Both now join the rings left of the rows, at positions taken from the ring sizes. With the patch the copy passes LVS, the quiescent bench at tt reads 10.88 uA against the limit of 4 uA (10.93 uA with the supply-fall follower added, the patch applied to this clone and `signoff sim signoff/lioq.toml quiescent --corner tt`), and the block's row reads 6164 nA at tt (3624 nA at slow, 7954 nA at fast). The patched cell fails its own DRC, since 0.4 um is under the 0.45 um that Gat.a3 allows for the thick-oxide NMOS, but the fault is aimed at the regulator's quiescent row, which catches it.

## Comparator slowed by the ncs bus
In the first drawn cut the ncs and ndis buses ran side by side for about 23 um, 0.42 um apart, which put 3.1 fF between ncs and ndis, across XMcm from its gate to its drain. Settling at slow grew from 4.9 to 6.04 us. The ncs bus now runs 2.4 um below the ndis bus, just above the rings of the copy mirror, which leaves 1.2 fF between the two nets, and settling came back to 5.40 us.
