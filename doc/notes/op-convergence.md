# Plain .op does not find the live state

## What was seen
`.op` of the whole regulator failed gmin stepping and source stepping with a singular matrix in the divider string. ngspice's default 10 us transient fallback then returned VOUT = 1.09 V, which is not settled. Nodesets on VOUT, V1, V2, the bias lines and the trim latches did not help.

## Cause
The loop is self-biased and has high gain, so it has a dead state and a latched state next to the live one. The rhigh string adds nodes that are nearly floating at the first iterations.

## Fix
The benches that need an operating point (loop, noise, trim) take it from a transient from rest (`optran`), and every bench checks that the circuit regulates before it prints. The settings are below. Newton steps seeded from the last live point failed the same way, so the trim bench seeds its points in time instead: each temperature is one transient, and every point after the first starts from the live solution of the one before (see the last section).

The step of that transient matters. With 50 ns or 100 ns steps, one or two of the 48 loop points (0 pF, 1 mA or 10 mA) stopped with "Timestep too small, trouble with node vin" in full sign-off runs. With 20 ns steps the same decks ran, which costs about a minute of CPU time for each loop point.

With the drawn core and the direct Miller capacitor, the 20 ns transient of 100 us left the pull-down gate 10.9 mV off its bias at slow, 0 pF, no load and 1.6 V, so that loop point failed its regulation check (a whole sign-off run on the extracted core). The loop bench now runs 150 us in 100 ns steps. All 48 points ran at every corner with it (`signoff sim` of the loop bench, one corner at a time, extracted core), and the point takes about half the CPU time it did. The earlier step failures were seen on the first circuit, so a step failure stays possible and voids its run.

Later, the latched dead-state detector made these transients fail at about a quarter of the points (doc/notes/detector-latch-optran.md). With the latch removed, the loop and noise benches take 150 us in 200 ns steps (the loop's step run in 100 ns steps), and the trim bench tries 200 ns, 100 ns and 50 ns steps over 150 us, then a 10 us supply ramp, then 20 ns steps over 100 us.

## Trim groups run again whole
In a whole `signoff run` of the regulator (commit 132d414, extracted core), 32 of the trim bench's 120 group decks lost one point to "Timestep too small" in 200 ns steps, and the bench then ran every point of that group again alone, seven or eight runs for one failure. The bench was changed to keep every point that printed its four figures and to run again only the others. Each of its 13 or 14 points per sample was still its own 150 us transient operating point, which made it the largest user of CPU time in the sign-off.

## Trim points stepped in one transient
The trim bench now runs each temperature of a sample as one transient from rest, with VIN and the trim pins as PWL sources stepped from point to point inside it, so every point after the first follows from the last live solution. The open item on seeding the trim points (`trim_seeded_points`) is resolved by this and has left `signoff/pending`. The untrimmed readings at 27 C are one deck, and the other points of the sample (both codes at both supplies and three temperatures) are a second deck with one transient per temperature, four transients from rest in all. Since then the 27 C points run on in the readings' own transient, trimmed while it is paused, and a sample takes three (cpu-time.md, the trim inside its own transient). It now takes one: the same transient moves to -20 and 85 C at pauses, by the temperature offsets of the kit's devices (cpu-time.md, room for the protection blocks).

| step | setting |
|---|---|
| operating point from rest | `optran` for 50 us in 200 ns steps, then 100 us more in the transient before the first reading |
| trim pin edge | 10 ns, then 40 us before the first window |
| VIN edge | 20 us, then 80 us before the first window |
| reading | mean over two 10 us windows in turn, which must agree within 20 uV |
| step bound | 1 us |

Each point is judged on its second window as before (VOUT within 5 % of its code's target, V(xbias.nres) above 41 mV, the pull-down gate within 10 mV of its bias, the discharge gate under 0.1 V). The first reading at 3.3 V and 27 C is repeated as the first point of the second deck and must agree within 0.1 mV, which shows that both decks draw the same mismatch. A transient that stops early leaves the points it did not reach, and only those run again with the next setting.

Two settings failed on the way. With 1 us edges on the trim pins, three of the four transients of tt sample 1 stopped with "Timestep too small, trouble with node vin" while a trim pin was still moving, and 10 ns edges ran. A 5 us step bound stopped with the same message 22 us after a code edge of slow sample 20, and 2 us saved only 5 % of the iterations, so the bound is 1 us.

The readings agree with the earlier bench to tens of microvolts. At tt sample 1 every point was within 15 uV of the fresh operating point that the earlier bench read. The points at 1.6 V differ most, because the start-up coupling node of the bias generator (kn) recovers over milliseconds after the supply moves, and a fresh start at 1.6 V and a fall from 3.3 V approach the DC solution from opposite sides. At tt sample 15 and 85 C, VOUT at 1.6 V read 1.195946 V at the end of a fresh start, where the earlier bench read it, and 1.195974 V 80 us after a fall from 3.3 V, where this bench reads it, and both ran to 1.19596 V within 3 ms (scratch runs of the bench's own deck over 3 ms, on the netlists of that `signoff sim` run: extracted core, schematic elsewhere). The two-window check cannot see a drift that slow, and it is under a hundredth of the trim step either way. The comparison over whole samples and the CPU time are in cpu-time.md.

## Plain op on the drawn regulator
We tried a plain `op` again with every leaf drawn: all seven leaves extracted, and the nets between them loaded with the drawn top's wiring. The deck is the quiescent bench's circuit as `signoff sim signoff/lioq.toml quiescent --corner tt --samples 0` wrote it into its run folder, with VIN at a DC 3.3 V in place of its ramp and `op` in place of the transient, run by hand in a copy of that folder with its `.spiceinit`. The deck is not kept in the project.

| solver | message | stepping | result | CPU time |
|---|---|---|---|---|
| KLU | `singular matrix: check node xdut.xbias.net_8_28_51_36` | dynamic gmin, true gmin and source stepping all failed | transient op: VOUT -70.4 uV, 5.97 uA from VIN | 9 s |
| Sparse 1.3 (`option sparse`) | `singular matrix: check node xdut.xbias.net_9_335_59_2` | all failed | the same to three digits | 155 s |
| KLU with `rshunt=1e12` | no singular matrix, but some 5,700 warnings from r3_cmc that an inner node of an rhigh body is above vmax | all failed | VOUT -70.7 uV, 6.00 uA | 14 s |

Both nodes are joints inside bias_gen's cascode resistors, between two 87.58 um pieces of XRPC with KLU and between two 85.47 um pieces of XRNC with Sparse 1.3. An earlier try on the drawn leaves named a PSP noise node of a device that is off by design (`n.xdut.xos.x15.nsg13_hv_pmos#NOI`) with both solvers. So the node named moves with the netlist and the solver, but the outcome does not: every stepping method fails, and the fallback transient operating point is the dead state. The reference still reads 112 mV across the degeneration resistor there, against 82.6 mV in the live state of the same bench's transient, but VOUT sits at -70 uV. The benches therefore keep their transients from rest.
