# The supply-fall follower's node floated with EN low

## What was seen
In the review of the drawn regulator, the shutdown deck showed nm, the gate of the follower XMq in overshoot, falling from 2.83 V at 0.5 ms to 2.10 V at 4 ms with EN low. XMq then pulled V1 8 mV below VIN against the hold, and the input current with EN low crept up (0.03, 0.29, 1.0 and 2.1 uA over the four milliseconds) instead of settling. In the review's deck with one copy of the regulator nm rose instead, from 2.98 to 3.20 V over 10 ms.

We saw the same in a scratch copy of the shutdown bench (power_stage as the extracted netlist of commit 03891a4 with the replicas and lifts of the current limit added as schematic devices, every other leaf extracted, the drawn top's wiring) run at the ss corner, -20 C and 3.3 V. Both copies with EN low behaved alike. For the copy with VOUT free:

| time with EN low | nm | V1 | input current |
|---|---|---|---|
| 0.1 ms | 2.990 V | 3.3000 V | 19.5 nA |
| 1 ms | 2.761 V | 3.3000 V | 13.5 nA |
| 2 ms | 2.528 V | 3.2998 V | 74.6 nA |
| 3 ms | 2.317 V | 3.2979 V | 663 nA |
| 4 ms | 2.124 V | 3.2938 V | 1,897 nA |

At tt and 3.3 V the same deck held nm at 3.01 V with VOUT free and 2.92 V with VOUT held, drifting up by 2 mV/ms, and the current stayed at 10.25 nA over 10 ms. At the slow corner itself (1.6 V) the current with VOUT held rose from 2.57 to 2.80 nA between the third and the fourth millisecond, which just passed the bench's test of agreement.

## Cause
While EN is low the hold keeps V1 at VIN, so XMk, the copy of MSP that holds nm at VIN in normal operation, is off as well. nm is then left to XCc and to the leakage of XMk, XMsp and XMq, so its level depends on the corner, on the deck and on the solver's steps. Once nm sits a threshold below V1, XMq conducts from V1 to VSS and fights the hold's pull-up. V1 then leaves VIN, MSP and the copies on V1 start to conduct, and the input current grows with them.

## Fix
XMCnm, a PMOS from nm to VIN gated by the on line, holds nm at VIN while EN is low (ON sits at VSS) and is off while the regulator runs. It is 1u/0.4u, a copy of XMcs, since it only has to beat leakage. overshoot therefore gets the on line as a new port: its ports are now VIN VOUT VSS VBP V1 OFF ON, and the macro must wire ON to it. In the layout XMCnm sits in the free corner west of the pin column, its ring tied on Metal1 to the VIN pin, its drain on the nm line, which now runs west on Metal3, and its gate on an ON line that leaves by the west edge. The ON pin is on Metal3 at the west edge, from x = 0 to 0.5 um at y = 33.26 to 33.54 um, 17 um above OFF, so the macro can bring ON down the west edge beside OFF. The nm line crosses the V1 pin, and the extracted cell puts 0.03 fF more on V1 (3.07 fF of wiring against 3.04 fF).

The shutdown bench now holds the off state for 10 ms and reads the input current over its last two milliseconds. The rows that read it (input current with EN low, output through the ramp with EN low) keep their limits, and only their windows move from 4 ms to 10 ms.

## Result
The scratch copy of the bench with the drawn overshoot, holding EN low for 10 ms, holds nm at 3.300 V in both copies from 1 ms to the end at tt, and V1 at 3.300 V. The input currents over the two last milliseconds read as follows (`signoff sim` of the scratch configuration, runs tt, slow and fast on the drawn cells with the changes of the ramp fix in the note on the off-state ramp, and the ss run at 3.3 V as a scratch copy of the slow deck).

| corner | VOUT free, 8 to 9 ms | 9 to 10 ms | VOUT held, 8 to 9 ms | 9 to 10 ms |
|---|---|---|---|---|
| tt | 10.238 nA | 10.237 nA | 10.186 nA | 10.185 nA |
| slow | 2.571 nA | 2.570 nA | 2.570 nA | 2.570 nA |
| fast | 24.209 nA | 24.208 nA | 21.030 nA | 21.029 nA |
| ss, -20 C, 3.3 V | 13.377 nA | 13.376 nA | 13.375 nA | 13.374 nA |

The bench's step bound went from 10 us to 50 us, so the longer off state costs little. The bench at tt took 82.5 and 85.0 CPU-s before the change (4 ms off) and 77.9 and 86.9 CPU-s after it (10 ms off), in runs made one after the other on one machine; with a 10 us bound the 10 ms run took 12 % more than with 50 us, for the same figures to four digits.
