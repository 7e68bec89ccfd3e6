# Cascode loop and inner loop were underdamped under load

## What was seen
The first cut had Cc of 2 pF into the folding node, a fixed 600 nA ceiling on the dynamic current, and a high-impedance V2. The loop broken at VSNS showed 80 to 95 deg of margin at every load, yet the output rang from 0.5 V to VIN after a 0 to 1 mA step. A probe at V1 gave 59 deg at no load, 19 deg at 0.1 mA and below zero at 1 and 10 mA (tt, 3.3 V, 100 pF, mock bias, scratch runs).

## Cause
Cascode compensation closes a local loop through MSP, the output, Cc and the folding cascode. Its pole pair has a damping of about (1/2Cc) sqrt(gmc C1 CL / gm_MSP), so it falls as the load raises gm_MSP while the cascode current stays put. Above I_th the high-impedance V2 adds an integrator through MP, and the phase runs past -180 deg. The VSNS probe cannot see either loop.

## Fix
- The copy of MSP now feeds four times its current into each folding sink, so gmc follows gm_MSP. Cc is 1.1 pF.
- A Miller capacitor from V2 to VOUT closes the inner loop around MP. With 1 pF the V1 margin at 1 mA was 32 deg, with 3 pF 79.6 deg. It is 4 pF since the pull-up on V2 was doubled (see load-step-slow.md), which gave 61.3 deg at 10 mA (`signoff sim` of the loop bench, tt, 3.3 V, 100 pF, schematic).
- The PMOS mirror loads are 8u/2u with L kept short. At 4u/8u, chosen for offset, the mirror pole dropped the V1 margin at 10 mA from 81 to 45 deg (scratch A/B runs of the loop deck at tt).

## Still open: all-loop margin at 0.1 mA with no load capacitor
The V1 probe gives about 18 deg at 0.1 mA and 0 pF, where the VSNS probe gives 87 deg. With only the parasitic few pF on VOUT, damping needs gmc > gm_MSP Cc^2 / (C_out C1), while the outer loop at no load and 100 pF needs Cc^2 > 3 beta gm1 C1 CL / gm_MSP. C1 and Cc scale both sides alike, and with our currents the two conditions miss each other by a factor of about 20. Attempts, each from `signoff sim` of the loop bench at tt, 3.3 V, 0.1 mA, 0 pF on the schematic:

1. Dynamic sink current at four times the copy, Cc 1.1 pF: 18.4 deg (kept).
2. Add 0.5 pF from V1 to VIN: 29.4 deg, but the locked phase margin at no load and 100 pF fell from 72 to 50 deg at tt and fast. Reverted.
3. Add 20 pF of cap_cmim on VOUT inside the macro: 23.7 deg, for 13,000 um2. Reverted.

The row stays in the pending list with its measured figure. A fix needs either a much larger cascode current at light load or another compensation of the light-load loop.
