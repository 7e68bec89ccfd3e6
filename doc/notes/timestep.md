# Timestep too small in the start-up ramp

## What was seen
The load-step bench at slow stopped with "Timestep too small" near 8.9 us into the supply ramp, trouble with node vref. Small changes to the circuit moved the failure in and out.

## Cause
ngspice took `gear` in the options line as nothing, so every run used trapezoidal integration. VREF sees only a gate behind 20 kohm, so it is a nearly floating node while the input pair turns on.

## Fix
The options are `method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7`, and the benches give the VREF pin 1 pF of wiring and decoupling beside its 20 kohm. The slow load step then ran with 10 ns, 20 ns and trapezoidal steps alike, within 1 mV and 0.1 us.
