# Divider sweep read trim steps 0.04 mV off

## What was seen
The model bench's first DC sweep of the feedback divider through all 16 codes at tt gave a worst trim step 0.043 mV away from 6.000 mV at 27 C, while the same sweep at -20 C and 85 C stayed within 0.007 mV. Two codes (-4 and +6) were off, and only in the sweep at 27 C.

## Cause
The sweep steps the trim word, so four level shifters may flip between two points. With the kit's reltol of 1e-4, Newton stopped once its updates were below 1e-4 of the node voltages, which let VFB settle up to about 20 uV away from its solution at the points right after a flip. On 1.2 V that is 0.04 mV of VOUT, a seventh of the 0.3 mV bound on the steps and of the same order as the steps' own spread.

## Fix
The divider's sweeps and its mismatch operating point run with reltol at 1e-7. The steps then read the same at all three temperatures, within 0.0073 mV of 6.000 mV at tt, as the hand sizing of the taps expects. The divider is small, so the tighter tolerance costs under a second.
