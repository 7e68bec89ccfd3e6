# Current limit: the window and its spread

## Design
A short on VOUT pulls VFB to VSS, so the amplifier takes V1 down and the second stage takes V2 down, and MP and MSP run at full drive (152 mA at tt into 1 ohm before the limit). Replicas of both pass devices in power_stage, with their gates on V1 and V2 and their drains returned to VOUT through the sense resistor XRs in `current_limit`, carry a fixed fraction of the output current: XMrsp is 1:80 of MSP (one 1u finger of its 0.4u length) and XMrp is 1:70 of MP (one of its 10u fingers). XMdet, an NMOS with its source on VOUT and its gate on the top of XRs, turns on once the replicas' current times XRs reaches its threshold. Its drain current runs through the diode XMdio and is mirrored into the two lifts in power_stage (XML1 on V1 and XML2 on V2), which pull both gates towards VIN until the output current is held.

The reference is an NMOS threshold across rhigh. It needs no bias current, so it is valid during a wake, a restart and the 2 us EN pulse, when bias_gen is dead. XMoff holds LIFT at VIN while ON is low, so the lifts are off with EN low. The replicas' current returns to VOUT, so at no load the limit draws nothing from VIN beyond leakage.

A short that goes leaves MP running at the held current into a load that has vanished. The lifts let go as the current falls, and the loop then has to take V2 up on its own. XCk (0.2 pF from VOUT) and the mirror XMkd and XMk pull LIFT down on a fast rise of VOUT, so the lifts take V1 and V2 up while the output recovers. The mirror has no bias, so it does nothing for the small steps of the loop bench. XMkoff clamps its input while EN is low.

## The window
The limit must hold at most 35 mA into 1 ohm at every corner. power_stage's stripes sit at 26 % of the kit's current rule at 10 mA, so the rule is reached near 38 mA, and 35 mA keeps 10 % to spare. The output must still fall by no more than 1 % up to 12 mA, the 10 mA rows plus 20 %, at every corner. The window is therefore 2.9 to 1.

The threshold current is

    I_lim = 75 x V_T(XMdet) / R(XRs)

with 75 the replicas' ratio. The threshold voltage falls with temperature, and so does rhigh (-2300 ppm/K), and both are low at fast and high at slow, so the two spreads run against each other. They cancel only in part, because rhigh spreads by 25 % each way over its corners and the NMOS threshold by less.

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

Mismatch at 3 sigma, from the kit's coefficients:

| device | sigma | effect on I_lim at 3 sigma |
|---|---|---|
| XMdet, 2u/1u hv NMOS | 4.9 mV of threshold, against about 0.8 V across XRs | 1.9 % |
| XRs, 4u/9u rhigh | 5 % of sheet over its 36 um2, 0.83 % | 2.5 % |
| XMrp against MP, 10u/0.4u | 2.25 mV of threshold, at a gm/I of about 6.7 /V at the limit | 4.5 % |
| XMrsp, XRsp, the lift mirror | series or inside the loop's gain | none to first order |
| root-sum-square | | 5.5 % |

The worst held current is then 30.3 mA x 1.055 = 32.0 mA at fast, against 35 mA. The lowest knee is the dropout at slow (18.4 mA), and where the limit sets the knee the lowest is 16.1 mA x 0.945 = 15.2 mA with ff MOS and wcs rhigh, against 12 mA. Both skewed corners land inside the window, the worst being ss with bcs rhigh at 22.0 x 1.055 = 23.2 mA held.

## After a short
Before the kick, a short removed together with the 10 mA (the load stepping from the held limit to none) lifted VOUT to 1.308 V at tt with 100 pF and 1.347 V with no capacitor, against 1.32 V, while the removal with the 10 mA left on read 1.208 V. The held current sets the overshoot: a sense resistor 1.33 times longer held 14.3 mA at tt and gave 1.289 and 1.329 V, which would have taken the knee at slow to about 12 mA. The kick with XMk at 1u/1u gave 1.285 and 1.326 V, at 4u 1.270 and 1.308 V, and at 10u 1.268 and 1.305 V, so 4u is kept. These were runs of an earlier version of the bench, whose 0 pF case started at 100 us with its load switched on by a PWL edge. With XMkoff added and the bench as it stands, the schematic runs read:

| corner | peak after a short, 100 pF | no capacitor | held, 0 pF |
|---|---|---|---|
| slow | 1.201 V | 1.201 V | 14.4 mA |
| tt | 1.234 V | 1.269 V | 18.9 mA |
| fast | 1.258 V | 1.288 V | 30.3 mA |
| ff with wcs rhigh | 1.243 V | 1.286 V | 15.9 mA |

Every recovery is back within 2 % in under 2 us, and the current into each short stays within 0.03 % of its held value from 20 us after it starts.
