# Load step at the slow corner: overshoot and settling

## What was seen
At the slow corner (ss, 1.6 V, -20 C) the 10 to 0 mA edge overshot by 237 mV and settled in 22 us, against 200 mV and 10 us (full sign-off run). At tt the same bench gave 136 mV and 8.5 us.

## Cause
MP turned off late. The PMOS source on V2 gives only 2.9 uA at slow, and it charges the MP gate with the Miller capacitor across it. The first discharge device, a PMOS from V1 gated by VBP, never turned on at slow, because V1 stops about 0.15 V below VIN there and the threshold was a voltage.

## Fix
1. The discharge device is now driven by a current comparator. A 1:80 copy of MSP, mirrored four times, fights a 33 nA source, so the discharge turns on once MSP carries under about 0.7 uA at any corner. Settling at slow fell to 9.7 us, and overshoot stayed at 237 mV.
2. The V2 source is now 100 units (10 uA at tt), which doubles the pull-up and sets I_th near 400 uA. Overshoot at slow fell to 124 mV and settling to 5.1 us. The inner loop margin at 10 mA fell from 63 to 51 deg.
3. The Miller capacitor went from 3 to 4 pF. That gave 61 deg at 10 mA, with 219 mV of undershoot, 152 mV of overshoot and 8.0 us of settling at slow.

## Undershoot at slow on the drawn macro
With every leaf and the top drawn, the 0 to 10 mA edge at slow read 231.1 mV of undershoot (140.7 mV overshoot, 5.77 us settling, `signoff sim signoff/lioq.toml load_step --corner slow`), where the macro needs at most 225 mV and its extracted top reads about 3 mV worse than the regulator's configuration. The output dips twice. The first dip, about 85 ns into the edge, comes while V1 is still falling and MSP turns on; the second, about 180 ns in, comes because MP wakes late. In the loop the bias unit is 57 nA at slow, so I_th is about 180 uA there (179.4 uA from a scratch copy of the slow deck with the load ramped from 0 to 0.6 mA over 300 us, taken where MP carries a tenth of MSP's current), and MSP's copy pulls V2 down with only about 14 uA net. V2 must fall some 0.6 V through its 4 pF Miller capacitor before MP conducts at all.

### Stronger pull-down on V2
Each row is a scratch copy of the slow load_step deck with the extracted second_stage changed in its netlist (copy ratio, mirror ratio, N units of pull-up), and the loop figures from scratch copies of the slow loop deck at the named point.

| copy | mirror | N | undershoot | overshoot | I_th | loop at slow |
|---|---|---|---|---|---|---|
| 1:80 | 1:2 | 100 | 231.1 mV | 140.7 mV | 179 uA | as drawn |
| 1:80 | 1:4 | 200 | 217.1 mV | 90.5 mV | 179 uA | ring 27.7 % at no load, 0 pF, 3.3 V; 35.6 deg and 40 % ring at 100 pF, 1 mA, 3.3 V |
| 1:40 | 1:2 | 200 | 217.3 mV | 90.0 mV | 185 uA | not run |
| 1:80 | 1:3 | 150 | 216.5 mV | 106.2 mV | 179 uA | ring 25.7 % at no load; 46.0 deg and 25.8 % ring at 100 pF, 1 mA |
| 1:80 | 1:3 | 100 | 216.7 mV | 141.7 mV | 120 uA | 47.1 deg and 23.8 % ring at 100 pF, 1 mA |
| 1:80 | 1:4 | 140 | 217.2 mV | 111.9 mV | 125 uA | 36.7 deg and 38.0 % ring at 100 pF, 1 mA |
| 1:80 | 1:6 | 300 | 218.2 mV | 78.7 mV | 180 uA | not run |
| 1:80 | 1:8 | 400 | 219.4 mV | 75.2 mV | 181 uA | not run |

Twice the pull-down removes the second dip, and then the first one sets the undershoot near 217 mV whatever the ratio. A stronger pull-up (larger N) holds V2 harder to VIN through the Miller capacitor at no load, which raised the ring, and a higher ratio raises the gain of the path from V1 to V2 at light load, which cost all-loop margin and ring at 100 pF and 1 mA. None of these was kept.

### Half of the Miller capacitor behind a resistor
A resistor in series with part of the Miller capacitor lets V2 run ahead of that part by the pull-down current times the resistance, so MP wakes sooner, while the small-signal path from V1 to V2 stays as it was. With the whole 4 pF behind an ideal resistor (scratch copies at slow), 20 kohm gave 214.9 mV but 15 deg of all-loop margin at 100 pF and 1 mA, and 1 to 5 kohm gave 218 to 229 mV with rings of 19 to 51 % at 0 pF and 1 or 10 mA: without a direct capacitor, MP's gate is no longer tied to VOUT at high frequency, and with only a few pF on VOUT its local loop gets a second pole at the resistor and the gate capacitance. One unit direct and three behind 10 kohm gave 217.7 mV, a ring of 16.5 % at no load and 60 deg at 100 pF and 1 mA. Two units direct and two behind 10.9 kohm of rppd, with the 31 fF XCv1 taken out of power_stage (see loop-damping.md), gave 212.4 mV, a worst ring at slow of 20.4 % and a worst all-loop margin at slow of 51.6 deg over all sixteen points.

We draw two and two, because the generator joins the units of a column and the split then needs only the row strap on TopMetal1 left out. XRz is rhigh, 1u x 5u (10.5 kohm at slow, 7.6 at tt, 5.0 at fast), because the project's marking script knows rhigh and rppd would need EXTBlock that no script adds. Drawn and extracted, with XCv1 removed, the edge at slow reads 210.9 mV of undershoot, 138.2 mV of overshoot and 5.61 us of settling (`signoff sim signoff/lioq.toml load_step --corner slow`), and I_th stays where it was, because the copy, mirror and pull-up are unchanged: 179.5 uA at slow and 1.6 V, 148.2 uA at slow and 3.3 V (the scratch copy with the ramped load, on the extracted cells). The loop figures are in loop-damping.md; at fast the loop bench reads a worst all-loop margin of 56.5 deg (100 pF, 1 mA, 3.3 V), a lowest phase margin of 59.3 deg (100 pF, no load, 3.3 V) and a worst ring of 12.4 %, and the no-load input current at tt stays at 3.03 uA (`signoff sim signoff/lioq.toml quiescent --corner tt`).
