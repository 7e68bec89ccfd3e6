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
The thresholds are read in DC sweeps of VSNS (which also supplies the cell's VOUT) with the divider's string at code 0: up from 0.9 V, where only the PG-low state exists, and down from 1.2 V, where only the PG-high state exists, in 0.5 mV steps, each time where PG crosses half of VOUT. A first cut swept VOUT in a transient at 0.2 mV/us, and on the extracted cell it read both thresholds 3 to 5 mV late against a sweep four times slower (tt: rising 1.1203 V against 1.1170 V, falling 1.0716 V against 1.0758 V; slow: 1.1221 against 1.1176 V and 1.0778 against 1.0819 V). Near the threshold the comparator and the filter together lag by 20 to 25 us. The DC readings agree with those slow sweeps once their lag is taken out, within about 1 mV (tt 1.1151 V and 1.0777 V, slow 1.1155 V and 1.0841 V). Started at 1.0 V, the first point of a few samples failed every one of ngspice's stepping methods and fell back to a transient operating point, which can leave PG's latch in either state. The up-sweep now starts at 0.9 V, the bench shunts each node with 1 Tohm and allows 500 iterations, and no run of the sign-off fell back. It also checks that PG starts low and high where it must.

The filter's time has two parts when VOUT steps to 10 mV under the falling threshold (as the DC sweep reads it at that corner) and stays there. The comparator takes 6.6 to 11.8 us to bring out1 down with so little overdrive, and out2 then takes 3.5 to 6.4 us more to reach the NOR's threshold, 0.76 V at slow and 1.25 V at 3.3 V (extracted cell, from a scratch copy of the filter bench that also reads out1, cmd and out2):

| corner | comparator | out2 to cmd | PG at half of VOUT |
|---|---|---|---|
| slow | 11.8 us | 4.6 us | 16.5 us |
| tt | 11.1 us | 6.4 us | 17.5 us |
| fast | 6.6 us | 3.5 us | 10.1 us |

A dip of VOUT from 1.2 V to 1.0 V for 1.0 us (flat, with 0.1 us edges) barely starts the comparator: out2 rises by 3.6 mV at slow, 0.8 mV at tt and 10.5 mV at fast (extracted), against the NOR's 0.76 V or 1.25 V. The margin over the regulator's dips (under 1.12 V for at most 0.32 us) is therefore wide, and most of it is the comparator's own delay. The dip's length is the bench's parameter dip_us and its depth dip_v.

## Layout
`layout/power_good.tcl` draws the cell in the manner of bias_gen: every transistor is a one-finger generator unit, units stand in rows of ringed groups, each terminal rises on Metal2 to a Metal3 track of its net in the channel above its row, and a net's tracks meet on its Metal4 spine. XMcp and XMc2 are three 3 um units each. The cell measures 48.73 um by 29.34 um (1,430 um2, the area figure of `signoff run signoff/power_good.toml`), inside the 90 by 34 um left free in the macro.

| row | devices |
|---|---|
| 0, NMOS on VSS | XMnh, XMna, XMnb, XMs, XMhs, XMc1, XMc2, XMni, XMno, XMnd, XMgd, XMpd |
| 1, PMOS on VIN | XMt, XMa, XMb, XMsp, XMib, XMcp, XMco |
| 2 | the NOR's and inverters' NMOS with XMbo, XMbd and XMdr; their PMOS with XMibs; XMgu, XMpu and XMr in an n-well on VOUT |
| above row 2 | XR, four segments along x at a pitch of 0.98 um, joined at alternate ends on Metal2 |
| east column | XCf over the end of row 0, its bottom plate on that row's ring; XCm above it, its bottom plate on PG's spine and on to the east edge |

Each top plate has a TopMetal1 tab to a Metal5 pad on its net's spine, 1.7 um west of the plate. The six west pins are Metal3 stubs from the edge to their spines, which stand west of the rows.

| port | layer | box in the cell (um) | edge |
|---|---|---|---|
| VIN | Metal3 | (0, 0.86) to (0.8, 1.14) | west |
| VSS | Metal3 | (0, 1.46) to (1.4, 1.74) | west |
| VOUT | Metal3 | (0, 2.06) to (2.0, 2.34) | west |
| VBP | Metal3 | (0, 2.66) to (2.6, 2.94) | west |
| HOLD | Metal3 | (0, 3.26) to (3.2, 3.54) | west |
| OFF | Metal3 | (0, 3.86) to (3.8, 4.14) | west |
| PGS | Metal4 | (14.46, 28.74) to (14.74, 29.34) | north |
| VREF | Metal4 | (19.66, 28.74) to (19.94, 29.34) | north |
| PG | Metal5 | (47.73, 19.44) to (48.73, 20.44), on XCm's bottom plate, which runs along the east edge from y 16.44 to 29.14 | east |

## Figures
From `signoff run signoff/power_good.toml` on the files of this note's commit: power_good extracted, the divider from its schematic (its split with PGS is not drawn here). The thresholds are over 20 samples at each corner (least, greatest, sigma), every other row at the nominal corners.

| row | limit | slow | tt | fast |
|---|---|---|---|---|
| rising threshold | 1.08 to 1.15 V | 1.1002 to 1.1298 V, 7.7 mV | 1.1002 to 1.1293 V, 7.6 mV | 1.0998 to 1.1293 V, 7.8 mV |
| falling threshold | at least 1.02 V | 1.0713 to 1.0973 V | 1.0653 to 1.0908 V | 1.0533 to 1.0788 V |
| hysteresis | at least 15 mV | 25.0 to 37.5 mV | 31.5 to 43.5 mV | 42.5 to 55.5 mV |
| PG under VOUT's lowest in a 1.0 us dip to 1.0 V | at most 100 mV | 0.49 mV | 0.62 mV | 0.61 mV |
| PG's fall after VOUT steps 10 mV under the falling threshold | at most 30 us | 16.47 us | 17.52 us | 10.13 us |
| fall, 90 to 10 %, 1 pF | under 1 us | 0.019 us | 0.007 us | 0.008 us |
| rise, 10 to 90 %, 1 pF | 3 to 10 us | 7.60 us | 5.70 us | 4.15 us |
| VOUT less PG, PG high, 1 Mohm to VSS | at most 100 mV | 23.6 mV | 20.8 mV | 19.1 mV |
| PG low, 1 Mohm to VOUT | at most 100 mV | 3.4 mV | 2.0 mV | 2.3 mV |
| PG while HOLD is low, VOUT at 1.2 V | at most 100 mV | 1e-8 mV | 8e-8 mV | 2e-5 mV |
| PG while OFF is high, VOUT at 1.2 V | at most 100 mV | 4e-9 mV | 8e-8 mV | 2e-5 mV |
| PG through a 10 us ramp of VIN from 0, HOLD low, no bias | at most 200 mV | 41.5 mV | 37.3 mV | 40.7 mV |
| cell current, PG high | at most 150 nA at tt | | 84.3 nA | |

The current is VIN's and VOUT's together (VOUT's is under 1 pA). With PG low it is 37.2 nA at tt, printed beside the row by the same run. The budget is met at tt only, where the plan sets it; at fast the bias branches carry about twice as much. In the start-up case VOUT follows VIN up to 1.2 V, more than the held pass devices let through. PG peaks 1.7 to 4.6 us into the ramp, at 0.55 to 0.74 V of VIN, while XMpd's gate (cmd_n, at VIN) is only that high and g still lags VOUT (scratch copy of the hold bench).

The configuration's verdict is FAIL, and only because of the divider. Every row's bench instantiates feedback_divider, whose layout is "" here, so signoff fails each row as 'feedback_divider has no layout yet; met on the schematic' and holds the schematic to it in an item ROW/schematic, which is where the figures above come from. DRC, LVS, extraction and the planted fault pass. Once the drawn divider with PGS lands, its layout key points at it and the rows are judged on both extracted cells.

## The planted fault
`tests/faults/power_good_slew_sink_wide.patch` draws XMno at 5 um where 0.5 um was meant, in the layout script and in the schematic together, so the kit's LVS still matches. Ten times the sink's current reaches XCm, and XMnd's copy no longer outweighs XMr, so d ends the slew at once. The rise row then reads 0.29 to 0.41 us, under its 3 us, at every corner. It is aimed at the edges bench, three runs, because a [[fault]] reruns its row at every corner, and the thresholds' 60 sampled runs would cost about 140 CPU-s a time.

## Cost
The whole configuration took 213 CPU-s (two cores, 1 min 55 s of wall time): 60 threshold runs at about 2.3 s each make 138 s, the edges bench 24 s, its rerun under the fault 24 s, the filter 14 s, the hold 8 s and the current 3 s.
