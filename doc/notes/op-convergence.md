# Plain .op does not find the live state

## What was seen
`.op` of the whole regulator failed gmin stepping and source stepping with a singular matrix in the divider string. ngspice's default 10 us transient fallback then returned VOUT = 1.09 V, which is not settled. Nodesets on VOUT, V1, V2, the bias lines and the trim latches did not help.

## Cause
The loop is self-biased and has high gain, so it has a dead state and a latched state next to the live one. The rhigh string adds nodes that are nearly floating at the first iterations.

## Fix
The benches that need an operating point (loop, noise, trim) take it from a transient from rest (`optran`), and every bench checks that the circuit regulates before it prints. The settings are below. Newton steps seeded from the last live point failed the same way, so every trim point is a fresh transient operating point rather than a point seeded from the last one.

The step of that transient matters. With 50 ns or 100 ns steps, one or two of the 48 loop points (0 pF, 1 mA or 10 mA) stopped with "Timestep too small, trouble with node vin" in full sign-off runs. With 20 ns steps the same decks ran, which costs about a minute of CPU time for each loop point.

With the drawn core and the direct Miller capacitor, the 20 ns transient of 100 us left the pull-down gate 10.9 mV off its bias at slow, 0 pF, no load and 1.6 V, so that loop point failed its regulation check (a whole sign-off run on the extracted core). The loop bench now runs 150 us in 100 ns steps. All 48 points ran at every corner with it (`signoff sim` of the loop bench, one corner at a time, extracted core), and the point takes about half the CPU time it did. The earlier step failures were seen on the first circuit, so a step failure stays possible and voids its run.

Later, the latched dead-state detector made these transients fail at about a quarter of the points (doc/notes/detector-latch-optran.md). With the latch removed, the loop and noise benches take 150 us in 200 ns steps (the loop's step run in 100 ns steps), and the trim bench tries 200 ns, 100 ns and 50 ns steps over 150 us, then a 10 us supply ramp, then 20 ns steps over 100 us.

## Trim groups run again whole
In a whole `signoff run` of the regulator (commit 132d414, extracted core), 32 of the trim bench's 120 group decks lost one point to "Timestep too small" in 200 ns steps, and the bench then ran every point of that group again alone, seven or eight runs for one failure. A point whose operating point fails prints nothing, and the points after it in the same deck still run from rest. The bench now clears the plots before each point, keeps every point that printed its four figures, and runs again only the points that did not, starting from the second setting. At fast its 20 samples gave the same code and figures, sample by sample, as that whole run, with 20 single-point runs in place of whole groups, in 2 min 39 s of wall time on 8 cores (`signoff sim` of the trim bench at fast). The untrimmed point at 3.3 V and 27 C is no longer run twice in one deck: the first trim reading is that point.
