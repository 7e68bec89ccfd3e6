# Plain .op does not find the live state

## What was seen
`.op` of the whole regulator failed gmin stepping and source stepping with a singular matrix in the divider string. ngspice's default 10 us transient fallback then returned VOUT = 1.09 V, which is not settled. Nodesets on VOUT, V1, V2, the bias lines and the trim latches did not help.

## Cause
The loop is self-biased and has high gain, so it has a dead state and a latched state next to the live one. The rhigh string adds nodes that are nearly floating at the first iterations.

## Fix
The benches that need an operating point (loop, noise, trim) take it from a transient from rest (`optran`), and every bench checks that the circuit regulates before it prints. The settings are below. Newton steps seeded from the last live point failed the same way, so every trim point is a fresh transient operating point rather than a point seeded from the last one.

The step of that transient matters. With 50 ns or 100 ns steps, one or two of the 48 loop points (0 pF, 1 mA or 10 mA) stopped with "Timestep too small, trouble with node vin" in full sign-off runs. With 20 ns steps the same decks ran, which costs about a minute of CPU time for each loop point.

With the drawn core and the direct Miller capacitor, the 20 ns transient of 100 us left the pull-down gate 10.9 mV off its bias at slow, 0 pF, no load and 1.6 V, so that loop point failed its regulation check (a whole sign-off run on the extracted core). The loop bench now runs 150 us in 100 ns steps. All 48 points ran at every corner with it (`signoff sim` of the loop bench, one corner at a time, extracted core), and the point takes about half the CPU time it did. The earlier step failures were seen on the first circuit, so a step failure stays possible and voids its run.

Later, the latched dead-state detector made these transients fail at about a quarter of the points (doc/notes/detector-latch-optran.md). With the latch removed, the loop and noise benches take 150 us in 100 ns steps, and the trim bench runs a group that fails again one point at a time, trying 100 ns, 200 ns and 50 ns steps over 150 us, then a 10 us supply ramp, then 20 ns steps over 100 us.
