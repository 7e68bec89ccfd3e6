# Power-good: the cell, the spread of its rise and its figures

## Design
`power_good` compares PGS, the tap inside XRT9 of the divider's string (0.44843 of VSNS), against VREF, and drives PG between VSS and VOUT. PG rises when VOUT has come up past 1.115 V and falls a filter time after VOUT has dropped under the falling threshold. It is held low while OFF is high or HOLD is low, so a comparator without bias can never raise it.

The comparator is a PMOS pair (XMa on PGS, XMb on VREF) on a third of a unit from VBP, with an NMOS mirror load whose diode is on the PGS side. Its output out1 drives XMs, a plain NMOS against XMsp, a tenth of a unit (27 nA at tt). While PGS is above VREF, XMs holds out2 at VSS. Once PGS falls, XMsp charges XCf (150 fF) and out2 rises until the NOR gate that makes cmd flips. The filter acts on the falling edge only: once PGS is back above VREF, XMs, far stronger than XMsp, empties XCf.

cmd is the NOR of out2, the inverted HOLD and OFF, all at VIN levels, and cmd_n is its complement. Hysteresis comes from cmd as well: XMhs puts XMnh, half of the mirror's diode again, beside the diode while cmd is high. The mirror then copies two thirds of the PGS side's current, so the pair must tip by n Vt ln 1.5 before out1 falls, and the falling threshold moves down by 31 to 49 mV of VOUT (mean over the samples at slow and fast). With PG low there is no hysteresis, so the rising threshold stays at PGS = VREF.

The driver is a Miller integrator. XMpu (1u/0.5u from VOUT) pulls PG up with its gate on g, and XCm (0.2 pF) joins g to PG. While cmd is low, XMgu holds g at VOUT and XMpd holds PG at VSS. When cmd rises, a sink XMno pulls g down. g first falls to where XMpu conducts, then stays there while PG rises at the sink's current over XCm, whatever the load, and PG's 10 to 90 % time is 0.96 V x 0.2 pF over that current. Once PG is up, XMpu leaves saturation and g falls again. XMr, a twentieth of XMpu on the same gate, then carries more than XMnd's copy of the sink and takes d high. d holds g at VSS through XMgd, so XMpu is fully on (20 kohm at tt), and it stops the slew current through XMbd. During the slew XMpu carries 1.2 pF times the slew rate, six times the sink's current, so XMr's share stays a third of XMnd's and d cannot trip early into 1 pF.

The sink's current is an NMOS threshold across rhigh. XMc1 (1u/1u) runs on 20 nA from XMib, and XMc2, a follower on XMc1's drain, holds XMc1's gate voltage across XR (325 kohm at tt, four 24.93 um segments), so XR and XMc2 carry that voltage over XR, 1.6 uA at tt. XMcp and XMco divide it by 9 and XMni and XMno by 7.5, so 24 nA reaches g at tt. The branch takes current only while PG rises: XMibs opens on cmd, and d pulls b to VSS once the rise has ended. At rest with PG high, only XMib's 20 nA still flows, into XMbd.

| port | use |
|---|---|
| VIN, VSS | comparator, filter, gate and the slew current |
| VOUT | supply of the driver, XMpu, XMgu and XMr |
| PGS | gate of XMa only |
| VREF | gate of XMb only |
| VBP | gates of XMt, XMsp and XMib |
| HOLD | low holds PG low, through the NOR |
| OFF | high holds PG low, through the NOR |
| PG | output, VSS to VOUT |

## Spread of the rise, corner by corner
The rise must take 3 to 10 us into 1 pF at every corner, a window of 3.33 to 1. The table gives what sets each candidate, from scratch runs of lone devices at each corner (schematic, `signoff sim` on a scratch configuration): the unit current of a 1u/4u PMOS on VBP, a 0.5u x 50u rhigh and the gate voltage of a 1u/1u hv NMOS at 10 nA. cap_cmim is 10 % high at slow and 10 % low at fast.

| corner | unit current | rhigh, 0.5u x 50u | NMOS VGS at 10 nA |
|---|---|---|---|
| slow | 57.2 nA | 225.5 kohm | 0.598 V |
| tt | 100.1 nA | 162.2 kohm | 0.501 V |
| fast | 205.4 nA | 106.4 kohm | 0.381 V |

The rise time relative to tt for three ways of setting the current into the capacitor:

| current | slow | fast | spread |
|---|---|---|---|
| a bias current from VBP | 1.1 x 100.1/57.2 = 1.93 | 0.9 x 100.1/205.4 = 0.44 | 4.4 to 1 |
| an RC of rhigh and MIM | 1.1 x 225.5/162.2 = 1.53 | 0.9 x 106.4/162.2 = 0.59 | 2.6 to 1 |
| an NMOS threshold across rhigh | 1.1 x 1.390/1.194 = 1.28 | 0.9 x 0.656/0.760 = 0.78 | 1.65 to 1 |

The bias current cannot fit the window. The RC fits with only 28 % to spare, and it would need a 2.5 us time constant, several megohms with the capacitor the cell can hold. The threshold across rhigh spreads least, because the gate voltage and rhigh are both higher at slow, and their ratio cancels much of either's spread. In the cell XMc1's bias comes from VBP, so its gate voltage also follows the unit current (0.601, 0.520 and 0.431 V across XR at slow, tt and fast), and the drawn cell spreads 1.83 to 1: 7.60, 5.70 and 4.15 us. The rise was centred on the window's geometric middle (5.5 us), which leaves 38 % above 3 us at fast and 24 % under 10 us at slow.

At slow and 1.6 V, b sits 0.14 V under VIN, two gate voltages over VSS, so XMc2 is 9 um wide to keep its own small. This headroom is the cell's tightest spot, and the slow corner's rise figure already includes it.

## Filter and thresholds
The thresholds are read in DC sweeps of VSNS (which also supplies the cell's VOUT) with the divider's string at code 0: up from 0.9 V, where only the PG-low state exists, and down from 1.2 V, where only the PG-high state exists, in 0.5 mV steps, each time where PG crosses half of VOUT. A first cut swept VOUT in a transient at 0.2 mV/us, and on the extracted cell it read both thresholds 3 to 5 mV late against a sweep four times slower (tt: rising 1.1203 V against 1.1170 V, falling 1.0716 V against 1.0758 V; slow: 1.1221 against 1.1176 V and 1.0778 against 1.0819 V). Near the threshold the comparator and the filter together lag by 20 to 25 us. The DC readings agree with those slow sweeps once their lag is taken out, within about 1 mV (tt 1.1151 V and 1.0777 V, slow 1.1155 V and 1.0841 V). Started at 1.0 V, the first point of a few samples failed every one of ngspice's stepping methods and fell back to a transient operating point, which can leave PG's latch in either state. The up-sweep now starts at 0.9 V, the bench shunts each node with 1 Tohm and allows 500 iterations, and no run of the compact cell's sign-off fell back. It also checks that PG starts low and high where it must. On the strip cell a few runs still fall back (see Figures).

The filter's time has two parts when VOUT steps to 10 mV under the falling threshold (as the DC sweep reads it at that corner) and stays there. The comparator takes 6.6 to 11.8 us to bring out1 down with so little overdrive, and out2 then takes 3.5 to 6.4 us more to reach the NOR's threshold, 0.76 V at slow and 1.25 V at 3.3 V (the compact cell extracted, with the divider from its schematic, from a scratch copy of the filter bench that also reads out1, cmd and out2):

| corner | comparator | out2 to cmd | PG at half of VOUT |
|---|---|---|---|
| slow | 11.8 us | 4.6 us | 16.5 us |
| tt | 11.1 us | 6.4 us | 17.5 us |
| fast | 6.6 us | 3.5 us | 10.1 us |

A dip of VOUT from 1.2 V to 1.0 V for 1.0 us (flat, with 0.1 us edges) barely starts the comparator: out2 rises by 0.7 mV at slow, 0.4 mV at tt and 1.8 mV at fast (the strip cell extracted, in the sign-off run), against the NOR's 0.76 V or 1.25 V. The margin over the regulator's dips (under 1.12 V for at most 0.32 us) is therefore wide, and most of it is the comparator's own delay. The dip's length is the bench's parameter dip_us and its depth dip_v.

## Layout
The macro has room for the cell only in the channel between bias_gen and the divider, 12.2 um wide and up to 118 um tall, so `layout/power_good.tcl` draws it as a strip of 12.2 by 115.43 um (1,408 um2, the area figure of `signoff run signoff/power_good.toml`) with its lower left corner at macro (108.5, 141.0). The manner is still bias_gen's: every transistor is a one-finger generator unit, units stand in rows of ringed groups, each terminal rises on Metal2 to a Metal3 track of its net in the channel above its row, and a net's tracks meet on its Metal4 spine. In a narrow cell one x per net would run out long before the nets do, so a spine spans only the height between its net's lowest and highest places, and nets whose spans do not overlap share an x. The script places the rows, then the spines, and packs the tracks again until every channel holds its own. The result has 23 spines on 18 x positions (VBP and g, VREF and c, hold_n and tail, na and m, out2 and d share theirs).

A PMOS ring must keep its n-well 1 um inside the west and east edges, which leaves 8.6 um between its centre lines. XMib (0.3u/8u) is longer than that, and the input pair would need 11.3 um side by side, so both are turned, gate length along y, with the drain above and the source below. XMb and XMa stand side by side in one ring in the same orientation, their sources joined on Metal2 and rising between them, each gate wired from its outer contact. The mirror XMna and XMnb stand side by side upright in the NMOS row under them. XMcp and XMc2 are three 3 um units each.

| row | centre line (um) | devices |
|---|---|---|
| 0, NMOS on VSS | 2.55 | XMgn3, XMhi_n, XMgn2, XMgn1, XMci_n |
| 1, PMOS on VIN | 7.40 | XMhi_p, XMg1, XMg2, XMg3, XMci_p |
| 2, PMOS on VIN | 16.24 | XMt |
| 3, PMOS on VIN | 20.49 | XMsp |
| 4, NMOS on VSS | 25.49 | XMs, XMhs, XMnh |
| 5, NMOS on VSS | 33.34 | XMna, XMnb |
| 6, PMOS on VIN | 41.48 | XMb, XMa, turned, with the PGS track at 45.07 |
| 7, PMOS on VIN | 52.57 | XMib turned, XMcp |
| 8, PMOS on VIN | 61.37 | XMibs, XMco |
| 9 to 13, NMOS on VSS beside XR | 68.22 to 89.87 | XMc2; XMc1 and XMni; XMno and XMnd; XMbo, XMbd and XMdr; XMgd and XMpd |
| 14, PMOS on VOUT | 96.12 | XMgu, XMpu, XMr |

The input pair's row is placed so that the lowest track of its channel lies at the height of the PGS pin. PGS then runs from XMa's gate on Metal2 and Metal3 to x 11.75 and leaves on Metal4 to the east edge, about 5 um of wire in all. The 3.5 um that this placement leaves is put under XMt's row, so that the comparator's rows stay together. XR's four segments stand upright at x 0.6 to 3.54 (pitch 0.98 um) from y 68.5 to 93.4, west of rows 9 to 13, joined at alternate ends on Metal2. a leaves the first segment's lower head on a via stack to its spine, and the last segment's lower head runs on Metal2 to row 9's ring.

The capacitors are tall plates of the same area as before: XCf 6.25 by 16 um over the comparator (its box from (0.1, 32.34) to (7.55, 49.54), its bottom plate on the mirror's ring) and XCm 6.25 by 21.16 um over the driver ((4.65, 92.87) to (12.1, 115.23), its bottom plate on PG's spine). Each top plate has a TopMetal1 tab to a Metal5 pad on its net's spine beside the plate (out2 east of XCf, g west of XCm). The kit's cap_cmim adds only 40 aF per metre of perimeter, so the longer edges change neither value by as much as 1 aF.

PGS and VREF stay in the lower half of the cell, away from PG, g and the driver at the top. On the extracted cell no capacitor joins PGS or VREF to PG or g, and PGS carries 3.86 fF of wiring in all (2.34 fF of it to VIN, 0.40 fF to VREF, 0.34 fF each to tail and VSS, 0.31 fF to na, and 0.03 fF each to cmd and cmd_n), against 4.75 fF on the compact cell. VREF carries 16.0 fF (8.0 fF of it to VSS), because its spine climbs 47 um from the south edge, partly under XCf's bottom plate.

| port | layer | box in the cell (um) | edge |
|---|---|---|---|
| OFF | Metal2 | (0.66, 0) to (0.94, 0.65) | south |
| HOLD | Metal2 | (1.66, 0) to (1.94, 0.65) | south |
| VBP | Metal2 | (2.66, 0) to (2.94, 0.65) | south |
| VREF | Metal2 | (4.46, 0) to (4.74, 0.65) | south |
| VOUT | Metal2 | (7.1, 0) to (7.7, 0.65) | south |
| VSS | Metal1 | (9.5, 0) to (10.5, 1.1), strapped on to row 0's ring | south |
| VIN | Metal1 | (0, 114.23) to (0.6, 114.83), on a strap to VIN's spine | west |
| PG | Metal2 | (5.86, 114.78) to (6.14, 115.43) | north, the cell's top |
| PGS | Metal4 | (11.75, 44.93) to (12.2, 45.21) | east |

Each south pin is a Metal2 stub up to a via stack at y 0.45 on its net's spine, which stands at the pin's x.

## Figures
From `signoff run signoff/power_good.toml` on the files of this note's commit (SIGNOFF PASS): power_good and the divider with PGS both extracted. The thresholds are over 20 samples at each corner (least, greatest, sigma), every other row at the nominal corners. The compact cell's figures (48.73 by 29.34 um, the divider from its schematic) stand beside each, in brackets.

| row | limit | slow | tt | fast |
|---|---|---|---|---|
| rising threshold | 1.08 to 1.15 V | 1.1002 to 1.1298 V, 7.4 mV (1.1002 to 1.1298 V, 7.7 mV) | 1.1002 to 1.1287 V, 7.3 mV (1.1002 to 1.1293 V, 7.6 mV) | 1.0998 to 1.1293 V, 7.6 mV (1.0998 to 1.1293 V, 7.8 mV) |
| falling threshold | at least 1.02 V | 1.0693 to 1.0953 V (1.0713 to 1.0973 V) | 1.0633 to 1.0888 V (1.0653 to 1.0908 V) | 1.0508 to 1.0768 V (1.0533 to 1.0788 V) |
| hysteresis | at least 15 mV | 27.0 to 35.5 mV (25.0 to 37.5 mV) | 33.0 to 42.0 mV (31.5 to 43.5 mV) | 44.5 to 53.5 mV (42.5 to 55.5 mV) |
| PG under VOUT's lowest in a 1.0 us dip to 1.0 V | at most 100 mV | 0.50 mV (0.49 mV) | 0.63 mV (0.62 mV) | 0.61 mV (0.61 mV) |
| PG's fall after VOUT steps 10 mV under the falling threshold | at most 30 us | 18.09 us (16.47 us) | 19.21 us (17.52 us) | 11.31 us (10.13 us) |
| fall, 90 to 10 %, 1 pF | under 1 us | 0.019 us (0.019 us) | 0.007 us (0.007 us) | 0.008 us (0.008 us) |
| rise, 10 to 90 %, 1 pF | 3 to 10 us | 7.60 us (7.60 us) | 5.70 us (5.70 us) | 4.15 us (4.15 us) |
| VOUT less PG, PG high, 1 Mohm to VSS | at most 100 mV | 23.6 mV (23.6 mV) | 20.8 mV (20.8 mV) | 19.1 mV (19.1 mV) |
| PG low, 1 Mohm to VOUT | at most 100 mV | 3.4 mV (3.4 mV) | 2.0 mV (2.0 mV) | 2.3 mV (2.3 mV) |
| PG while HOLD is low, VOUT at 1.2 V | at most 100 mV | 5e-9 mV (1e-8 mV) | 8e-8 mV (8e-8 mV) | 2e-5 mV (2e-5 mV) |
| PG while OFF is high, VOUT at 1.2 V | at most 100 mV | 4e-9 mV (4e-9 mV) | 8e-8 mV (8e-8 mV) | 2e-5 mV (2e-5 mV) |
| PG through a 10 us ramp of VIN from 0, HOLD low, no bias | at most 200 mV | 35.8 mV (41.5 mV) | 34.6 mV (37.3 mV) | 39.8 mV (40.7 mV) |
| cell current, PG high | at most 150 nA at tt | | 84.3 nA (84.3 nA) | |

The current is VIN's and VOUT's together (VOUT's is under 1 pA). With PG low it is 37.2 nA at tt, printed beside the row by the same run. The budget is met at tt only, where the plan sets it; at fast the bias branches carry about twice as much. In the start-up case VOUT follows VIN up to 1.2 V, more than the held pass devices let through. On the compact cell PG peaked 1.7 to 4.6 us into the ramp, at 0.55 to 0.74 V of VIN, while XMpd's gate (cmd_n, at VIN) is only that high and g still lags VOUT (scratch copy of the hold bench, not repeated on the strip).

The sampled runs draw their mismatch in netlist order, so a sample number on the strip is another draw than on the compact cell, and the thresholds are compared by their ranges and sigmas only. The filter's fall is 1.2 to 1.7 us longer than on the compact cell. Most of that is the strip's wiring on the comparator's nodes: out1 carries 10.3 fF and na 19.8 fF (7.0 and 14.6 fF compact), because their spines now climb from XMs's row through the mirror's to the pair's. With the drawn divider, the compact cell read 16.67, 17.65 and 10.21 us (`signoff sim` of the filter bench on a scratch build of the compact cell), so the divider accounts for little of it. A first order of the strip's rows, with XMt and XMsp between the mirror and the pair, put 14.6 and 23.0 fF on out1 and na and read 20.35, 21.69 and 12.89 us. 4 of the 60 threshold runs (slow samples 6 and 8, tt sample 7, fast sample 7) still fell back to ngspice's transient operating point. In each, PG started low at 0.9 V and high at 1.2 V, which the bench checks before it prints a figure.

## The planted fault
`tests/faults/power_good_slew_sink_wide.patch` draws XMno at 5 um where 0.5 um was meant, in the layout script and in the schematic together, so the kit's LVS still matches. Ten times the sink's current reaches XCm, and XMnd's copy no longer outweighs XMr, so d ends the slew at once. The rise row then reads 0.21 us at slow, 0.21 us at tt and 0.18 us at fast, under its 3 us (0.29 to 0.41 us on the compact cell). It is aimed at the edges bench, three runs, because a [[fault]] reruns its row at every corner, and the thresholds' 60 sampled runs would cost about 140 CPU-s a time.

## Cost
The whole configuration took 311 CPU-s, held to two cores, in 2 min 46 s of wall time. By the times of its run folders the 60 threshold runs took 166 s, the edges bench 50 s, its rerun under the fault 49 s, the filter 17 s, the hold 15 s and the current 6 s. The compact cell's configuration, with the divider from its schematic, took 213 CPU-s.
