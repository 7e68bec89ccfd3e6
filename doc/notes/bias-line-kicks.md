# Load steps kicked the shared bias lines

## What was seen
During the 0 to 10 mA step and back (100 pF, 1 us edges), VBP moved by 33 mV at tt and up to 47 mV with the fs process, VBN by 11 to 17 mV, and the reference across the degeneration resistor by 7 to 8 % (schematic, load_step bench). In weak inversion 47 mV on VBP multiplies every PMOS bias current by about three while it lasts.

## Cause
Three devices with large gates on swinging drains hung on the shared lines: the V2 pull-up in the second stage (100u/4u on VBP, most of its gate is gate to drain in triode, and V2 swings by volts), the dynamic tail ceiling of the error amplifier (50u/4u on VBN, its source on a node that follows the load), and the amplifier's 32u/1u cascodes on VBNC.

## Fix
The pull-up has a line of its own, VBPS, from a unit sink into a unit PMOS diode with 0.6 pF on it, so only the overlap capacitance of one cascode couples back. The error amplifier gets its own copy of the NMOS diode for VBN, fed by a unit PMOS branch and held by 0.6 pF, and its cascode line sits behind 2.5 Mohm and 0.6 pF (1.5 us), so the reference loop keeps vbn_core and vbnc_core to itself. The load_step bench prints the excursions of VBP (as its VSG), VBN and the reference, and a project row bounds the reference at 2 %. The figures are in the README.
