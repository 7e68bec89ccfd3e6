# Pull-down gate bias coupled output ripple into VBN

## What was seen
With the pull-down gate biased from VBN through rhigh, the regulator at no load ran a limit cycle of about 8 us, with VOUT between 1.19 and 1.29 V and V1 swinging to VIN. Without the overshoot block the same circuit settled at 1.2003 V (tt, 3.3 V, 100 pF, mock bias).

## Cause
Cr passes VOUT's edges to the gate, and the bias resistor passes them on into VBN, which is a high-impedance line that sets every sink. That closes a second loop through the bias.

## Fix
The pull-down now has its own bias diode (XMbd), fed with about 33 nA from VBP, and the 5 Mohm resistor runs to that diode. With Cr of 2 pF the gate's time constant is about 10 us. VBN carries only gates again.
