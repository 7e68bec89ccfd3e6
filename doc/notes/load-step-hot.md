# Load step at ss, 1.6 V and 85 C

## What was seen
The sign-off's corners run the slow MOS cold (ss, 1.6 V, -20 C) and the fast MOS hot (ff, 3.3 V, 85 C), so no row ran the slow MOS hot. With the load step run at each crossing of 1.6 and 3.3 V with -20 and 85 C at every corner (`signoff sim signoff/lioq.toml load_step`, every leaf extracted, commit 09610fd), the 0 to 10 mA edge at ss, 1.6 V and 85 C dipped 304.77 mV against the specification's 250 mV, and 308.23 mV on the extracted macro (`signoff sim signoff/lioq_ldo.toml load_step`). Overshoot (105.05 mV) and settling (3.42 us) held there. The other hot crossings were close: 241.29 mV at ss and 3.3 V, 239.88 mV at tt and 1.6 V, 225.66 mV at tt and 3.3 V. The same runs stopped with 'Timestep too small' (trouble with node vref) in the start-up at tt, -20 C and 1.6 V, and on the macro at tt, -20 C and 3.3 V. The rows `load_*_supply_temp` and `macro_load_*_supply_temp` now hold the three figures at all twelve crossings.

## Cause
The output dips twice. The numbers are from a scratch copy of the run at ss, 1.6 V and 85 C with 0 V sources in series with the devices named.

The first dip, 249.3 mV at 91 ns (204 mV at 84 ns at -20 C), lasts until MSP carries the ramping load. V1 has to fall from 1.124 V to about 0.40 V first, 0.14 V further than at -20 C, because MSP's threshold is lower hot while the V1 that gives 1 mA is about the same. Nearly all of V1's fall is the current that Cc draws through the folding cascode, 5.8 uA at its peak, and Cm1 gives 3.3 uA of it back into V1, because V1 falls four times as fast as VOUT.

The second dip, 304.8 mV at 193 ns, is MP's wake. MP reaches 0.1 mA 185 ns into the edge, with the load at 1.9 mA and MSP at its full 1.7 mA. By then V2 has to fall from VIN to about 1.0 V against the Miller capacitor. At 185 ns the 1:2 mirror pulls 35 uA, the pull-up XMs holds 13 uA (130 nA a unit, with its bias line coupled down 35 mV by XMs's own gate-to-drain capacitance), and the Miller capacitors take 19 uA. At -20 C the mirror pulls 37 to 40 uA over the same stretch and the pull-up holds 6.9 uA: the slow MOS give less drive hot at a given gate voltage, while the pull-up, a copy of the bias unit, nearly doubles. At 1.6 V the mirror diode also needs 1.25 V of gate, which leaves the 1:80 copy of MSP 0.35 V and takes it into triode.

## Attempts
Each row is a scratch copy of the run at ss, 1.6 V, 85 C with the extracted netlists edited, and the loop figures come from scratch copies of the loop bench's run folders at the named points.

| change | undershoot | loop |
|---|---|---|
| as drawn | 304.8 mV | worst all-loop margin 51.9 deg, ring 20.3 % |
| copy in second_stage 1:40 | 251.2 mV, first dip alone | 42.1 deg at fast, 1 mA, 100 pF, 3.3 V; ring 26.6 % at tt, 1 mA, 100 pF, 3.3 V |
| copy 1:40, 200 units of pull-up, mirror 4u/1u | 250.1 mV | 35.7 deg and 34.0 % ring at tt, 1 mA, 100 pF, 3.3 V |
| mirror 4u/1u | 282.5 mV | 58.0 deg at tt, 1 mA, 100 pF, 3.3 V (59.5 deg as drawn) |
| pull-up of 80 units | 285.4 mV, overshoot at slow 164.0 mV | not run |
| one unit of Miller capacitor direct, three behind 14 kohm | 284.6 mV | 46.2 deg, ring 20.0 % at tt, 1 mA, 100 pF, 3.3 V; ring 26.5 % at slow, 1 mA, 100 pF, 3.3 V |
| XCSS four times the area | 296.3 mV | not run |
| Cc 1.2 times | 290.2 mV | ring 27.0 % at slow, no load, 0 pF, 1.6 V |
| Cm1 half | 268.7 mV | ring 28.5 % at slow, no load, 0 pF, 1.6 V |
| Cm1 behind 100 kohm | 298.3 mV, first dip 231.3 mV | 26.0 deg, ring 47.0 % at slow, 0.1 mA, 0 pF, 3.3 V |
| MSP 120u with every copy, MP 660u, Cm1 0.22 pF | 234.9 mV | 49.7 deg at slow, 0.1 mA, 100 pF, 3.3 V; ring 20.5 % |

A stronger pull-down on V2 removes the second dip, but the copy or mirror ratio that sets it also sets the gain from V1 to V2, and at 1 mA with 100 pF the inner loop then rings. A resistor in series with Cm1 lets V1 fall ahead of it and damps every point but one: at 0.1 mA with no capacitor the loop crosses over at some 60 MHz, where Cm1 behind 100 kohm no longer damps the cascode loop. What is left without a new loop gain is the size of MSP itself. A wider MSP carries more of the edge before MP must wake, needs less of V1's fall for a milliampere, and its copies keep every ratio, so the loop sees the same stages with a larger gate on V1.

The copies follow MSP: the second stage's, the error amplifier's (1:80), the discharge comparator's (1:80), the supply-fall follower's (1:180) and the current limit's replica (1:160). With the amplifier's copy left at 1 um the line transient's peak at slow and no load read 1.3425 V against the row's 1.32 V, because the amplifier slews V1 up with VIN only as fast as its copy lets it. With the follower's copy left at 0.5 um the output after a 1 us fall of VIN at slow stayed outside 2 % for 16.1 us against the row's 10 us. Cm1 at 0.22 pF (12.5 um by 11.9 um) takes back what the larger gate on V1 cost the line transient's peak. MP gives MSP four of its 70 fingers, so the two still fill the two rows of the drawn cell; MP alone drops 0.231 V at 10 mA at slow on the cell's own bench, against 0.35 V.

On V1 the change adds 51.8 fF of MSP gate at the no-load bias (tt, 3.3 V, 27 C, 103.5 fF against 155.3 fF from a deck of the two devices alone), about 2.6 fF of the copies' gates and 5.0 fF of wiring in the leaves, and Cm1 gives up 11 fF. The top's wiring on V1 is unchanged.

## Fix
Drawn and extracted, the figures below are from `signoff sim` of each bench on the drawn cells, and the clean-clone `.ci/run` of commit d987ccc printed the same figures, with every configuration in SIGNOFF PASS.

| figure | row | before | now |
|---|---|---|---|
| undershoot, worst crossing (ss, 1.6 V, 85 C) | at most 250 mV | 304.77 mV | 236.19 mV |
| the same on the extracted macro | at most 250 mV | 308.23 mV | 238.95 mV |
| undershoot at slow, the project's 225 mV row | at most 225 mV | 212.59 mV | 191.95 mV (200.78 mV at fast, now the corners' worst) |
| overshoot, worst crossing (slow) | at most 200 mV | 137.65 mV | 139.61 mV |
| settling, worst crossing (slow) | at most 10 us | 5.62 us | 5.70 us |
| phase margin (fast, 100 pF, no load, 3.3 V) | at least 45 deg | 59.08 deg | 60.22 deg |
| all-loop margin (slow, 100 pF, 0.1 mA, 3.3 V) | at least 45 deg | 51.90 deg | 49.82 deg |
| ring (slow, no load, 0 pF, 1.6 V) | at most 22.5 % | 20.32 % | 20.24 % |
| line transient's peak (slow, no load) | at most 1.32 V | 1.3168 V | 1.3173 V |
| no-load input current at tt | at most 4 uA | 3.1327 uA | 3.0769 uA |

The load-step rows are from `signoff sim signoff/lioq.toml load_step` and `signoff sim signoff/lioq_ldo.toml load_step` with the bench's steps of up to 150 ns, the others from `signoff sim` of the loop, line_step and quiescent benches, each at every corner, every leaf extracted. At 85 C and the two hot crossings of tt the loop reads at least 63.5 deg of phase margin, 53.1 deg of all-loop margin and at most 16.7 % of ring (`--corner tt,slow --at temp=85`). The run at tt, -20 C and 1.6 V and the macro's at tt, -20 C and 3.3 V now run through their start-up. At the fast corner and -20 C, outside the loop rows, one of the sixteen points (no load capacitor, 0.1 mA, 1.6 V) stops its transient from rest, an item in `signoff/pending`.

The ring at tt, no load, 100 pF and 3.3 V, which sits at the 2 % rule's resolution, reads 1.93 % (two extrema) again, against 6.20 % in the run before.

The second stage's own bench reads I_th at 271 uA at tt, the ratios being unchanged. The trim bench's standard deviation of the untrimmed error at the trim point reads 0.442 to 0.446 % against 0.340 to 0.346 %; the extraction now lists the amplifier's copy XMcp first among the cell's devices, so the kit draws the same seeds onto other devices and the 20 samples are a new set (`signoff sim signoff/lioq.toml trim`).
