# Load step at the slow corner: overshoot and settling

## What was seen
At the slow corner (ss, 1.6 V, -20 C) the 10 to 0 mA edge overshot by 237 mV and settled in 22 us, against 200 mV and 10 us (full sign-off run). At tt the same bench gave 136 mV and 8.5 us.

## Cause
MP turned off late. The PMOS source on V2 gives only 2.9 uA at slow, and it charges the MP gate with the Miller capacitor across it. The first discharge device, a PMOS from V1 gated by VBP, never turned on at slow, because V1 stops about 0.15 V below VIN there and the threshold was a voltage.

## Fix
1. The discharge device is now driven by a current comparator. A 1:80 copy of MSP, mirrored four times, fights a 33 nA source, so the discharge turns on once MSP carries under about 0.7 uA at any corner. Settling at slow fell to 9.7 us, and overshoot stayed at 237 mV.
2. The V2 source is now 100 units (10 uA at tt), which doubles the pull-up and sets I_th near 400 uA. Overshoot at slow fell to 124 mV and settling to 5.1 us. The inner loop margin at 10 mA fell from 63 to 51 deg.
3. The Miller capacitor went from 3 to 4 pF. That gave 61 deg at 10 mA, with 219 mV of undershoot, 152 mV of overshoot and 8.0 us of settling at slow.
