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
