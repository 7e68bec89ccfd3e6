# VOUT dips below 1.1 V on a 1 us supply fall at no load

## What was seen
With the reference kept alive through the fall (doc/notes/bias-cascode-dead-state.md), a fall of VIN from 3.3 V to 1.6 V in 1 us at no load still took VOUT down to 0.955 V at slow, 0.990 V at tt and 0.998 V at fast, against the project's row of at least 1.1 V. It was outside 2 % of 1.2 V for at most 6.2 us. At 10 mA the lowest was 1.088 V at slow (clean-clone `.ci/run` of commit 4b3037a, extracted core; single `signoff sim` runs of fast_fall before its step bound went from 50 to 100 ns read the same within 0.6 mV).

With every leaf and the top drawn, the clean-clone run of commit b04dbe5 read 0.900 V and 11.74 us at slow, no load and a fall to 1.6 V, and six of the twelve points were under 1.1 V.

## Cause
Two things pull VOUT down. During the edge V2 sits at VIN, because MP is off at no load, and its 4 pF Miller capacitor to VOUT drags the output down by about 4 % of the fall, 60 to 70 mV. After the edge V1 lags VIN: the amplifier has about 100 nA to slew V1 and its 0.4 pF down by more than a volt, so for 2 to 3 us MSP is cut off. The discharge comparator reads that as an overshoot (MSP under 0.7 uA) and turns the discharge device on, which takes another 100 to 150 mV off VOUT before the amplifier catches up. In the run of commit b04dbe5 at slow V1 was still 1.66 V when VIN reached 1.6 V, and VOUT sagged from 1.118 V at the end of the edge to 1.085 V before the discharge fired.

## Fix: a follower that takes V1 down with a falling VIN
The overshoot cell now holds a follower on V1 that only a falling VIN wakes. XCs (0.12 pF) couples VIN onto nsen. The clamp XMsd holds nsen at 0.6 to 0.8 V while VIN rises, and it then decays towards 0.45 V (0.449 V at 150 us in the fast_fall run). A fall pulls nsen below VSS, and the common-gate XMsp, whose gate sits on the pull-down's bias diode, then draws the capacitor's current, Cs dVIN/dt, out of nm. A copy of MSP (XMk, 0.5u/0.45u, about 1:180) holds nm at VIN against that current while MSP conducts. Once the copy loses, nm falls, and the PMOS follower XMq takes V1 down with it to a threshold above nm, which turns MSP back on. The copy sets how far this goes: nm falls only while the capacitor's current exceeds MSP's current divided by about 180.

In a scratch copy of the slow deck (no load, fall to 1.6 V, the cell as committed, 0 V sources on MSP's terminals) the first half of the edge goes into taking nsen below VSS and nm down against XCc. MSP is cut off there for about 0.5 us, too short for the comparator, whose gate stayed under 10 mV, so no blanking of the discharge was needed. From 150.6 us XMq takes V1 down, MSP peaks at 43 uA and carries 14 uA on average over the second half of the edge, 7.0 uA over the whole edge, which is about what V2's Miller capacitor takes out of VOUT (4 pF at 1.7 V/us). After the edge nsen climbs back through the copy's current in 2 to 4 us, and until then XMq holds V1 a little low, so VOUT rises to 1.225 V at slow (1.260 V at tt and 1.266 V at fast) before the loop takes over.

About the first 0.5 V of a fall from rest passes before nsen reaches VSS, so supply ripple below that never reaches XMsp, and neither a rising VIN nor a load step moves nsen down. With a 1 MHz sine of 50 mV and of 100 mV amplitude on 3.3 V in place of the fall (the same scratch deck at slow), nsen stayed above 0.29 V and nm within 0.08 V of VIN. Nothing flows at rest: XMk sees no load on nm, and XMsp is cut off. XCc (24 fF from VIN to nm) keeps nm near VIN on the start-up ramp, while the hold keeps V1 at VIN and the copy is off. Without it nm lagged VIN by 1.9 V at 10 us, and XMq pulled V1 down to 3.15 V against the hold (attempt 5).

| device | size | role |
|---|---|---|
| XCs | 16.2u x 5u cap_cmim, 0.12 pF | VIN onto nsen |
| XMsd | 1u/4u NMOS diode | clamp of nsen on a rising VIN |
| XMsp | 1u/1u NMOS, gate on nbd | passes the capacitor's current out of nm once nsen is below VSS |
| XMk | 0.5u/0.45u PMOS, gate on V1 | copy of MSP, holds nm at VIN |
| XMq | 0.5u/1u PMOS, source on V1 | follower from nm onto V1 |
| XCc | 4u x 4u cap_cmim, 24 fF | nm to VIN on the start-up ramp |

XMk and XMq sit one above the other under the V1 pin (doc/notes/overshoot-layout.md), so V1 gets no wire of its own. From the extraction V1 carries 3.04 fF of wiring in the cell against 1.73 fF before, and an AC run of the extracted cell alone at slow (VIN 1.6 V, V1 at 0.994 V, its rest point) reads 4.22 fF into V1 against 2.37 fF for the cell before, so 1.84 fF added with the devices (2.26 fF with V1 at 0.3 V, where MSP carries full load).

## Figures
Each figure is from `signoff sim signoff/lioq.toml BENCH --corner CORNER -j 2`, with every leaf extracted and this cell drawn as committed. Before is the same command on commit b21a408, whose fast_fall figures at slow equal those of the clean-clone run of commit b04dbe5, except for the load step, which comes from a scratch copy of the slow load_step deck with the cell's extracted netlist of that commit.

| bench, corner | figure | before | now |
|---|---|---|---|
| fast_fall, slow | lowest VOUT, no load, 1.6 V | 0.900 V | 1.144 V |
| fast_fall, slow | lowest VOUT, no load, 2.0 V | 0.961 V | 1.143 V |
| fast_fall, slow | lowest VOUT, 10 mA, 1.6 V (worst point) | 1.133 V | 1.132 V |
| fast_fall, slow | time outside 2 %, no load, 1.6 V | 11.74 us | 1.72 us |
| fast_fall, slow | time outside 2 %, 10 mA, 1.6 V (worst point) | 8.42 us | 8.46 us |
| fast_fall, tt | lowest VOUT (worst point) | 0.952 V | 1.155 V |
| fast_fall, tt | time outside 2 % (worst point) | 6.66 us | 4.41 us |
| fast_fall, tt | highest VOUT, 10 mA, 1.6 V | 1.3136 V | 1.3137 V |
| fast_fall, fast | lowest VOUT (worst point) | 0.987 V | 1.165 V |
| fast_fall, fast | time outside 2 % (worst point) | 3.63 us | 2.54 us |
| load_step, slow | undershoot | 231.14 mV | 231.81 mV |
| load_step, slow | overshoot | 140.68 mV | 140.69 mV |
| load_step, slow | settling | 5.77 us | 5.77 us |
| line_step, slow | peak | 1.3167 V | 1.3171 V |

The rise of VOUT after the edge at tt and fast stays well inside the 1.32 V row. The undershoot at slow grew by 0.7 mV, about what 2 fF on V1 costs (a bare 1 fF and 2 fF from V1 to VSS on the cell before read 231.70 mV and 232.16 mV in the same deck, and 0.1 fF to 0.5 fF moved it by up to 0.3 mV either way, which is the noise of that figure at 100 ns steps).

The other benches that the follower could move were rerun once on the same netlists, with the before figures from the same commands on commit b21a408 or its README table.

| bench, corner | figure | before | now |
|---|---|---|---|
| loop, slow (16 points) | largest ring after the small step | 22.05 % | 21.99 % |
| loop, slow (16 points) | least margin of any loop | 52.4 deg | 52.48 deg |
| startup, fast | peak | 1.242 V | 1.242 V |
| dead_start, fast | peak | 1.278 V | 1.265 V |
| quiescent, tt | no-load input current | 3.03 uA | 3.029 uA |
| shutdown, tt | input current with EN low | 10.24 nA | 10.28 nA |
| shutdown, slow | highest output through the ramp with EN low | 0.2088 V | 0.2100 V |
| shutdown, tt | the same | 0.2072 V | 0.2082 V |
| wake, slow | settling after 1 ms with EN low | 51.63 us | 51.67 us |

supply_fall at slow read a peak of 1.226 V and a recovery of 10.66 us, with no figure of that corner alone from before. The two shutdown ramp figures before come from scratch copies of those decks with the cell's netlist of commit b21a408. On the ramp with EN low nm stays within 10 % of VIN and XMq stays off, and V1 and V2 follow the same path within 2 mV as before. Not run on this change: the whole sign-off of the regulator, and the regulation, line, noise, enable, trim and backfeed benches.

## Attempts
1. 96 fF on the discharge gate, so a cut-off shorter than about 1 us does not fire it. The lowest output at slow rose from 0.968 to 1.080 V, but the settling after the 10 to 0 mA load step at slow went from 4.7 to 11.9 us, over its 10 us row, because the discharge then came on several microseconds late. Dropped.
2. The discharge reference's gate fed from VBP through 2.5 Mohm and 0.6 pF to VSS, so a fast fall turns the reference off. After the fall the 0.6 pF held the gate above VIN and pulled VBP up through the resistor, the reference died, and VOUT went to 0 V at slow. Dropped.
3. 0.3 pF from VIN to V1 beside MSP, so V1 follows a falling VIN. The lowest output at slow fell from 0.952 to 0.843 V. Dropped.
4. A common gate straight onto V1: XCs from VIN onto nsen, held by the diode XMsd, and XMsp from V1 to nsen. V1 then falls by the charge that XCs passes, set by the ratio of XCs to V1's own capacitance. At slow, no load and 1.6 V, with XCs at 0.29 pF the lowest output read 1.088 V (V1 stopped at 1.23 V, short of where MSP conducts, and the discharge fired), and at 0.49 pF 1.012 V (V1 went to 0.80 V, VOUT overshot to 1.328 V, and the discharge then fired on the way back). With nsen biased by a 33 nA source, 0.38, 0.49 and 0.60 pF read 1.099, 1.118 and 0.982 V. No size holds across the corners when a few percent decide. Dropped. These and attempts 5 and 6 ran in scratch copies of the slow fast_fall deck, with the devices added as schematics to the cell's extracted netlist.
5. The follower of the fix without XCc: 1.147 V at 50 fF and 1.170 V at 96 fF for XCs at slow, but on the start-up ramp nm stayed at 1.42 V with VIN at 3.3 V, and XMq held V1 at 3.15 V against the hold until the amplifier took over. XCc was added.
6. XMk at 0.5u/0.5u (about 1:250) with XCs at 0.12 pF: 1.145 V at slow, but VOUT then rose to 1.249 V after the fall and stayed outside 2 % for 13.3 us. At 61 fF the same copy gave 1.114 V and 6.2 us. A shorter copy (0.45u) was kept.
7. The first drawn cut, with XMk and XMq at 1u/0.4u beside XMcs in the top row and V1 on a Metal3 bus to them. It met fast_fall at slow (1.148 V, 3.71 us at no load and 1.6 V), but V1 carried 1.95 fF more wiring and the undershoot at slow read 232.33 mV. The devices now sit under the V1 pin and are smaller, which gave 231.81 mV.
