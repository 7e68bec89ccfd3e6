# Power-good: the cell, the spread of its rise and its figures

## Design
`power_good` compares PGS, the tap inside XRT9 of the divider's string (0.44843 of VSNS), against VREF, and drives PG between VSS and VOUT. PG rises when VOUT has come up past 1.115 V and falls a filter time after VOUT has dropped under the falling threshold. It is held low while OFF is high or HOLD is low, so a comparator without bias can never raise it.

The comparator is a PMOS pair (XMa on PGS, XMb on VREF) on two thirds of a unit, in a well of its own on the tail, with an NMOS mirror load whose diode is on the PGS side. The cell makes its own PMOS bias line bp: XMbn takes a tenth of a unit from VBN and XMbp, a PMOS diode at the density of VBP's unit, turns it into bp, so that XMt, XMsp, XMib and XMol sit as they would on VBP. Its output out1 drives XMs, a plain NMOS against XMsp, a tenth of a unit (27 nA at tt). While PGS is above VREF, XMs holds out2 at VSS. Once PGS falls, XMsp charges XCf (150 fF) and out2 rises until the NOR gate that makes cmd flips. The filter acts on the falling edge only: once PGS is back above VREF, XMs, far stronger than XMsp, empties XCf. XMrs holds out2 at VIN while HOLD is low and OFF is low (XMrs2), so the cell starts from the bad side; with EN low it is off, because there the unbiased comparator let XMs draw on it.

cmd is the NOR of out2, the inverted HOLD and off_d, all at VIN levels, and cmd_n is its complement; XCcmd (54 fF) keeps cmd from snapping. Hysteresis comes from d, which rises at the end of PG's rise: XMhs puts XMnh, half of the mirror's diode again, beside the diode. The mirror then copies two thirds of the PGS side's current, so the pair must tip by n Vt ln 1.5 before out1 falls, and the falling threshold moves down by 27 to 57 mV of VOUT over the samples and corners. With PG low there is no hysteresis, so the rising threshold stays at PGS = VREF.

OFF also takes a short way to PG. off_n is a pseudo-NMOS gate, XMod on OFF against 10 nA from XMol, so it falls near the NMOS threshold, and through the inverter XMoi its complement off_d turns on XMpo on PG and XMgo on g. In the regulator the hold turns the pass devices off a few nanoseconds after OFF passes that threshold, and at 10 mA VOUT then falls 0.1 V per nanosecond, so PG must already be low (the regulator note, power-good-regulator.md).

The driver is a Miller integrator. It runs from vp, which XRv (rhigh 0.5u/10u, about 33 kohm at tt) feeds from VOUT, so PG's 1 pF and XCm do not stand on VOUT through XMpu's channel alone; straight on VOUT they rang with the regulator's loop at no load and no capacitor (power-good-regulator.md). XMpu (1u/0.5u from vp) pulls PG up with its gate on g, and XCm (0.2 pF) joins g to PG. While cmd is low, XMgu holds g at vp and XMpd holds PG at VSS. When cmd rises, a sink XMno pulls g down. g first falls to where XMpu conducts, then stays there while PG rises at the sink's current over XCm, whatever the load, and PG's 10 to 90 % time is 0.96 V x 0.2 pF over that current. Once PG is up, XMpu leaves saturation and g falls again. XMr, a twentieth of XMpu on the same gate, then carries more than XMnd's copy of the sink and takes d high. d holds g at VSS through XMgd, so XMpu is fully on (20 kohm at tt); XMgd is a weak 0.3u/2u, so that this latch does not snap, and it stops the slew current through XMbd. During the slew XMpu carries 1.2 pF times the slew rate, six times the sink's current, so XMr's share stays a third of XMnd's and d cannot trip early into 1 pF.

The sink's current is an NMOS threshold across rhigh. XMc1 (1u/1u) runs on 20 nA from XMib, and XMc2, a follower on XMc1's drain, holds XMc1's gate voltage across XR (325 kohm at tt, four 24.93 um segments), so XR and XMc2 carry that voltage over XR, 1.6 uA at tt. XMcp and XMco divide it by 9 and XMni and XMno by 7.5, so 24 nA reaches g at tt. The branch takes current only while PG rises: XMibs opens on cmd, and d pulls b to VSS once the rise has ended. At rest with PG high, only XMib's 20 nA still flows, into XMbd.

| port | use |
|---|---|
| VIN, VSS | comparator, filter, gates, the bias line and the slew current |
| VOUT | XRv only, which feeds vp, the supply and well of the driver, XMpu, XMgu, XMgo and XMr |
| PGS | gate of XMa only |
| VREF | gate of XMb only |
| VBN | gate of XMbn, the cell's own bias line |
| HOLD | low holds PG low, through the NOR, and presets out2 |
| OFF | high holds PG low, through off_n to XMpo and the NOR |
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

The bias current cannot fit the window. The RC fits with only 28 % to spare, and it would need a 2.5 us time constant, several megohms with the capacitor the cell can hold. The threshold across rhigh spreads least, because the gate voltage and rhigh are both higher at slow, and their ratio cancels much of either's spread. In the cell XMc1's bias comes from VBP, so its gate voltage also follows the unit current (0.601, 0.520 and 0.431 V across XR at slow, tt and fast). The rise was centred on the window's geometric middle (5.5 us). The drawn strip of the revised circuit spreads 1.89 to 1 (7.86, 5.80 and 4.15 us), which leaves 38 % above 3 us at fast and 21 % under 10 us at slow.

At slow and 1.6 V, b sits 0.14 V under VIN, two gate voltages over VSS, so XMc2 is 9 um wide to keep its own small. This headroom is the cell's tightest spot, and the slow corner's rise figure already includes it.

## Filter and thresholds
The thresholds are read in DC sweeps of VSNS (which also supplies the cell's VOUT) with the divider's string at code 0: up from 0.9 V, where only the PG-low state exists, and down from 1.2 V, where only the PG-high state exists, in 0.5 mV steps, each time where PG crosses half of VOUT. A first cut swept VOUT in a transient at 0.2 mV/us, and on the extracted cell it read both thresholds 3 to 5 mV late against a sweep four times slower (tt: rising 1.1203 V against 1.1170 V, falling 1.0716 V against 1.0758 V; slow: 1.1221 against 1.1176 V and 1.0778 against 1.0819 V). Near the threshold the comparator and the filter together lag by 20 to 25 us. The DC readings agree with those slow sweeps once their lag is taken out, within about 1 mV (tt 1.1151 V and 1.0777 V, slow 1.1155 V and 1.0841 V). Started at 1.0 V, the first point of a few samples failed every one of ngspice's stepping methods and fell back to a transient operating point, which can leave PG's latch in either state. The up-sweep now starts at 0.9 V, the bench shunts each node with 1 Tohm and allows 500 iterations, and no run of the compact cell's sign-off fell back. It also checks that PG starts low and high where it must. On the strip a few runs still fall back (see Figures).

The filter's time has two parts when VOUT steps to 10 mV under the falling threshold (as the DC sweep reads it at that corner) and stays there. The comparator takes 6.6 to 11.8 us to bring out1 down with so little overdrive, and out2 then takes 3.5 to 6.4 us more to reach the NOR's threshold, 0.76 V at slow and 1.25 V at 3.3 V (the compact cell extracted, with the divider from its schematic, from a scratch copy of the filter bench that also reads out1, cmd and out2):

| corner | comparator | out2 to cmd | PG at half of VOUT |
|---|---|---|---|
| slow | 11.8 us | 4.6 us | 16.5 us |
| tt | 11.1 us | 6.4 us | 17.5 us |
| fast | 6.6 us | 3.5 us | 10.1 us |

A dip of VOUT from 1.2 V to 1.0 V for 1.0 us (flat, with 0.1 us edges) barely starts the comparator on the strip of the first circuit: out2 rose by 0.7 mV at slow, 0.4 mV at tt and 1.8 mV at fast (extracted, in its sign-off run), against the NOR's 0.76 V or 1.25 V. The revised comparator answers the dip faster at tt and fast. out2 then rises by 0.24 mV at slow, 13.8 mV at tt and 192 mV at fast on the extracted strip (sign-off run), and by 83 mV at tt and 266 mV at fast on the schematic (`signoff sim` of the filter bench), still well under the NOR's threshold. The margin over the regulator's dips (under 1.12 V for at most 0.32 us) is therefore wide, and most of it is the comparator's own delay. The dip's length is the bench's parameter dip_us and its depth dip_v.

## Layout
The macro has room for the cell only in the channel between bias_gen and the divider, 12.2 um wide and up to 118 um tall, so `layout/power_good.tcl` draws it as a strip of 12.2 by 115.43 um (1,408 um2, the area figure of `signoff run signoff/power_good.toml`) with its lower left corner at macro (108.5, 141.0). The revised circuit (local bias line bp from VBN, the input pair's well on tail, hysteresis switched by d, the early off line and XCcmd) fits the same outline, and every pin stays where it was, with VBN in VBP's place.

The manner is bias_gen's. Every transistor is a one-finger generator unit, units stand in rows of ringed groups, each terminal rises on Metal2 to a Metal3 track of its net in the channel above its row, and a net's tracks meet on its Metal4 spine. A spine spans only the height between its net's lowest and highest places, so nets whose spans do not overlap share an x. The script places the rows, then the spines, and packs the tracks again until every channel holds its own. The revised circuit has three more nets, and several of its nets now run most of the cell's height, so the spines stand at a pitch of 0.5 um (0.28 um wide, 0.22 um apart), and a via stack with a 0.4 um pad on Metal4 keeps 0.6 um. The result has 26 spines on 24 x positions (PG and c, na and nib share theirs).

| row | centre line (um) | devices |
|---|---|---|
| 0, NMOS on VSS | 3.30 | XMod, XMgn3, XMhi_n, XMgn2, XMgn1, XMci_n |
| 1, PMOS on VIN | 9.40 | XMhi_p, XMg1, XMg2, XMg3, XMci_p |
| 2, PMOS on VIN | 18.19 | XMt and XMsp, turned, XMrs, XMrs2 and XMoi_p |
| 3, NMOS on VSS | 26.49 | XMs, XMhs, XMnh |
| 4, NMOS on VSS | 33.84 | XMnb, XMna |
| 5, PMOS on tail | 41.48 | XMb, XMa, turned, with the PGS track at 47.07 |
| 6, NMOS on VSS and PMOS on VIN | 55.20 | XMbn; XMib, XMbp, XMol; all turned |
| 7, PMOS on VIN | 67.75 | XMcp as two 4.5 um units, XMco, XMibs |
| 8 to 12, NMOS on VSS beside XR | 75.35 to 98.00 | XMc2; XMc1 and XMni; XMno and XMnd; XMbo, XMbd, XMdr and XMoi_n; XMgd, XMpd and XMpo |
| 13, PMOS on VOUT | 104.80 | XMgo, XMgu, XMpu, XMr turned |

The centre lines are those of the drawing before out2's preset took its two devices in row 2, which moved the rows above it up; since then the PGS track and pin stand at 47.07 um, 2 um above the divider's PGS pin, and the macro joins the two with a jog on Metal4. The cell is 115.55 um tall with XMpo at 4u and XMgo at 2u.

A PMOS ring must keep its n-well 1 um inside the west and east edges, which leaves 8.6 um between its centre lines. Units longer than that stand turned, gate length along y, with the drain above and the source below on the ring: XMbn, XMbp and XMol (12 um), XMib (8 um) and the input pair. XMt and XMsp (6 um) are turned as well, so that they share one row with XMoi_p, and XMr (3 um), so that XMgo fits beside XMgu. The three 12 um units and XMib share row 6, an NMOS ring for XMbn and a PMOS ring for the rest. The pair stands side by side in one orientation in a ring of its own on tail, both sources on the ring. Its n-well is on another net than the VIN well of row 6, so the script keeps 1.8 um of p-well between the two (NW.b1), 0.63 um more than the channel gives. The mirror stands with XMnb on the west, under XMb, so that out1's three terminals (XMb's drain, XMnb's drain and XMs's gate) all lie west and its tracks stay short.

XMpo stands beside XMpd in row 12 and XMgo beside XMgu in row 13, their drains on one track of PG and of g. XMod stands beside the OFF pin in row 0, XMoi_p below the pair and XMoi_n in row 11. off_d runs from the NOR in rows 0 and 1 to XMpo, and off_n from row 0 to XMgo, so both span most of the cell. The placement of the spines follows rules that the first arrangement of the revised circuit showed were needed.

- Lines that swing at PG's edges (cmd, cmd_n, d, off_d, off_n, b, PG and g) keep 1 um from the quiet ones (bp, VBN, VREF, PGS and out1). In the first arrangement cmd_n ran beside bp with 7.8 fF, against some 70 fF of wiring and gates on a line that only 10 nA holds, and d ran beside VREF with 1.6 fF.
- off_d, off_n, b and out1 keep 0.8 um from any neighbour. The long swinging lines stand at fixed x (d 6.5, off_d 7.3, cmd_n 8.1, cmd 9.0, off_n 9.8, out2 10.6 um), so that cmd_n and cmd, which are still while OFF rises, stand between the two off lines. These move at once and in opposite ways, and side by side they would double each other's load. cmd keeps 1.6 um from out2, the NOR's input, whose coupling to cmd slows the NOR. cmd_n must not stand beside off_n, because its fall pulls off_n down just as off_n's own rise lets cmd go up (see Solver cost below).
- VOUT is used only by XRv's lower head. It climbs from its pin on Metal5 at x 11.2, east of the tabs of XCf and XCcmd, to under XCm, where its spine starts and ends at that head. XRv stands upright at the same x in the strip east of the top two rows, its upper head level with the top ring's north side, and vp's spine runs from the upper head to row 13's channel; row 13's ring is on vp. In the first arrangement its spine at x 7.4 ran the whole height beside off_d, with 22 fF between them.
- VSS stands beside VBN, and VIN one place east of it, so that a step of VIN does not reach the bias line through a spine (VBN carries 0.29 fF to VIN and 18.5 fF to VSS).

VIN crosses from its pin at the west edge to its spine (x 3.85) on Metal5 at the pin's height, over whatever the top row puts beside the pin. The top rows therefore never meet the strap, and only the 118 um limit bounds the rows. The planted slip's wide XMno needs that room, because it makes row 10 4.5 um taller. XR's four segments stand upright at x 0.6 to 3.54 (pitch 0.98 um) from row 8's centre line up, joined at alternate ends on Metal2, as before.

The capacitors are MIM plates over the rows. XCf (6.25 by 16 um, its box from (0.1, 32.84) to (7.55, 50.04)) stands over the comparator with its bottom plate on the mirror's ring, and XCcmd (6 by 6 um, from (0.1, 50.64) to (7.3, 57.84)) stands over it with its bottom plate on VSS's spine through a via inside the plate. XCm (6.25 by 21.16 um, from (4.65, 92.87) to (12.1, 115.23)) stands over the driver with its bottom plate on PG's spine. Each top plate has a TopMetal1 tab to a Metal5 pad on its net's spine beside the plate (out2 and cmd east of theirs, g west of XCm).

PGS and VREF stay in the lower half of the cell, away from PG, g and the driver. On the extracted cell (`make cell-extracted CELL=power_good`) no capacitor joins PGS or VREF to PG or g. PGS carries 4.19 fF of wiring in all (2.47 fF of it to tail, 0.73 fF to na, 0.41 fF to VREF and 0.29 fF to VSS, and no more than 0.06 fF to any other net), against 3.86 fF on the strip of the first circuit. VREF carries 14.38 fF (3.92 fF to VIN, 3.24 fF to tail, 2.01 fF to bp, 1.92 fF to VSS and 1.48 fF to hold_n), of which 0.28 fF goes to off_d and no more than 0.07 fF to each other swinging line. The comparator's slowest node out1 carries 6.98 fF, na 20.16 fF, off_n 30.19 fF and off_d 27.77 fF.

| port | layer | box in the cell (um) | edge |
|---|---|---|---|
| OFF | Metal2 | (0.66, 0) to (0.94, 0.65) | south |
| HOLD | Metal2 | (1.66, 0) to (1.94, 0.65) | south |
| VBN | Metal2 | (2.66, 0) to (2.94, 0.65) | south |
| VREF | Metal2 | (4.46, 0) to (4.74, 0.65) | south |
| VOUT | Metal2 | (7.1, 0) to (7.7, 0.65), on Metal5 from its via stack | south |
| VSS | Metal1 | (9.5, 0) to (10.5, 1.1), strapped on to row 0's ring | south |
| VIN | Metal1 | (0, 114.23) to (0.6, 114.83), on Metal5 to VIN's spine | west |
| PG | Metal2 | (5.86, 114.78) to (6.14, 115.43) | north, the cell's top |
| PGS | Metal4 | (11.75, 44.93) to (12.2, 45.21) | east |

Each south pin but VOUT is a Metal2 stub up to a via stack at y 0.45 on its net's spine, which stands at the pin's x.

## Figures
The figures are from the revised circuit with the tail at a unit, out2's preset, XMpo at 4u, XMgo at 2u, XMgd at 0.3u/2u, XMoi_p at 2u, XRv and cmd's spine beside off_n, from `signoff run signoff/power_good.toml` on the files of the commit that brought them, with power_good and the divider with PGS both extracted. The run ends in SIGNOFF PASS. The thresholds are over 20 samples at each corner (least, greatest, and for the rising one sigma), every other row at the nominal corners.

| row | limit | slow | tt | fast |
|---|---|---|---|---|
| rising threshold | 1.08 to 1.15 V | 1.0982 to 1.1293 V, 8.4 mV | 1.0967 to 1.1293 V, 8.8 mV | 1.0947 to 1.1293 V, 9.3 mV |
| falling threshold | at least 1.02 V | 1.0688 to 1.0973 V | 1.0553 to 1.0853 V | 1.0328 to 1.0648 V |
| hysteresis | at least 15 mV | 27.5 to 36.5 mV | 39 to 49 mV | 59.5 to 70 mV |
| PG under VOUT's lowest in a 1.0 us dip to 1.0 V | at most 100 mV | -0.003 mV | 0.018 mV | 0.24 mV |
| PG's fall after VOUT steps 10 mV under the falling threshold | at most 30 us | 28.31 us | 16.23 us | 6.47 us |
| fall, 90 to 10 %, 1 pF | under 1 us | 0.0034 us | 0.0012 us | 0.0013 us |
| rise, 10 to 90 %, 1 pF | 3 to 10 us | 7.87 us | 5.81 us | 4.16 us |
| VOUT less PG, PG high, 1 Mohm to VSS | at most 100 mV | 76.4 mV | 58.8 mV | 44.3 mV |
| PG low, 1 Mohm to VOUT | at most 100 mV | 0.67 mV | 0.38 mV | 0.43 mV |
| PG while HOLD is low, VOUT at 1.2 V | at most 100 mV | 9e-09 mV | 8e-08 mV | 2e-05 mV |
| PG while OFF is high, VOUT at 1.2 V | at most 100 mV | 1e-09 mV | 2e-08 mV | 4e-06 mV |
| PG through a 10 us ramp of VIN from 0, HOLD low, no bias | at most 200 mV | 42.4 mV | 37.5 mV | 33.7 mV |
| cell current, PG high | at most 150 nA at tt | | 101.8 nA | |

The current is VIN's and VOUT's together (VOUT's is about 1 pA). The budget is met at tt only, where the plan sets it. XMpo pulls beside XMpd, so PG's low level is about a third of the first circuit's, and the edges bench declares low_mv as printed in mV. In the start-up case VOUT follows VIN up to 1.2 V, more than the held pass devices let through. 3 of the 60 threshold runs (slow samples 1, 2 and 14) fell back to ngspice's transient operating point. In each, PG started low at 0.9 V and high at 1.2 V, which the bench checks before it prints a figure. The sampled runs draw their mismatch in netlist order, so the thresholds are compared by their ranges and sigmas only.

PG's fall from OFF now goes through the off line, not the NOR. From a scratch copy of the edges bench (OFF rises in 10 ns, VOUT at 1.2 V, 1 pF on PG, `signoff sim` on the extracted cells and on the schematic), PG reaches 0.6 V 10.43 ns after OFF passes 0.5 V at slow and 4.06 ns at tt, against 6.07 and 2.39 ns on the schematic. off_n falls through 0.6 V after 3.36 ns at slow (2.28 ns on the schematic) and off_d rises through it after 5.01 ns (2.65 ns). Most of the difference is off_n's and off_d's wiring, 30.2 and 27.8 fF, because the NOR at the bottom of the cell takes off_d and XMpo and XMgo stand at the top. The first arrangement, with off_d at 48.8 fF, read 12.28 and 4.28 ns. The shutdown row on the regulator, which must see PG fall before VOUT has fallen 50 mV at 10 mA, was not run for this cell.

### The filter's fall at slow
With the tail at a third of a unit the row missed at slow, at 34.74 us, and the cause was the revised circuit's comparator. With 10 mV of overdrive out1, the first stage's high-impedance output, settles slowly, and the revised comparator is slower there than the first. Its schematic reads 26.15 us at slow, against 16.5 us for the first circuit on the compact extracted cell. Every femtofarad on out1 now costs about 1.2 us at slow, where on the first circuit 3.3 fF more cost 1.6 us. From a scratch copy of the filter bench with a 400 us window, on the extracted cells (`signoff sim`, slow), and from the same deck run with parts of power_good's wiring taken out of its netlist:

| netlist | PG's fall after the step |
|---|---|
| schematic | 26.15 us |
| extracted strip, as signed off | 34.74 us |
| extracted strip, out1's 11 couplings (6.98 fF) removed | 26.28 us |
| extracted strip, all of power_good's wiring removed | 24.23 us |

The arrangement of the first sign-off run put 13.0 fF on out1, whose spine ran beside OFF's full-height spine and whose tracks crossed the mirror, and it read 42.68 us, past the sign-off bench's 40 us window. The one signed off here turns the mirror round so that out1's terminals all lie west, keeps every spine 0.8 um from out1, and has XMod beside the OFF pin so that OFF no longer crosses the middle. out1 then carries 6.98 fF, what the compact cell's out1 carried (7.0 fF), and the row reads 34.74 us. With out1's wiring at the compact cell's, any drawing of the revised circuit would read about as much, so the layout was not taken further. With the tail at two thirds of a unit (XMt 1u/6u) it read 29.90 us, and after out2's preset took its second device and PGS's pin moved up 2 um, 32.62 us. The tail now carries a whole unit (XMt 1u/4u), and the row reads 28.32 us at slow, and 28.31 us with cmd's spine beside off_n. The cell's current at tt rose from 62.6 to 101.8 nA, under its 150 nA.

## Solver cost in the regulator's benches
Every regulator bench carries the cell, and each of its edges takes the solver through short steps. We counted them in scratch copies of run folders that save the cell's nodes, against the same deck with the cell replaced by a stub (PG on 1 Gohm, no devices). The counts are ngspice's own (`rusage`), and the iterations per stretch come from copies paused at each boundary.

In the quiescent bench at tt (3.3 V) the cell adds 1,371 of the 5,674 Newton iterations, 187 of the 1,273 accepted and 115 of the 348 rejected time points. Nearly all of it lies in a few stretches of the start:

| stretch | what the cell does | accepted points, cell / stub | iterations, cell / stub |
|---|---|---|---|
| 0 to 10 us | supply ramp, out2 preset, off_n following VIN | 326 / 290 | 1,917 / 1,677 |
| 10 to 12.5 us | the hold lets go | 109 / 97 | 641 / 485 |
| 12.5 to 17 us | the regulator starts | 101 / 93 | 544 / 500 |
| 17 to 18 us | the comparator turns, out2 falls, cmd and cmd_n switch, the slew branch starts | 91 / 7 | 507 / 38 |
| 18 to 30.5 us | PG's rise | 57 / 42 | 311 / 216 |
| 30.5 to 32 us | the end of the rise, the latch of d and g | 35 / 4 | 355 / 58 |
| 32 to 300 us | PG high | 553 / 552 | 1,535 / 1,528 |

The accepted points are from the unpaused runs. The pauses themselves add 2 to 4 % to a run's iterations (5,810 against 5,674 with the cell).

Slowing these edges did not help. At the configuration's relative tolerance an edge takes roughly the same number of steps whatever its length, so a slower edge moves its points rather than removing them. Tried on the extracted cell in the same deck, none of these changed the bench's iterations by more than 4 %: 100 fF, 300 fF or 1 pF on cmd_n, 1 pF on cmd and cmd_n together, 1 pF on out1, out2, nh, or on b, m and c, 100 fF on d, and XMci_n at 4 um, XMhs at 4 um, XMgd at 8 um or XMs at 4 um long.

The large cost was a ring at 1.6 V. The loop bench starts the enable cell on, so OFF is low from the first step, but off_n is pulled down in the first nanoseconds and then waits for the bias, rising at XMol's 10 nA (5.7 nA at slow). By then the comparator has turned and HOLD is high, so when off_n passes off_d's threshold the NOR raises cmd and cmd_n falls. cmd_n ran beside off_n with 9.5 fF, against off_n's 30 fF, and its fall pulled off_n back under the threshold. The off line, the NOR and cmd_n's inverter then made a three-stage ring oscillator closed through that capacitance, at about 7 MHz, until off_n had risen clear of it 1 to 1.5 us later. At tt, 100 uA, 100 pF and 1.6 V the transient from rest took 1,383 accepted points of 0.2 to 0.3 ns between 11.0 and 12.5 us, where it takes 66 with the arrangement below. PG stayed within 3 mV of VSS throughout, because off_d holds XMpo on for most of each cycle, but the ring is a real one and not the solver's.

cmd's spine now stands between cmd_n's and off_n's (x 9.0, with off_n at 9.8 and out2 at 10.6), so that cmd's rise pushes off_n up and the crossing latches. On the extracted strip cmd carries 11.2 fF to off_n and cmd_n 0.1 fF (9.5 fF before), cmd's coupling to tail fell from 4.5 to 0.1 fF, and out2's to tail rose from 1.2 to 3.7 fF. off_n carries 30.8 fF of wiring in all against 30.3 fF. The outline, the pins, the devices and the macro's wiring are unchanged. A first arrangement, with cmd at 9.7 on off_n's east and cmd_n still on its west, also ended the ring, but off_n then carried 33.5 fF, VOUT fell 22.3 mV instead of 17.3 mV at fast before PG passed 0.2 V in the shutdown bench (a move of 15 % of that row's room of 32.7 mV), and the overload bench at slow stopped with 'Timestep too small' at VREF 464 us in. The transient from rest of the loop bench (a `tran` with UIC in 100 ns steps over 150 us, scratch copies of each point's deck with only power_good's netlist changed) gave these counts:

| points | iterations, before | after | accepted points, before | after | rejected, before | after |
|---|---|---|---|---|---|---|
| the 21 points at 1.6 V that rang (every one but no load and no capacitor) | 278,432 | 120,521 | 67,431 | 37,685 | 18,543 | 3,897 |
| the other 27 | 391,252 | 390,789 | 56,016 | 55,995 | 7,663 | 7,631 |
| all 48 | 669,684 | 511,310 | 123,447 | 93,680 | 26,206 | 11,528 |

One of the 48 copies, tt, 10 mA, 100 pF and 1.6 V, stopped with 'Timestep too small' at 11.02 us, where off_n crosses and cmd starts to rise, in 47 ns steps. With a bound of 99 ns or 200 ns in place of 100 ns the same copy ran, and the loop bench's own transient from rest at that point ran too (`signoff sim` of that point, 15,027 iterations against 29,291 in the baseline run), so we take the stop for the solver's and not the circuit's, but the crossing is a latch now and a bench that steps onto it badly can still stop there. At 3.3 V the transients take 6,000 to 30,000 iterations each, and that cost is the regulator's own: with the stub, the point at tt, 100 uA, no capacitor and 3.3 V took as many iterations after 50 us as with the cell.

In the regulator's benches that carry PG rows (`signoff sim` of each at the corner nearest its PG row's limit, against a full `signoff run signoff/lioq.toml` of the design before the change) the change gave:

| bench, corner | iterations, before | after | accepted points, before | after |
|---|---|---|---|---|
| loop, tt, 100 uA, 100 pF, 1.6 V | 29,010 | 14,626 | 1,306 | 1,306 |
| loop, tt, 10 mA, 100 pF, 1.6 V | 29,291 | 15,027 | 1,308 | 1,308 |
| shutdown, fast | 41,200 | 33,413 | 6,862 | 5,584 |
| shutdown, tt | 30,132 | 30,642 | 5,293 | 5,362 |
| wake, slow | 183,088 | 184,353 | 34,199 | 34,401 |
| overload, slow | 32,906 | 32,834 | 8,975 | 8,994 |
| fast_fall, slow | 47,277 | 47,325 | 16,331 | 16,362 |
| line_step, slow | 26,263 | 26,240 | 9,241 | 9,249 |
| startup, slow | 14,464 | 14,654 | 4,704 | 4,713 |
| startup, fast | 14,577 | 14,363 | 4,811 | 4,812 |
| load_step, slow | 9,156 | 9,373 | 2,986 | 2,995 |
| quiescent, tt | 5,674 | 5,734 | 1,273 | 1,276 |

(The loop bench counts accepted points of its small step only.) Every one of the 94 figures that these runs print moved by at most 3.6 % of its row's room, the most being VOUT's fall when PG passes 0.2 V in the shutdown bench at fast (17.29 to 18.48 mV against 50 mV). The other benches, the wake bench above all, keep the cost of the edges in the first table.

## The planted fault
`tests/faults/power_good_slew_sink_short.patch` draws XMno 0.5 um long where 2 um was meant, in the layout script and in the schematic together, so the kit's LVS still matches and the strip keeps its height. XMno then no longer copies XMni at 1:7.5, and in the configuration's rerun of the edges bench PG's rise reads 12.13 us at slow, 4.18 us at tt and 1.81 us at fast, outside its 3 to 10 us at two corners (`signoff run signoff/power_good.toml` with XRv in the cell). It is aimed at the edges bench, three runs, because a [[fault]] reruns its row at every corner, and the thresholds' 60 sampled runs would cost about 180 CPU-s a time.

## Cost
The whole configuration took 385 CPU-s (380 s user and 5.5 s system), held to two cores, in 3 min 21 s of wall time. By the times of its run folders the 60 threshold runs took 182 s, the hold bench 80 s, the edges bench 47 s, its rerun under the fault 43 s, the filter 21 s and the current 5 s. The strip of the first circuit took 311 CPU-s.
