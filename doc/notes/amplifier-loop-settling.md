# Amplifier loop read 0.4 mV off after a late start

## What was seen
In one model bench at tt, the amplifier's loop at 27 C and 3.3 V gave an offset of -0.052 mV, where every other run of the same point gave 0.354 to 0.356 mV. The bias was alive (V(xbias.nres) at 83.2 mV) and VOUT regulated, so every check passed, and the model missed the transistors by 0.98 mV at the two points that use that offset. The run was on a copy with the divider fault planted, which does not touch the amplifier's loop.

## Cause
The operating point was the end of a 100 us transient from rest, and that transient is not the same in every run. Small changes in the load current (the string's own current moved with the planted fault) change the time steps around the hold's release, which is also where other runs stopped with 'Timestep too small'. The state at 100 us looked like a normal start some tens of microseconds earlier (V(xbias.nres) at 83.2 mV against 82.7 mV, V1 4.7 mV low), so this start most likely came late. The amplifier's cascode line (vbnc_core, behind 2.5 Mohm) still settles for tens of microseconds after a start, and the offset follows it, about 0.3 mV between 20 and 60 us after the start. A transient that ends early is not flagged by ngspice, and the checks on the bias and VOUT cannot see it.

## Fix
Each point is now a transient of 150 us from rest (`tran ... uic`), and the bench reads the offset at its end and 50 us before. A point counts only when the two differ by under 10 uV, otherwise it runs again with the next setting. A normal start moves by 0.7 to 2 uV over that window, so the settled reading costs no retries. With the longer transient the model and the transistors agree to 0.2 to 0.5 uV at all three corners.
