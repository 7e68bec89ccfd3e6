# bias_gen layout: floorplan, split devices and the stack's nodes

The cell is drawn by `layout/bias_gen.tcl` from the kit's generators and measures 105 um by 119.83 um, origin at the lower left (12,582 um2, the area figure of `signoff run signoff/bias_gen.toml`). It holds 99 transistors, 42 rhigh segments and nine MIM capacitors, so the script places them by rule rather than one by one. Every transistor is a one-finger generator unit. The units stand in four rows of ringed groups, and each terminal that is not on its group's ring net rises on Metal2 to a Metal3 track of its net in the channel above its row. The tracks of a channel are packed left to right, several nets sharing a height where their spans do not overlap. A net that reaches more than one channel, a resistor end, a capacitor or a pin gets a Metal4 spine, and its tracks meet the spine by a via. Metal4 carries nothing but the spines, so spines only have to stand at different x.

From the bottom up the cell holds the VSS rail and the pin stubs, the four rows of transistors, the resistor array, the start-up stack and the VIN rail. The capacitors lie over the stack and the top of the resistor array.

| row | devices |
|---|---|
| 1 | XMSM and XMSD, the unit sinks XMN1, XMN2 (eight fingers), XMN4, XMN5 and XMN6 interdigitated between two dummies, then XMRS |
| 2 | the devices on det at the left, then the clamps, the start-up diodes, the NMOS cascodes and the devices on ok at the right |
| 3 | the unit sources XMP1, XMP2, XMRT, XMP3 and XMP6 between two dummies, then XMP5 and XMSP1 |
| 4 | the PMOS clamps, the injection devices and the devices on det, then the PMOS cascodes with XMB2P and XMB1P, and XMRP in an n-well of its own on nrr |

The eight fingers of XMN2 sit at positions 0, 2, 4, 5, 6, 7, 9 and 11 of the twelve active units, so their centroid is the row's centre. Each group's ring is tied to its net by a tap on its left side, and every ring is 0.8 um from its units' channels, because at the house's 0.59 um the kit's deck found the ring implants too close to the gates (pSD.j1, pSD.d1, Gat.d, Cnt.e).

## Resistors
The five long resistors are split into straight segments of equal length, because the kit's DRC rejects bent gates and a segment of rhigh must run straight as well. Every segment carries the rhigh model's 320 ohm of heads and contacts, which is 0.0989 um of body at 3238 ohm/um (w = 0.5 um, tt), so N segments of a resistor of length L are each (L - (N - 1) x 0.0989 um) / N long.

| resistor | schematic | segments | total against the single resistor |
|---|---|---|---|
| XRREF | 255 um | 3 x 84.93 um | -0.005 % |
| XRNC | 770 um | 9 x 85.47 um | +0.003 % |
| XRPC | 789 um | 9 x 87.58 um | +0.001 % |
| XRBNC | 770 um | 9 x 85.47 um | +0.003 % |
| XRRH | 1020 um | 12 x 84.91 um | +0.001 % |

The 42 segments lie along x at a pitch of 0.98 um, ordered so that each resistor's segments are spread evenly through the array. XRREF's three segments sit near a sixth, a half and five sixths of its height, among those of the four replica resistors. Segments of one resistor join at alternate ends on a Metal3 column of that resistor beyond the heads, and the two ends of each resistor reach their spines on Metal3 over the bodies. A first cut at 0.8 um broke Sal.d wherever a longer segment's SalBlock passed the head of a shorter neighbour.

## Start-up stack
Each 300 um device of the stack is three 0.3u/100u pieces, thirty pieces in series from VIN at the top to nsr at the bottom, in one n-well inside one ring. The pieces have their gate contact on the top side only, which lets them stand 1.05 um apart, and one Metal2 line takes every gate to a VSS spine. The chain turns at alternate ends on Metal2.

## Capacitors
The nine MIM capacitors lie in two rows over the stack and the top of the resistor array. A bottom plate sits on a spine of its net where one passes under it, otherwise a via stack under the plate reaches the net's spine by a Metal3 jog. A top plate has a TopMetal1 tab on its left and a Metal3 jog to its net's spine. Jogs run over the stack, where Metal3 is free, and a plate of the lower row that lies over the resistors reaches them by a short Metal4 riser.

## Ports

| port | layer | where (cell coordinates, um) |
|---|---|---|
| VSS | Metal1 | rail along the bottom edge, y 0 to 0.6 |
| VIN | Metal1 | rail along the top edge, y 119.23 to 119.83 |
| ON, OFF, HOLD | Metal2 | x 41.0, 44.0, 46.5 |
| VBPS | Metal2 | x 70.0 |
| VBP, VBPC, VBN, VBNC, VREF, VOUT | Metal2 | x 84.0, 87.0, 90.0, 93.0, 96.0, 99.0 |

Each signal pin is a 0.3 um Metal2 stub from the bottom edge up to y = 6.7 um, where it meets its spine. No Metal4 lies below y = 6.3 um and no TopMetal2 is drawn.

## The stack's inner nodes and the regulator's start-up
With the first extraction the regulator's start-up bench at tt stopped at 17.6 us with 'Timestep too small' (trouble with node vref), just after the hold let go. The node between two pieces of the stack had 0.25 fF of wiring, where the schematic had carried an estimate of 2 fF between its 300 um devices. Adding 0.7 fF on each of those nodes in a copy of the netlist was enough for the bench to run through. The node between two pieces now also runs on Metal2 along the gate contacts of the lower piece, which gives each inner node 5.5 to 6.3 fF, and the bench runs. The schematic without its wire loads stops the same way in the block's own bench, so the block is simulated only from its extraction.

## Figures
The unit current comes from `signoff run signoff/bias_gen.toml` on the extracted cell: a copy of one unit source and its cascode, on VBP and VBPC, sinks into 1.0 V after a 10 us VIN ramp.

| corner | unit current, schematic with its wire loads | extracted |
|---|---|---|
| tt | 100.12 nA | 100.14 nA |
| slow | 57.19 nA | 57.21 nA |
| fast | 205.42 nA | 205.37 nA |

The extraction gives 1,714 fF of wiring, against 186 fF of estimates in the schematic. The bias lines carry 96 fF (VBP), 89 fF (VBPC), 67 fF (VBPS), 63 fF (VBN), 37 fF (VBNC), 90 fF (vbn_core) and 47 fF (vbnc_core), most of it from the long tracks of the interdigitated rows and the spines that cross the cell. Neighbouring lines couple by up to 16 fF (VBN to VBNC) and VBPC couples 15 fF into VOUT, because the lines are not shielded from each other yet (design review R34). VREF carries 6 fF, 1.2 fF of it from VBP.

The regulator's start-up bench (`signoff sim signoff/lioq.toml startup`) was run with bias_gen extracted and with it as the schematic with its wire loads, the other leaves but enable extracted in both.

| corner | figure | schematic | extracted |
|---|---|---|---|
| tt | settling to 2 % | 27.73 us | 31.96 us |
| tt | reference within 10 % | 13.57 us | 16.08 us |
| tt | peak | 1.2306 V | 1.2302 V |
| slow | settling to 2 % | 34.76 us (README table) | 39.19 us |
| slow | reference within 10 % | 15.41 us (README table) | 18.59 us |
| slow | peak | | 1.2168 V |

The start-up is slower because det and ok charge from small currents and the extraction put far more on them than the schematic's estimates (5 fF each). In a first cut det carried 82 fF and ok 40 fF, and settling at slow read 41.62 us. In a copy of that netlist without det's wiring it read 37.76 us, without det's and ok's 35.91 us, and without the wiring of every bias line as well only 0.8 us less again, so the two detector nodes were most of the loss. The devices on det and on ok now stand together in their rows, which took det to 59 fF and ok to 22 fF, and settling at slow to 39.19 us. An earlier order that put XMRP at the left end of its row took ok to 13 fF but drew VREF's track across the cell (37 fF, 13 fF of it from VIN), so XMRP stays beside the VREF pin.

The wake bench at slow (EN to 0.9 V in 1 us after 1 ms off) read 52.48 us at no load and 0 pF with the first cut and 51.27 us with the present one, against the row's 50 us and the 46.6 us that the README table gives with bias_gen as a schematic. Only that first of the bench's four load and capacitance points was run, in `signoff sim signoff/lioq.toml wake --corner slow`, so the row is missed on the drawn cell and the other points are not known. The remedy left open is less wiring on det and ok, or a faster charge of det.

## The planted fault
`tests/faults/injection_switch_wrong_line.patch` gates XMI2S by OFF where ON was meant, in the layout script's device table and in the schematic together, so LVS still matches and the fault's build (`make cell-extracted CELL=bias_gen` since the fault builds were narrowed to their leaf, `make extracted` before) carries the slip into the netlist that the benches simulate. On a patched copy rebuilt with `make extracted`, `signoff sim signoff/lioq.toml shutdown --corner tt` read 25,256 nA with EN low against the row's 20 nA, and the output through the supply ramp with EN low rose to 0.134 V against 0.1 V.
