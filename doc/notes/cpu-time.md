# CPU time of the trim, loop and noise benches

Every bench that needs an operating point takes it from a transient from rest (`optran`, see op-convergence.md), and with the drawn core that transient is about 3,000 Newton iterations on 1,787 equations, some 10 s of CPU time. ngspice sets the circuit up afresh for every analysis command, so each `op`, `ac`, `noise` or `tran` repeats the whole transient from rest. We checked this in a scratch copy of a loop deck: a 5 us `optran` run after a settled `op` started again from 0 V. A deck's CPU time is therefore close to the number of analyses it runs times that transient, and the work went into running fewer of them.

| bench | transients from rest, before | now |
|---|---|---|
| trim, per mismatch sample | 13 or 14, one per point, and again for each point that failed | 4, one per temperature and deck, with the points stepped inside them |
| loop, per point | 6: an `op`, four AC analyses and the small step | 5: the four AC analyses and the small step |
| noise, per point | 2: an `op` and the noise analysis | 1 |

## Trim bench
Each temperature of a sample is one transient, and VIN and the trim pins step from point to point inside it (op-convergence.md gives the schedule and the checks). The untrimmed readings at 27 C are one deck, and the other points of the sample are a second deck with one transient per temperature, so the kit's model files are parsed twice per sample instead of twice plus once for each point that failed. The first transient operating point stops after 50 us, and the transient settles the next 100 us in steps of up to 1 us. At tt sample 1 those 100 us took 440 Newton iterations, where the last 100 us of a 150 us transient operating point in 200 ns steps took 1,137.

## Loop and noise benches
The AC analyses and the noise analysis keep the operating point they solve (`option keepopinfo`, plot op1), and the regulation check reads it there, so the separate `op` is gone. The four AC analyses solve the same operating point from rest with the same setting, so the first one stands for all four, and it is the same operating point that the `op` solved before (VOUT agreed to the tenth digit). The small step still solves its own, in 100 ns steps at reltol = 1e-6 with trapezoidal integration, which takes two to three times the iterations of the others. Nothing else in the loop bench could go without moving a figure: the AC sweeps cost about 2 % of a point, and the step's bound of a fortieth of the fastest period and its eight periods set what the ring figure resolves.

## Before and after
Each bench ran with `signoff sim signoff/lioq.toml BENCH --corner tt -j 1`, the earlier bench from a copy of commit a1732f0 and the new one from commit 1650935, on the netlists that signoff extracts (drawn core extracted, the other blocks schematic). The CPU time is user plus system time of `signoff sim` and its children (`/usr/bin/time`), the netlist extraction included. The same work took a third more CPU time when other jobs loaded the machine, and the two trim runs overlapped for only a third of the earlier one, while the loop and noise runs went one after the other. So one deck of each was also run again, the earlier and the new side by side, with its Newton iterations counted (`rusage totiter`), and those are the fair figures.

| bench at tt | run | figures | CPU time before | after |
|---|---|---|---|---|
| trim | `signoff sim`, 20 samples | the same code in all 20 samples, untrimmed and trimmed error within 0.0024 % of the earlier bench, and every point's VOUT within 33 uV (tt sample 20, code -1, 1.6 V, -20 C) | 3,411 s | 1,021 s |
| trim | both decks of sample 1, side by side | as above | 125.7 s, 47,917 iterations | 41.6 s, 16,225 iterations |
| loop | `signoff sim`, 16 points | phase margin, all-loop margin, gain margin, unity-gain frequency and ring the same to every printed digit | 1,378 s | 979 s |
| loop | the deck at no load, 0 pF, 1.6 V, side by side | as above | 57.8 s, 22,989 iterations | 50.2 s, 20,009 iterations |
| noise | `signoff sim` | 178.53 uVrms both | 24.2 s | 14.9 s |

A trim sample takes a third of the CPU time it did and a loop point seven eighths. The loop's 29 % over the whole bench came from the load, not the bench. The new trim bench also ran at slow and fast with 20 samples each (`signoff sim -j 1`, 889 s and 823 s). Every sample passed its checks. The largest drift between the two windows of a point was 3.2 uV (slow sample 20, 3.3 V, -20 C), and the pull-down gate was at most 2.5 mV off its bias (slow sample 14, code -8). At fast the transient operating point at -20 C stopped with "Timestep too small" in 4 of the 20 samples, and those points ran again with the second setting.

## What is left
The loop bench is now bound by its five transients from rest per point. Only a way for the four AC analyses to share one operating point would cut it further. Newton steps did not converge even from a `.nodeset` on every circuit node of a settled run, which ended in NaN (scratch run of a trim deck), and seeded Newton steps had failed before (op-convergence.md). The trim bench is bound by its four start-ups per sample, because the temperature cannot change inside a transient and the trimmed code is known only after the 27 C readings. (The trim bench now steps the temperature inside one transient by the devices' own offsets, see the last section.)

## Slow ramp
The 100 ms ramp took about 430 s of CPU time at each corner, 55,000 accepted steps under the bound of 2 us that the second-order gear steps needed. It runs by backward Euler since the stall at the hold's release (timestep.md), and backward Euler gets through that release with a bound of 10 us: at fast the peak read 1.20984 V against 1.20981 V with 2 us, settled by the time VIN reached 1.6 V either way, in 129 s against 427 s of analysis time (scratch copies of the bench's deck at fast, extracted core, on the same loaded machine). With 20 us it took 105 s, so the bench stops at 10 us. At slow and tt the 100 ms ramp then peaked at 1.2124 V and 1.2126 V and was settled by 1.6 V (`signoff sim` of the slow_ramp bench, tramp = 100 ms).

## The whole sign-off
The first clean-clone `.ci/run` with the new benches (stepped trim, model, fast fall and line step) took 12,006 CPU-s, 11,928 s of it user time, in 1,584 s of wall time on 8 cores. From the run folders' times, the loop bench took about 3,840 s, the trim bench 3,280 s, the model bench 850 s, fast_fall 800 s, slow_ramp 710 s, supply_fall 610 s, quiescent 470 s, line 410 s, line_step 290 s, startup 260 s and dead_start 220 s.

Five decks still ran with steps far finer than their figures need. line, startup and dead_start gave tran no step bound, so ngspice took 20 ns (the print step) as the bound. Each bound below was checked at slow against the clean-clone run (`signoff sim` of the bench at slow, same netlists):

| bench | bound | figures against the finer steps | time of one run |
|---|---|---|---|
| line | 20 ns to 200 ns | the same to the six printed digits | 413 s to 96 s |
| startup | 20 ns to 100 ns | settling within 0.005 us, peak within 0.4 mV | 103 s to 26 s |
| dead_start | 20 ns to 100 ns | settling within 0.002 us, peak within 0.4 mV | 68 s to 24 s |
| fast_fall | 50 ns to 100 ns | every figure within 0.6 mV and 0.09 us | 77 s to 39 s |
| line_step | 50 ns to 100 ns | peak within 0.1 mV | 57 s to 37 s |
| supply_fall | 50 ns to 100 ns | peak within 0.4 mV, recovery within 0.02 us | about half |
| quiescent | 200 ns to 500 ns | within 1 pA at tt | 15 s to 12 s |

Two cuts in the loop bench failed and were dropped. With the operating-point transients in 1 us steps (500 ns for the small step's own), 2 of the 16 points at slow stopped with "Transient op failed, timestep too small". With the small step's operating point cut from 150 us to 80 us, the ring at slow, no load, 0 pF and 1.6 V read 30.2 % against 23.0 %, because the pull-down gate had not settled and its state sets the ring. So the loop bench keeps its five transients of 150 us from rest for each point.

With those bounds the clean-clone `.ci/run` of commit 4b3037a took 10,033 CPU-s (9,963 s user, 70 s system) in 1,333 s of wall time on 8 cores. Against the first run, the slow corner read as checked above, but at fast the start-up peaks read higher with the coarser steps: 5.2 mV in startup, 4.8 mV in dead_start, 2.1 mV in supply_fall and fast_fall, and the fast fall's time outside 2 % at no load and 1.6 V 0.24 us longer. Every such move is toward the limit, and the largest peak, 1.271 V, is 49 mV under its row. That is still 33 s over the target of 10,000, and the item stands in the pending list. On two cores the run would take about 1.4 h.

After that run the model bench's regulator points went from six transients from rest to four (the two trim readings at 27 C, then one transient per temperature for the other 13 points). At tt they took 47.7 s of ngspice CPU time against 71.7 s in the clean-clone run, and the agreement read 5.2, 4.6 and 5.5 uV at tt, slow and fast against 5.1, 4.6 and 5.6 uV (`signoff sim` of the model bench at each corner). The whole sign-off was not run again with it.

## Power-down benches
The wake bench first ran four copies of the regulator (0 and 10 mA, 0 and 100 pF) in one transient per corner. With the first-order steps that the static off state needs (doc/notes/off-state-integration.md) it had used more than 1,170 CPU-s at slow before it was stopped, because every copy took the steps of the busiest one. A single copy of the same deck took 162 s (no load, 0 pF) and 176 s (10 mA, 100 pF) at slow, so the bench now runs one copy and its four loads in turn, each transient stepping the three EN edges (after the supply came up, after 1 ms off and after 2 us off) inside it. The shutdown bench keeps its three copies in one transient, because only one of them regulates and the two that stay off take long steps; it took about 240 s at tt. The planted fault of the off state reruns that bench at tt only, because its row is set at tt.

The clean-clone `.ci/run` of commit 2d59836, with the wake and shutdown benches in place, failed at six loop points and took 14,095 CPU-s in 2,664 s of wall time. With the loop bench's operating-point transients by backward Euler, the run of commit 28330c4 passed and took 20,183 CPU-s in 3,256 s. In both runs `make plots` shared the 8 cores for about the first 17 minutes. At the points compared the first-order operating points moved the margins by under 0.03 deg and the ring by 0.02 % (slow, no load, 0 pF, 3.3 V: 88.597 against 88.596 deg, 24.216 against 24.197 %). Cheaper operating points for the loop bench were not tried yet.

## Loop bench from the enable cell's on state
Backward Euler was the costly part. At slow, no load, 0 pF and 3.3 V one operating-point transient took 29.4 s and 12,997 Newton iterations by backward Euler and 8.6 s and 4,038 iterations with the second-order steps, and the same held at 1.6 V (25.9 s against 10.8 s). Coarser steps did not help: 1 us steps by backward Euler took 35.3 s and left the pull-down gate further from its bias (scratch copies of the bench's deck, error_amp and second_stage extracted).

The second-order steps stop only in the enable cell's off state, which the transient from rest passes through because the cell comes up off on a supply step. The loop is not the bench for that state, so the deck now starts the enable cell on: `.ic` gives EN, the on and off lines and the cell's inner nodes their on-state levels, which the transient operating point takes as its start. With second-order steps all 24 points at 1.6 V (three corners, four loads, two capacitances) then passed, in 8.3 to 10.9 s each. Without the `.ic`, two of them (fast, no load, 0 pF and slow, 1 mA, 0 pF) stopped with 'Timestep too small' after about 65 s each, which is what backward Euler had been brought in for. The bench cannot retry a point with other settings, because the sign-off reads 'Timestep too small' in a run's log as a failure.

At slow the whole loop bench (`signoff sim signoff/lioq.toml loop --corner slow -j 2`) then took 1,157 CPU-s for its 16 points. The ring at the worst point read 24.26 % against 24.22 % in the last clean-clone run, with the hold's pull-ups moved into power_stage and the hold line's estimated 40 fF in the same run.

## Wake bench
One case of the wake bench (no load, 0 pF) took 167 s at slow and 6,764 accepted time points for its 1,475 us. The time points lie in the two wakes (1,725 and 1,737 in the 50 to 75 us after EN rises) and in the fall of EN (1,187 in the 195 us after it), while the 800 us of the static off state take 801, one for each microsecond of the step bound. A looser truncation-error bound (trtol 20 and 50 against 7) cut the time to 51 s and 34 s but stopped with 'Timestep too small' 10 us after EN fell, so the bench keeps its settings.

## Fingers of the drawn cells
Magic extracts every finger as a transistor of its own. With power_stage, overshoot and feedback_divider drawn, the regulator's netlist held 402 transistors against 308 with only the core drawn, 70 of them MP's fingers, and one point of the loop bench at slow took 122 s against 72 s. `make extracted` therefore writes each drawn cell's netlist again with the fingers of each transistor merged into one device of ng fingers (`layout/merge_fingers.py`), and the regulator's configuration simulates that netlist (`extracted` in each `[[cell]]`). The fingers merged are those that share their gate, body, model, length and pair of diffusion nets. Their widths, areas and perimeters add up, so the device is the one that the schematic describes with the junctions of the layout, and every wiring capacitance stays as Magic wrote it. The drawn cells then hold 152 transistors in place of 301 (second_stage 16 in 5, error_amp 69 in 23, power_stage 80 in 4, overshoot 26 in 10; the divider's 54 are all different devices).

| run at slow, every drawn leaf extracted | fingers apart | merged |
|---|---|---|
| loop, no load, 0 pF, 3.3 V: CPU time | 122 s | 50 s |
| ring | 23.30 % | 23.35 % |
| all-loop margin | 62.42 deg | 62.42 deg |
| load_step: CPU time | 82 s | 52 s |
| undershoot | 235.1 mV | 236.3 mV |
| overshoot | 148.8 mV | 147.7 mV |
| quiescent at tt, no-load current | 3.0213 uA | 3.0213 uA |

Each figure is from `signoff sim signoff/lioq.toml` of that bench alone. The small moves come from the model's own treatment of a device with several fingers, which is how the schematic was simulated too.

## Small step's operating point
The small step's own transient operating point runs by trapezoidal steps at reltol 1e-6 and takes 25 to 35 s of a loop point's 50 s. With the enable cell started on, 200 ns steps in place of 100 ns took 20 to 25 s against 24 to 30 s at fast and 1.6 V, but stopped with 'Timestep too small' at three of the four points at 3.3 V and 0 pF (scratch copies of the fast loop decks, error_amp and second_stage extracted). The bench keeps 100 ns.

## The whole sign-off with the loop's leaves drawn
The clean-clone `.ci/run` of commit 98d1341 took 16,328 CPU-s in 3,000 s of wall time on 8 cores. The regulator's configuration took 16,039 CPU-s and the five drawn cells' own configurations 31 to 61 s each (`/usr/bin/time` of each `signoff run`, printed by `make test`). From the times of the run folders, which ran one ngspice each on the 8 cores, trim took about 3,800 s, loop 3,700 s, wake 2,400 s, shutdown 1,400 s, supply_fall 1,050 s, slow_ramp 1,030 s, model 760 s and fast_fall 710 s. The run of commit be4dcc0 an hour earlier, with Cm1 at 13.5u and no XCv1, took 14,270 CPU-s. Most benches took 15 to 30 % less CPU time there (trim 2,855 s, wake 1,792 s, shutdown 989 s), and the loop bench 1 % less. The two runs differ in Cm1 and XCv1, and the difference was not traced.

## The drawn bias_gen and enable: matrix solver and the loop's four operating points
The clean-clone `.ci/run` of commit 4c2044a, with every leaf and the top drawn, did not finish: on the two cores of the CI machine it ran out of its two hours in the regulator's configuration, and on 8 cores here the run folders of that configuration added up to about 11,000 s for the loop bench alone (48 points, 229 s each). Three causes were found.

**Sparse 1.3 on the drawn netlist.** The drawn bias_gen and enable bring 2,000 extracted capacitors, and the regulator's matrix grew to 2,439 equations. Sparse 1.3 left 29,572 non-zeroes after fill-in, and factoring took 70 of the 98 s of the quiescent bench at tt (`rusage all` in a copy of its run folder). KLU left 6,132 and took 2.8 s, and the bench took 21 s, with the same no-load current to every printed digit (3.021108 uA). The load step at tt took 39 s against 161 s, with the undershoot within 0.03 mV. So the regulator's and the macro's configurations now solve with KLU (`klu` in `[spice] options`); the leaves' own configurations keep Sparse 1.3, because on their small matrices KLU saved nothing (the enable cell's took 400 CPU-s with it in the clean-clone run of commit c794af3, against 298 CPU-s without in that of 4c2044a). ngspice's noise analysis refuses KLU ('Noise simulation is not (yet) supported'), so the noise bench, the divider's and the amplifier loop's noise in the model bench set `option sparse` in their decks. KLU also stopped more often where a transient starts from rest, with 'singular matrix' at an inner node of an rhigh resistor in bias_gen: dead_start at fast found no held operating point with KLU, and so solves with Sparse 1.3, and the trim and model benches try the Sparse 1.3 settings that passed before once their KLU settings have failed at a point.

**The loop's four operating points.** ngspice solves an operating point afresh for every analysis, and the loop bench's four AC analyses (voltage and current injection at V1 and at the sense pin) each repeated the 150 us transient from rest in 50 ns steps, some 7,800 Newton iterations each. The steps cannot be longer: 200 ns steps ran into NaN in the first steps at 3.3 V with either solver (tt, no load, 0 pF), and 100 ns steps had stopped at 1.6 V before. The bench now runs one S-parameter analysis instead. Each probe is a break in the loop (1 mohm at DC, 1e15 ohm in the small-signal analysis) with a port on either side (1e15 ohm at DC, 1 uohm in the small-signal analysis, 1 Mohm reference), and the analysis gives the 4 x 4 admittance matrix at one operating point. The other break is closed by joining its two ports, and the two injections of each probe follow from the 2 x 2 matrix that is left: Tv = (y12 + y22)/(y11 + y21), Ti = (y11 + y12)/(y21 + y22), as the bench's comments derive. Against the four AC analyses at tt, no load, 0 pF, 3.3 V (both with KLU) the phase margin read 87.2393 against 87.2405 deg, the all-loop margin 59.1427 against 59.1446 deg and the gain margin 28.5678 against 28.5680 dB, and the point took 86 s against 150 s. At slow (`signoff sim signoff/lioq.toml loop --corner slow`, 1,375 CPU-s for 16 points) every phase margin read within 0.02 deg of the clean-clone run of 4c2044a and every all-loop margin within 0.17 deg. The ring at the worst point read 23.50 % against 23.57 %; at 100 pF, no load, 3.3 V it read 2.00 % (two extrema, the bound) against 12.22 % (three extrema).

**The small step's tolerance.** The small step and its own operating point ran at reltol 1e-6 by trapezoidal steps. At reltol 1e-4, the configuration's, the deck at slow, no load, 0 pF, 3.3 V (the worst ring) took 56 s against 81 s and read the ring at 23.59 % against 23.57 %, with the dip within 1 uV; the step now keeps the configuration's tolerance. (A switch from 1e-4 to 1e-6 at a breakpoint 10 ns into the step, with `stop` and `resume`, read 23.59 % too, and took as many iterations as 1e-4 throughout, so `resume` does not take up a changed tolerance.)

**The noise bench's start.** Its operating-point transient ramped the supplies over 10 us, because a supply switched on at once had kicked the enable cell's off line and stopped the transient at fast. With every leaf drawn the ramp made the transient crawl at slow: in 200 ns steps it had not ended after 27 CPU-minutes (clean-clone run of commit c794af3), and in 50 ns steps it took 646 s (commit 56c9537). Started from the enable cell's on state, as the loop bench is, and with no ramp, the three corners took 37 to 40 s each and read 178.74, 173.80 and 201.28 uVrms against 178.84, 173.92 and 201.43 (scratch copies of the run folders of commit 56c9537).

**The trim bench's first settling.** A point is read as settled when VOUT moves by at most 20 uV between its two 10 us windows. With the first point read 100 us after the operating point, one point moved by 20.4 uV (c794af3), and with 120 us eight samples' first points at -20 C moved by 20.1 to 29.5 uV (56c9537), so the first point is now read 200 us after it.

**Tried and dropped.** The noise bench's operating point in 200 ns steps read 178.835 against 178.838 uVrms at tt in about half the time, but at slow its transient had not ended after 27 CPU-minutes in the clean-clone run of commit c794af3, so it keeps 50 ns. The wake bench at reltol 1e-3 (SPICE's default) took 58 s against 175 s for one case at tt and read the settling 0.15 us later and the peak 3 mV lower, but at slow and fast it stopped with 'Timestep too small' after 34 and 196 us, so it keeps 1e-4. The loop's small step from an operating point solved by Gear steps, as the S-parameter analysis solves it, with the trapezoidal setting given at a breakpoint 10 ns into the transient, took 68 s against 81 s at slow, no load, 0 pF, 3.3 V, but read the ring at 24.03 % against 23.57 %; as `resume` does not take up changed options (see the small step's tolerance above), that run most likely stepped by Gear throughout, and the step keeps its own trapezoidal operating point. The same operating point at reltol 1e-3 for the S-parameter analysis alone saved 4 % of a point and was left out. The trim bench at reltol 1e-3 took 3,453 Newton iterations against 5,478 for one untrimmed run (tt sample 2, VOUT within 1.5 uV), but at fast its first settings failed more often (12 untrimmed and 36 held runs again, against 10 and 21 at 1e-4) and the 20 samples took 2,346 CPU-s, no less than before, so it keeps 1e-4.

**Retries of the trim and model benches.** The trim bench's first operating-point setting (200 ns steps over 50 us) stopped at 85 C in most samples, and the sample then ran that temperature again with 100 ns steps over 150 us. A second setting of 50 ns steps over 50 us ran such a sample's two runs in 55 s against 72 s. The model bench's amplifier noise read its figures from a separate `op` before the noise analysis, which solved the same transient from rest again; the noise analysis now keeps its operating point (plot op1), and a copy of the deck at fast gave the same figures and the same spectrum file to every digit in 19 s against 32 s.

With KLU, before the retries and the noise deck were changed, the trim bench took 2,153 CPU-s at tt (20 samples) and the wake bench 752 CPU-s at tt. The other benches at fast (quiescent with its 20 samples, regulation, load_step, line, startup, noise, enable, supply_fall, dead_start, slow_ramp, fast_fall, line_step, shutdown, model_steps) took 2,081 CPU-s in all, while the model bench stopped at the point that its KLU settings missed, which is what brought in its Sparse 1.3 settings (`signoff sim signoff/lioq.toml BENCH --corner CORNER`, 7 cores, on a build of 16:32 that predates the last regrouping of bias_gen).

**The whole sign-off after these changes.** The clean-clone `.ci/run` of commit c794af3 (KLU, the S-parameter loop, the model and trim retries) took 19,360 CPU-s in the regulator's configuration, 30 minutes of them in a noise run at slow that timed out; its run folders gave loop 3,701 s (77 s a point, against 229 s in 4c2044a), trim 6,233 s, wake 2,218 s, model 932 s (it stopped at two corners), shutdown 892 s and slow_ramp 651 s. In that of commit 56c9537 the run folders added up to 19,218 s: loop 2,820 s, trim 6,625 s, model 2,259 s, wake 2,152 s, noise 958 s, shutdown 919 s. That is still about twice the target and more than two cores give in two hours, so ci_cpu_time stays open. A third of the work is starts from rest (the trim bench alone has 240 of them), and the transient operating point takes 8 to 15 Newton iterations a step at the start, where the transient that follows takes 3.

## The trim inside its own transient
The trim bench and the model bench's regulator points took four starts from rest for each sample: one transient for the two trim readings at 27 C, and one for each temperature of the points held at the trimmed code, 27 C included. The 27 C points now run on in the readings' transient. The deck sets `stop when` at the end of the second reading, and at the pause ngspice runs the bench's own step (`python3 -m lioq.trim_bench resume`), which reads the two readings from the data written so far, picks the code with the production trim (`lioq.trim`), and writes scripts that set the trim pins for the rest of that transient and for the runs at -20 and 85 C. The deck sources them and resumes. The bench then reads the code that the step wrote, checks it against its own trim of the same readings, and checks in the log that every run it reads had its pins set. Three things in ngspice 45 shaped the deck:

| seen | what the deck does |
|---|---|
| The trim pins' sources altered at the pause to a list of corners longer than the one they ran with stopped the resumed transient with 'Timestep too small' 4 us later, at tt sample 2, where the same corners in place from the start ran through, paused or not. | Every schedule is fixed before the code is known. A point at the trimmed code moves every pin at its edges and waits for them, so the corners are the same for any code, and the step only sets their levels. |
| An `option temp` in a sourced script did not take, and the runs after it ran at 27 C. | The options and the transients stay in the deck, and the scripts hold only the pins' sources. |
| A missing script ends ngspice with a fatal error, before the deck has printed its solver counts. | A step that fails writes a script that prints ngspice's counts and quits, so nothing runs at an unknown code; the bench then reads the readings from the data written at the pause, and fails on them if they do not regulate. |

The first point after the readings waits 5 us more (TRIM_PAUSE_S), so that the pause, which comes at the first time point past the readings, is over before any pin moves. The repeated code 0 point that showed that the two decks drew the same mismatch is gone with the second deck: every run of a sample is in one ngspice run now.

Both benches read the same figures as before. At tt samples 1 and 2 the code, the predicted error and the untrimmed and trimmed errors agreed with the earlier bench to the six printed digits, in 101 CPU-s against 140 CPU-s (`signoff sim signoff/lioq.toml trim --corner tt --samples 2 -j 2`). The whole bench then ran at tt, slow and fast (`signoff sim ... trim --corner CORNER -j 6`, 20 samples each, the three corners one after the other with other runs beside them): every sample passed, and the worst trimmed and untrimmed errors at fast, 0.48437 % and 3.4585 %, are the figures of the clean-clone run of commit d434228. It took 894, 830 and 864 CPU-s. At fast the first operating-point setting stopped in 10 of the 20 samples, as it did before, and those ran the deck again with the next.

## The model bench's amplifier runs
Each of the amplifier's six points (two supplies, three temperatures) was a start from rest with uic, and a point that failed ran again alone with the next setting. With every leaf drawn the first setting stopped with 'Timestep too small' in the first microsecond at a third to a half of the points, and the four mismatch samples took 229 s of ngspice CPU time at tt. Each temperature is now one transient, which starts at 3.3 V, steps VIN to 1.6 V in 20 us and reads the second point 150 us later, and a start with uic ramps the supply up from 0 V over 10 us. On the four samples at tt the ramp ran all 24 transients where the plain start stopped in 14, and read every offset within 5 uV of the earlier bench, save one point still moving (14 uV, which the settling check sends round again). The first point of a transient is read 200 us after the start. The amplifier's noise run starts with the 200 ns setting, because the 1 us one stopped after about 55 s at tt and slow; at fast, where both ran, they read the offset within 23 nV. The model bench took 234, 181 and 150 CPU-s at tt, slow and fast against 410 s at tt before, with every row within its earlier figure (agreement 0.013, 0.015 and 0.003 mV; trimmed error across the 1,000 draws 1.540, 1.603 and 1.480 %).

## Planted faults' builds
Each planted fault of the regulator's configuration rebuilt every cell (`make extracted`, about 100 CPU-s), and those of the divider's, power_stage's and second_stage's configurations drew every cell again (`make layout`). The fault is planted in a copy of the project and its build, so each now remakes only the leaf that its patch touches (`make cell-extracted CELL=overshoot`, 2 to 6 s, or `make cell CELL=power_stage`). The leaves' faults passed with it (`signoff run signoff/CELL.toml --only faults`).

## Tried and dropped in this round
- The loop bench's S-parameter operating point with the supplies ramped over 20 us and 200 ns steps (`optran 0 0 0 200n 150u 20u`). It read the same margins to 0.004 deg at tt, no load, 0 pF, 3.3 V in 7.7 s against 17.1 s, but at slow 3 of the 16 points found no operating point and one left the pull-down gate 10.12 mV off its bias, over the 10 mV of the regulation check (`signoff sim signoff/lioq.toml loop --corner slow`). The same ramp with trapezoidal steps for the small step ran into NaN.
- The shutdown bench's copies in two transients, the one that regulates first and the two with EN low after it, each with the others fed through 1e12 ohm. It took 210 s against 198 s at tt, and read the input current with EN low at 12.50 nA against 10.24 nA; the cause of the move was not traced.
- Operating-point transients of the trim bench from the enable cell's on state (`.ic` as the loop bench gives it): 2,555 Newton iterations against 3,409 for tt sample 1's first transient, but with only the enable cell's nodes set the start stopped at the trim pins, and the saving is under a fifth of a transient.
- Looser absolute tolerances (abstol 1e-12, vntol 1e-6, alone or together) for the same transient: 3,435 to 4,279 iterations against 3,409.

## The whole sign-off after this round
The clean-clone `.ci/run` of commit 763813c (HOME empty, CI=true, nothing else running on the 8 cores) ended with exit code 0 after 1,490 s of wall time and printed 7,582 CPU-s (7,505 s user, 77 s system), against the target of 10,000. The regulator's configuration took 6,944 CPU-s and ended in SIGNOFF OPEN with its five misses on the pending list and its three planted faults caught (the no-load current at 10.88 uA, the trim step at 0.559 mV, the input current with EN low at 25,254 nA), the macro's took 215 CPU-s, and the seven leaves' 22 to 150 CPU-s each, all in SIGNOFF PASS. Against the clean-clone run of commit d434228 every row of the regulator's table read the same but the trim bench's in its last digit (worst trimmed error 0.48437 % against 0.4843 %) and the model's, whose amplifier offsets now come from the stepped transients (agreement 0.0151 mV against 0.0061 mV at slow, trimmed error across the draws 1.6033 % against 1.604 %). The CI machine's run of commit e2a480d had printed 11,643 CPU-s, 10,778 of them in the regulator's configuration; the two machines were not compared on the same commit, so the saving is given here only as this machine's figure.

The clean-clone `.ci/run` of commit 5194e65, which only changes how the Makefile and the trim bench write the same commands and files, ended with exit code 0 and printed 6,821 CPU-s (6,182 in the regulator's configuration) in 1,460 s, with the regulator's table equal to that of commit 763813c line for line.

## With the margin work
The clean-clone `.ci/run` of commit c946a4d printed 9,458 CPU-s (9,377 s user, 81 s system) in 1,623 s of wall time on 8 cores with nothing else running, 8,939 of them in the regulator's configuration, against 7,464 and 6,707 CPU-s in the run of commit b04dbe5. The EN edge bench is new (about 130 to 150 CPU-s per corner in single `signoff sim` runs), the regulation bench takes steps of up to 100 ns instead of 200 ns (timestep.md), and the other decks simulate the changed cells. The run-to-run spread of about 15 % on this machine leaves the 10,000 CPU-s budget with little room.

## Room for the protection blocks
The current limit and the power-good flag need room in the CPU budget, so the whole run was cut with every row, corner, point, sample and seed kept. The cut is measured as a ratio of two clean-clone `.ci/run`s on this machine, one after the other, each with HOME empty, CI=true and nothing else running on the 8 cores. That of commit 6823d9f, the first after the cut, printed 4,498 CPU-s (4,441 s user, 57 s system) in 798 s of wall time, and that of commit 60491ec, the same circuits and layout before the cut, printed 7,693 CPU-s (7,624 s user, 69 s system) in 1,313 s just after it, so the cut run takes 58 % of the CPU time. The regulator's configuration took 4,130 CPU-s against 7,278. A run of commit 60491ec two and a half hours earlier on the same machine, a few minutes after it came up, had printed 11,101 CPU-s in 1,890 s, with the same figures to every digit. Its regulator's configuration took 45 % more CPU time than in the later run of the same commit and the leaves' own configurations 19 to 73 % more, so a single run is no measure of a cut. The bench times below are the times of the run folders (one ngspice each) of the two later runs, which `make test` now prints for each configuration: the ten benches that took the most time, with each planted fault's reruns and build apart (`lioq/bench_times.py`).

| bench | 60491ec, s | 6823d9f, s | what changed |
|---|---|---|---|
| trim | 2,082 | 803 | one start from rest a sample, the temperature stepped inside it; retries inside the deck |
| loop | 1,859 | 812 | both operating-point transients in 200 ns steps |
| wake | 755 | 482 | truncation-error factor 20 outside the output's discharge |
| model | 559 | 361 | mismatch samples start from the nominal run's states; the regulator points as the trim bench |
| shutdown | 350 | 273 | truncation-error factor 20 after the VIN ramp |
| enable_edges | 288 | 193 | truncation-error factor 20 until EN is back at 0.9 V |
| slow_ramp | 242 | 218 | the 1 ms ramp in steps of up to 0.5 us |
| quiescent | 164 | 131 | truncation-error factor 20 |
| injection_switch_wrong_line: shutdown | 121 | 73 | as shutdown |
| noise | 51 | 23 | operating-point transient in 200 ns steps |
| overshoot_pulldown_short: quiescent | 9 | 6 | as quiescent |
| the other 15 benches, fault reruns and builds | 774 | 733 | unchanged |
| all run folders | 7,253 | 4,108 | |

Both runs had eight run folders going at once for most of their time, so the columns compare like with like. The benches that did not change took 0.73 to 1.27 times their earlier time, and 733 s against 774 s together. A single `signoff sim` on a machine with fewer runs beside it takes less CPU time than the same bench in a whole run, so the figures of single runs below are compared only as pairs run one after the other or side by side.

### Loop bench
Both operating-point transients of a point now take 200 ns steps, the S-parameter analysis's in place of 50 ns and the small step's in place of 100 ns. The earlier limits came from runs before the inner nodes of the drawn enable chains started at VIN (the loop bench's second `.ic`), or on earlier netlists at reltol 1e-6, where 200 ns and 100 ns stopped with 'Timestep too small' or ran into NaN in the first steps. Now 200 ns ran all 48 points at every corner, with every phase margin and all-loop margin within 0.011 deg and every ring within 0.014 % of the clean-clone run of 60491ec (`signoff sim signoff/lioq.toml loop --corner CORNER`, every leaf extracted). The S-parameter analysis's transient took 4,417 Newton iterations against 8,733 (slow, no load, 0 pF, 1.6 V). At 500 ns it stopped at fast, no load, 0 pF, 3.3 V, and at 1 us at every point tried. The whole run's table above gives the bench's share of the cut.

The ring from the S-parameter data was built and dropped. With both breaks closed the four-port Y gives the output impedance at VOUT, and a rational fit of it (at most 15 poles, largest relative error 8e-5 over the 181 frequencies) gives the response to the step's 0.5 ns edge, judged by the same extrema rule over the same window. It would have saved the small step's transient from rest, a third of the bench at slow, and every margin read the same to the printed digit. But it read the ring about one point lower than the transient at the worst points (19.43 % against 20.48 % at slow, no load, 0 pF, 1.6 V, 17.27 % against 18.29 % at tt and 11.40 % against 12.28 % at fast), five times the 0.2 % that a tenth of the row's room allows. In scratch copies of the old deck at the slow point, 0.85 of the 1.05 points came from the size of the step: 0.2 uA is not small for the output stage at no load, and the ring read 20.32 % at 0.2 uA and 19.55 % at 0.02 uA with steps of a 160th of the period. Sampling at a fortieth of the period added 0.12 points and the drift of the unsettled operating point 0.04. The row is defined by the 5 % step, so the small-signal ring is a different figure, and the bench keeps its transient. The same scratch runs explain an older puzzle: at slow, 100 pF, no load, 3.3 V the transient's 12.70 % (three extrema) comes from the drift alone. With no step VOUT fell 164 uV over the 51 us window, 12.5 % of the step's dip, and with the drift taken out the transient read 1.95 %, as the fit does. That is why this point read 2.00 % against 12.22 % in an earlier change of the bench (above).

Also tried and dropped: the small step started from the S-parameter analysis's operating point through `.ic` of all 2,427 of its values. `.ic` cannot reach the 1,989 inner nodes of the PSP devices (they do not exist when the netlist is read), VOUT started 28 mV low after a 10 us trapezoidal transient operating point, and the ring read 623 %. `snsave` and `snload` only continue a paused transient and cannot hand its state to another analysis, and an AC analysis after a transient linearises at its own operating point (a small RC and diode deck).

### Trim bench
A sample now starts from rest once, at 27 C, and the same transient moves to -20 C and then 85 C at pauses of its own. ngspice does not take an `option temp` at a pause, so the deck offsets each kit device from the simulator's 27 C: `dta` of every PSP transistor and `trise` of every rhigh body, 320 devices read from the netlists, where an unknown subcircuit fails the bench. A PSP transistor takes a new `dta` only once its model is set up again, which an `altermod` of `tr` to its own 27 does. An offset of 58 K at 27 C gave the currents of 85 C to every printed digit in a lone transistor and resistor. The capacitors' 3.6 ppm/K is left alone, because no point reads a capacitance. After a step from 27 to -20 C VOUT read the value of a start from rest within 50 us (fast sample 3), and the first point after a step waits 100 us. ngspice's `resume` after a transient that has stopped runs it again from rest ("Note: run starting"), so a temperature step goes only where the transient is paused, and a log that shows the note fails the bench. A transient whose operating point fails tries the next setting at once in the same deck, and each temperature goes through the settings on its own. Before, a failure of the 27 C readings (6 of the 20 samples at fast) had run the whole sample again, its other temperatures included.

At fast, run side by side with the bench of 60491ec, the 20 samples took 345 CPU-s against 657 (`signoff sim signoff/lioq.toml trim --corner fast -j 1`), and at tt 272 CPU-s against 571. Every sample at every corner kept its trim code, the trim point's and the predicted errors read the same to every printed digit, and the trimmed and untrimmed errors moved by at most 0.00026 % (slow sample 7), against allowances of 0.12 % and 0.04 %. Slow sample 20, whose -20 C run had needed the supply-ramp setting, took 26 s in one deck against 350 s in six.

Tried and dropped: shorter transient operating points (20 us, 10 us and 5 us in place of 50 us) stopped in the same samples, and the shortest sent fast sample 3 through every setting but the last. A start with uic and no operating point stopped with a singular matrix at an inner node of a bias_gen resistor.

### Model bench
Each mismatch sample of the amplifier's loop starts from the settled state of the nominal devices at its temperature, which the nominal run writes (every node voltage at the first reading, as `.ic` lines), with a 2 us transient operating point from that state before its own transient. A start with uic from the state took the solver down to 20 ps steps for its first microseconds, so the short transient operating point comes first and the sample's own transient starts from the operating point that it leaves. Each point is read at the same time after the start as before and must pass the same settling check, and a sample that does not settle from its state runs again from rest. At every corner every sample ran from its states and read each offset within 1.7 uV of the starts from rest (`signoff sim signoff/lioq.toml model --corner CORNER --samples 0`). With this change alone the model's agreement read the same to every printed digit and its trimmed error across the 1,000 draws moved by at most 0.0003 %. The 20 samples' runs took 60 to 75 % of their CPU time, judged against the stages of the same runs that did not change. The regulator points share the trim bench's transient and its cut.

### Wake, shutdown and EN edge benches
Most of the wake bench's CPU time went into its events. In a copy of the slow deck (no load, 0 pF) paused at each phase, the VIN ramp and the 20 us off took 12.5 s of the case's 77 s, the first wake 19.6 s, the 200 us after EN falls 14.2 s, the wake after 1 ms off 21.3 s, the 1 ms off state 3.5 s (804 steps of the 1 us bound at two Newton iterations each) and the on-state tails 3 s. Through the events the first-order steps were 3 to 10 ns long, and 5,048 of 11,936 time points were rejected. Second-order steps stop where these benches need them (Gear-2 throughout at the output's discharge 204 us in, Gear-2 from the wake after 1 ms off 5.5 us into it, an order changed at a pause within 5 us, trapezoidal steps 5.5 us into the first wake), so the three benches keep backward Euler and raise ngspice's truncation-error factor (trtol) from 7 to 20 outside the stretches where 20 stopped a run or moved a figure.

| bench | factor 7 | factor 20 |
|---|---|---|
| wake | the 50 us after EN first falls, which hold the output's discharge | the rest |
| shutdown | the 10 us VIN ramp, where the output with EN low peaks | the rest |
| enable_edges | from 1,320 us, once EN is back at 0.9 V on its way down | up to 1,320 us |

The factor changes at a pause only in the deck's own `.tran`, started by `run`: `option` writes the circuit's default task, which `run` uses and `resume` reads again, while a `tran` command copies the options into a task of its own. That is why a tolerance changed at a pause did not take in the loop bench's earlier tries (above). Against the clean-clone run of 60491ec the wake bench read the settling at most 0.13 us off, the first settling at most 0.08 us off, the peak at most 1.7 mV lower and the output 200 us after EN falls within 4 nV. The shutdown bench read its ramp peak to every printed digit and the input current with EN low within 0.4 pA, and its planted fault still read 25,254 nA. The EN edge bench counted one change of each kind at all six points. At slow the four wake cases took 101,669 Newton iterations against 148,627, the shutdown bench 15,562 against 19,687 at tt and the EN edge bench 19,452 against 27,597 at slow and no load.

Tried and dropped: a factor of 7 for only the 15 us after EN falls, which stopped at 194 us at tt; a factor of 50 in the wake's VIN ramp and off state, which moved the first settling by 0.088 us; a factor of 20 throughout the shutdown bench, which read the ramp's peak 0.78 mV low, and 7 for only the first 5 us of its ramp, 0.11 mV low at slow; a factor of 20 throughout the EN edge bench, which stopped at slow, 10 mA, where the regulator turns off. The four wake cases cannot share their start, because the load still draws about 37 nA with VOUT near 0 V.

### Smaller cuts
- Noise bench: its transient operating point in 200 ns steps from the enable cell's on state, as the loop bench's. The noise read within 0.1 nV at every corner in under half the CPU time. The 200 ns steps that crawled before were taken with the supply ramp that the on-state start replaced.
- Slow ramp: the 1 ms ramp in steps of up to 0.5 us in place of 0.2 us. The peak read within 0.11 mV at every corner in under half the CPU time, where 1 us stopped with 'Timestep too small' at tt and fast.
- Quiescent bench: a truncation-error factor of 20. The current read within 0.03 nA at each corner in 13 to 16 % fewer Newton iterations.

### The whole sign-off
Every configuration of the cut run ended in SIGNOFF PASS, the regulator's three planted faults were caught, pytest passed 240 tests and `signoff/pending` held no row. Against the run of commit 60491ec every one of the regulator's 502 figures whose row has a limit read within a tenth of the room that its row has left, the figures of the rows without a limit moved by at most 0.00045 % (the model's untrimmed spread) and 0.4 pA (the input current with EN low at slow), and the macro's read the same to every digit. The largest moves against that tenth were the wake's first settling (0.082 us of 0.16 us, slow), the wake's peak (1.7 mV of 8.7 mV, fast), the ring (0.014 % of 0.20 %, slow, no load, 0 pF, 3.3 V) and the trimmed accuracy (0.00026 % of 0.12 %, slow sample 7); the table of every row was made by comparing the two runs' `spec/values.csv`. The model's agreement moved from 0.0031 to 0.0008 mV at tt, within its 0.5 mV. The clean-clone run of commit aa2aef7, which only shares the netlist line reader between the trim bench and the offset budget and renames a parameter of the model bench, read every figure of both configurations to every digit of that run's and printed 4,576 CPU-s in 824 s. On two cores the cut run would take about 40 minutes of CI's two hours, and the protection blocks have 3,195 CPU-s on this machine before the run costs what it did before the cut.

## The current limit's share
The current limit adds the overload bench (three corners), the start into a short (fast only), current_limit's own configuration, and about a dozen devices to every regulator bench. Three clean-clone `.ci/run`s on this machine, each with HOME empty, CI=true and nothing else running, give the folder times below (seconds): commit aa2aef7 before the limit, commit b593395 with the first drawn limit, and commit 1274214 with the limit as it stands (half-size replicas).

| bench | aa2aef7 | b593395 | 1274214 |
|---|---|---|---|
| trim | 769 | 887 | 745 |
| loop | 843 | 848 | 758 |
| model | 389 | 471 | 424 |
| wake | 463 | 436 | 449 |
| shutdown | 265 | 209 | 231 |
| overload | 0 | 65 | 67 |
| overload_start | 0 | 6 | 6 |
| the other benches, fault reruns and builds | 1,416 | 1,329 | 1,250 |
| all run folders | 4,144 | 4,249 | 3,931 |

The whole runs printed 4,576, 4,665 and 4,326 CPU-s. The last is the lowest of the three although it does the most work, so the limit's cost is inside the run-to-run spread of this machine: trim read 769, 887 and 745 s and loop 843, 848 and 758 s. The overload bench's transients take about 22 s a corner in the run folders, and its three corners and the start case together stay far under the 600 CPU-s given to them. current_limit's own configuration took 16 CPU-s. No cut was needed to pay for the limit. The whole run printed 56 % of the 7,693 CPU-s of commit 60491ec, but that run was made on an earlier day, so this is not a ratio of two runs made one after the other, and no cut is claimed from it.

## Power-good's share
Power-good adds its cell to every regulator bench, a second start to the start-up bench (for PG's own share of VOUT's move), a fourth copy to the shutdown bench (EN falling at 10 mA), finer steps to the overload bench, and its own configuration. With it the loop and noise benches take their transients from rest in 100 ns steps, the loop's small step takes Gear steps of a 160th of the period (timestep.md), and the wake bench keeps ngspice's default truncation-error factor from each EN edge until PG has answered.

The clean-clone `.ci/run` of commit ce84224, with an empty HOME and nothing else running on the 8 cores, printed 8,498 CPU-s (8,421 s user, 77 s system) in 1,461 s of wall time, against 4,326 CPU-s for commit 1274214, before power-good. The regulator's configuration took 7,704 CPU-s against 3,951, power_good's own 403 CPU-s (its thresholds over 20 samples at three corners take 180 s of it) and the macro's 121 CPU-s. The runs of commits 77cca7b, f973673 and b720a28 printed 7,289, 7,399 and 8,367 CPU-s, each with other runs sharing the machine for part of it, and ended in SIGNOFF FAIL, so some of their runs stopped early.

| bench | 1274214 | ce84224 |
|---|---|---|
| loop | 758 | 2,413 |
| trim | 745 | 1,018 |
| wake | 449 | 885 |
| shutdown | 231 | 751 |
| model | 424 | 655 |
| slow_ramp | 191 | 265 |
| enable_edges | 177 | 239 |
| fast_fall | 172 | 213 |
| quiescent | 129 | 211 |
| all run folders | 3,931 | 7,685 |

The figures are the run-folder times that `make test` prints (seconds of one ngspice each). The benches that only carry the cell grew by 24 to 64 %, more than the cell's 49 transistors against the regulator's some 2,400 equations would suggest: the cell's nodes carry nanoampere currents, and its edges (the comparator's turn, PG's rise and its end, the off line's path) each take the solver through short steps. The loop bench tripled: a point now runs two 150 us transients from rest in 100 ns steps, about 9 s each of a point's 23 s when run alone (slow, no load, 0 pF, 1.6 V, a scratch copy of its run folder), and the small step about 4.5 s. The shutdown bench grew most after it, by its fourth copy, and the wake bench by its finer steps through the EN edges.

The whole run is still under the 10,000 CPU-s of the sign-off's budget, about 70 minutes on two cores, but over the bound that the CPU cut set: two thirds of the CPU time of commit 60491ec on the same machine, about 5,130 CPU-s against the 7,693 that it took here. The item stands in `signoff/pending`. Four cuts of the loop bench were tried on that scratch copy (the third with `signoff sim` at slow), and none held:

| cut | result |
|---|---|
| the small step's operating point by Newton steps from the S-parameter analysis's state (`optran 1 0 0`) | Newton did not converge, and the fallback transient from that state stopped with 'Timestep too small' |
| both transients from rest in 200 ns steps again | the first stopped with 'Timestep too small' |
| both transients from rest over 100 us | 10 of the 16 points at slow failed the settled-state check (`signoff sim` of the loop bench at slow) |
| the small step's transient from rest cut to 1 us, in case ngspice started it from the state that the S-parameter analysis left | it starts from rest: VOUT read 0.73 V before the step |

With trapezoidal steps of a 40th for the small step the point took 19.2 s against 23.4 s, but that method's own transient from rest had run into NaN at four points of the run of commit f973673, so it was not taken up again. A saving of the size needed would have to remove one of the two transients from rest a point, or the cell's short steps in every bench.

## Power-good's share taken out
The cost is now counted as well as timed. Every deck ends with `rusage all`, and `lioq/bench_times.py` sums ngspice's "Total iterations" and "Accepted timepoints" over each bench's run folders, beside their times; `make test` prints both for every configuration and `.ci/run` prints the regulator's sum at its end. A log beside a deck that has no readable counts fails the report. The counts depend on the decks and netlists only, so they compare runs made on different machines or at different times. Each count is a running total over the analyses of one ngspice run: the iterations include those of the transients from rest that solve an operating point, while the accepted time points are those of the transient analyses alone.

The run before the cut is `signoff run signoff/lioq.toml` of commit 75a5d2f in a worktree whose decks printed the same counts (commit 14861eb), with its model bench run apart because that worktree's first run lacked the venv. Each bench below was changed and compared against it at tt, slow and fast with `signoff sim`, and the whole sign-off was then run once on a clean clone (last section).

| bench | before, iterations | after | what changed |
|---|---|---|---|
| loop | 1,459,134 | 605,811 | power_good's cmd spine moved off off_n (a ring at 1.6 V, below); both transients from rest at abstol 1e-12 and in steps of up to 150 ns |
| trim | 610,605 | 536,230 | steps of up to 2 us between the edges |
| wake | 599,080 | 419,428 | truncation-error factor 12 through the discharge and for 10 us after VOUT passes 0.6 V in each wake, 20 elsewhere |
| model | 486,240 | 415,601 | the amplifier's noise run at abstol 1e-12, which runs its first setting at every corner |
| slow_ramp | 176,844 | 146,491 | the 100 ms ramp in steps of up to 20 us, factor 20 outside the hold's release |
| enable_edges | 158,923 | 146,956 | factor 12 in place of 7 after EN is back at 0.9 V |
| shutdown | 104,423 | 60,664 | three copies again; EN falling at 10 mA is read in the wake bench |
| backfeed | 53,871 | 31,722 | factor 20, and 1 ms steps in the grounded run |
| quiescent | 128,767 | 128,039 | abstol 1e-12, which runs the start at fast again |

The after column is the clean-clone run of commit ecc74d9 (below), whose counts are those of each bench's comparison runs.

### Loop bench
Two things cost the loop bench its transients from rest. At 1.6 V power_good rang: the loop bench starts the enable cell on, so off_n rises on XMol's 10 nA once the bias lives, and when it crossed off_d's threshold the NOR raised cmd and cmd_n fell. cmd_n's spine ran beside off_n's with 9.5 fF against off_n's 30 fF, so its fall pulled off_n back under the threshold, and the off line, the NOR and cmd_n's inverter oscillated at about 7 MHz for 1 to 1.5 us. At tt, 100 uA, 100 pF and 1.6 V one transient from rest took 1,383 accepted points of 0.2 to 0.3 ns between 11.0 and 12.5 us. It rang at 21 of the 24 points at 1.6 V. PG stayed within 3 mV of VSS, so no row saw it. cmd's spine now stands between cmd_n's and off_n's, so that cmd's rise pushes off_n up and the crossing latches (`doc/notes/power-good.md`). At 3.3 V the cost was the tolerance: at abstol 1e-13 the Newton steps of the transients from rest scarcely converge where a few picoamperes move, and at tt, 1 mA, 100 pF and 3.3 V one took 20,465 iterations against 6,660 at 1e-12, ending with VOUT within 20 nV. With both, the steps of the transients from rest could go from 100 to 150 ns.

| loop bench, 48 points | iterations |
|---|---|
| before | 1,459,134 |
| the small step's run at abstol 1e-12 | 1,236,674 |
| with the cell's spines moved as well | 926,446 |
| both transients from rest at abstol 1e-12 | 706,839 |
| both in steps of up to 150 ns | 605,811 |

Every margin read within 0.01 deg and every ring within 0.05 points of the bench before, save one. At tt, no load, 100 pF and 3.3 V the ring reads 6.20 % against 1.92 %, 21 % of the row's room. That point's ring sits at the rule's resolution: after the dip VOUT wanders about 20 uV, and its third extremum lies within 1 uV of the 2 % threshold, so any change moves it between two extrema (the bound, 1.92 %) and three (6.20 %). The cell's spines alone moved it, with VOUT's response within 0.6 uV of the run before, and so did a shift of 3e-6 in the unity-gain frequency that sets the step's bound. It stands in `signoff/pending`.

Tried and dropped, on scratch copies of run folders unless `signoff sim` is named:
- The S-parameter analysis and the small step sharing one transient from rest. An `optran` after a 150 us transient started again from rest (VOUT 0.674 V after 1 us); `optran 1 0 0` from that state found a singular matrix at PSP and rhigh inner nodes; `gshunt`, `itl1`, `noopac` and `rshunt=1e12` changed nothing.
- `.ic` of all 484 external nodes from a settled operating point (`wrnodev`): a 5 us transient from rest from it ended at VOUT 0.092 V, and with uic it was singular at an rhigh inner node.
- The pull-down gate held to its bias until PG is high, with 80 or 100 us transients from rest: at slow, no load, 0 pF and 3.3 V the ring read 28.67 % against 20.02 %. At 150 us bias_gen's stack, the kick line, the overshoot cell's sense node, power_good's c and m and VBPC still drift, VBPC by about 1 mV.
- abstol 1e-12 with a truncation-error factor of 20 or 50: 'Timestep too small' at tt and 3.3 V (`signoff sim`).
- 200 ns steps for the small step's transient from rest at abstol 1e-12: three points stopped with 'Transient op failed' (`signoff sim`).
- The noise bench's transient from rest at abstol 1e-12 saved 2 % and was left as it is.

### power_good's other edges
Against a stub of the cell (PG on 1 Gohm), the cell adds 1,371 of the quiescent bench's 5,674 iterations at tt, nearly all in the start: the comparator's turn with out2, cmd and cmd_n (469), the end of PG's rise and the latch of d and g (297), the supply ramp (240) and the hold's release (156). Slowing those edges did not pay: at reltol 1e-4 an edge takes about the same number of steps whatever its length. Added capacitance (100 fF to 1 pF on cmd_n, cmd, out1, out2, nh, b, m, c or d) and longer devices (XMci_n, XMhs, XMgd, XMs) each moved the quiescent bench's iterations by 4 % or less, and were not taken.

### Power-down benches
The shutdown bench's fourth copy (EN falling at 10 mA) enlarged the matrix for the whole 10 ms, where its events end within 300 us. Its rows are now read in the wake bench's 10 mA, 100 pF case, whose EN already falls at 175 us, from 0.9 V in 1 us instead of from VIN. The off line then crosses half of VIN about 1 us earlier (a printed figure), and VOUT's fall when PG passes 0.2 V reads 14.37, 1.80 and 17.25 mV at tt, slow and fast against 14.05, 1.92 and 17.29 mV. A deck of its own for that copy (300 us) cost 22,253 to 26,329 iterations a corner against the 11,245 to 20,153 it took out of the shutdown bench. In the wake bench the factor of 7 from each EN edge until PG had answered moved to 12 over what the edges need: the discharge (175 to 225 us) and the 10 us after VOUT passes 0.6 V in each wake from off, which comes 11 to 43 us after EN rises with the load and the corner, so the pause is on VOUT (`stop when v(vout) > 0.6`), armed once EN has risen. Against the bench before, every settling moved by at most 0.23 us, every peak by at most 0.7 mV and PG's rise by at most 0.8 us. A window of 7 by the clock missed the case at no load and 0 pF, where VOUT comes up 47 us after EN. The EN edge bench takes 12 after EN is back at 0.9 V: 7 took 27,813 iterations there at slow, 10 mA, 12 took 25,878 and 15 took 25,266, and 20 is known to stop it. abstol 1e-12 in the EN edge bench stopped 4 of its 6 runs with 'Timestep too small'.

The planted fault on the injection switch reruns the shutdown bench at tt, now with three copies; a copy of the project with the patch read 25,254 nA against the 20 nA row, as before.

### Other benches
- EN bench: steps of up to 10 us read every threshold within 0.18 mV of 5 us at every corner in the regulator's configuration (131,000 iterations against 208,000), and ran the four points of scratch corners sf and fs (27 C), where 5 us stops at fs and 3.3 V 70.5 ms in. But the enable cell's own configuration, which runs the same deck, stopped at tt and 1.6 V 15.9 ms in (clean-clone run of commit 9905a86), so the bench keeps 5 us. 20 us stopped at tt and 1.6 V in the regulator's configuration.
- Trim bench: steps of up to 2 us kept every sample's code at every corner and moved the trimmed errors by at most 0.00002 %. A start with the enable cell on (the loop bench's `.ic`) ran every first transient from rest with its first setting, but 9 of the 60 transients then stopped with 'Timestep too small' just after the trim step's pause (280 us), and the bench took 600,372 iterations against 536,230.
- Model bench: at abstol 1e-13 the amplifier's noise run at tt stopped with its 200 ns and 1 us settings after 36,917 and 35,451 iterations and ran with 100 ns in 7,156, which at slow stops in turn; at 1e-12 the 200 ns setting runs at all three corners in about 5,500, the offset within 1.4 nV. abstol 1e-12 in the amplifier's mismatch samples and nominal runs changed their iterations by under 0.2 %.
- Slow ramp: on the 100 ms ramp the hold line chatters for some 15 us where it lets go, and that release takes most of the iterations. The factor is 20 on the quasi-static ramp and 7 from VIN at 1 V until 50 us after VOUT reaches 1.1 V, set by VIN and VOUT because the release comes at 1.41 to 1.43 V; the peak moved by at most 0.07 mV. 20 throughout read the peak 19 mV low at fast, 12 through the release stopped at slow when switched at the first inverter's threshold, and 50 us steps stopped at fast in the release.
- Backfeed bench: factor 20 in both runs, and 1 ms steps in the grounded run, whose 2 ms steps through the slow bleed took some 27 iterations each.
- Quiescent bench: with power_good's cmd spine moved, its start at fast stopped with 'Timestep too small' at VREF 17 us in, at the comparator's turn, which the clean-clone run of commit 9905a86 showed as a stretch row not measured. At abstol 1e-12 every run at tt, slow and fast ran, the 20 samples at each of the three corners too, with the current within 5 pA (1.856949 against 1.856944 uA at slow, the others the same to every printed digit); 400 ns steps, or a factor of 5 through the start, also ran the fast corner. 2 us steps read every sample within 0.08 nA in 12 % fewer iterations, but in mismatch samples at slow, which the sign-off does not run, 3 of 16 stopped with 'Timestep too small' at VREF, so the bench keeps 500 ns. A factor of 12 through the start stopped 5 of the 20 samples at tt.
- Overload bench: a factor of 20 through the knee stopped at tt at 229 us, and 12 with 20 elsewhere stopped at fast at the first short's onset. fast_fall, line_step, startup, supply_fall, load_step, regulation, dead_start and line spend their iterations at their step bounds, which the rows with least room set.
- A trim step that fails at the pause now ends its ngspice run with a script that prints the counts and quits; before, the missing script ended the run with a fatal error and no counts, as two decks of the run before did.

### The whole sign-off
Run one after the other on this machine, each as `.ci/run` in a clean clone with HOME empty, CI=true and nothing else running, commit 60491ec with `rusage all` added to its decks and nothing else changed, then commit 9905a86:

| run | CPU time | wall time | regulator's configuration | its Newton iterations |
|---|---|---|---|---|
| 60491ec, with the counts | 7,778 CPU-s | 1,290 s | 7,374 CPU-s | 4,398,293 |
| 9905a86 | 7,840 CPU-s | 1,332 s | 7,012 CPU-s | 3,189,310 |
| ecc74d9, 48 minutes later | 8,272 CPU-s | 1,386 s | 7,417 CPU-s | 3,261,824 |

17 decks of 60491ec's run (16 of its trim bench, one of its model bench) ended with a fatal error and printed no counts, so its sum is a little low and the bound it sets a little tight. The run of 9905a86 ended with the enable cell's own configuration failed, at 10 us steps in the EN bench (above), and with the quiescent bench's fast corner not measured, a stretch row; commit ecc74d9 took the EN bench back to 5 us and gave the quiescent bench abstol 1e-12, and its run ended with exit code 0 and every configuration in SIGNOFF PASS, every planted fault caught and pytest's 248 tests passed. Its 72,514 more iterations are the EN bench's 5 us steps and the quiescent bench, and the rest of its CPU time the machine's state.

The cut takes the regulator's iterations to 72.5 % of 60491ec's (74.2 % in the green run), against the bound of two thirds, and its CPU time to 101 %, so both bounds are missed and the item stays in `signoff/pending`. The two ratios differ because an iteration now costs more: the regulator's matrix has 2,926 equations against 2,420, with the current limit and power-good, and in the loop bench's logs an iteration of analysis takes 2.14 ms against 1.55 ms, in the wake bench's 1.90 against 1.41 ms and in the trim bench's 1.85 against 1.62 ms. The loop bench also spends some 6 s a point outside its analyses (1,577 s of run folders against 1,299 s of analysis), most of it the control language's scan for the ring's extrema over the small step's 1,300 time points, where 60491ec's 340 took 2 s. The green run was not repeated on two cores; scaled from the two-core run of commit 75a5d2f (9,513 CPU-s in 5,040 s), it would take about an hour of CI's two.

Against the run before the cut (75a5d2f's with the counts), every one of the regulator's 551 figures with a limit moved toward its limit by at most 2 % of its row's room, save the ring at tt, no load, 100 pF and 3.3 V (21 %, above), compared row by row from the two runs' `spec/values.csv`; the largest move away from a limit was the fast fall's peak at tt, 10 mA and 1.6 V, 1.3126 against 1.3130 V (7 % of the room). The largest moves toward a limit were PG's return after a short at slow (21.87 against 22.41 us, 1.9 % of the room), PG's rise after the supply at slow (51.60 against 52.12 us, 1.8 %) and the ring at slow, no load, 0 pF, 3.3 V (20.02 against 20.06 %, 1.4 %), all from power_good's wiring.

### From now on
The bound holds only if it keeps holding. Every bench or configuration that later work adds is paid by a cut of the same count, in Newton iterations summed as `make test` prints them, in the same change, and that change gives both counts here.

### Load step at the ends of the supply and temperature ranges
The load-step rows at each crossing of 1.6 and 3.3 V with -20 and 85 C (load-step-hot.md) run the bench fifteen times a configuration in place of three, two of the fifteen being the slow and fast corners' own points again. The bench now takes steps of up to 150 ns in place of 100 ns: over the thirteen distinct runs of each configuration every undershoot, overshoot and settling read within 0.37 mV and 0.01 us of 100 ns, in 84 % of the iterations (101,119 against 120,282 in the regulator's configuration, 100,966 against 120,438 on the macro, scratch copies of the `signoff sim` run folders with only the step changed). 200 ns stopped the start-up at tt, -20 C and 1.6 V, and 500 ns at slow. The bench's fifteen runs take 116,347 iterations in the regulator's configuration and 116,350 on the macro, against 27,893 and 27,803 for the three runs before (`signoff sim` of the bench, the earlier ones on commit 09610fd), so the change adds about 88,500 iterations to each configuration, 2.7 % of the regulator's last sum, and the cut pays for about a fifth of it. The EN edge bench's factor after EN is back at 0.9 V went from 12 to 15, because 12 stopped at fast and 10 mA with the wider MSP; 15 took 4 to 6 % fewer iterations than 10, the other setting that ran all six. No other cut was found in this change, so the item stays in `signoff/pending` with the larger sum. The clean-clone `.ci/run` of commit d987ccc, with HOME empty, CI=true and nothing else running on 8 cores, ended with every configuration in SIGNOFF PASS and printed 8,884 CPU-s in 1,500 s of wall time, the regulator's configuration 3,352,782 iterations, 90,958 more than the green run of commit ecc74d9; it was not run beside 60491ec, so its CPU ratio (114 % of 60491ec's 7,778 CPU-s) carries the machine's state as well.
