# Cascode loop and inner loop were underdamped under load

## What was seen
The first cut had Cc of 2 pF into the folding node, a fixed 600 nA ceiling on the dynamic current, and a high-impedance V2. The loop broken at VSNS showed 80 to 95 deg of margin at every load, yet the output rang from 0.5 V to VIN after a 0 to 1 mA step. A probe at V1 gave 59 deg at no load, 19 deg at 0.1 mA and below zero at 1 and 10 mA (tt, 3.3 V, 100 pF, mock bias, scratch runs).

## Cause
Cascode compensation closes a local loop through MSP, the output, Cc and the folding cascode. Its pole pair has a damping of about (1/2Cc) sqrt(gmc C1 CL / gm_MSP), so it falls as the load raises gm_MSP while the cascode current stays put. Above I_th the high-impedance V2 adds an integrator through MP, and the phase runs past -180 deg. The VSNS probe cannot see either loop.

## Fix
- The copy of MSP now feeds four times its current into each folding sink, so gmc follows gm_MSP. Cc was 1.1 pF then (1.54 pF since the direct Miller capacitor below).
- A Miller capacitor from V2 to VOUT closes the inner loop around MP. With 1 pF the V1 margin at 1 mA was 32 deg, with 3 pF 79.6 deg. It is 4 pF since the pull-up on V2 was doubled (see load-step-slow.md), which gave 61.3 deg at 10 mA (`signoff sim` of the loop bench, tt, 3.3 V, 100 pF, schematic).
- The PMOS mirror loads were 8u/2u with L kept short. At 4u/8u, chosen for offset, the mirror pole dropped the V1 margin at 10 mA from 81 to 45 deg (scratch A/B runs of the loop deck at tt). They are 8u/3u since the offset budget (offset-budget.md), which cost 1 to 2 deg of all-loop margin at slow.

## All-loop margin at 0.1 mA with no load capacitor
The V1 probe gave about 18 deg at 0.1 mA and 0 pF, where the VSNS probe gives 87 deg. With only the parasitic few pF on VOUT, damping needs gmc > gm_MSP Cc^2 / (C_out C1), while the outer loop at no load and 100 pF needs Cc^2 > 3 beta gm1 C1 CL / gm_MSP. C1 and Cc scale both sides alike, and with our currents the two conditions miss each other by a factor of about 20. More folding current would damp it, but it also raises the offset and drift that the sinks' mismatch gives (trim-spread.md). Attempts, each from `signoff sim` of the loop bench at 0.1 mA, 0 pF, 3.3 V on the schematic:

1. Dynamic sink current at four times the copy, Cc 1.1 pF: 18.4 deg at tt (kept).
2. Add 0.5 pF from V1 to VIN: 29.4 deg at tt, but the locked phase margin at no load and 100 pF fell from 72 to 50 deg at tt and fast. Reverted.
3. Add 20 pF of cap_cmim on VOUT inside the macro: 23.7 deg at tt, for 13,000 um2. Reverted.
4. A direct Miller capacitor from V1 to VOUT beside Cc. The cascode path reaches V1 only after the folding node's delay, Cc/gmc, which is what leaves the local pole pair underdamped. A small capacitor straight across MSP adds a feedback current with no such delay and puts no current through the sinks. Its zero, gm_MSP/Cm1, lies above 1 GHz. Figures at slow (the worst corner before the change):

| Cc | Cm1 | V1 margin, slow, 0.1 mA, 0 pF | ring, same point | VSNS margin, fast, 0 mA, 100 pF | undershoot, slow |
|---|---|---|---|---|---|
| 1.1 pF | none | 17.6 deg | 62.8 % | 59.3 deg | 194 mV |
| 1.1 pF | 0.29 pF | 70.6 deg | 5.3 % | 51.4 deg | |
| 1.1 pF | 0.15 pF | 55.6 deg | 16.3 % | 53.9 deg | 262 mV |
| 1.1 pF | 0.22 pF | | | | 268 mV |
| 1.26 pF | 0.15 pF | 54.7 deg | 17.4 % | 57.0 deg | 228 mV |
| 1.26 pF | 0.22 pF | 63.1 deg | 10.9 % | 55.7 deg | 272 mV |
| 1.54 pF | 0.15 pF | | | | 234 mV |
| 1.54 pF | 0.22 pF | 62.2 deg | 2.4 % | 59.8 deg | 231 mV |

The capacitor alone costs outer margin and load-step undershoot, because V1 must swing against it at the start of the 0 to 10 mA step while the amplifier still runs on its static current. A larger Cc wins both back, so we keep Cc at 1.54 pF (32u x 32u) with Cm1 at 0.22 pF (12u x 12u). The undershoot moves by tens of mV between neighbouring sizes, so it has to be watched on the extracted core.

The first row is also the known bad case for the ring figure of the loop bench (step_ring_pct): it reads 62.8 % against the row's 25 %, where the old rebound figure read 2.4 %.

With the core drawn, the ring at no load and 0 pF is the largest left: 17 to 25 % over the corners (22.8 % at tt, 24.7 to 25.0 % at slow, 3.3 V, on the extracted core), with all-loop margins near 60 deg. A 0.29 pF Cm1 took it to 20.8 % at slow but raised the undershoot at slow to 245 mV, and a 1.74 pF Cc raised it to 29.8 % (schematic, `signoff sim` at slow, 3.3 V, one point each). We kept 0.22 pF then, which left about 20 mV of undershoot margin and very little ring margin at slow.

5. After the bias generator got its own lines for the amplifier and the hold on V1 and V2, the whole sign-off run on a clean clone read 25.26 % at slow, no load, 0 pF, 3.3 V, over the row, with the undershoot at slow 230.1 mV. Cm1 was raised in the drawn cell and the cell signed off again (DRC, LVS, extraction), then the two figures were taken at slow with `signoff sim` on the extracted core:

| Cm1 | ring, slow, no load, 0 pF, 3.3 V | undershoot, slow |
|---|---|---|
| 12u x 12u, 0.22 pF | 25.26 % (whole run) | 230.1 mV (whole run) |
| 12.5u x 12.5u, 0.24 pF | 24.07 % | 235.5 mV |
| 13u x 13u, 0.26 pF | 22.82 % | 241.1 mV |

We keep 12.5u x 12.5u. Each row keeps some margin, and more of it stays on the undershoot, which is a limit of the specification, than on the ring, which is the project's own row. Both stay close to their bounds at slow, and they move against each other with Cm1.

6. With power_stage, overshoot and feedback_divider drawn and extracted, the ring at slow, no load, 0 pF, 3.3 V read 25.88 % against the row's 25 % (`signoff sim signoff/lioq.toml loop --corner slow --at cload=0 --at iload=0 --at vdd=3.3`, every leaf but bias_gen and enable extracted). The drawn power stage alone took it from 24.30 % to 25.62 % (the same point with only power_stage or only overshoot left as a schematic). The extracted power stage puts 189 fF between VIN and VOUT, where the schematic carried a 50 fF estimate, and the same capacitance lowered the undershoot at slow from 235.5 mV to 222.8 mV. Cm1 was raised in the drawn cell, which passed `signoff run signoff/error_amp.toml` (DRC, LVS, extraction) at each size, and the figures were taken at slow with every drawn leaf extracted. The clean-clone run with 13.5u then found the line transient's peak at slow and no load over its row, and the line_step bench was run again at each size (`signoff sim signoff/lioq.toml line_step --corner slow`, and scratch copies of its deck with the capacitor's size changed in the extracted netlist):

| Cm1 | ring, slow, no load, 0 pF, 3.3 V | undershoot, slow | line transient's peak, slow, no load |
|---|---|---|---|
| 12.5u x 12.5u, 0.24 pF | 25.85 % | not run | 1.3185 V |
| 13u x 13u, 0.26 pF | 24.60 % | 229.0 mV | 1.3238 V |
| 13.5u x 13.5u, 0.27 pF | 23.35 % | 236.3 mV | 1.3294 V (clean-clone run) |

On the 1 us rise of VIN from 2.0 to 3.3 V at no load, V1 and V2 follow VIN, and the charge that Cm1 and the 4 pF Miller capacitor on V2 push into VOUT lifts it by about 120 mV before the discharge path fires, about 2 us after the edge. A larger Cm1 pushes more. Two other attempts aimed at the peak with Cm1 at 13u, in scratch copies of the slow line_step deck: a capacitor from V1 to VIN of 20, 40 and 60 fF, so that V1 takes less of its swing through Cm1, gave 1.3234, 1.3230 and 1.3227 V, and a capacitor from V2 to VIN of 50 to 400 fF left the peak at 1.3238 V. Taking the drawn power stage's VIN to VOUT capacitance out of the netlist altogether, which no layout can do, still left the ring at 25.31 % with 12.5u.

No size of Cm1 meets both rows, but the V1 to VIN capacitor that did little for the peak does damp the ring, because it loads V1 without pushing charge into VOUT on a rising VIN. In scratch copies of the slow loop deck with Cm1 at 12.5u, 20, 40 and 80 fF gave a ring of 25.00, 24.17 and 22.49 %, and 40 fF raised the undershoot at slow from 225.1 to 240.1 mV and lowered the phase margin at fast, no load, 100 pF from 59.7 to 58.4 deg. Cm1 stays at 12.5u x 12.5u, and power_stage carries a 4.5u x 4.5u cap_cmim (XCv1, 31 fF) from V1 to VIN east of MSP, which passed `signoff run signoff/power_stage.toml`. With it, every drawn leaf extracted, the figures below are from `signoff sim signoff/lioq.toml` of each bench at one corner; those without it are from the runs above.

| figure | row | Cm1 0.24 pF alone | with XCv1 |
|---|---|---|---|
| ring, slow, no load, 0 pF, 3.3 V | at most 25 % | 25.86 % | 24.32 % |
| line transient's peak, slow, no load | at most 1.32 V | 1.3185 V | 1.3183 V |
| undershoot, slow | at most 250 mV | 225.1 mV | 238.9 mV |
| phase margin, fast, no load, 100 pF, 3.3 V | at least 45 deg | 59.7 deg | 58.7 deg |

7. With the Miller capacitor on V2 split so that half of it sits behind XRz (10.5 kohm at slow, load-step-slow.md), V2 no longer holds the whole 4 pF to VIN through the pull-up's triode channel at no load, and the ring at no load and 0 pF fell. We then took XCv1 out of power_stage, which gives back its 31 fF on V1 and about 12 mV of undershoot at slow. Before the change the loop bench at slow read a worst ring of 22.05 % (no load, 0 pF, 3.3 V) and a worst all-loop margin of 52.4 deg (100 pF, 0.1 mA, 3.3 V), in the clean-clone run of the whole sign-off. Scratch copies of the slow deck with the extracted netlists edited, over all sixteen points of the bench:

| second stage | XCv1 | worst ring, slow | worst all-loop margin, slow | undershoot, slow |
|---|---|---|---|---|
| 4 pF direct | 31 fF | 22.05 % | 52.4 deg | 231.1 mV |
| 1 pF direct, 3 pF behind 10 kohm | none | 17.8 % | 51.6 deg | 205.4 mV |
| 2 pF direct, 2 pF behind 10.9 kohm | none | 20.4 % | 51.6 deg | 212.4 mV |

The drawn cell is the last row with rhigh for the resistor. With both cells drawn and extracted, `signoff sim signoff/lioq.toml loop --corner slow -j 2` reads a worst ring of 20.62 % (no load, 0 pF, 3.3 V), a worst all-loop margin of 51.49 deg (100 pF, 0.1 mA, 3.3 V) and a lowest phase margin of 68.4 deg (100 pF, no load, 3.3 V).
