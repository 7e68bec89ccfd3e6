# Timestep too small in the static off state

## What was seen
The wake and shutdown benches stopped with 'Timestep too small' while the regulator sat off, with nothing moving: at 23 us of the wake bench at slow (after the VIN ramp, before the first EN edge), and after EN fell in the shutdown bench at tt (114 to 164 us). Bounds of 1 us, 500 ns and 250 ns stopped at the same places, and a tighter truncation tolerance (trtol=1) stopped earlier. With the final enable cell the wake bench in four copies still stopped with second-order steps at bounds of 2 us, 1 us (slow, 186 us and 39 us) and 200 ns (tt, 188 us), each shortly after EN fell, and a relative tolerance of 1e-3 stopped the single-copy wake at slow within 35 us under either order.

## Cause
The inner nodes of the bias generator's 3 mm stack of PMOS ran away as soon as the steps grew: in the shutdown bench nst8 went from 0.27 V to -5.8 V within 12 us of static off state and nst9 to -5.4 V, in all three copies at once, until the solver failed. The stack carries a few nanoamperes through channels of about 90 um2 each, so each inner node is a large capacitance on a tiny conductance. The second-order steps did not damp that, and the same happened in the live state once a long static stretch let the steps grow. Stacked pull-ups in the first enable cell showed the same runaway, and that cell now uses single long channels.

## Fix
The wake and shutdown benches integrate by backward Euler (option maxord=1), as the slow-ramp bench does for ramps longer than 10 ms. Both then ran through every static stretch at every corner. First-order steps cost CPU time: the shutdown bench at tt took 307 s of analysis with 4,592 accepted and 3,902 rejected steps, against 48 s for a second-order run of an earlier version that happened to get through. The stack itself was left as it is, because its line delay is what holds det low at power-up and its 10 nA is the larger part of the input current with EN low.
