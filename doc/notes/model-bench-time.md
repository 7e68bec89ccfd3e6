# Model bench over its time limit

## What was seen
The first model bench at tt had not finished after the 20 minutes that its `[[bench]]` entry allows (`signoff sim` of the model bench, extracted core). It had then run the divider's samples and part of the amplifier's, and none of the regulator points.

## Cause
That version ran eight mismatch samples of the amplifier's loop at all six supply and temperature points, with reltol loosened to 1e-3 for their transient operating points, and twenty separate runs of the divider. The loose tolerance made over a quarter of the transients stop with 'Timestep too small; trouble with node vin' (15 of 54 points over nine seeds at tt, against 1 of 54 at the kit's 1e-4). A transient that fails can take fifteen times the Newton iterations of one that passes (36,448 against about 2,500 in one case at fast), and the point then runs again with the next setting. Each divider run spent most of its time loading the kit, and a print of 320 tap voltages took longer than the operating point itself.

## Fix, and the attempts recorded
1. reltol back at the kit's 1e-4, with 1 us steps, which read the offset within 2 uV of the 200 ns steps of the regulator's benches.
2. A 10 us supply ramp in the transient (4 failures in 46 points over eight seeds) and a supply resistance of 1 milliohm in place of 1 ohm (2 in 48) were no better than the plain 1 us steps (1 in 48), so neither is used.
3. Four amplifier samples, and the twenty divider samples as twenty instances in one operating point that writes its whole plot as one raw file. The samples read the taps themselves, because the switch tree carries no current.

With 150 us transients and the settling check of amplifier-loop-settling.md, a whole model bench took 342 s of ngspice CPU time at tt, 432 s at slow and 426 s at fast on a loaded machine, of which the fifteen regulator points took about half and the four amplifier samples about a third. A transient that stops with 'Timestep too small' still costs up to a minute before it is run again.

With every leaf drawn the balance turned: the plain start with uic stopped in 14 of the 24 transients of the four samples at tt, and the 10 us supply ramp ran all 24. The amplifier's runs now take the ramp, one transient for each temperature (cpu-time.md, the model bench's amplifier runs).

## Samples at the trim point
The random offset of the error model rests on twenty samples of the amplifier's loop at 27 C and 3.3 V, where the production trim reads, and its shape over temperature and supply on four. The four full samples (seeds 1 to 4) run all six points as before, and their readings at 27 C and 3.3 V count among the twenty. The other sixteen (seeds 5 to 20) are one transient each from rest at that point alone, with the same load, settings and fallbacks as the full samples, read 200 us after the start.

In `signoff sim` of the model bench at tt (drawn leaves extracted, on commit 396a983 with this change), the sixteen runs took 106.5 s of ngspice CPU time, about 6.7 s each, of which loading the kit is about 1 s (a copy of the deck that quits once loaded took 0.8 s). The whole bench took 301.4 s against 212.3 s for the bench before the change on the same build (234 s in the earlier measurement of cpu-time.md). Slow and fast were not run with it. At the cost seen at tt the sixteen runs add about 320 CPU-s over the three corners.

In that run the twenty samples gave an offset sigma of 4.05 mV, where the four alone had given 6.50 mV in the run before the change, most of it from seed 2 (10.7 mV from nominal). The worst untrimmed error across the 1,000 draws fell from 4.92 % to 3.31 %, inside the trim range of -4.0 to +3.5 %, and the worst trimmed error from 1.540 % to 0.416 %. These are model figures.

One waste remains. A point that has not settled runs again with the next setting even where that setting keeps the same start and settling time. Seed 3 at -20 C and 3.3 V still moved by 15.1 uV with 1 us steps and by 14.5 uV with 200 ns steps, and settled only with the operating-point transient, so the second run (about 10 s) changed nothing. The order of the settings was kept, because each of them has read points in the clean-clone runs.
