# Timestep too small in the start-up ramp

## What was seen
The load-step bench at slow stopped with "Timestep too small" near 8.9 us into the supply ramp, trouble with node vref. Small changes to the circuit moved the failure in and out.

## Cause
ngspice took `gear` in the options line as nothing, so every run used trapezoidal integration. VREF sees only a gate behind 20 kohm, so it is a nearly floating node while the input pair turns on.

## Fix
The options are `method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7`, and the benches give the VREF pin 1 pF of wiring and decoupling beside its 20 kohm. The slow load step then ran with 10 ns, 20 ns and trapezoidal steps alike, within 1 mV and 0.1 us.

# Timestep too small where the hold lets go on a 100 ms ramp

## What was seen
The slow_ramp bench's 100 ms ramp at fast stopped with "Timestep too small" at 42.7 ms, trouble with node vref, and gave no value (clean-clone `.ci/run`, extracted core). VIN was 1.41 V there. The 1 ms ramp at fast stopped the same way, at VIN = 1.42 V, once its step bound was raised from 0.2 us to 2 us, which gave a two-second case to work on (scratch decks from the bench's own netlist).

## Cause
The failure sits where the hold's two inverters trip (ok rises through 0.6 V, okn falls and hold rises within about 50 ns, then V1 is released), so one step of a few microseconds lands on an edge of tens of nanoseconds. With the second-order gear formula the step never converged again: at the 1 ms ramp it passed with step bounds of 1 us and 0.5 us, but at the 100 ms ramp it failed at 1 us as well. A tighter vntol (1e-6) let the 1 ms case through but not the 100 ms one, and more Newton iterations (itl4 = 50), trapezoidal steps, a looser reltol, a larger gmin or an ideal reference pin did not help. At 100 ms, trapezoidal steps with a 1 us bound passed (1.208 V), and so did backward Euler (maxord = 1) with the bench's 2 us bound (1.210 V).

## Fix
The slow_ramp bench integrates a ramp longer than 10 ms by backward Euler (`option maxord=1` in its control block) and keeps its 2 us bound. That ramp is quasi-static, and the release of the hold is still taken in the short steps that its edge forces. The 100 ms ramp at fast then ran: peak 1.2104 V, final 1.2008 V, settled by the time VIN reached 1.6 V (`signoff sim` at fast, tramp = 100 ms, extracted core), in 108 s of wall time against 38 s to the failure before. The 1 ms ramp keeps the second-order steps: with backward Euler its peak at fast read 1.2258 V in a clean-clone `.ci/run`, against 1.2302 V with gear, because the first-order method damps the output's rise after the release.

## One attempt at the cause
The stall was reproduced in 8 s with the 1 ms ramp at fast and a 2 us step bound (scratch copy of the slow_ramp deck, extracted core, gear). The failing step is the one that spans the release: ok rises through the first inverter's threshold, hold rises within about 30 ns, V1 falls by 0.5 V in 1 us, the discharge gate drops within 100 ns and VOUT comes up in 1.5 us. The last accepted point has ok at 0.20 V and hold still at 0 V.

- An intermediate version of the fast-fall fix (0.3 pF from VBP to VIN, all of the VBPS capacitor to VIN) let the 1 ms ramp at fast through at a 2 us bound, but not at 5, 10 or 20 us. With the final fix (0.15 pF on VBP, the VBPS capacitor split) it stops at 2 us again, at the release.
- On that intermediate version, slowing the hold's edge (XMB2 at l = 8u and 0.2 pF on hold, so hold rises in about 0.7 us) did not let the 5, 10 or 20 us cases through.
- 50 fF and 200 fF on ok moved the failure later by the same delay as the release, and 10 pF on the reference pin did not move it.
- The 100 ms ramp at fast in gear, with the 2 us bound and the fixed bias, stopped at 42.7 ms as before, trouble with node vref.

So no single edge in the hold is the cause, and the bench keeps backward Euler for ramps longer than 10 ms. The 5 ms ramp at fs with a 1.2 kohm load, from the review of the drawn core, ran in gear at -20, 27 and 85 C and at 1.6 and 3.3 V (scratch copies of the slow_ramp deck, peak 1.225 to 1.229 V), and so did the same deck with the bias generator as it was before these changes, so that stall was not reproduced here.

## Regulation bench at slow with the larger XCon
With XCon at 0.36 pF and the VOUT switch at 6u/1u in the enable cell, the regulation bench at slow stopped with 'Timestep too small' 6.3 us into its supply ramp, trouble with node vref, while the enable cell switched on (`signoff sim signoff/lioq.toml regulation --corner slow`, every leaf extracted). Copies of that run's deck with a step bound of 100 ns and of 50 ns ran through and read the same error at trim code 0 (0.0227 %). A copy without KLU at 200 ns was stopped before it ended, so it shows nothing. Both finer bounds ran through the same switching, so we take the stop for the solver's and not the circuit's. The bench now takes steps of up to 100 ns.

## Overload bench
Three edges of the overload bench stopped ngspice with 'Timestep too small' at their first point, each with the trouble named at node vref: a short applied as a linear conductance ramp of 1 S in 1 us, the 10 mA load switched on by a PWL edge in the 0 pF case (at 50, 60 and 20 us in three versions of the schedule), and PWL edges of sources that only the second case used, which ngspice still steps through in the first. The shorts now rise and fall in decades over 1 us, the load comes on in a tanh edge, and the second case's schedule is written into the first case's sources with `alter`, after which the bench ran at every corner and at two scratch corners. A drop of VSS for current_limit from error_amp's rail, a change of wiring alone, also stopped the load step at slow the same way on the supply ramp, and was dropped (`doc/notes/macro-layout.md`).

## Loop and noise benches with power_good
With power_good in the regulator, the clean-clone run of commit f973673 lost five of the loop bench's 48 points and the noise bench at slow. Their operating points come from a transient from rest (`optran`), and a stop there voids the run. Two causes were found in scratch copies of the run folders. In 200 ns steps the transient from rest ran into NaN at the end of PG's rise (tt, 100 uA, 100 pF, 1.6 V, between 25 and 26 us), where 100 ns ran it for a tenth more time. At the other four points the small step's own transient from rest, which the bench then took with trapezoidal steps, ran into NaN, and with 100 ns it did so at another point within its first 10 us. Both transients from rest now take Gear steps of 100 ns, the same solve, and the small step after them takes Gear steps of a 160th of the faster unity-gain period, where the ring had settled to within 0.03 % of a 320th. The noise bench takes 100 ns steps as well. All 48 loop points and the three noise corners ran (`signoff sim` of each bench at each corner). The power_good note, power-good-regulator.md, gives the figures.

## Wake bench with power_good
With XRv in power_good, the wake bench at slow, 10 mA and no capacitor stopped with 'Timestep too small' at VREF 27 us after EN first rose (clean-clone run of commit b720a28), in first-order steps at a truncation-error factor of 20, as power_good's comparator turned with VOUT settling at 1.202 V. The time point before the stop was 153 ns long, and no node had moved abruptly. A scratch copy of that case alone stopped at the same time point; at a factor of 7, 10 or 15 through the first wake it ran, as it did with 20 fF added on the comparator's output or on hold_n. The bench now takes the factor of 7 from each EN edge until PG has answered (30 to 100 us, 1176 to 1260 us and 1326 to 1410 us) besides the 50 us after EN first falls, and 20 in the static stretches. All twelve cases ran at every corner (`signoff sim` of the bench at each corner, then the clean-clone run of commit ce84224).
