# Error amplifier open-loop gain short of its first target of 60 dB

## What was seen
The block's own bench measures the DC gain from VREF to V1 with VOUT held at 1.2 V, MSP carrying 1.1 uA and the bias lines fed from ideal 100 nA unit currents. In `signoff run signoff/error_amp.toml` the extracted cell gave 59.6 dB at tt, 65.2 dB at slow and 53.9 dB at fast, against a bound of 60 dB. The schematic gave 58.7, 64.3 and 53.2 dB (`signoff sim` of the gain bench with `--schematic`).

## Cause
At this point the PMOS mirror carries more than its static 100 nA, because the copy of MSP adds six times its current to each folding sink. At fast XMcp carried 24.6 nA and XMla 239 nA. The output conductance of XMla, 4.0 nS, is then about 35 times that of the cascoded NMOS side (0.12 nS), so it sets the output resistance. With a gm of 2.25 uS in each input device the gain is near 550, or 55 dB, close to the 53.2 dB of the bench. These device figures are from an operating point of the bench's deck at fast on the schematic, run by hand.

## Fix
None in the circuit. The mirror was made short and plain on purpose: longer loads cost the inner loop its margin (loop-damping.md), and a cascoded mirror latched the dynamic bias at 1.6 V (dynamic-bias-latch.md). Doubling the mirror length would give about 6 dB, which only just reaches 60 dB at fast.

The 60 dB bound had no budget behind it. The plan gives 0.5 % of the untrimmed error to systematic causes. V1 moves by about 0.6 V between no load and 10 mA (2.94 V and 2.38 V in hand-run operating points of the loop deck at fast on the schematic, where VOUT moved by 0.9 mV), and the divider takes 0.417 of VOUT, so the finite gain stays inside that share above 47.6 dB. The binding row of the block now asks for 50 dB, and the 60 dB target is kept as a stretch row, so the miss stays printed. The regulation bench measures the effect itself: the output error at code 0 over 0, 1 and 10 mA.

## Bench
The first deck set the operating point with two linear servos of unbounded output. At fast, Newton settled on a state with V1 at 121 V and VFB at 4e8 V, so both servos are now bounded by tanh.

The bench holds V1 at DC and lets a servo find VFB, instead of sweeping VFB. With its inputs fixed, the amplifier's output current falls as V1 rises from 2.5 V to 2.68 V at tt, where MSP carries 160 uA down to 21 uA, so the output conductance is negative there and a sweep of VFB jumps across that range. At the no-load point, V1 = 2.82 V, the conductance is positive, about 8 nS. These figures are from DC sweeps of the same deck at tt on the schematic, run by hand.
