# Bias reference left dead by a fast supply fall, with the detector reading alive

## What was seen
VIN fell from 3.3 V to 2.0 V (or 1.6 V) in 1 us and stayed there, with 100 pF at no load. The drop across XRREF went from 82.7 mV to 0.5 mV at tt and stayed there for the 200 us that the fast_fall bench runs after the fall, and VOUT settled at 1.350 V (1.369 V after the fall to 1.6 V). det sat at VIN, so the detector read alive and never injected (`signoff sim` of fast_fall at tt, extracted core, the circuit before this fix).

## Cause
VBPC lagged the falling VIN. Its only pull-down is the unit sink of its replica branch, and that current collapsed with the loop, so the PMOS cascodes were left with a VSG of 0.2 to 0.4 V and starved every branch. vbnc_core then starved the NMOS side in turn, and the two cascode lines held each other in a state without current. VBP, left low by the fall, kept XMSP1 fully on, and its copy of the diode current went straight to det without passing any cascode, so it read a current that the loop itself did not carry.

## Fix
- XMSP1 now reaches det through XMSP1C, an eighth of the unit cascode on VBPC, so the copy starves exactly when the loop's branches do. With only this change the same fall was read as dead and the bias restarted about 100 us after the fall at tt.
- VBPC and VBP have capacitors to VIN (XCPC, 0.3 pF, and XCPB, 0.15 pF), so on a fast fall they follow VIN and the cascodes and sources keep their VSG. The reference then dips and comes back by itself within a few us, and the detector never has to act. XCPB at 0.3 pF kept the reference higher during the fall, but it slowed the start-up at slow from 28.8 us to 35.3 us, so it was halved.
- The V2 pull-up line VBPS had its 0.6 pF to VSS. After a fast fall VBPS sat above VIN, the pull-up was off, and MP kept VOUT 50 mV high for 15 us at slow and 10 mA. Its capacitor is now split, 0.45 pF to VIN and 0.15 pF to VSS. All of it to VIN lifted the 1 us rise of the line_step bench to 1.354 V at slow and 10 mA, because the part to VSS is what makes the pull-up follow a rising VIN.

## Restart with VOUT up
Once the detector reads dead, XMRD used to turn V1 and V2 to VIN at once. At 10 mA and 100 pF that drops VOUT at 100 mV/us for the whole restart, on a fall that stays inside the input range. XMRD's gate is now deadlow, which XMG1 pulls up only while det reads dead, and which XMG3 holds down while VOUT is above about 0.6 V. So a restart from a dead state that begins with the rail down (power-up, the dead_start bench) still holds both pass devices off, and one with the rail up leaves them to the loop. XMG1 to XMG3 draw nothing while the bias is alive.

To see the restart with the rail up, a scratch copy of the fast_fall deck at tt, 10 mA and a fall to 2.0 V had XCPB and XCPC removed, so the reference died again (down to 1.1 % of its value). VOUT stayed within 30 mV of 1.2 V on the dynamic bias alone until the detector read dead, about 90 us after the fall, and the pass devices stayed on. The restart itself then swung the amplifier's folding node from near VIN to VSS and pushed VOUT down to 0.39 V for about 2 us before it settled. That dip is the known limit of a restart with the rail up. With the capacitors in place no bench reaches it.
