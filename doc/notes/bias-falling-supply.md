# Bias generator dies when VIN falls fast

## What was seen
In a line bench that held 10 mA and stepped VIN from 3.3 to 1.6 V in 10 us, V(nres) went to zero and VOUT rose to 1.44 V. The bias never restarted (tt, 27 C).

## Cause
The start-up capacitors from VIN to VBN and VBNC couple a falling VIN downward. That turns the NMOS side of the reference off, and the capacitive start-up acts only on a rising VIN.

## Status
This is not fixed. The line bench starts a separate regulator at each end of the input range, so the dropout row is judged on two settled outputs. A fast falling supply is outside every locked row, but a restart path for the reference is needed before release.
