# Power-good in the regulator: what its first cut broke, and the fixes

The first cut of `power_good` (its own note, power-good.md) met every row on its own bench. In the regulator it moved rows that had room, stopped some runs, and missed the EN row of R49. Each item below names the run that showed it. These runs used `signoff sim signoff/lioq.toml BENCH --corner C` with the cell's extracted netlist of its first, compact layout, with the new devices added to it by hand as schematic devices (no wiring of their own), because the drawn strip came later. The figures of the drawn cell are in the clean-clone run named in the datasheet.

## Gates on VBP cost the fast fall its room
With the cell's three current sources on the shared VBP line, the fall of VIN to 1.6 V in 1 us at 10 mA and slow read a lowest output of 1.1133 V and 10.63 us outside 2 %, against 1.1496 V and 8.25 us in the clean-clone run of commit 1274214, so the outside row (10 us) was missed. With the cell's bias pin on VIN (the cell dead) the figures came back (1.1456 V, 8.44 us), and with the cell alive on a separate ideal bias line they did too (1.1468 V, 8.45 us). A 20 fF capacitor from VBP to VIN alone did no harm (1.1525 V), so it is the cell's gates themselves, not their coupling to VIN, that VBP cannot carry through the fall.

Fix: the cell makes its own PMOS line, bp, from a PMOS diode at VBP's unit density, fed by a tenth of a unit from an NMOS on VBN (XMbn, XMbp, 10 nA at tt). VBN is referred to VSS and does not move in a VIN step. The first version also held bp to VIN with 54 fF; that capacitor stopped runs (below) and was dropped.

## The input pair's well injected into PGS
With bp in place, the same fall peaked at 1.3052 V against 1.2952 V. Tying PGS to an ideal copy of 0.44843 of VOUT brought it back to 1.2941 V, so the charge came in at PGS, through the gate of XMa to its well on VIN. The pair now sits in a well of its own on the tail, and the fall read 1.2978 V peak, 1.1431 V lowest and 8.23 us outside (all four cases at slow). The 2.6 mV left on the peak is listed in `signoff/pending`.

## 'Timestep too small' at VREF
The regulator's quiescent run at tt stopped with 'Timestep too small ... trouble with node vref' in 8 of its 20 mismatch samples with the first cut. Four causes were found one after another, each by rerunning a failing sample's deck from its run folder with the cell's nodes saved:
1. bp's 54 fF to VIN, at the corner of the supply ramp (sample 11 ran with the capacitor removed). Dropped.
2. The hysteresis switch on cmd closed a loop round the comparator that snapped within nanoseconds. XMhs is now switched by d, at the end of PG's rise, so the rising threshold is unchanged and the falling one holds once PG is up.
3. cmd itself snapped when the comparator flipped (sample 2 ran with 54 fF on cmd). XCcmd is 54 fF; PG's fall on OFF does not pass through cmd.
4. At the release of the hold, a truncation-error factor of 20 let the steps run past it. The quiescent bench keeps ngspice's 7 for its first 50 us.
With all four the 20 samples and the nominal run read 2.920 to 3.362 uA and 3.092 uA. The wake bench at slow stopped the same way at the comparator's flip in two of its four cases; once out2 was preset (below) the case ran, as it did with any of four other small changes, and the whole bench then ran at slow. The loop bench's transient from rest stopped at one point (slow, 1 mA, 100 pF, 1.6 V) until off_n started at VIN there, as the enable cell's nodes already do.

## The first clean-clone run
The clean-clone `.ci/run` of commit 7e5f673, the first with the drawn strip, stopped with 'Timestep too small' at VREF in 24 of the regulator's 72 rows: five points of the loop bench (every one with no capacitor), the quiescent run's sample 11, the EN edge bench at slow and 10 mA, and the overload bench at slow. Rerunning the failing quiescent sample from its run folder with the cell's nodes saved showed it stopping at the end of PG's rise, where the latch of d and g snapped within nanoseconds. 54 fF on d let the sample run; with no room for a plate in the strip, XMgd went from 1u/0.5u to 0.3u/2u, which slows the same snap, and the sample, the overload bench at slow and the EN edge bench at slow and 10 mA then ran through (`signoff sim` of each). Of the loop bench's points, tt with 100 uA, no capacitor and 3.3 V still stopped, at its first time point, because power_good's nodes that its gates hold at VIN while the bias is held started at 0 V; with them started at VIN (as the enable cell's nodes already are) that point and the two others that had stopped ran. The macro's DRC in that run found a Metal2 notch at HOLD's via inside bias_gen's south edge and a Metal4 jog in PGS's wire narrower than the rule; both were redrawn and the macro's DRC and LVS passed.

## The second clean-clone run
The run of commit 77cca7b still stopped in three of the loop bench's points (tt with 100 uA and 100 pF at 3.3 V, fast and slow with 10 mA and 100 pF at 1.6 V), in the noise bench at fast, and in the overload bench at slow. The loop and noise points stopped at their first time point: power_good's PMOS diodes (bp and the slew branch's c) and the nodes next to them started at 0 V with VIN at full, so the first step drew milliamperes through them. With those nodes started at VIN as well, the three loop points and the noise run at fast ran (`signoff sim` of each). The overload bench stopped at 445 us at slow, where VOUT comes back from the knee and PG rises; a scratch copy of its deck ran past that point with steps of up to 200 ns and stopped again with 500 ns and with a truncation-error factor of 1, so the bench now takes steps of up to 200 ns. The same run read the fast fall's and the line transient's PG rows as errors, because those rows lacked the reason line that the benches' other rows give for a deck that drives VIN itself; they have it now.

## EN: PG had to beat the hold
R49 asks for PG low before VOUT has fallen 50 mV at 10 mA. Once the hold turns MP and MSP off, 10 mA takes 100 pF down at 0.1 V per nanosecond, and the hold acts within a few nanoseconds of OFF passing an NMOS threshold (XMCN8 in bias_gen). With OFF through the cell's gating, PG passed 0.2 V 3.4 ns after OFF crossed half of VIN, when VOUT had already fallen 528 mV (shutdown at tt). The cell now has a pseudo-NMOS gate on OFF against 10 nA from bp (XMod, XMol), which falls near the NMOS threshold, and through an inverter it drives XMpo on PG and XMgo on g. With the cell's first wiring and the new devices added by hand, PG fell ahead of the hold: VOUT had fallen 1.09, 0.47 and 1.04 mV when PG passed 0.2 V at tt, slow and fast, and the off line rose 21.2, 31.7 and 29.7 us after EN started to fall.

On the drawn strip the row first missed. off_n and off_d must span the cell, from XMod beside the OFF pin at the bottom to XMpo and XMgo at the top, and each carries about 30 fF, so OFF to PG took twice the schematic's time (10.4 ns at slow in the cell's own edges bench). VOUT had fallen 106.5 mV at slow and 126.2 mV at fast when PG passed 0.2 V. With XMpo at 4u and XMgo at 2u (XMgo must pull g up against XCm while PG falls) it read 55.5 mV at tt, 33.1 mV at slow and 67.6 mV at fast, and 51.0, 31.0 and 64.0 mV in the clean-clone run of commit f973673. Those three attempts were PG through the NOR (528 mV at tt), the early path (met on the first wiring, missed on the strip) and the larger XMpo and XMgo.

The fourth attempt found the slow stage. off_d's rise is driven by XMoi_p, a 0.5u/0.5u PMOS, into the 30 fF of off_d's spine and XMpo's gate, and it took most of the delay. At 2u/0.5u the unit only grows along its gate width, so its row keeps its height and the strip its outline. VOUT has now fallen 16.3, 3.6 and 20.7 mV at tt, slow and fast when PG passes 0.2 V (shutdown at each corner on the drawn cell), and the row has left `signoff/pending`. With XRv in the cell (below), the clean-clone run of commit ce84224 reads 14.0, 1.9 and 17.3 mV. The cell's own rows all still pass (`signoff run signoff/power_good.toml`), and its edges bench reads PG's fall at 1.3 to 3.7 ns.

The row is now read in the wake bench's case at 10 mA and 100 pF, whose EN falls at 175 us from 0.9 V in 1 us, in place of a fourth copy in the shutdown bench with EN falling from VIN. That copy enlarged the shutdown bench's matrix for the whole 10 ms, where its events end within 300 us (`doc/notes/cpu-time.md`). The off line crosses half of VIN about 1 us earlier from 0.9 V, and once it does, the path to PG is the same: against the fourth copy VOUT's fall when PG passes 0.2 V read 14.37, 1.80 and 17.25 mV at tt, slow and fast against 14.05, 1.92 and 17.29 mV (`signoff sim` of each bench at each corner, before power_good's cmd spine moved).

## The third clean-clone run
The run of commit f973673 stopped at five of the loop bench's 48 points and in the noise bench at slow. At one loop point (tt, 100 uA, 100 pF, 1.6 V) and in the noise run the operating point's transient from rest ran into NaN. Cut short at 10 to 120 us, that point's transient ran to 25 us and failed by 26 us, where PG's rise ends and d switches the hysteresis in. In 100 ns steps the same transient ran, for a tenth more CPU time (17.8 s against 16.1 s for a point that ran at 200 ns). At the other four points the S-parameter analysis ran and the small step's own transient from rest failed. That one used trapezoidal steps, and in 100 ns steps it also failed at tt, 10 mA, 100 pF and 3.3 V, within its first 10 us. The step now runs in Gear steps like the S-parameter analysis, so both transients from rest are the same solve. Gear steps of a 40th of the period read the ring of that slow point at 23.34 % against 22.95 % in trapezoidal steps of a 40th, and the figure settles as the steps shrink (22.84 % at a 160th, 22.81 % at a 320th), so the step takes a 160th. The noise bench takes 100 ns steps too.

## The ring at no load
The same run hid a miss behind the stopped points. With power_good in, the ring of the fastest loop mode at slow, no load, no capacitor and 1.6 V read 22.95 %, against 20.48 % in the run of commit 1274214 and the row's 22.5 %. Scratch copies of that point's run folder (trapezoidal steps of a 40th, as the bench then had) showed where it came from:

| change to the deck | ring |
|---|---|
| none | 22.95 % |
| PG's 1 pF load at 1 fF | 21.17 % |
| power_good's VOUT pin on an ideal copy of VOUT | 20.46 % |
| that copy, with 1.2 pF from VOUT to VSS instead | 23.38 % |
| 40 kohm between VOUT and power_good's VOUT pin | 20.64 % |
| 100 kohm there | 18.97 % |

PG's load and XCm hang on VOUT through XMpu alone (20 kohm), so at no load and no capacitor they add about 1.2 pF to the output's own node. Behind some tens of kilohms they damp the mode instead. The cell now has XRv, 33 kohm at tt, between VOUT and the driver's supply vp, which carries XMpu, XMgo, XMgu and XMr and their well. Its drop adds to PG's with 1 Mohm to VSS, about 1.2 uA through 43 kohm at slow against that row's 0.1 V. With XRv drawn, `signoff run signoff/power_good.toml` reads that drop at 76.4 mV at slow (23.6 mV before), and `signoff sim signoff/lioq.toml loop` reads the ring at 20.31 % at slow, 16.72 % at tt and 8.57 % at fast, with the phase margin at least 68.0, 63.2 and 59.1 deg and the all-loop margin at least 51.9, 56.8 and 56.9 deg (the bench's small step in Gear steps of a 160th, commit d0f10a8).

## The fourth clean-clone run
The run of commit d0f10a8, the first with XRv, stopped in pytest: the committed wiring include no longer matched the drawn top, whose VIN, VOUT and PG loads had moved by 0.1 fF with the cell's new top row, so `cells/top_wiring.spice` was written again from `make layout`. The run of commit b720a28 then stopped in the wake bench at slow, 10 mA and no capacitor, with 'Timestep too small' at VREF 27 us after EN first rose, where power_good's comparator turns as VOUT settles. A scratch copy of that run's deck, that case alone, stopped at the same time point; with 20 fF on the comparator's output or on the gating's hold_n it ran, and with the truncation-error factor at 7, 10 or 15 instead of 20 through the first wake it ran as well. The bench takes ngspice's default of 7 from each EN edge until PG has answered and keeps 20 in the static stretches (timestep.md), and the run of commit ce84224 ended with every configuration in SIGNOFF PASS. The finer steps read the wake's peak at fast 1.5 mV higher than the coarser ones (1.2441 V against 1.2426 V) and cost the bench about 220 s of run folder time against the run of commit b720a28 (cpu-time.md).

## PG rose before VOUT was good
At slow and fast the start-up bench read PG passing 0.2 V with VOUT at 1.050 and 1.031 V. The filter node out2 started at 0 V, so when the hold let go the gating read the comparator as good until XMsp had charged out2 through the filter's time. XMrs now holds out2 at VIN while HOLD is low, and PG passes 0.2 V at 1.201 V (slow) and 1.191 V (fast).

## PG with VOUT held up while VIN is still down
In the shutdown bench's copy with VOUT held at 1.2 V from outside and EN low, PG reached 0.577 V 2.2 us into the supply ramp, when VIN was 0.74 V, because the cell's gates then have no supply to hold it with. No source may hold VOUT above VIN (datasheet, Output above the input), so that copy is read from the time VIN reaches 1.2 V; the free copy is read through the whole ramp.

## The macro's VSS strap
A Metal1 strap from the VSS line under bias_gen up into power_good's VSS pin made Magic's extraction of the macro join VIN, VSS, ON and LIFT (layout/top_wiring.py stopped), although no shape of another net touched it. power_good's VSS now comes from the divider's VSS column east of the cell, and the extraction is clean.
