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

## Where the wake spends its time
A scratch copy of the wake bench at slow, at no load and 0 pF (the slowest of its four points), with every leaf extracted as in commit b04dbe5, wrote the on line, det, the hold line, nres, V1, V2 and VOUT. Times are from the start of the EN edge.

| phase | first wake, 20 us after the supply | wake after 1 ms off |
|---|---|---|
| ON high (enable cell) | 5.6 us | 6.1 us |
| reference within 10 % (injection) | 5.8 us | 6.3 us |
| det above VIN/2 | 17.2 us | 18.5 us |
| hold released | 17.0 us | 18.1 us |
| VOUT above 0.1 V | 30.5 us | 34.6 us |
| VOUT within 2 % for good | 55.2 us | 51.6 us |

The bias itself is up within a quarter of a microsecond of ON, so neither the injection nor the bias settling is the limit. det then takes 12 us to rise, charged by an eighth of a unit (7 nA at slow) against half the stack current, and the hold waits for it. After the hold lets go, the error amplifier takes about 13 us to slew V1 down from VIN to where MSP conducts. VOUT then rises at 25 to 30 mV/us with V1 nearly still, which is the amplifier's output current into its compensation, for another 17 to 25 us. Those two phases are the error amplifier's, and the first wake's slower rise of VOUT is also there.

## Faster det
XMSP1 and XMSP1C are now half a unit (0.5u/4u and 1u/1u) and XMSM is 1u/2u, twice the stack current where it took half. det charges about four times as fast, and the copy still has to pass four times the stack current (about 6 nA of unit current at slow) before det reads alive, so the release point is unchanged and there is no latch. XMSM keeps the row's 1 um width: at 2u/4u the cell grew by 0.5 um in height (12,635 um2). The cell is again 12,582 um2, and det carries 60 fF and ok 25 fF of extracted wiring.

Attempts in the same scratch copy, with the devices edited in the extracted netlist:

| change | det above VIN/2, 1 ms wake | settling, first wake | settling, 1 ms wake |
|---|---|---|---|
| as in commit b04dbe5 | 18.5 us | 55.15 us | 51.63 us |
| XMSP1 0.5u/8u, XMSP1C 0.5u/1u, XMSM 1u/4u (a quarter unit against the whole stack current) | 13.9 us | 51.14 us | 47.22 us |
| the same and XCDT 24 fF in place of 54 fF | 13.0 us | 50.15 us | 46.10 us |
| XMSP1 0.5u/4u, XMSP1C 1u/1u, XMSM 2u/4u (half a unit against twice the stack current) | 11.3 us | 48.30 us | 43.36 us |

The quarter unit is not enough for the first wake, so the half unit is drawn, with XMSM at 1u/2u for the row's width.

`signoff run signoff/bias_gen.toml` on the redrawn cell passed DRC, LVS, extraction and its row, with unit currents of 100.14 nA at tt, 57.21 nA at slow and 205.37 nA at fast, as before.

On the drawn cells, `signoff sim signoff/lioq.toml wake --corner slow` read these settling times (the row's 50 us).

| load, capacitance | wake after 1 ms and after 2 us off | first wake after the supply | peak |
|---|---|---|---|
| 0, 0 pF | 43.85 us | 48.73 us | 1.2017 V |
| 0, 100 pF | 26.16 us | 30.04 us | 1.2018 V |
| 10 mA, 0 pF | 27.07 us | 27.98 us | 1.2012 V |
| 10 mA, 100 pF | 25.54 us | 27.33 us | 1.2011 V |

`signoff sim signoff/lioq.toml startup dead_start --corner slow,fast` read 31.29 us of start-up settling and 15.32 us for the reference at slow, a start-up peak of 1.2461 V at fast, and a dead start that settles in 24.16 us at slow (35.9 us before) and peaks at 1.2822 V at fast (1.278 V before). The supply-fall, quiescent and shutdown benches were not run on this cell, nor was the planted fault (its patch still applies).
