# ON chattered on a slow EN edge

## What was seen
With EN rising at 1 V/ms and VIN steady, the on and off lines changed state several times before they settled. The EN edge bench (`benches/enable_edges.sp`, the regulator with every leaf extracted, 0 and 10 mA alike) gave these counts of crossings of VIN/2.

| corner | ON, rising EN | OFF, rising EN | ON and OFF, falling EN | run |
|---|---|---|---|---|
| slow, 1.6 V | 3 | 3 | 1 | `signoff sim signoff/lioq.toml enable_edges --corner slow` |
| tt, 3.3 V | 11 | 11 | 1 | scratch copy of the bench's deck at tt, 0 mA |
| fast, 3.3 V | 5 | 5 | 1 | `signoff sim signoff/lioq.toml enable_edges --corner fast` |

In that first fast run the bench counted OFF's own rise with VIN as well and printed 6. It now counts from 15 us, once VIN is up. At fast ON changed state five times in 6.5 us, between 631.3 and 637.7 us (EN 0.61 V). The cell alone in a scratch deck on its schematic, with the extracted cell's capacitances on sense, n1 and OFF, chattered the same way (5 at fast and 3 at slow, both at 3.3 V and 1.6 V).

## Cause
The on-state pull-up was a chain of 25 pieces switched onto sense by its last piece, gated by OFF. While the cell was off nothing flowed in that chain, so its 24 inner nodes sat at VIN. As the cell turned on they emptied into sense through the last piece, at up to about 25 times the chain's steady current and for a few microseconds, which is more than the off-state pull-up that was removed. On top of that, ON's rise coupled sense up by about 65 mV through the gates of XMsw and XMcs, just as XMcs took XCs off sense. With EN rising by 1 mV/us, XMin gained too little current in that time, so sense went back above the trip and the cell turned off again, until EN had risen by 7 mV. On the falling edge the off-state chain did the same in the helpful direction, which is why that edge was clean.

## Fix
The pull-up is now one chain of 25 pieces from VIN to sense, all gated at VSS. While off, XMsw shorts the 16 pieces next to VIN, so 9 pieces pull sense up, as XMhy did. When the cell turns on XMsw opens at the VIN end. The inner nodes of the upper pieces come down from VIN through the lower 9, so the current into sense can only fall from its off-state value. With this alone, the rising edge was clean at every corner and supply in the scratch deck, but the falling edge now chattered three to seven times: as ON falls it couples sense down through XMcs, and XCs comes back at the level it was left at. XCf (41 fF) from sense to OFF answers both. OFF moves first and the other way, so sense is carried on past the trip at either edge. In the scratch deck 10 fF still let the falling edge chatter three times at tt and 1.6 V, and 20 fF was the least that kept every edge clean, so XCf is about twice that.

The drawn cell then stopped the regulator's enable bench with 'Timestep too small' (trouble with node vin) 6 us into the supply ramp at slow and 3.3 V, with KLU. nhy had only its wiring. A scratch copy of that deck ran through with 5 fF from nhy to VSS or 9 fF from nhy to sense, so XCh (9 fF) joins nhy to sense. It is the VIN end of the off-state chain while off, so it helps sense follow a ramp, and as the cell turns on it pulls sense down with nhy.

XMhy's nine pieces and the separate gate of the last piece are gone, so the cell holds 25 strips of 30 um instead of 34. XCf and XCh lie above XCs, and the outline and ports are unchanged.

## Result
`signoff sim signoff/lioq.toml enable_edges` at slow, tt and fast on the drawn cell read exactly one change of state of ON and of OFF on each edge, at 0 and at 10 mA, and the regulator regulated after the rising edge in every run. Each corner took 129 to 150 CPU-s for both loads (tt the most), against 144 s at slow and 203 s at fast while ON chattered. The enable rows read 0.8381 V rising (slow, 3.3 V), 0.4263 V falling (fast, 1.6 V), 62.5 mV of hysteresis and 28.6 nA (doc/notes/enable-layout.md). The falling point is 0.4 mV under the 0.4267 V of the earlier cell: the bench reads EN 2 us before ON falls, and turning off now takes longer by about 15 us, which is 0.3 mV on its 20 V/s ramp.

The shutdown bench at slow (`signoff sim signoff/lioq.toml shutdown --corner slow`) read 0.198 V through the ramp with EN low, against 0.209 V with the earlier cell, and 1.44 nA with EN low.

## The falling edge after a long on state
The fix above was judged on the 1 V/ms edges of the regulator's bench. The cell's own bench (`benches/enable.sp`) holds the cell on for about 30 ms while EN falls at 20 V/s, and on the drawn cell `signoff run signoff/enable.toml` stopped with 'Timestep too small' at fast, at 64.08 ms with VIN at 1.6 V and at 59.92 ms with VIN at 3.3 V, both at the falling edge, so that sign-off failed. A scratch copy of the 1.6 V deck that wrote every node of the cell showed what happened before the stop. ON fell at 64.000 ms as expected, came back on 0.6 us later, fell again, and did so three times in 72 us before the run stopped. Each time XMcs put XCs back on sense with its free plate (ncs) at 0.83 V while sense sat at 1.19 V, so XCs dragged sense well below the trip. XCs had been off sense for 54 ms, and ncs had leaked down over that time. Each return charged ncs a little (0.83, 0.91, 0.97, 1.02 V), so the cell would have settled, but ngspice stopped first. The 5 fF from nhy to VSS that let an earlier scratch copy finish only moved the steps, so it was not drawn.

XMcr (0.15u/30u, gate OFF) now holds ncs at VIN while the cell is on. When XCs comes back at the falling edge it lifts sense, in the direction of the change of state. The clamp has to stay weak, because OFF falls before ON opens XMcs at the rising edge, and for that moment XMcr pulls sense up through XMcs. These variants were tried on the extracted cell in scratch copies of the six decks of the cell's own bench (crossings of VIN/2 by ON over the whole run, three when the cell is clean):

| variant | result |
|---|---|
| none (the cell of the fix above) | stops at fast, 1.6 V (64.08 ms) and 3.3 V (59.92 ms) |
| 5 fF from nhy to VSS | runs in that scratch copy, cause left in place |
| PMOS 0.3u/4u from VIN, gate OFF | 7 crossings at fast and 1.6 V, 21 at slow and 3.3 V, stops at fast and 3.3 V |
| PMOS 0.3u/7u from VIN, gate OFF | 11 crossings at fast and 1.6 V |
| PMOS 0.3u/2u from ON, gate OFF | stops at the rising edge at fast and 3.3 V and at both tt points |
| PMOS 0.15u/8u from VIN, gate OFF | clean at all six points |
| PMOS 0.15u/30u from VIN, gate OFF | clean at all six points, drawn |

With the clamp, a smaller XCf was tried for the falling point (same scratch decks). With XCf gone, four of the six points stopped with 'Timestep too small' before the rising edge, and with 30 fF the point at slow and 3.3 V stopped. With 20 fF the falling point at fast and 1.6 V read 0.42674 V but the rising point at slow and 3.3 V rose from 0.83805 to 0.83825 V, and with 25 fF the falling point read 0.42673 V. XCf stays at 41 fF, so the cell's layout changes only by XMcr.

With XMcr drawn, `signoff sim signoff/lioq.toml enable_edges --corner slow,fast` read exactly one change of state of ON and of OFF on each edge at 0 and 10 mA. `signoff sim signoff/lioq.toml enable --corner tt,slow,fast` ran at all six points and read 0.83805 V rising (slow, 3.3 V), 0.42666 V falling (fast, 1.6 V, against 0.42633 V before the clamp and 0.4267 V before the chatter fix), 62.5 mV of hysteresis (slow, 1.6 V) and 28.59 nA with EN high (slow, 3.3 V), with ON at most 15 mV through the supply ramp with EN low. XCf was left at 41 fF, so 0.04 mV of the falling point's margin is still missing.

## The loop and noise benches after the change
The loop bench starts its operating points with the enable cell on, from initial conditions on the cell's inner nodes. With XMhy gone and XMon16's drain renamed nhy, those lines still named non16 and nhy1 to nhy8, and every point of `signoff sim signoff/lioq.toml loop --corner slow` stopped with '.ic syntax error'. The noise bench had the same lines. Both now name only the nodes of the new chain, and the loop bench at slow then read a worst ring of 20.49 % and an all-loop margin of 51.55 deg (every leaf extracted). A change to the enable cell's node names must be carried into these two benches.
