# VOUT dips below 1.1 V on a 1 us supply fall at no load

## What was seen
With the reference kept alive through the fall (doc/notes/bias-cascode-dead-state.md), a fall of VIN from 3.3 V to 1.6 V in 1 us at no load still took VOUT down to 0.955 V at slow, 0.990 V at tt and 0.998 V at fast, against the project's row of at least 1.1 V. It was outside 2 % of 1.2 V for at most 6.2 us. At 10 mA the lowest was 1.088 V at slow (clean-clone `.ci/run` of commit 4b3037a, extracted core; single `signoff sim` runs of fast_fall before its step bound went from 50 to 100 ns read the same within 0.6 mV).

## Cause
Two things pull VOUT down. During the edge V2 sits at VIN, because MP is off at no load, and its 4 pF Miller capacitor to VOUT drags the output down by about 4 % of the fall, 60 to 70 mV. After the edge V1 lags VIN: the amplifier has about 100 nA to slew V1 and its 0.4 pF down by more than a volt, so for 2 to 3 us MSP is cut off. The discharge comparator reads that as an overshoot (MSP under 0.7 uA) and turns the discharge device on, which takes another 100 to 150 mV off VOUT before the amplifier catches up.

## Attempts
1. 96 fF on the discharge gate, so a cut-off shorter than about 1 us does not fire it. The lowest output at slow rose from 0.968 to 1.080 V, but the settling after the 10 to 0 mA load step at slow went from 4.7 to 11.9 us, over its 10 us row, because the discharge then came on several microseconds late. Dropped.
2. The discharge reference's gate fed from VBP through 2.5 Mohm and 0.6 pF to VSS, so a fast fall turns the reference off. After the fall the 0.6 pF held the gate above VIN and pulled VBP up through the resistor, the reference died, and VOUT went to 0 V at slow. Dropped.
3. 0.3 pF from VIN to V1 beside MSP, so V1 follows a falling VIN. The lowest output at slow fell from 0.952 to 0.843 V. Dropped.

The fast_fall_low row stays open, with its figure in the pending list. A fix would need V1 to follow a falling VIN, either a slew boost in the amplifier or a comparator that tells a supply fall from an overshoot, and the loop's margins are too thin (the ring at slow reads 24.1 % against 25 %) to add capacitance at V1.

With power_stage, overshoot and feedback_divider drawn and extracted, the dip at slow, no load and a fall to 1.6 V read 0.941 V (`signoff sim signoff/lioq.toml fast_fall --corner slow`), and the fall to 2.0 V at no load and the fall to 1.6 V at 10 mA also stayed under 1.1 V (0.987 V and 1.063 V). No new attempt was made.
