# Line transient's peak at slow with every leaf drawn

**Seen.** With every leaf and the top drawn, the line transient (VIN from 3.3 V to 2.0 V in 1 us and back in 1 us, 100 pF) read a peak of 1.3210 V at slow and no load against the row's 1.32 V, and the run did not count: 140 to 150 us after the start the pull-down gate of the overshoot cell was still 10.4 mV from its bias, past the regulation check's 10 mV. After the drawn bias_gen's slower start-up it settles with a time constant of about 22 us.

**Attempt 1: a longer wait before the first edge.** The edges now come at 250 and 300 us, and the check reads 240 to 250 us. At slow the pull-down gate was then 0.1 mV from its bias, and the run counts. The peak reads 1.3248 V at no load (1.2704 V at 10 mA), 4.8 mV over the row (`signoff sim signoff/lioq.toml line_step --corner slow`, every leaf and the top extracted). So the miss is the circuit's, and the earlier 1.3210 V was read from an unsettled regulator. Later changes elsewhere brought it to 1.3167 V (the same command on commit b21a408), inside the row.

**Where the peak comes from.** VOUT rises with VIN during the rising edge itself and peaks 35 ns after it, then falls, undershoots and settles. An earlier reading of this note put the rise on MP's drain junction to its well, taken as about 10 pF. From the kit's junction parameters and the drawn diffusion that junction is 0.16 to 0.4 pF, and the currents below show that it carries 1.4 % of the charge. The rise is active. MSP conducts hard in the first 0.4 us, because V1 lags VIN while the amplifier is still slewing, and V2 follows VIN up by 1.3 V, as it must to keep MP off, which drives charge through the 4 pF of Cm into VOUT.

The table gives the charge that each path delivered into VOUT from the start of the rise at 300 us to the peak at 301.06 us, at slow and no load. The deck is a scratch copy of the line_step run at slow (`signoff sim signoff/lioq.toml line_step --corner slow`) with every leaf extracted and the overshoot cell of this change, with 0 V sources in series with the VOUT terminal of each device and each leaf. The MP and MSP junction rows are copies of the two devices with their gates on VIN and their drains driven from VOUT's voltage, so that they carry only the junction and overlap charge. Positive charge flows into VOUT. The mV column is the charge on 100 pF.

| path | charge | mV on 100 pF | mean current | largest current |
|---|---|---|---|---|
| MSP, channel and junction (power_stage) | 7.42 pC | 74.2 | 7.00 uA | 33.6 uA, at 300.23 us |
| Cm, V2 to VOUT (second_stage, 4 pF) | 5.30 pC | 53.0 | 5.00 uA | 5.79 uA |
| Cm1, V1 to VOUT (error_amp) | 0.33 pC | 3.3 | 0.31 uA | 0.58 uA |
| Cc, folding node to VOUT (error_amp) | -0.09 pC | -0.9 | -0.08 uA | -0.34 uA |
| MP, whole device (power_stage) | 0.16 pC | 1.6 | 0.15 uA | 0.17 uA |
| MP copy, junction and overlap alone | 0.16 pC | 1.6 | 0.15 uA | 0.19 uA |
| MSP copy, junction and overlap alone | 0.02 pC | 0.2 | 0.02 uA | 0.02 uA |
| power_stage wiring to VOUT | 0.26 pC | 2.6 | 0.24 uA | |
| XMpd, pull-down (overshoot) | -0.92 pC | -9.2 | -0.87 uA | -1.36 uA |
| XMdis, discharge (overshoot) | 0.00 pC | 0.0 | 0.00 uA | 0.00 uA |
| Cr, pull-down gate coupling (overshoot) | -0.03 pC | -0.3 | -0.03 uA | -0.07 uA |
| divider, sense and VOUT terminals | -0.80 pC | -8.0 | -0.76 uA | -0.90 uA |
| top wiring, bias_gen and enable | 0.04 pC | 0.4 | 0.03 uA | |
| total | 11.66 pC | 116.6 | | |

So MSP and Cm deliver 109 % of the net charge, and the pull-down and the divider take 15 % away again. MP's junction and the power stage's wiring together explain about 4 mV, in line with the estimate from the kit's parameters. The drain of MP is not worth redrawing.

At 300.2 us VIN had risen to 2.27 V while V1 was still at 1.51 V, so MSP had 0.76 V across its gate, where it carries 0.9 uA at rest with 0.61 V. By 300.6 us the amplifier had V1 back within 0.53 V of VIN, and MSP carried 0.1 uA for the rest of the edge. The Cm charge follows from V2 moving with VIN and is there at any speed of the edge.

**Attempt 2: V1 pulled up on a rising VIN.** The supply-fall follower of the overshoot cell (doc/notes/fast-fall-dip.md) has its sense node nsen clamped by the diode XMsd on a rising VIN, so a mirror of XMsd's current was tried as a pull-up of V1: an NMOS XMr (1u/4u) with its gate on nsen, into a PMOS diode XMud (1u/2u) at VIN, and a PMOS XMu (1u/0.5u) from VIN onto V1, about four times the diode's current. In a scratch copy of the slow line_step deck, with the three devices added as schematics to the extracted cell, the peak read 1.3176 V against 1.3170 V without them, and the dip after the edge grew from 25 to 105 mV. The pull-up comes too late. After the fall at 250 us nsen is near 0.15 V, and the first 0.4 to 0.5 V of the rise go into lifting it to the clamp, which is the same 0.4 us in which MSP delivers its charge. After the edge V1 then sits at VIN, MSP is cut off and VOUT dips. Dropped, and XMu would have cost V1 another drain junction.

**Now.** The peak at slow is 1.3171 V at no load and 1.3002 V at 10 mA, 1.2986 V at tt and 1.2866 V at fast, all inside the row (`signoff sim signoff/lioq.toml line_step --corner CORNER -j 2`, every leaf extracted). The supply-fall follower moved the peak at slow up by 0.4 mV, from 1.3167 V. V1 carries about 2 fF more and lags VIN a little further early in the rise (1.505 V against 1.521 V at 300.2 us, in the same scratch deck with the cell before). A lower peak would need MSP held off in the first part of the rise, for example V1 lifted with VIN by a sense with no dead zone, or less of Cm's charge reaching VOUT. Neither was tried.
