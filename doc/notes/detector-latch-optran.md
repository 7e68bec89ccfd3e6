# Transient operating points failed with the latched dead-state detector

## What was seen
With the first cut of the dead-state detector, a whole sign-off run (clean clone) lost 6 of the 48 loop points, 2 of the 3 noise points and 14 of the 60 trim samples: the transient operating point stopped with "Timestep too small, trouble with node vin", and every node read NaN. The same deck ran as a plain `tran ... uic`, and small changes to any block moved the failure from point to point. The dead start at fast peaked at 1.366 V, over the project's 1.32 V row.

## Cause
The detector had hysteresis: once det read alive, XMSW switched a whole unit onto it through the inverter that drives detn. That loop is a latch with a few femtofarads on each node, and its regenerative edge inside ngspice's transient operating point failed often enough to matter. Counted on the loop bench's operating point alone, 48 decks (3 corners, 16 points) at 500 ns steps: 12 failed with the latch, 2 without the detector, 2 without the latch alone, 9 with the PMOS stack replaced by a fixed current, and 11 with either the hold or the start-up capacitors removed. So the latch, not the stack, was the cause.

The peak had a separate cause: XMRD released the hold on V1 and V2 while the detector read dead, so during a dead start V1 drifted with the amplifier unbiased, and the output ran up when the loop woke.

## Fix
- The latch is gone (XMSW and XMSP2 removed). XMSP1, an eighth of a unit, alone pulls det up, so the injection ends once the loop carries four times the stack current, and the reference regenerates from there by itself. At rest det sits 5 to 35 mV below VIN (dead_start bench at slow, tt and fast, extracted core).
- XMRD is now an NMOS from ok to VSS gated by detn, so the pass devices are held off while the bias is dead. The dead start then peaked at 1.248 V and settled in 11.8 us at fast, 1.236 V and 28.7 us at tt, 1.212 V and 48.1 us at slow (signoff sim, extracted core). The slow settling was then cut to 26.8 us by lifting the amplifier's VBN line during the injection (doc/notes/bias-falling-supply.md); the loop bench's operating point again ran at all 48 decks with that change.
- With both changes, the loop bench's operating point ran at all 48 decks with its own setting (100 ns steps, 150 us). The noise bench now takes the same setting, and the trim bench runs again, one at a time, the points of a group that printed nothing, with the other four settings in turn.
