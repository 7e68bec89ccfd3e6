# Line transient's peak at slow with every leaf drawn

**Seen.** With every leaf and the top drawn, the line transient (VIN from 3.3 V to 2.0 V in 1 us and back in 1 us, 100 pF) read a peak of 1.3210 V at slow and no load against the row's 1.32 V, and the run did not count: 140 to 150 us after the start the pull-down gate of the overshoot cell was still 10.4 mV from its bias, past the regulation check's 10 mV. After the drawn bias_gen's slower start-up it settles with a time constant of about 22 us.

**Attempt 1: a longer wait before the first edge.** The edges now come at 250 and 300 us, and the check reads 240 to 250 us. At slow the pull-down gate was then 0.1 mV from its bias, and the run counts. The peak reads 1.3248 V at no load (1.2704 V at 10 mA), 4.8 mV over the row (`signoff sim signoff/lioq.toml line_step --corner slow`, every leaf and the top extracted). So the miss is the circuit's, and the earlier 1.3210 V was read from an unsettled regulator.

**Where the peak comes from.** VOUT rises with VIN during the rising edge itself: 1.2004 V at the edge's start, 1.2904 V half way (VIN at 2.63 V), 1.3232 V at its end and 1.3248 V 57 ns later, then falls, undershoots to 1.169 V at 308 us and is back at 1.2002 V by 350 us. A rise of 0.12 V on 100 pF for 1.3 V of VIN is the share of about 10 pF from VIN to VOUT. MP's drain junction to its n-well, which sits at VIN, is of that size, and V2 lagging VIN adds MP's gate overlap. At 10 mA the load takes the charge away; at no load only the overshoot cell's discharge does, and it reacts after the edge.

**Next.** A drawn change is needed: either MP's drain in less junction area to its well (fewer, longer drain stripes), or a discharge that starts on dVIN/dt rather than on VOUT. Neither was tried. The row stays in `signoff/pending` with the figure of attempt 1.
