# Untrimmed spread at the trim point

## What was seen
At the trim point (27 C, 3.3 V, 1 mA, code 0) the untrimmed output of the 20 trim samples had a standard deviation of 1.33 to 1.57 % over the three corners in the clean-clone run of commit e2a480d. The trim corrects an untrimmed error from -3.5 to +4.0 % (codes +7 to -8), so that spread left only 2.1 to 2.4 sigma on the high side, and a few percent of parts would have kept an error the trim cannot reach.

## The budget by device group, before the change
`python3 -m lioq.offset_budget` runs the error amplifier's loop as the model bench builds it (bias_gen, error_amp and the stages it drives, an ideal divider, 1 mA on 100 pF, 27 C, 3.3 V) with the kit's mismatch in one group of devices and `mm_ok=0` on every other instance, and gives the rms of the offset's deviation from the nominal run over fixed seeds. The kit draws its mismatch in netlist order and a device with `mm_ok=0` draws nothing, so the same seed is a different sample in every group's run. A group's share is therefore a sigma over seeds. The figures below are from the extracted, finger-merged netlists of commit 396a983 (its tables are `build/offset_budget/tt_extracted.md`, `slow_extracted.md` and `fast_extracted.md`).

| group (error_amp devices) | seeds | tt | slow | fast |
|---|---|---|---|---|
| dynamic sinks with their diode (XMsad, XMsbd, XMnd) | 20 at tt, 10 elsewhere | 3.74 mV | 3.48 mV | 3.55 mV |
| mirror loads (XMla, XMlb) | 20 at tt, 10 elsewhere | 3.07 mV | 3.00 mV | 2.95 mV |
| input pair (XM1, XM2) | 10 | 1.00 mV | | |
| static sinks (XMsa, XMsb) | 10 | 0.12 mV | | |
| cascodes (XMca, XMcb) | 10 | 0.13 mV | | |
| tail and dynamic bias (XMt, XMtd, XMpd, XMnt, XMcl, XMcc, XMcp) | 10 | 0.02 mV | | |
| root-sum-square of the groups | | 4.95 mV | | |
| every error_amp device | 20 | 5.99 mV | | |
| every other block, error_amp without mismatch | 10 | 0.03 mV | | |
| everything | 20 (seeds 1 to 20, and 21 to 40) | 4.06 and 4.40 mV | | |

The schematics gave 6.45 mV for every error_amp device over 20 seeds against 5.99 mV extracted, inside each other's 90 % intervals (5.1 to 8.8 and 4.8 to 8.1 mV). The design review's own runs had found the same split. The netlists of commit 98d1341, whose 60 trim samples reached 2.37 % untrimmed, were not run again.

## Cause
An operating point of the loop at tt and 1 mA shows the dynamic currents (a scratch deck that prints each device's current; nominal devices, extracted error_amp). The copy of MSP sits at its ceiling, 1.24 uA. The sinks carry six times that, 7.4 uA a side, and the tail was meant to carry four times it, so that the input pair takes twice the copy a side. The tail's own ceiling XMcl, with its gate on VBN, held it to 2.4 uA instead. It runs in weak inversion with its source raised, and it left XMnt in triode with 43 mV across it. The pair therefore carried 1.26 uA a side against 7.4 uA in each sink and 6.4 uA in each mirror load, so the sinks' mismatch was referred to the input through gm_sink / gm_pair = 4.0 and the loads' through 2.0. The hand estimate had assumed the designed split, and that is why it came out 1.4 to 1.7 times too low. At slow the ceiling held the tail to 1.8 uA.

A linear budget of the same loop agrees with the Monte Carlo. It comes from one `.noise` run in which every error_amp device carries a 1 Tohm resistor from drain to source, whose noise current gives the adjoint transfer from a current at that device to V(VFB) - V(VREF). Times gm and the kit's sigma of Vth, and times the current and the sigma of the current factor, that gives each device's share (scratch runs, schematic error_amp, the other blocks extracted, not committed). It gave 5.47 mV in all at tt before the change, with 2.97 mV from each dynamic sink and 2.35 mV from each load.

## Fix
- XMcl is gone. XMnt's drain goes straight to the tail mirror's input XMpd, and the copy's ceiling XMcc bounds the dynamic tail instead, at about 4.3 times the copy (5.3 uA at tt, 4.0 uA at slow, 7.9 uA at fast). The sinks still take six times the copy, more than the whole tail.
- XM1 and XM2 are 32u/2u (64 um2), four 8u/2u units each in two rows in the orders a b b a and b a a b. The wider pair runs deeper in weak inversion, so it refers the sinks and loads less, and its own sigma falls by the square root of two.
- XMla and XMlb are 8u/3u. At the same width they add no drain capacitance on V1, and the longer gate lowers their gm/I.

The remedies were tried in scratch runs before the cell was redrawn: the linear budget on an edited schematic of error_amp (tt, 1 mA, 27 C, 3.3 V, the other blocks extracted), and the loop and load-step benches at slow through `signoff sim` on an edited copy of the extracted error_amp.

| change from the drawn cell of commit 396a983 | linear budget | ring, slow, no load, 0 pF | note |
|---|---|---|---|
| none | 5.47 mV | 22.57 and 23.59 % (1.6 and 3.3 V) | |
| XMcl's gate on VBNC, so it cascodes instead of limiting | 3.48 mV | 25.34 % at 1.6 V, no reading at 3.3 V | XMcl's 200 um2 of gate moved from VBN to VBNC |
| XMcl removed | 3.34 mV | 22.88 and 23.02 % | undershoot at slow 236.6 mV |
| XMcl removed, pair 32u/2u | 2.56 mV | 22.48 and 22.43 % | |
| and loads 8u/3u | 2.35 mV | 22.30 and 22.35 % | kept |
| and sinks 21u/4u (5.25 times the copy) | 2.21 mV | 20.56 and 20.48 % | all-loop margin at slow, 100 pF, 0.1 mA fell to 50.4 deg |

A shorter ceiling (50u/2u or 50u/1u) or a wider one (150u/4u) with its gate on VBN moved the tail only to 2.8 to 3.5 uA (4.96 to 4.37 mV in the linear budget), because its gate sits at the sinks' bias. The smaller sinks would have cut the cascodes' share of the current that damps the cascode loop, for 6 % less offset, so they stay at six times the copy.

## The budget by device group, after the change
The same command on the redrawn cell (`build/offset_budget/after_tt_extracted.md`, `after_slow_extracted.md`, `after_fast_extracted.md`; extracted netlists, this change):

| group | seeds | tt | slow | fast |
|---|---|---|---|---|
| dynamic sinks with their diode | 20 at tt, 10 elsewhere | 1.80 mV | 1.69 mV | 1.71 mV |
| mirror loads | 20 at tt, 10 elsewhere | 0.87 mV | 0.84 mV | 0.81 mV |
| input pair | 10 | 0.72 mV | | |
| static sinks | 10 | 0.06 mV | | |
| cascodes | 10 | 0.05 mV | | |
| tail and dynamic bias (XMt, XMtd, XMpd, XMnt, XMcc, XMcp) | 10 | 0.01 mV | | |
| root-sum-square of the groups | | 2.13 mV | | |
| every error_amp device | 20 | 2.09 mV | | |
| every other block, error_amp without mismatch | 10 | 0.01 mV | | |
| everything | 20 | 2.06 mV, 0.41 % at the output | | |

The schematics give 2.89 mV for every error_amp device over the same 20 seeds (`after_tt_schematic.md`), against 2.09 mV extracted. Their 90 % intervals are 2.30 to 3.92 and 1.67 to 2.84 mV, and the linear budget of the new cell, 2.35 mV at tt, lies in both.

## The regulator against the loop
The trim bench's new figure `trim_point_error_pct` is the signed error at the trim point, and the row `untrimmed_sigma` holds its standard deviation over the 20 samples at 0.8 %. With this change it read 0.694, 0.698 and 0.693 % at tt, slow and fast (`signoff sim signoff/lioq.toml trim` at each corner; extracted leaves and the drawn top's wiring), and with the divider's XCB at 0.64 pF (the last section) 0.688, 0.692 and 0.687 % in the clean-clone run of commit de8c9b4. That is well above the loop's 0.41 %, and most of it is one sample. Sample 12 reads +2.24 % at tt in the first runs and +2.14 % in the clean-clone run, and without it the other 19 give 0.51 and 0.52 %.

Three scratch runs located the difference. The regulator alone at the trim point over the same 20 seeds reproduced the trim bench's readings. With mismatch only in error_amp (which changes its draws) it gave 0.55 % over 16 seeds that ran, and with mismatch only in the other blocks 0.06 % over 11. Then the loop was built with the regulator's instance order (enable, bias_gen, then error_amp), so that error_amp draws what it draws in the regulator. With sample 12's header it read 9.99 mV, +2.0 % at the output, and printed the same draws as the regulator (XMsad's delvto -1.99 mV). The divider supplies the rest. So sample 12 is the amplifier's own mismatch and not a mechanism of the regulator: its two dynamic sinks drew -2.8 and +2.1 sigma of their threshold, and its loads -2.9 and +1.5 sigma. The 184 threshold and current-factor draws of error_amp in samples 1, 4, 12 and 19 have an rms of 1.08 sigma, so the kit draws with the spread it states. Scaled by the groups' shares above, those draws come to about 6.2, 2.7 and 0.8 mV from the sinks, the loads and the pair, which add to the 10 mV if they share one sign (the signs were not worked out). Against the loop's 2.1 mV that is a 4.8 sigma sample, far less likely than one in twenty, and we have not found why the regulator's fixed seeds hold it (the loop's seeds 1 to 20 and 21 to 40 agreed within 8 % before the change). A single sample this far out sets the figure of twenty. The model's 1,000 draws, whose random offset now comes from 20 samples of the loop, are the better estimate of the spread, and the datasheet gives both.

Before the change the same gap read 1.33 to 1.57 % in the regulator against 1.0 % in the loop's root-sum-square. The divider's mismatch (0.09 % from the model bench's 20 dividers) and the other blocks (0.03 mV) account for little of it. Samples 4 and 19 took the two lowest codes then (-6 and -5, so about +3.0 and +2.5 % untrimmed, in a `signoff sim` run of the trim bench at tt on the design before the change), and samples 4, 12 and 19 were the three highest on the intermediate cell with XMcl removed and the pair at 32u/2u, so the same draws of the same devices made much of it.

## What the change costs
The figures are from the clean-clone runs of commit 763813c (before) and of commit de8c9b4 (after, with XCB at 0.64 pF), extracted leaves and the drawn top's wiring. V1 gains 0.1 fF of wiring inside the cell and loses 0.12 fF in the top.

| row | before | after |
|---|---|---|
| ring, slow, no load, 0 pF, 3.3 V | 23.59 % | 22.05 % |
| all-loop margin, worst | 59.9 deg (slow, no load, 0 pF) | 52.4 deg (slow, 100 pF, 0.1 mA) |
| phase margin, worst | 58.4 deg (fast, no load, 100 pF) | 58.2 deg (the same point) |
| undershoot at slow | 244.2 mV | 231.1 mV |
| line transient's peak at slow | 1.3248 V | 1.3167 V |
| dropout at slow | 0.024 % | 0.004 % |
| no-load current at tt | 3.02 uA | 3.03 uA |
| output noise, worst | 201.3 uVrms (fast) | 92.1 uVrms (slow) |
| error_amp's DC gain, worst | 54.2 dB (fast) | 54.5 dB (fast) |

The dynamic tail is now larger under load, so the V1 loop has more gain at 0.1 to 10 mA and the all-loop margin there falls by 6 to 12 deg. Its worst point moves from no load to 100 pF and 0.1 mA at slow. At no load nothing changes, because the copy then carries a few nA and the static currents are as before, and the ring there improves a little. The load step's undershoot at slow falls by 13 mV, because the pair now slews V1 with the whole dynamic tail. The wider pair halves the amplifier's flicker noise, so the output noise now meets its stretch row. The macro's area is unchanged, because error_amp keeps its outline.

## Start-up peaks after the change
The first clean-clone run of the new cell missed four peak rows at fast: the start-up peak read 1.3277 V, the supply fall 1.3309 V, the dead start 1.3552 V and the fast fall 1.3277 V, against 1.32 V (the run of commit 763813c had 1.284, 1.285 and 1.263 V for the first three). Scratch copies of the dead start's deck at fast with more nodes saved showed why. The whole dynamic tail now slews V1, so V1 came down to 2.44 V instead of 2.56 V and VOUT rose at about 3.3 V/us instead of 1.3 V/us. VFB followed the divider's tap exactly, but the tap lagged VOUT by 10 to 15 % on that rise, because the speed-up capacitors' ratio with the string's own capacitance and the input pair's gates sat below the resistive ratio. The start-up peak also read 1.3033 V with only XMcl removed and 1.3311 V with the wider pair and the old loads, so both parts of the change added to it.

XCB, the speed-up capacitor from the tap to VSS, sets that ratio. Each size below is from `signoff sim` at fast on an edited copy of the extracted divider, with the redrawn error_amp.

| XCB | start-up peak | supply fall peak | dead start peak |
|---|---|---|---|
| 24.15u x 24.15u, 0.88 pF (before) | 1.3277 V | 1.3309 V | 1.3552 V |
| 23.9u | 1.3208 V | | 1.3494 V |
| 23.6u | 1.3132 V | | 1.3424 V |
| 23.3u | 1.3057 V | | 1.3357 V |
| 22.5u | 1.2867 V | 1.2890 V | 1.3185 V |
| 21.5u | 1.2637 V | 1.2656 V | 1.2976 V |
| 20.5u, 0.64 pF (kept) | 1.2422 V | 1.2438 V | 1.2781 V |

With 20.5u the phase margin at fast, no load, 100 pF rose from 56.5 to 58.2 deg, the fast fall's time outside 2 % at slow fell from 13.96 to 11.73 us, and the undershoot at slow read 231.0 mV. The divider was redrawn with XCB at 20.5u, its lower edge kept where the tap's strap from XCT meets it, and its own sign-off passed again.
