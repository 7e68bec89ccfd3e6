# Bias generator died when VIN fell fast, and could stay dead

## What was seen
In a line bench that held 10 mA and stepped VIN from 3.3 to 1.6 V in 10 us, V(nres) went to zero and VOUT rose to 1.44 V. The bias never restarted (tt, 27 C). A slow supply rise had the same hazard: the only start-up drive was C dV/dt, which is 33 pA into 1 pF for a 100 ms rise to 3.3 V, within what leakage takes at 85 C.

## Cause
The start-up capacitors from VIN to VBN and VBNC coupled a falling VIN downward, which turned the NMOS side of the reference off. Nothing acted at DC, so once the reference was dead with VIN steady it stayed dead.

## Fix
- Each start-up capacitor now reaches its line through a diode (XMDN, XMDNC), so it lifts the NMOS lines on a rising VIN and leaves them alone when VIN falls or droops.
- A dead-state detector works at DC. A stack of ten 0.3u/300u PMOS in strong inversion gives about 10 nA at tt and 1.4 nA at slow that owes nothing to the bias, and half of it pulls the node det down. A copy of the PMOS diode current pulls det up, which can flow only while the whole loop conducts. While det is low, XMI2 to XMI4 pull the PMOS cascode line down and lift the NMOS gate and cascode lines. An eighth of a unit pulls det up, so the injection lasts until the loop carries four times the stack current, and it is off at rest. A first cut had hysteresis; it made transient operating points fail (doc/notes/detector-latch-optran.md).
- While det reads dead, XMRD keeps the hold of the next note on V1 and V2, so a restart from a dead bias begins with both pass devices off. A first cut released the hold while dead, and the dead start at fast peaked at 1.366 V.

The benches supply_fall (3.3 to 1.6 V in 10 us at no load and at 10 mA), dead_start (the bias lines forced dead and released with VIN already steady, no capacitive kick) and slow_ramp (ramps of 1 ms and 100 ms) each print the start-up peak and a recovery time, and project rows bound the peak at 1.32 V and the recovery at 50 us at every corner. The figures are in the README. The dead start at slow first settled in 48.1 us, close to its 50 us row. The bias was back after about 6 us, but a dead amplifier leaves its folding node near VIN, and with Cc (1.54 pF) behind it the sinks needed about 25 us to pull it down, the first 10 of them waiting for the amplifier's own VBN line to charge. XMI5 now lifts that line during the injection too, and the dead start settles in 26.8 us at slow, 25.9 us at tt and 12.2 us at fast (signoff sim, extracted core).

# VOUT overshot on a slow supply ramp

## What was seen
With a supply ramp a hundred times slower than the bench's 10 us, VOUT peaked near 1.31 V at fast and 1.36 V with the fs process at 3.3 V and 85 C during the ramp (schematic, no load, 100 pF), against 1.21 to 1.24 V after a 10 us ramp.

## Cause
The error amplifier needs about 1.35 V of VIN before it can pull V1 up. Below that, MSP and MP are fully on and VOUT follows VIN. A slow ramp lets VOUT follow VIN past 1.2 V before the amplifier takes hold.

## Fix
V1 and V2 are held at VIN (XMH1, XMH2) while the bias is dead and while VIN is short of the amplifier's headroom. A replica chain of a unit current, four times the degeneration resistor and a copy of the input pair with its gate at VREF releases the hold near VREF + VSG + 2 V(nres), 1.42 to 1.45 V over the corners, and the resistor's PTAT drop makes up for the VSG falling with temperature. An earlier cut of this hold peaked at 1.255 V on the 100 ms ramp at fast (schematic). With the detector's latch, the 100 ms ramp stopped with 'Timestep too small' at 42.7 ms at fast (trouble with node vref). Without the latch the 100 ms ramp ran at every corner (signoff sim, before Cm1 went to 0.24 pF), and the slow-ramp rows now take both 1 ms and 100 ms. A later clean-clone run stopped again at 42.7 ms at fast, trouble with node vref. That failure is numerical, at the edge where the hold's inverters trip, and a ramp longer than 10 ms is now integrated by backward Euler (doc/notes/timestep.md). Every slow ramp then met its rows: peak at most 1.230 V (fast, 1 ms) and 1.210 V on the 100 ms ramp at fast, settled by the time VIN reached 1.6 V.
