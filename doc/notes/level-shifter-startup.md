# Trim latches resolved in the middle of the start-up ramp

## What was seen
The line bench at the slow corner stopped with "Timestep too small" 8.6 us into the supply ramp, trouble with node vref, after tighter tolerances had cleared the same fault once. Waveforms of the ramp showed VFB at 1.08 V, above VOUT, until the latch of TRIM0 flipped at 8.6 us and VFB fell to 0.30 V within a few ns. The start-up peak at tt was 1.358 V against a final 1.200 V.

## Cause
The level shifters' latches have no state until VOUT, which powers their inverters, reaches about 0.65 V. Until then the tap tree is undefined, VFB floats high and holds MSP off, and the regenerative flip later moves VFB by 0.8 V in a few ns. That step couples through the input pair into VREF.

## Fix
A 54 fF cap_cmim from VIN to each bitK_n presets every latch to 0 during the ramp, the state the pins hold while the rail is down. The slow line bench then ran, and the start-up peak at slow was 1.212 V with settling in 16.9 us (`signoff sim` at slow, schematic).
