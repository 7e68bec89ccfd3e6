# Enable layout: strips on shared poly, and the split pull-ups in ngspice

The cell is drawn by `layout/enable.tcl` and measures 44 um by 32 um (1408 um2, the area figure of `signoff run signoff/enable.toml`), with its origin at the lower left. Nearly all of it is long channel: 1,020 um of 0.15 um wide PMOS in the two pull-ups and 188 um of NMOS in XMin, XMi1n and the EN pull-down. The kit's DRC refuses a gate that is not a rectangle (Gat.f), so no piece can bend, and every piece is at most 30 um long so that it fits across the cell.

The pieces are painted as horizontal strips of active, each with a contact and a Metal1 pad at both ends, rather than taken from the generator. Strips whose gates share a net also share one poly sheet, so the strips sit at a pitch of 0.51 um, about half of what a generator device with its own gate contacts needs. The series joints are Metal1 bars that join the ends of neighbouring strips at alternate sides. Each sheet has one poly tab with its gate contact beside the strips.

| group, bottom to top | strips | gate |
|---|---|---|
| XMin | one 1u/28u | EN |
| XMpd4 | one 0.15u/25u | OFF |
| XMpd1 to XMpd3 | three 0.15u/25u on one sheet | VIN |
| XMi1n | one 0.15u/30u | sense |
| XMcr | one 0.15u/30u | OFF |
| XMon1 to XMon25 | 25 0.15u/30u on one sheet | VSS |

XMon1 starts at VIN on the right, where a Metal1 stub takes its end to the n tap, and sense leaves at the top left. nhy, between XMon16 and XMon17, leaves by a Metal1 jog in from their joint on the right, clear of n1's riser at the strips' end. (The off-state chain XMhy and the separate gate of XMon25 are gone since the fix in doc/notes/enable-chatter.md.) The small PMOS (XMco, XMi1p, XMi2p, XMi3p, XMsw, XMcs) sit in a row along the top with their sources up to the VIN rail, and XMsp, XMi2n, XMi3n and the rhigh XRpd sit in the substrate to the right of the strips, with XMcn in the corner beside the NMOS strips. These are generator devices without rings: the rails lie on p and n taps, and n taps run down both sides of the PMOS strips, so every device is within the 20 um of LU.a and LU.b. Gates and drains rise on Metal2 to one Metal3 track a net above the PMOS strips. The MIM capacitors lie over the devices, XCs and XCoff along the bottom, XCon above XCoff, and XCf and XCh above XCs, and TopMetal1 takes VIN from XCs's bottom plate to XCoff's top plate and sense between the top plates of XCf and XCh. Metal4 is used only below y = 26 um, and there is no TopMetal2.

| port | layer | where (um, cell coordinates) |
|---|---|---|
| VSS | Metal1 | rail along the bottom edge, y 0 to 0.6 |
| VIN | Metal1 | rail along the top edge, y 31.4 to 32 |
| VOUT | Metal2 | stub at x = 34.5 up to the top edge |
| OFF | Metal2 | stub at x = 36.81 up to the top edge |
| ON | Metal2 | stub at x = 40.415 up to the top edge |
| EN | Metal2 | stub at x = 43.5 up to the top edge |

The stubs are 0.3 um wide. The nwell must enclose an HV n tap by 0.62 um (NW.e1), so the top tap lies just below the VIN rail, and the p tap under the VSS rail starts 0.28 um above the edge so that the thick-oxide marker stays inside the outline.

## Results on the drawn cell
`signoff run signoff/enable.toml` passes DRC, LVS and extraction, and its row holds the current with EN high at 3.5 to 28.1 nA against 50 nA (worst at slow and 3.3 V). The same runs give these thresholds.

| corner, VIN | rising | falling | hysteresis | EN high |
|---|---|---|---|---|
| tt, 1.6 V | 0.614 V | 0.553 V | 61.0 mV | 3.64 nA |
| tt, 3.3 V | 0.728 V | 0.639 V | 88.2 mV | 24.6 nA |
| slow, 1.6 V | 0.711 V | 0.651 V | 60.2 mV | 3.77 nA |
| slow, 3.3 V | 0.839 V | 0.747 V | 92.0 mV | 28.1 nA |
| fast, 1.6 V | 0.490 V | 0.427 V | 62.7 mV | 3.52 nA |
| fast, 3.3 V | 0.623 V | 0.508 V | 114.5 mV | 21.2 nA |

Before the split, `signoff sim signoff/lioq.toml enable` on the schematic with one 750u and one 270u channel read 0.593 V rising and 0.508 V falling at fast and 3.3 V, so the split lifts that rising point by 29 mV. Every other rising and falling point at fast and slow moved by at most 1.2 mV.

## Split pull-ups stop ngspice

### What was seen
With the pull-ups split into 30u pieces, `signoff sim signoff/lioq.toml enable` on the schematic stopped with 'Timestep too small', trouble with node vin, at fast and slow and both supplies, 3.8 to 7.0 us into the supply ramp. On the extracted cell, `signoff run signoff/enable.toml` ran at all six points, but `signoff sim signoff/lioq.toml enable`, which takes the netlist with XMsp's fingers merged, stopped at fast and 3.3 V (16.456 ms) and at slow and 1.6 V (20.79 ms), both at the rising edge. tt and the other two points ran.

### Cause
Not found yet. The ramp stop goes away in scratch decks once every inner node has 1 fF, and on the extracted cell, whose inner nodes carry the junctions and wires as drawn, every supply ramp ran. The later stops come just as a chain is switched onto sense: XMon25 turning on at the rising edge, or XMsw at the falling edge with only XMhy split. No node leaves its rails before the stop (the XMon nodes stay between 2.82 and 3.28 V at fast and 3.3 V), and ON does not chatter in the runs that finish.

### Attempts
Scratch decks on the schematic with 1 fF on every inner node, at fast and slow, 1.6 and 3.3 V:
- As drawn (25 and 9 pieces of 30u): fast and 3.3 V stops at the rising edge.
- XMon25 as 29.3u at VSS and a 0.4u switch at sense, the same for XMpd4: both fast points stop, and the rising point at slow moves up by 9 to 36 mV, because the chain's charge now reaches sense through the switch.
- 19 and 7 pieces of about 39u: two points stop. Five and three pieces of 150u and 90u run at all four points within 1 mV of the single channels, but a 150u gate can't be drawn in this cell.
- A 5 us time step instead of 25 us in the bench lets both extracted points finish (0.622 and 0.711 V rising), but 10 us still stops at fast, so this hides the fault rather than removing it.
- abstol 1e-12 in place of 1e-13 lets the extracted point at fast and 3.3 V finish (0.622 V rising), but then fast at 1.6 V and both slow points stop, so the simulator's tolerances are not the cure either.

The item stays open.

### With the drawn cell in the regulator's rows
On the merged netlist that the regulator's rows take, the enable bench stopped at other points again: with trapezoidal integration at tt and 1.6 V, at slow and 3.3 V and at fast and 1.6 V, and with gear and 5 us steps the cell's own configuration stopped at slow and 1.6 V on Magic's unmerged netlist. A scratch copy of that point with gmin at 1e-15 or itl4 at 100 stopped at the same instant. With 1e12 ohm from every node to ground (`.option rshunt`) it ran, and with the shunts the bench ran at all six points on the merged netlist, reading the same thresholds within 0.1 mV (0.7114 V rising at slow and 1.6 V) and 0.3 nA more current with EN high (4.09 against 3.77 nA at slow and 1.6 V), which the bench's comment gives. On Magic's own unmerged netlist the same bench still stopped at fast and 3.3 V, so the cell's configuration now simulates the merged netlist, as the regulator's rows do. The cause in the chains is still not known.

## After the chatter fix
With the single chain, XCf and XCh drawn, `signoff sim signoff/lioq.toml enable --corner tt,slow,fast` on the merged netlist (KLU) ran at all six points: 0.8381 V rising at slow and 3.3 V, 0.4263 V falling at fast and 1.6 V, 62.5 mV of hysteresis at slow and 1.6 V and 28.6 nA with EN high at slow and 3.3 V. The rising point at fast and 3.3 V reads 0.5926 V, 30 mV lower than with the split XMon25, much as the single channel read before the split.

The same cell stopped the cell's own configuration (Sparse 1.3) with 'Timestep too small' at the falling edge at fast and 1.6 V (64.08 ms) in `signoff run signoff/enable.toml`, so that sign-off fails. A scratch copy of that deck ran through with another 5 fF from nhy to VSS, and not with 5 fF from nhy to VIN. Without XCh the cell's own sign-off passed, but the regulator's enable bench stopped on the supply ramp at slow and 3.3 V. This is the same unexplained stop as above, and a drawn capacitor from nhy to VSS is the next step.

## The clamp on XCs's free plate
XMcr (doc/notes/enable-chatter.md) is one more strip on a sheet of its own, two pitches below XMon1 where the old off-state chain lay. Its VIN end is tied to the right tap by a Metal1 stub, as XMon1's is. Its ncs end, on the left under XCs, rises to Metal4, which runs along the strip, up at x = 20.5 um beside XCs and across to the via stack on XMcs's ncs stripe. The gate's tab lies below the strip, and Metal2 takes it up to the via stack of XCoff's bottom plate (OFF) at y = 12 um. The outline, the ports and the area (1408 um2) are unchanged.

`signoff run signoff/enable.toml` on the redrawn cell passed DRC, LVS, extraction and its row (28.59 nA worst, slow and 3.3 V) and ran at all six points. Its bench read 0.8380 V rising at slow and 3.3 V, 0.42666 V falling at fast and 1.6 V (0.42633 V before the clamp, 0.4267 V before the chatter fix), and 62.5 mV of hysteresis at slow and 1.6 V.
