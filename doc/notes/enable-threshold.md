# EN threshold of the enable cell

Figures here are from scratch decks on the schematic unless a `signoff sim` run is named.

## First sizing: thresholds outside the window

### What was seen
An input NMOS of W/L 1/8 against a 1.2 mm stack of 0.3u/300u PMOS, with seven times that current added while off, put the falling threshold at 0.39 V at fast and 1.6 V, below its limit, with the rising one at 0.81 V at slow and 3.3 V (DC sweeps of EN). A smaller NMOS that lifted the falling point to 0.45 V took the rising one to 0.85 to 0.89 V.

### Cause
The rising point at slow and 3.3 V sat at about 60 times the current of the falling point at fast and 1.6 V: seven from the supply, since the pull-up was saturated there, and eight from the hysteresis. On top of that, the NMOS needs about 200 mV more at slow (-20 C) than at fast (85 C) for the same current density.

### Fix
The input NMOS is W/L 1/33, the off-state pull-up is 2.8 times the on-state one, and the first inverter trips with sense only 0.4 to 0.8 V below VIN. The pull-up then works in triode at the trip, and its current rises four to five times from 1.6 to 3.3 V. `signoff sim` of the enable bench at tt, slow and fast, at 1.6 and 3.3 V, gives 0.500 to 0.857 V rising, 0.436 to 0.760 V falling and 63 to 97 mV of hysteresis. That leaves 43 mV to the rising limit and 36 mV to the falling one. A wider margin would need a pull-up whose current does not rise with VIN, which a self-contained PMOS with its gate at VSS cannot give.

## Supply ramp read as on

### What was seen
With the pull-ups gated at VSS, a 10 us supply ramp with EN low drove ON to VIN at five of the six corner and supply points with 0.15 pF from sense to VIN. With 1.5 pF, ON stayed low, but sense lagged VIN by up to 0.82 V at fast and 3.3 V, beyond the detector's trip, and only the inverters' delay kept ON down.

### Cause
An inverted long channel is a capacitor to its gate, 1.6 pF for 1.2 mm of 0.3 um. It sits along a line whose RC is much longer than the ramp, so sense lagged VIN by more than the detector's trip. The model also hands part of the channel charge to the drain at once when a long device turns on. A 0.15u/250u device turning on with 1 fF at its drain pulled that node to -9 V, and with 30 fF to -1.3 V, for a few microseconds (tt).

### Fix
The on-state pull-up (XMon) has its gate on OFF, which follows VIN during a ramp, so its channel stays off. The off-state pull-up is 0.15 um wide, so it has only 168 fF. 0.86 pF (XCs) is switched onto sense only while off. Sense now lags by at most 0.45 V, and ON stays below 5 mV at every corner.

## Stacks gated off

### What was seen
When the on-state pull-up was three 250u pieces gated by OFF, ngspice drove the floating inner nodes to between -10 and -30 V on the ramp, and some runs stopped with 'Timestep too small'. Clamping the inner nodes to VIN while off, with the off-state pull-up gated by ON, fixed the ramp. But the charge that the clamps and the gated pull-up released as the cell turned on pushed sense back up, and ON chattered seven times at the rising threshold at tt and 3.3 V.

### Fix
Each pull-up is one channel (0.15u/750u and 0.15u/270u) with no inner node.

The kit's DRC later refused those channels bent to fit a cell (Gat.f), so the drawn cell has them as chains of 0.15u/30u pieces whose gates are at VSS, except XMon25 at sense on OFF, and no inner node floats. How ngspice takes the chains is in doc/notes/enable-layout.md.

## Fixed capacitor on sense

### What was seen
With the 0.6 pF always on sense, the on state carried it too. The on-state pull-up gives 3.4 to 3.7 nA at 1.6 V, so EN falling would take about 200 us to turn the cell off (0.6 pF times the 1.15 V that sense must rise, by hand).

### Fix
XCs hangs on sense through XMcs, which is on only while off. EN falling now turns the cell off in 9 to 27 us, and EN rising to 1.2 V in 1 us turns it on within 2.5 us.

## EN pull-down

### What was seen
A 0.3u/300u NMOS with its gate at VIN takes 0.55 uA from EN at 3.3 V (tt), ten times the current budget of the on state.

### Fix
Its gate is on OFF, so it holds a floating EN low while off (at most 0.25 uA below the rising threshold), and with EN high the pin sees only gates.

## VOUT switch

### What was seen
The VOUT switch at l = 0.45u, with VOUT held at 1.2 V, stopped a ramp at tt and 3.3 V with 'Timestep too small', trouble with node vin. At l = 1u the same deck ran.

### Fix
XMsp was 20u/1u, which gives 0.14 to 0.38 kohm over the corners and supplies, against 7 to 15 kohm for XRpd. It is now 6u/1u, a third of the gate on OFF, so that OFF follows VIN sooner on a supply ramp with EN low (doc/notes/off-state-ramp.md). The whole pull-down then reads 7.5 to 15.6 kohm on the regulator's enable bench, inside its 5 to 20 kohm check.

## In the regulator

### What was seen
On its own bench the cell held ON under 5 mV through a 10 us supply ramp with EN low, but in the regulator it read on during the ramp and the wake bench stopped with 'Timestep too small' in the off state. After that was mended, a wake at slow, no load and 0 pF took 55.0 us from the EN edge, against the project's row of 50 us, and about 10 us of that passed before ON rose (single wake bench runs at slow, schematic with the extracted core).

### Cause
The cell's own bench loaded ON and OFF with capacitors to VSS. In the regulator ON drives PMOS clamp gates, which couple it up with VIN, so XMcs stayed off and sense lagged the ramp. OFF carries NMOS gates, the 90 um2 of the EN keeper most of all, which hold it near VSS, so the clamps acted late. At the wake, sense has to discharge XCs (0.86 pF while off) with the little current that XMin carries at 0.9 V at slow, about 80 nA.

### Fix
- 0.22 pF from ON to VSS (XCon) and 0.29 pF from VIN to OFF (XCoff), and the EN keeper shortened to 0.15u/100u (0.50 to 0.54 uA from EN at 0.9 V with VIN at 3.3 V, 0.07 to 0.11 uA at 1.6 V, operating points of the keeper alone at tt, slow and fast). The output then stays under 0.1 V through the ramp (doc/notes/off-state-ramp.md).
- XCs cut from 0.86 to 0.43 pF: ON rose 4.1 us earlier and the wake at slow, no load and 0 pF took 50.8 us (single-copy scratch transient). At 0.22 pF the cell read on through the ramp at fast and VOUT rose to 1.27 V, so 0.43 pF stays.
- XMin from 1u/33u to 1u/28u: ON rose another 0.9 us earlier and the same wake took 49.9 us. The falling threshold at fast and 1.6 V went from 0.436 to 0.427 V, still above 0.4 V.

## One chain for both states
The two pull-ups are now one chain of 25 pieces: while off XMsw shorts the 16 next to VIN, so 9 pull up, and while on all 25 do, which keeps the ratio of 2.8 and both thresholds. A separate on-state chain switched in at sense made ON chatter on a slow EN edge (doc/notes/enable-chatter.md).
