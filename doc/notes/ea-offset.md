# Error amplifier offset beyond the trim range

## What was seen
In the first full sign-off run, 23 of 60 trim samples were not regulating by the bench's check. The untrimmed output was up to 5.7 % high (1.2679 V at code 0, tt, 3.3 V, 27 C, sample 5), which is outside the trim range.

## Cause
The folding sinks were 1.5u/4u and the mirror loads 4u/2u, so their current mismatch dominated, and it is referred to the input through gm ratios near 2. The sinks alone gave about 12 mV of sigma at the input.

## Fix
The static sinks are 6u/16u (96 um2) and the dynamic sinks and their diode have L = 4u. The mirror loads keep L = 2u, because longer loads cost the inner loop its margin (see loop-damping.md), and are 8u wide (see trim-spread.md). The trim bench gives the spread that remains.

The budget by device group and the later fix are in offset-budget.md.
