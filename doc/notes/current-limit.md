# Current limit: the window and its spread

## Design
A short on VOUT pulls VFB to VSS, so the amplifier takes V1 down and the second stage takes V2 down, and MP and MSP run at full drive (152 mA at tt into 1 ohm before the limit). Replicas of both pass devices in power_stage, with their gates on V1 and V2 and their drains returned to VOUT through the sense resistor XRs in `current_limit`, carry a fixed fraction of the output current: XMrsp is 1:160 of MSP (0.5u at its 0.4u length) and XMrp is 1:140 of MP (half of one of its 10u fingers). XMdet, an NMOS with its source on VOUT and its gate on the top of XRs, turns on once the replicas' current times XRs reaches its threshold. Its drain current runs through the diode XMdio and is mirrored into the two lifts in power_stage (XML1 on V1 and XML2 on V2), which pull both gates towards VIN until the output current is held.

The reference is an NMOS threshold across rhigh. It needs no bias current, so it is valid during a wake, a restart and the 2 us EN pulse, when bias_gen is dead. XMoff holds LIFT at VIN while ON is low, so the lifts are off with EN low. The replicas' current returns to VOUT, so at no load the limit draws nothing from VIN beyond leakage.

A short that goes leaves MP running at the held current into a load that has vanished. The lifts let go as the current falls, and the loop then has to take V2 up on its own. So a kick of V2 follows a fast rise of VOUT: XCk (0.2 pF from VOUT) drives the diode XMkd, XMk (4x) pulls the KICK line down against its own diode XMkp, and XMK2 in power_stage (10x XMkp) takes V2 up. The mirrors carry no bias, so the kick does nothing for the small steps of the loop bench. A fall of VOUT takes the capacitor's free node below VSS, where XMkd is off, and XMkoff (its gate on VSS) brings it back during the 100 us of a short, so the kick is ready when the short goes. XMkoff2 holds KICK at VIN while EN is low, as XMoff holds LIFT.

The kick has its own line because a kick of both lifts held V1 near VIN after the 10 to 0 mA step, and the settling of that step at slow grew from 5.613 us to 5.709 us (extracted leaves and the drawn top, `signoff sim signoff/lioq.toml load_step --corner slow`). With the kick on V2 alone it reads 5.631 us.

## The window
The limit must hold at most 35 mA into 1 ohm at every corner. power_stage's stripes sit at 26 % of the kit's current rule at 10 mA, so the rule is reached near 38 mA, and 35 mA keeps 10 % to spare. The output must still fall by no more than 1 % up to 12 mA, the 10 mA rows plus 20 %, at every corner. The window is therefore 2.9 to 1.

The threshold current is

    I_lim = 140 x V_T(XMdet) / R(XRs)

with 140 the ratio of MP's replica, which carries most of the current in a short. The threshold voltage falls with temperature, and so does rhigh (-2300 ppm/K), and both are low at fast and high at slow, so the two spreads run against each other. They cancel only in part, because rhigh spreads by 25 % each way over its corners and the NMOS threshold by less.

At the slow corner and 1.6 V the knee is not the limit's. MP reaches its dropout near 18 mA, and at that point the replicas' drain sits at VOUT plus about 0.9 V, above VIN, so the replicas carry less than their share and the limit cannot act until VOUT has fallen. The knee at slow is therefore MP's own drive, and the limit shows only in the short. A wrong replica ratio at 1.6 V can only make the limit act later, never sooner.

## Spread, corner by corner
Figures from `benches/overload.sp` on a scratch copy of the regulator's configuration in which power_stage and current_limit are schematics and every other leaf is extracted (`signoff sim`, 100 pF). The two skewed corners are scratch corners of the same copy: ss MOS with the bcs rhigh, cap and HBT of slow, at 1.6 V and -20 C, and ff MOS with the wcs rhigh at 3.3 V and 85 C.

| corner | MOS | rhigh | VIN, temperature | knee | held into 1 ohm |
|---|---|---|---|---|---|
| slow | ss | wcs | 1.6 V, -20 C | 18.4 mA (MP's dropout) | 14.4 mA |
| tt | tt | typical | 3.3 V, 27 C | 20.1 mA | 18.9 mA |
| fast | ff | bcs | 3.3 V, 85 C | 27.6 mA | 30.3 mA |
| ss with bcs rhigh | ss | bcs | 1.6 V, -20 C | 17.5 mA | 22.0 mA |
| ff with wcs rhigh | ff | wcs | 3.3 V, 85 C | 16.1 mA | 15.9 mA |

Mismatch at 3 sigma, from the kit's coefficients, for the sizes drawn (half-size replicas and XRs at 2u by 9u, see below):

| device | sigma | effect on I_lim at 3 sigma |
|---|---|---|
| XMdet, 2u/1u hv NMOS | 4.9 mV of threshold, against about 0.8 V across XRs | 1.9 % |
| XRs, 2u/9u rhigh | 5 % of sheet over its 18 um2, 1.2 % | 3.5 % |
| XMrp against MP, 5u/0.4u | 3.2 mV of threshold, at a gm/I of about 6.7 /V at the limit | 6.4 % |
| XMrsp, XRsp, the lift mirror | series or inside the loop's gain | none to first order |
| root-sum-square | | 7.5 % |

With the sizes drawn the limit sits about 5 % lower than in the table above (see the drawn figures below), so the worst held current is about 28.7 mA x 1.075 = 30.8 mA at fast, against 35 mA. The lowest knee is the dropout at slow (18.4 mA), and where the limit sets the knee the lowest is the ff MOS with wcs rhigh case, 16.1 mA x 0.95 x 0.925 = 14.2 mA, against 12 mA. Both skewed corners land inside the window, the worst being ss with bcs rhigh at 22.0 x 0.95 x 1.075 = 22.5 mA held.

The two skewed corners again on the drawn regulator (commit 1274214, the same scratch corners added to a copy of `signoff/lioq.toml`, `signoff sim ... overload`): ss MOS with bcs rhigh holds 21.43 mA with its knee at 17.43 mA, and ff MOS with wcs rhigh holds 15.06 mA with its knee at 15.30 mA, both inside the window. The removal of a short at ff MOS with wcs rhigh and no capacitor peaks at 1.327 V, above the 1.32 V that the recovery rows hold at the three corners of the sign-off (1.294 V with 100 pF, 1.283 V at ss MOS with bcs rhigh).

## After a short
Before the kick, a short removed together with the 10 mA (the load stepping from the held limit to none) lifted VOUT to 1.308 V at tt with 100 pF and 1.347 V with no capacitor, against 1.32 V, while the removal with the 10 mA left on read 1.208 V (schematic power_stage and current_limit). The held current sets the overshoot: a sense resistor 1.33 times longer held 14.3 mA at tt and gave 1.289 and 1.329 V, which would have taken the knee at slow to about 12 mA. A kick of both lifts with XMk at 1u/1u gave 1.285 and 1.326 V, at 4u 1.270 and 1.308 V, and at 10u 1.268 and 1.305 V. These runs used an earlier version of the bench, whose 0 pF case started at 100 us with its load switched on by a PWL edge.

A kick that waits for a large step did not work. With a 100 kohm rhigh in place of XMkd (so nk must rise by a threshold before XMk conducts) the peaks stayed at 1.308 and 1.347 V, and with XMk in series with an NMOS gated by the sense voltage (so the kick acts only near the limit) at 1.307 and 1.347 V. The overshoot builds up while MP's current decays over about 0.5 us, when both of these had already let go.

The kick on V2 alone and the half-size replicas, drawn, from the overload bench in the clean-clone `.ci/run` of commit 1274214 (every leaf extracted, the drawn top's wiring):

| corner | knee | held, 100 pF | held, 0 pF | peak after a short, 100 pF | no capacitor | back within 2 % |
|---|---|---|---|---|---|---|
| slow | 18.37 mA | 13.67 mA | 13.67 mA | 1.202 V | 1.202 V | 1.60 us |
| tt | 19.08 mA | 17.94 mA | 17.94 mA | 1.257 V | 1.280 V | 1.06 us |
| fast | 26.16 mA | 28.67 mA | 28.67 mA | 1.271 V | 1.301 V | 1.17 us |

The current into each short stays within 0.03 % of its held value from 20 us after it starts. A 10 us supply ramp into the short at fast holds at most 28.7 mA from 20 us after the ramp (`overload_start`).

## What the limit costs the other rows
The replicas are one more piece of MSP and of MP whose drains return to VOUT, and the lifts, the kick device and their lines add capacitance on V1 and V2. With the replicas at half size, and ISP, ON and HOLD moved off V1's gate lines in power_stage (`doc/notes/power-stage-layout.md`), V1's extracted wiring in the cell reads 16.97 fF against 16.89 fF before the limit, and in the top 15.77 fF against 15.58 fF, so V1 gains the replica's 0.5u gate and the lift's drain and 0.27 fF of wiring. V2 gains 3.1 fF of wiring in the cell and 0.13 fF in the top, besides the devices. Against the clean-clone run of commit aa2aef7, whose circuits are those of commit c946a4d, the clean-clone run of commit 1274214 reads:

| figure | before the limit | with the limit |
|---|---|---|
| load step undershoot at slow | 212.18 mV | 212.44 mV |
| the same on the extracted macro | 215.24 mV | 215.22 mV |
| load step overshoot at slow | 138.63 mV | 138.67 mV |
| load step settling at slow | 5.613 us | 5.616 us |
| line transient peak at slow, no load | 1.3171 V | 1.3178 V |
| ring after the small step, worst | 20.48 % | 20.48 % |
| highest output after an EN edge, fast | 1.2321 V | 1.2384 V |
| no-load input current at tt | 3.0337 uA | 3.0272 uA |

On the way there, the first drawn limit (full-size replicas, both lifts kicked, ON beside V1's drop) read 212.73 mV, 215.64 mV on the macro, 5.709 us and 1.3180 V. The rows that lost room stand as open items in `signoff/pending`.

Attempts on the line transient, each on the same netlists:
1. XRsp at 100 kohm, so that MSP's replica is starved during the edge: 1.3179 V. MSP's replica is not the cause.
2. Both replicas' gates on VIN, as a test: 1.3173 V. MP's replica, with its share of what MP passes while V2 lags VIN, gives most of the 0.9 mV.
3. The replicas' currents taken to VSS through XRs, with XMdet's source on VSS: 1.3171 V, but the overload runs did not finish in four times their usual CPU time and the quiescent run stopped with 'Timestep too small' at 3.2 us, so the change was dropped. It would also cost 1.4 % of the load current at 10 mA.
4. Both replicas at half size (1:160 and 1:140) with XRs at half its width: 1.3176 V, kept; moving V1's Metal3 row in the macro 0.4 um further from the VIN shield under it, which helped the undershoot, put it back to 1.3178 V.

Attempts on the undershoot and the settling: the kick on V2 alone (settling 5.709 to 5.631 us, kept); XML1 at 1u/1.2u, a third of its drive (5.651 us, but the lift then lost to the amplifier on V1 and the limit held 24.7 mA at tt, dropped); XMk at 2u with both lifts (5.698 us, dropped); the half-size replicas with ISP, ON and HOLD moved in power_stage and ON and KICK moved off V1 in the macro (kept); VSS for current_limit taken from error_amp's rail instead of along the channel, 0.15 fF less on V1, after which the load step at slow stopped with 'Timestep too small' on the supply ramp (dropped).
