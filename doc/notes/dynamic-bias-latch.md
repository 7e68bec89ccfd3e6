# Dynamic bias had a second stable state with VOUT at VIN

## What was seen
With no ceiling on the copy of MSP, `.op` settled at VOUT = VIN and V1 = 0.1 V. With a ceiling near 1 uA and the low-voltage cascode PMOS mirror, the transient operating point of the trim bench from a 1.6 V supply step latched too, at VOUT = 1.587 V (tt, 27 C, 1 mA, mismatch sample 1).

## Cause
With V1 low the copy runs at its ceiling and both folding sinks take four times that. The cascoded PMOS mirror could not carry it, because the VSG of its cascode is capped at VIN - VBPC and the mirror devices went into triode at 0.18 V. The output side won and held V1 low, which kept the copy at its ceiling.

## Fix
The PMOS mirror is now plain (XMla, XMlb), so it carries several uA at 1.6 V, and the ceiling XMcc is 3u/1u, about 1.2 uA. The same point then regulated at 1.213 V (code 0, so mismatch offset included). Its gain loss is small because the NMOS side is still cascoded. VBPC is no longer used by the error amplifier.
