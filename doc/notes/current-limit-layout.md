# Current limit layout: floorplan, pins and the threshold bench

The cell is drawn by `layout/current_limit.tcl` from the kit's generators and measures 19.88 um by 13.33 um (265 um2, the area figure of `signoff run signoff/current_limit.toml`). The two rhigh resistors stand in a column on the west edge, XRsp above XRs, so ISP, IMP, LIFT and KICK leave the cell on the side that faces power_stage. East of the column lie an NMOS row and a PMOS row, and the 11.5 um square kick capacitor XCk covers both. Its bottom plate (Metal5) is VOUT, and under it the rows use Metal1 to Metal3 only.

Every transistor is a generator device in its own guard ring, with the rings of a row joined on Metal1, as in overshoot. Drains and gates leave on Metal2 to three Metal3 buses in the channel between the rows, 0.7 um apart. The lowest is LIFT and the highest is KICK, and both run west to the edge. The middle one is IMP west of the detector and nk east of it.

| place | devices | how they are drawn |
|---|---|---|
| west column | XRs, XRsp | XRs (2u x 9u) along y with its IMP head at the top, XRsp (1u x 1u) above it with 0.8 um of poly between them, both heads of IMP joined on Metal2 |
| lower row | XMdet, XMk, XMkd, XMkoff | west to east at a pitch of 3.2 um. XMdet's source runs down to the VOUT line along the bottom, and the sources of the other three go to their rings (VSS). XMkoff's gate is joined to its own ring on Metal1, so it sits on VSS. XMk's drain goes up to KICK |
| upper row | XMdio, XMoff, XMkp, XMkoff2 | west to east at a pitch of 2.6 um, their rings 0.64 um apart and all on VIN. XMdio and XMoff drain into LIFT, the diode XMkp and the off switch XMkoff2 into KICK, and both off switches take their gates up to the ON line |
| over both rows | XCk | VOUT enters the plate's rim from the VOUT line through a stack west of the MIM. nk reaches the top plate from the east through a Metal5 pad clear of the bottom plate, TopVia1 and a TopMetal1 strap |

XRs hangs from its IMP head. If its length changes, only the VOUT head moves, and a length over 9 um raises the IMP head and XRsp with it. While XRs was 4 um wide, the script drew DRC and LVS clean cells at 7u, 9u and 10u. At 2 um only 9u has been checked.

The column's x follows the width of XRs, so that its SalBlock always reaches the west edge. When XRs went from 4 um to 2 um wide, the column moved 1 um west and left 2 um free between it and the NMOS row, so the outline and every pin box stayed as they were. ISP's box now runs across the whole of XRsp's head to keep its old east end at 1.9 um.

| port | layer | box in the cell (um) | edge |
|---|---|---|---|
| ISP | Metal2 | (0, 12.775) to (1.9, 13.145) | west |
| IMP | Metal2 | (0, 10.115) to (0.4, 10.485) | west |
| KICK | Metal2 | (0, 7.86) to (0.9, 8.14) | west |
| LIFT | Metal2 | (0, 6.46) to (0.9, 6.74) | west |
| VOUT | Metal2 | (4.7, 0) to (5.1, 0.82) | south |
| VSS | Metal2 | (10.3, 0) to (10.7, 0.91) | south |
| VIN | Metal2 | (8.8, 9.89) to (9.2, 13.33) | north |
| ON | Metal2 | (11.5, 10.36) to (19.88, 10.64) | east |

The table is in pin order along the west edge from the top. The pins that were there before KICK have kept their boxes, and KICK sits between LIFT and IMP, 1.4 um above LIFT and 2.3 um below IMP (centre to centre). The second PMOS pair fits in the row east of XMoff under the capacitor, so the cell has not grown.

The extraction gives KICK 5.9 fF of wiring, of which 0.5 fF is to VOUT and 1.2 fF to nk, LIFT 4.6 fF, of which 0.5 fF is to VOUT and 0.4 fF to nk, and nk 9.0 fF, mostly to VSS. Beside the 0.2 pF of XCk these do not change the kick.

## Threshold on the drawn cell
The block's own bench (`benches/blocks/current_limit_threshold.sp`) sets the on state and sweeps the output current from zero in a DC sweep. We split that current as MP carrying 8/9 of it and MSP the other 1/9 (an eighth of MP's share), and each replica feeds its share through its own ratio, 1:140 into IMP and 1:160 into ISP. At 16 mA of output, for example, IMP gets 102 uA and ISP 11 uA. One 5u/0.4u PMOS from VIN stands for the two lifts of power_stage, and its drain is held at half the supply. The figure is the output current at which that lift carries 10 uA. KICK is left on its diode XMkp. These figures are from `signoff run signoff/current_limit.toml` on the extracted cell with XRs at 2u x 9u. The extraction adds capacitance only, so a schematic run of the same bench (`signoff sim signoff/current_limit.toml threshold --schematic`) should give the same figures, but none was made for this cut.

| corner | threshold | voltage across XRs | lift at the top of the sweep |
|---|---|---|---|
| tt | 15.78 mA | 0.718 V | 838 uA |
| slow | 12.78 mA | 0.806 V | 149 uA |
| fast | 21.26 mA | 0.636 V | 707 uA |

The row asks for 12 to 35 mA at every corner. Slow has the least room (0.78 mA), and mismatch is not simulated. The voltages across XRs are those of the 4 um cell, because the detector sets them. The thresholds are 7 % lower than before (17.02, 13.78 and 22.92 mA with the replicas at 1:70 and 1:80, read through a single ratio of 75), because the share-weighted ratio is now about 142, under twice 75, while XRs went up a little more than twice (3.16 to 6.46 kohm at tt, read from the voltage across it and the replicas' current at the threshold). This figure is the onset of the lifts. The current that the regulator holds in a short is higher, because there the lifts must outrun the second stage on V2.

## VOUT in the bench
The first cut held VOUT at 1.2 V. At slow no figure came out, and the lift carried 0.08 nA at the top of the sweep. XMdet's source is VOUT, so it can pull LIFT no lower than VOUT, and with VIN at 1.6 V that leaves the lifts 0.4 V of gate drive, under their threshold. So at slow the limit does not act at the knee, only once VOUT has fallen well below 1.2 V. The bench now holds VOUT at VSS, as in the short where the limit acts. In schematic runs of the same bench, VOUT at 1.2 V gave 23.85 mA at tt and 33.42 mA at fast, and VOUT at 0.3 V gave 18.99 mA at tt, 15.23 mA at slow and 26.01 mA at fast. The threshold rises with VOUT because XMdet's body stays at VSS while its source follows VOUT.

## The planted fault
`tests/faults/current_limit_sense_half_length.patch` draws XRs at 4.5u for 9u in the layout script and the schematic together, so the kit's LVS, which does not compare resistor bodies, still matches. In the sign-off run of the 2 um cell, the row then reads 31.18 mA at tt, 25.30 mA at slow and 41.82 mA at fast, and fails at fast. On its first try the sweep stopped at 50.6 mA of output and the check asked for 50 uA of lift at its top, so at fast the patched cell gave no figure, which is no catch. The sweep now runs to 67.5 mA of output, and the check asks for twice the 10 uA criterion at the top.
