# Macro layout: floorplan, channels and what the first assemblies got wrong

`layout/lioq_ldo.tcl` reads the eight leaves' GDS read-only, places them, and draws every wire between them as a line of the script. The macro is 222 um by 260.1 um (57,742 um2, against a budget of 64,000 um2 with the current limit and power-good, which the script's own stop holds). overshoot lies along the south edge. power_stage sits on the west edge with the VIN and VOUT pins, second_stage east of it, and error_amp east of that. enable lies over power_stage and bias_gen over both in the north-west corner. The divider fills the north-east corner over error_amp, and its trim and sense pins are on the east edge with VREF and EN.

The wires run in five channels: a 3 um margin on the west edge (OFF and VSS), a south channel between overshoot and the stages (VOUT's Metal5 spine, VBP between VIN shields, V1), a west gap between power_stage and second_stage (HOLD, VBP between VIN shields, V2, V1 and VOUT), an east gap between second_stage and error_amp (VBN between VSS shields, V1), and the channels north of error_amp and under bias_gen, where the bias lines run as Metal3 rows between their shields. The rows are ordered so that no row crosses a column on the same metal. A row runs on Metal3 and turns onto a Metal2 column, and crossings go over on Metal4 or Metal5.

## What went wrong on the way

- The first floorplan put the divider's south edge 9.9 um above error_amp. VFB and VREF leave error_amp's north edge 0.5 um apart, VFB must reach the divider's pin across the bias rows, and VREF runs both ways (to the east pin and back to bias_gen). The rows, VFB and VREF didn't fit. The divider moved up 4 um, the channel is 13.9 um, and the macro grew from 56,845 to 57,742 um2.
- The Metal5 tabs that join VOUT's spine to second_stage and error_amp stopped 0.3 um short of the leaves' plates, which start 0.6 um inside the leaf except at the pin. KLayout's deck flagged the gap (M5.f, wide-metal spacing). The tabs now overlap the plates.
- VBN crosses the east VSS shield to reach error_amp's west pin, so the shield was broken there. That left error_amp's VSS rail, second_stage's VSS pin and the west shield joined to the rest of VSS only through the substrate. signoff's LVS found it ("reaches the rest of its net only through the well or substrate"), although netgen had matched. A Metal2 jumper under VBN now joins the two shields above the crossing.
- bias_gen's VIN rail was fed from a TopMetal2 drop whose Metal1 pad missed the rail by 0.5 um, which LVS showed as bias_gen's whole VIN on a net of its own. The drop's Metal1 now runs up into the rail.
- Two via pads 0.59 um apart on the ON line left a 0.185 um notch on Metal2 and Metal3. The pads are joined.

## Figures the script prints

The figures below are from `make layout` on the drawn macro (script geometry and Magic's extraction of the top cell, capacitance only).

| quantity | figure |
|---|---|
| VIN pin to MP's sources | 0.1250 ohm, all in power_stage's own path, since the pin is its TopMetal2 bar |
| MP's drains to the VOUT pin | 0.1409 ohm: 33 TopVia2 cuts from the pin onto power_stage's VOUT strap, then the leaf's path |
| densest piece at 10 mA | 26 % of the rule of the SG13G2 Process Specification, section 2.15, given at 105 C |

## ON into power_stage
The V2 clamp in power_stage takes its gate from ON, so ON now leaves its Metal3 line between enable and bias_gen eastward to x = 50 um, drops on Metal5 down the west gap over HOLD's Metal2 and enters power_stage's east edge on Metal2 level with the bottom of the lower row. Metal4 was not free there, because V1 crosses the gap on Metal4 at y = 79.65 um. The macro's DRC and LVS passed with it (`signoff run signoff/lioq_ldo.toml --only drc,lvs`), and the top's extraction puts 4.77 fF on ON, 0.33 fF of it to HOLD, while V1 keeps 15.59 fF of top wiring (15.60 fF before).

## current_limit
current_limit (19.88 um by 13.33 um) sits at (106.4, 24.0), in the part of overshoot's outline east of Cr that holds no shapes, so the macro keeps its 57,742 um2. The overlap is only of outlines, and the macro's DRC and LVS passed with it. ISP, IMP and LIFT leave power_stage's east edge below ON and rise to Metal4 in the west gap, at x = 50.7, 51.5 and 52.3 um, west of the VBP lines. They cross the south channel below y = 41 um, where V1's Metal4 drop at x = 54.5 um starts, and run east under VOUT's Metal5 to current_limit's west pins. KICK leaves power_stage's lowest east pin, drops on Metal4 at x = 50 um over the new VSS line and runs east on Metal3 above them. VIN is tapped on Metal1 from overshoot's feed off power_stage's lower strap, ON comes from power_stage's ON stack down a Metal4 drop at x = 53 um and runs on Metal1, and VSS runs on Metal3 from the west edge's Metal4 line. VOUT drops from the spine on Metal5 west of the cell, 0.75 um clear of Cr's plate (the wide-metal spacing of 0.6 um). The same Metal1 ON line runs west to the margin and down into overshoot's new ON pin, the clamp of its follower node.

Two slips on the way: Metal4 lines of 0.28 um width joined at their centres left a corner-to-corner width of 0.198 um (M4.a, 0.2 um), so the lines are 0.3 um wide; and KICK's first drop on Metal3 crossed the VSS line on Metal3 and joined the two, which `layout/top_wiring.py` refused before LVS ran.

The power paths are judged at the limit's held 35 mA: 0.1248 ohm from the VIN pin to MP's sources and 0.1403 ohm from MP's drains to the VOUT pin, with the densest piece (power_stage's stripes) at 91 % of its rule (`make layout`, script geometry). The first route put ON beside V1's Metal4 drop and KICK across V1's Metal3 row, and V1's wiring grew from 15.58 to 16.48 fF. ON now drops on Metal3 and runs on Metal1 above the VSS line, KICK runs below the other three, and V1's Metal3 row sits 1.2 um above the VIN shield (0.8 um before), so V1 reads 15.77 fF; V2 reads 5.78 fF against 5.65 fF. A VSS drop for current_limit from error_amp's rail at the east gap took another 0.15 fF off V1, but on that netlist the regulator's load step at slow stopped with 'Timestep too small' on the supply ramp, so VSS stays on its line along the channel.
