# Error amplifier layout: wiring and generator surprises

The cell is drawn by `layout/error_amp.tcl` from the kit's generator units, placed in rows. Each matched group has its own guard ring and a dummy at both ends of every row, with all of the dummy's terminals on the ring's rail. Units right of a row's centre are mirrored, so every row is symmetric. Sources on a rail go up or down on Metal2 to the ring, every other drain and source goes by via2 to a Metal3 bus across its row, and Metal4 spines join the buses of one net between groups.

| group | devices | units | order |
|---|---|---|---|
| input pair | XM1, XM2 | 4 + 4 of 8u/2u | two rows, a b b a over b a a b |
| static sinks | XMsa, XMsb | 2 + 2 of 3u/16u | cross-quad in two rows |
| dynamic sinks and copy mirror | XMsad, XMsbd, XMnt, XMnd | 6 + 6 + 4 + 1 of 4u/4u | three rows, point-symmetric about XMnd |
| NMOS cascodes | XMca, XMcb | 4 + 4 of 8u/1u | a b b a a b b a |
| PMOS loads | XMla, XMlb | 2 + 2 of 4u/3u | a b b a |
| tail mirror | XMtd, XMpd | 2 + 2 of 2u/1u | a b b a |

XMt, XMcc and XMcp share a ring. The tail's ceiling XMcl, five 10u/4u fingers in their own ring west of the input pair, was removed to cut the offset (offset-budget.md), and the input pair grew into its place. Cc is one 29u by 29u unit beside the sinks, fed from their nfa bus, and Cm1 is one 12.5u by 12.5u unit at the end of the V1 route. The script stops with an error if the centroids of a group's devices are more than 1 nm apart.

## Buses of two groups met at a spine
The first LVS run found 7 NMOS against 9, with nfa and nfb as one net. The lower nfb bus of the dynamic group and the nfa bus of the cascodes both ran on to the spines at x = 41.0 and 41.5 um, only 0.1 um apart in height, so they overlapped there. The cascodes' nfa and nfb buses now lie at the heights of the dynamic group's lower buses, so buses of one net meet at the spines and buses of different nets keep apart.

## Vias on a ring or a gate contact
The kit's guard ring and the gate contacts have Metal1 only 0.16 um wide, too narrow for a via1 with its 0.01 um enclosure. The script widens Metal1 to 0.21 um where it places a via, which still leaves 0.185 um to the next contact. Two source taps 0.52 um apart on one ring side then left a 0.12 um notch (M1.b), so the gap between taps closer than 0.7 um is filled.

## Line ends at a via
A Metal2, Metal3 or Metal4 line that stopped on a via failed the endcap rules (M2.c1, M3.c1, M4.c1), which want 0.05 um beyond the cut on two opposite sides. Every such line now runs 0.2 um past its last via.

## The copy device XMcp
XMcp is 1u/0.4u. Each of its gate contacts holds 0.058 um2 of Metal1, under the 0.09 um2 minimum area (M1.d), so both get a patch of 0.5 um by 0.21 um. Its gate via lies close to the drain and source stripes, so the Metal2 above it starts exactly at the 0.05 um endcap, and the drain leaves downwards, away from the gate.

## Diode taps
The first cut tapped the tail mirror's gate strap straight above the drain stripes of XMpd, 0.2 um from the generator's own top via on each stripe (V1.b). The gate strap is now tapped over a channel, and Metal2 takes it down to the bus of the diode's drain. The PMOS loads are joined the same way.

## Guard rings drawn in the top cell
`sg13g2::guard_ring` sets the FIXED_BBOX property of the cell it paints in, so each ring drawn in the top cell redefined the cell's boundary. The script sets the property again to the whole cell at the end.

## Thick-oxide marker warnings
When it writes the GDS, Magic reports 51 warnings that parent and child disagree on THKOX, where the hv rings painted in the top cell meet the marker of the units. The GDS that it writes has no violation in the kit's KLayout deck, so they are left as they are.
