# Second stage layout: generator and array surprises

## Lower gate contact left out
The first cut drew every MOS with `botc 0`, so that drains could leave downwards on Metal2. KLayout's deck then reported pSD.i and pSD.i1 on every PMOS gate and pSD.j and pSD.j1 on every NMOS gate. Without the lower contact the generator ends pSD at the gate's end, short of the 0.4 um that the thick-oxide rules need.

Every MOS now has both gate contacts but no gate vias (`viagate 0`), and the script adds a via only on the contact it uses. The Metal2 drains then pass the unused contact freely.

## Capacitor array joined by column only
LVS found two cap_cmim groups and two floating plates. The generator's 2 x 2 array joins the plates of the units in each column and nothing between the columns, so V2 reached only the right column and VOUT only the left.

The script draws a TopMetal1 and a Metal5 strap across the gap of each row.

## Abutted rings with different contact pitch
XMc's ring shares a column with the ring of XMs. With both rings' contacts drawn, the two sets of contact bars overlapped at different pitches and broke CntB.a1, CntB.b, CntB.b2 and CntB.h1. XMc's ring is drawn without its left contacts (`glc 0`), so the column keeps only XMs's.

## Threshold bench's first point
At slow the first point of the V1 sweep needed ngspice's transient fallback, because with MSP off the node n2 is held only by leakage. A nodeset of n2 at 0 V and V2 at VIN lets Newton converge there, and I_th did not move (315.1 uA).

## Split Miller capacitor and XRz
The Miller capacitor is split by column (load-step-slow.md). The east column's top plates stay on V2 through the staircase of vias, the west column's top plates are ncm, and the TopMetal1 strap across the gap of each row is left out, while the Metal5 straps still join the bottom plates (VOUT). XRz (rhigh, 1u x 5u) lies along x above the west column, clear of XMs's NWell. Its east head rises on Metal2 to the V2 bus under XMs, and its west head steps down Metal3 to Metal5 and TopVia1 onto a TopMetal1 tab of the west column's top plate.

Magic writes the rhigh body without nSD and EXTBlock, and LVS then finds no resistor. The project's marking script adds them to the cells the Makefile lists, and second_stage is not among them, so the layout script runs `layout/rhigh_marks.py` itself on the GDS that it has written, with `$PYTHON_EXE`. The script is idempotent, so listing the cell in the Makefile as well would do no harm. Like bias_gen's, the extraction gives the resistor body a floating net of its own, held by the merge script's 1e15 ohm.

`signoff run signoff/second_stage.toml` passes DRC, LVS, extraction, the wake threshold (265 uA at fast to 315 uA, the ideal 100 nA unit) and the planted fault, which was regenerated on the new text. The outline is unchanged (55.6 um by 76.6 um). On V2 the extraction gives 3.3 fF to ncm and 36 fF of wiring in all, and the capacitance on V1 is unchanged (1.30 fF).
