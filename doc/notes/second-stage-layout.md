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
