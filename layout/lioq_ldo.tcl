# lioq_ldo macro: the nine leaves placed, strapped and pinned, written to lioq_ldo.gds, lioq_ldo.lef
# and top_wiring.spice in the working folder, which holds the leaves' GDS (um throughout)

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] path_resistance.tcl]

# Leaf origins. The floorplan, south to north: overshoot along the south edge, with
# current_limit in the free part of its outline east of Cr; power_stage on the west edge
# with the VIN and VOUT pins, second_stage east of it and error_amp east of that; enable
# over power_stage and bias_gen over both in the north-west corner; the divider in the
# north-east corner over error_amp, its trim and sense pins on the east edge; power_good
# in the channel between bias_gen and the divider, beside the divider's PGS pin, with PG
# led along a strip over the north edge to the east edge.
set leaves {
    xos   overshoot         3.0   -0.12
    xpw   power_stage       3.0   48.85
    xss   second_stage     55.5   48.5
    xea   error_amp       115.1   48.5
    xfb   feedback_divider 129.0 115.6
    xen   enable            3.0   90.5
    xbias bias_gen          3.0  136.0
    xcl   current_limit   106.4   24.0
    xpg   power_good      108.5  141.0
}
set width 222.0
set height 262.0

# the leaves' pins that the north channel meets, in leaf coordinates: bias_gen's on its south
# edge and enable's on its north edge
set bias_ports {ON 41.0 OFF 44.0 HOLD 46.5 VBPS 70.0 VBP 84.0 VBPC 87.0 VBN 90.0 VBNC 93.0 VREF 96.0 VOUT 99.0}
set bias_height 119.83
set enable_ports {VOUT 34.5 OFF 36.81 ON 40.415 EN 43.5}
set enable_width 44.0
set enable_height 32.0

# point of a leaf, in the macro
proc at {inst x y} {
    lassign $::origin($inst) x0 y0
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# a net's name on a piece of its top-level wire, for the extraction
proc name {net layer x y} {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
}

# wires of half width 0.15 unless given
proc h {layer y x1 x2 {half 0.15}} { hline $layer $y $x1 $x2 $half }
proc v {layer x y1 y2 {half 0.15}} { vline $layer $x $y1 $y2 $half }

# vias from metal $from up to metal $to at one point, with a 0.4 um pad on every metal, so that
# a wire may end at the via from any side
proc via {from to x y} {
    for {set m $from} {$m <= $to} {incr m} {
        rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    stack $from $to $x $y
}

# TopMetal2 down to metal $from at one point: TopVia2 over TopVia1 over the small stack,
# with 2.4 um pads on both top metals
proc drop {x y {from 1}} {
    rect metal7 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect metal6 [expr {$x - 1.2}] [expr {$y - 1.2}] [expr {$x + 1.2}] [expr {$y + 1.2}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    if {$from < 5} {
        via $from 5 $x $y
    }
}

proc build {} {
    global width height
    drc off
    gds readonly true
    gds rescale false
    foreach {inst cell x y} $::leaves {
        if {![file exists $cell.gds]} {
            error "leaf $cell.gds is missing; make layout draws every leaf first"
        }
        gds read $cell.gds
    }
    load lioq_ldo
    units microns
    foreach {inst cell x y} $::leaves {
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $inst
        set ::origin($inst) [list $x $y]
    }

    # ------------------------------------------------------------------ VOUT
    # A Metal5 spine south of the stages joins overshoot, second_stage and error_amp. The
    # load current leaves power_stage's VOUT strap through TopVia2 into the VOUT pin on
    # TopMetal2, which runs on south over the spine and drops onto it.
    rect metal5 17.5 43.5 221.9 47.0
    rect metal5 65.3 38.0 102.5 43.5
    rect metal5 56.0 47.0 83.0 49.5
    rect metal5 186.0 47.0 221.9 49.5
    set vout_x1 17.5
    set vout_x2 39.0
    lassign [at xpw 0 16.2] - strap_y1
    lassign [at xpw 0 22.2] - strap_y2
    rect metal7 $vout_x1 43.5 $vout_x2 $strap_y2
    set vout_cuts [cuts via6 $vout_x1 $strap_y1 $vout_x2 $strap_y2 0.9 1.06 0.5]
    rect metal6 $vout_x1 43.5 $vout_x2 47.0
    cuts via6 $vout_x1 43.5 27.5 47.0 0.9 1.06 0.5
    cuts via5 29.0 43.5 $vout_x2 47.0 0.42 0.42 0.42
    name VOUT metal5 120.0 45.0

    # ------------------------------------------------------------------ VIN
    # TopMetal2 along the west edge over power_stage's bar, and a strap east across the
    # macro north of error_amp, which drops to error_amp and to the divider
    rect metal7 0 48.5 15.0 $height
    rect metal7 0 99.0 221.0 105.0
    # overshoot from power_stage's lower strap
    rect metal1 25.9 37.9 26.5 40.0
    via 1 2 26.2 39.8
    v metal2 26.2 38.8 49.15 0.2
    # error_amp
    v metal1 150.6 95.6 97.45 0.2
    drop 150.6 97.2
    rect metal7 149.4 97.0 151.8 99.0
    # divider, on its TopMetal1 foot
    rect metal6 199.7 99.0 218.6 110.3
    set fb_cuts [cuts via6 199.7 99.0 218.6 105.0 0.9 1.06 0.5]
    name VIN metal7 100.0 102.0

    # ------------------------------------------------------------------ VSS
    # pin on TopMetal2 over overshoot's west end, down to a Metal4 line along the west edge
    rect metal6 0.3 1.5 2.7 7.0
    rect via6 0.55 2.55 2.45 4.45
    rect via5 1.39 5.69 2.01 6.31
    via 4 5 1.7 6.0
    v metal4 1.7 2.0 [lindex [at xbias 0 0] 1] 0.5
    # overshoot
    via 1 4 1.7 12.48
    rect metal1 1.3 12.28 4.0 12.68

    # ------------------------------------------------------------------ OFF
    v metal3 0.65 16.14 133.0
    h metal3 16.28 0.5 3.5 0.14

    # ------------------------------------------------------------------ south channel
    # VBP between VIN shields, and V1 over the upper shield, from the west gap to
    # overshoot's pins; V1 1.2 um above the shield, to keep it off the shield and off the
    # current limit's lines that pass under it
    h metal3 39.0 14.4 50.8
    h metal3 39.8 15.0 51.6
    h metal3 40.6 14.4 52.4
    h metal3 41.8 37.6 54.5
    foreach y {39.0 40.6} {
        via 2 3 26.2 $y
    }
    v metal2 15.0 38.2 39.8
    via 2 3 15.0 39.8
    v metal2 37.6 38.2 41.8
    via 2 3 37.6 41.8

    # ------------------------------------------------------------------ west gap
    # between power_stage and enable on the west and second_stage on the east: HOLD, then
    # VBP between VIN shields on Metal2, V2 on Metal3, V1 on Metal4, VOUT on Metal3
    via 2 3 50.8 39.0
    via 2 3 51.6 39.8
    via 2 3 52.4 40.6
    v metal2 50.8 38.8 128.4
    v metal2 51.6 39.6 129.2
    v metal2 52.4 40.4 130.0
    name VBP metal2 51.6 60.0
    # HOLD into power_stage's east edge
    v metal2 50.0 82.15 130.0
    h metal2 82.35 49.3 50.15 0.2
    name HOLD metal2 50.0 100.0
    # V1: overshoot, power_stage, then east across second_stage on Metal4
    via 3 4 54.5 41.8
    v metal4 54.5 41.6 79.8
    h metal4 79.65 49.9 114.2
    via 2 4 49.9 79.65
    rect metal2 49.3 79.45 50.1 79.85
    name V1 metal4 80.0 79.65
    # V2 from power_stage's north edge round to second_stage's west edge
    lassign [at xpw 3.2 38.4] v2_x v2_y
    v metal2 $v2_x [expr {$v2_y - 0.25}] 88.6 0.2
    via 2 3 $v2_x 88.6
    h metal3 88.6 $v2_x 53.4
    v metal3 53.4 88.6 111.6
    via 2 3 53.4 111.6
    h metal2 111.6 53.4 55.9 0.2
    name V2 metal3 30.0 88.6
    # VOUT up to enable and bias_gen
    via 3 5 55.3 45.0
    v metal3 55.3 45.0 127.0

    # ------------------------------------------------------------------ east gap
    # between second_stage and error_amp: VBN between VSS shields on Metal3, V1 on Metal5
    v metal3 111.6 49.2 125.0
    v metal3 112.4 74.86 125.0
    v metal3 113.2 49.2 74.4
    v metal3 113.2 75.6 125.0
    h metal3 50.2 111.6 113.2
    # the shields joined again above VBN's crossing, by Metal2 under VBN
    foreach x {111.6 113.2} {
        via 2 3 $x 90.0
    }
    h metal2 90.0 111.6 113.2
    h metal3 75.0 112.4 115.5 0.14
    name VBN metal3 112.4 90.0
    # error_amp's VSS rail and second_stage's VSS pin
    via 1 3 113.2 49.35
    rect metal1 113.0 49.205 115.9 49.55
    via 1 3 111.6 108.4
    h metal1 108.4 110.8 111.8 0.2
    # V1 from the crossing up to second_stage's east pin
    via 4 5 114.2 79.65
    v metal5 114.2 79.5 115.85
    via 2 5 114.2 115.7
    h metal2 115.7 110.8 114.2 0.2

    # ------------------------------------------------------------------ error_amp's north channel
    # Rows on Metal3 from the pins west to the east channel, in the order of its columns,
    # so that no row crosses a column: VBP and VBPC between VIN shields, VBNC between VSS
    # shields, VREF between VSS shields. V1 runs on Metal5 under them, EN on Metal4 over them.
    set rows {
        100.6 VIN  183.65
        101.4 VBP  178.1
        102.2 VIN  183.65
        103.0 VBPC 181.1
        103.8 VIN  183.65
        104.6 VSS  180.1
        105.4 VBNC 179.6
        106.2 VSS  180.1
        107.0 VREF 221.9
        107.8 VSS  221.5
    }
    set column 115.0
    foreach {y net x2} $rows {
        h metal3 $y $column $x2
        via 2 3 $column $y
        lappend ::columns $net $column $y
        set column [expr {$column + 0.7}]
    }
    set en_column $column
    # the bias pins of error_amp's north edge
    foreach {net x y} {VBP 178.1 101.4 VBPC 181.1 103.0 VBNC 179.6 105.4} {
        v metal4 $x 96.0 [expr {$y + 0.2}] 0.14
        via 3 4 $x $y
    }
    # VIN shields tied to the strap at their east end
    v metal3 183.5 100.45 103.95
    drop 183.5 102.2 3
    # V1
    v metal4 176.6 96.0 99.75 0.14
    via 4 5 176.6 99.6
    h metal5 99.6 114.2 176.6
    # VFB into the divider's south pin
    # the VREF pin is 0.5 um away, so this via has no pad on Metal4
    v metal4 140.0 96.0 98.3 0.14
    rect metal2 139.8 97.8 140.2 98.2
    stack 2 4 140.0 98.0
    h metal2 98.0 140.0 153.0
    v metal2 153.0 98.0 109.8
    via 2 3 153.0 109.8
    v metal3 153.0 109.6 110.4 0.14
    name VFB metal2 146.0 98.0
    # VREF
    v metal4 140.5 96.0 107.2 0.14
    via 3 4 140.5 107.0
    # EN
    h metal4 108.6 $en_column 222.0
    # divider's VOUT, from error_amp's VOUT plate
    rect metal5 191.9 93.0 193.3 109.6
    via 1 5 192.6 109.3
    v metal1 192.6 109.1 110.4 0.2


    # ------------------------------------------------------------------ north channel
    # Between second_stage and enable below and bias_gen above. Rows on Metal3 run west from
    # the east channel's columns, each between its shields, and rise on Metal2 into
    # bias_gen's south pins, so no row crosses a column: VBN between VSS shields; VBP and
    # VBPC between VIN shields, VBP on to the west gap; VBNC and VREF between VSS shields.
    # VOUT and EN cross them on Metal4.
    lassign [at xbias 0 0] bias_x0 pin_y
    set rise [expr {$pin_y + 0.5}]
    foreach {net x} $::bias_ports {
        set bias_x($net) [expr {$bias_x0 + $x}]
    }
    set north {
        126.0 VSS  92.5
        126.8 VBN  -
        127.6 VSS  92.5
        128.4 VIN  50.8
        129.2 VBP  51.6
        130.0 VIN  52.4
        130.8 VBPC -
        131.6 VIN  89.3
        132.4 VSS  95.3
        133.2 VBNC -
        134.0 VSS  95.3
        134.8 VREF -
    }
    # the east channel's columns up to their rows
    foreach {net x y} $::columns {
        set column_x($net,$y) $x
    }
    set ends {VIN,100.6 128.4 VBP,101.4 129.2 VIN,102.2 130.0 VBPC,103.0 130.8 VIN,103.8 131.6
              VSS,104.6 136.0 VBNC,105.4 133.2 VSS,106.2 136.0 VREF,107.0 134.8 VSS,107.8 206.1}
    foreach {key top} $ends {
        set x $column_x($key)
        v metal2 $x [lindex [split $key ,] 1] $top
        set at_row($top) $x
    }
    foreach {y net x1} $north {
        if {$x1 eq "-"} {
            set x1 $bias_x($net)
        }
        switch -- $net {
            VBN { set x2 112.4 }
            VSS {
                set x2 [expr {$y == 126.0 ? 111.6 : $column_x(VSS,104.6)}]
                if {$y == 127.6} { set x2 $column_x(VSS,107.8) }
                if {$y == 134.0} { set x2 $column_x(VSS,106.2) }
            }
            default { set x2 $at_row($y) }
        }
        h metal3 $y $x1 $x2
        if {[info exists bias_x($net)]} {
            via 2 3 $bias_x($net) $y
            v metal2 $bias_x($net) $y $rise
        }
    }
    foreach {x y} [list $column_x(VSS,104.6) 132.4 $column_x(VSS,106.2) 134.0 $column_x(VSS,107.8) 127.6 \
                       $column_x(VIN,100.6) 128.4 $column_x(VBP,101.4) 129.2 $column_x(VIN,102.2) 130.0 \
                       $column_x(VBPC,103.0) 130.8 $column_x(VIN,103.8) 131.6 $column_x(VBNC,105.4) 133.2 \
                       $column_x(VREF,107.0) 134.8 50.8 128.4 51.6 129.2 52.4 130.0] {
        via 2 3 $x $y
    }
    # the east gap's Metal3 lines end at their rows
    v metal3 111.6 125.0 126.0
    v metal3 112.4 125.0 126.8
    v metal3 113.2 125.0 125.6
    h metal3 125.6 113.2 $column_x(VSS,107.8)
    via 2 3 $column_x(VSS,107.8) 125.6
    name VBPC metal3 100.0 130.8
    name VBNC metal3 100.0 133.2
    name VREF metal3 110.0 134.8

    # VSS: a Metal1 line under bias_gen's south rail, from the west edge to the east
    # channel, and on to the divider's west pin
    rect metal1 0.5 [expr {$pin_y - 0.7}] 121.5 [expr {$pin_y + 0.6}]
    via 1 4 1.7 [expr {$pin_y - 0.05}]
    foreach key {VSS,104.6 VSS,106.2 VSS,107.8} {
        via 1 2 $column_x($key) [expr {$pin_y - 0.05}]
    }
    lassign [at xfb -5.8 90.5] fb_vss_x fb_vss_y
    via 1 2 $column_x(VSS,107.8) $fb_vss_y
    h metal1 $fb_vss_y [expr {$column_x(VSS,107.8) - 0.2}] $fb_vss_x 0.2

    # second_stage's VIN from the lowest VIN row
    lassign [at xss 10.54 76.6] ss_vin_x ss_vin_y
    v metal1 $ss_vin_x [expr {$ss_vin_y - 0.3}] 128.4
    via 1 3 $ss_vin_x 128.4

    # VBPS from bias_gen into second_stage's north pin, between VIN shields
    lassign [at xss 25.87 76.6] ss_vbp_x ss_vbp_y
    set x $bias_x(VBPS)
    v metal2 $x 126.4 $rise
    h metal2 126.4 $x $ss_vbp_x
    v metal2 $ss_vbp_x [expr {$ss_vbp_y - 0.3}] 126.4
    h metal2 125.6 [expr {$x - 1.0}] [expr {$ss_vbp_x - 0.7}]
    h metal2 127.2 [expr {$x + 0.7}] [expr {$ss_vbp_x + 1.0}]
    via 2 3 [expr {$x - 1.0}] 125.6
    v metal3 [expr {$x - 1.0}] 125.6 128.4
    via 2 3 [expr {$ss_vbp_x + 1.0}] 127.2
    v metal3 [expr {$ss_vbp_x + 1.0}] 127.2 128.4
    name VBPS metal2 [expr {($x + $ss_vbp_x) / 2.0}] 126.4

    # HOLD into bias_gen's pin
    v metal2 50.0 130.0 [expr {$pin_y - 0.5}]
    h metal2 [expr {$pin_y - 0.5}] $bias_x(HOLD) 50.0
    v metal2 $bias_x(HOLD) [expr {$pin_y - 0.5}] $rise

    # VOUT from the west gap east on Metal4 to bias_gen, and west on Metal3 to enable
    via 3 4 55.3 127.0
    h metal4 127.0 55.3 $bias_x(VOUT)
    v metal4 $bias_x(VOUT) 127.0 [expr {$pin_y - 0.4}]
    via 2 4 $bias_x(VOUT) [expr {$pin_y - 0.4}]
    v metal2 $bias_x(VOUT) [expr {$pin_y - 0.4}] $rise
    lassign [at xen 0 $::enable_height] en_x0 en_top
    foreach {net x} $::enable_ports {
        set enable_x($net) [expr {$en_x0 + $x}]
    }
    h metal3 124.0 $enable_x(VOUT) 55.3
    via 2 3 $enable_x(VOUT) 124.0
    v metal2 $enable_x(VOUT) [expr {$en_top - 0.3}] 124.0

    # EN from enable's pin east on Metal4 to the east channel's column
    via 2 4 $enable_x(EN) 125.8
    v metal2 $enable_x(EN) [expr {$en_top - 0.3}] 125.8
    h metal4 125.8 $enable_x(EN) $en_column
    v metal4 $en_column 108.6 125.8

    # ON and OFF between enable and bias_gen, OFF on to the west edge
    foreach net {ON OFF} y {132.0 133.0} {
        v metal2 $enable_x($net) [expr {$en_top - 0.3}] $y
        via 2 3 $enable_x($net) $y
        h metal3 $y $enable_x($net) $bias_x($net) 0.2
        # pads closer than a Metal2 space are joined
        if {abs($bias_x($net) - $enable_x($net)) < 1.0} {
            h metal2 $y $enable_x($net) $bias_x($net) 0.2
        }
        via 2 3 $bias_x($net) $y
        v metal2 $bias_x($net) $y $rise
    }
    h metal3 133.0 0.65 $enable_x(OFF)
    name ON metal3 [expr {($enable_x(ON) + $bias_x(ON)) / 2.0}] 132.0

    # ON on east to the west gap and down it on Metal5, over HOLD, into power_stage's east
    # edge for the V2 clamp
    lassign [at xpw 0 4.9] - on_y
    h metal3 132.0 $bias_x(ON) 50.0 0.2
    via 3 5 50.0 132.0
    v metal5 50.0 $on_y 132.0
    via 2 5 50.0 $on_y
    h metal2 $on_y 49.3 50.2 0.2
    name OFF metal3 0.65 110.0

    # enable's rails: VIN from the west gap's VIN shield, VSS from the west edge
    lassign [at xen 0 0] - en_y0
    set en_vin_y [expr {$en_top - 0.3}]
    h metal1 $en_vin_y [expr {$en_x0 + $::enable_width - 1.0}] 50.8 0.2
    via 1 2 50.8 $en_vin_y
    via 1 4 1.7 [expr {$en_y0 + 0.3}]
    rect metal1 1.3 [expr {$en_y0 + 0.1}] [expr {$en_x0 + 1.0}] [expr {$en_y0 + 0.5}]

    # bias_gen's VIN rail from the west TopMetal2 bar
    lassign [at xbias 0 $::bias_height] - bias_top
    drop 1.5 [expr {$bias_top - 1.3}]
    rect metal1 1.3 [expr {$bias_top - 1.5}] $bias_x0 $bias_top
    rect metal1 1.3 [expr {$bias_top - 0.6}] [expr {$bias_x0 + 1.0}] $bias_top


    # ------------------------------------------------------------------ current limit
    # The replicas' currents and the lifts' gate line leave power_stage's east edge below
    # ON, rise to Metal4 in the west gap and run east along the south channel under the
    # VOUT spine, down to current_limit's west pins, and the kick's line below them. VIN
    # and ON (Metal1) and VSS (Metal3) run from the west above them, and VOUT drops from
    # the spine on Metal5.
    lassign [at xcl 0 0] cl_x cl_y
    foreach {net pin_y column row} {IMP 1.1 50.7 39.45 ISP 2.1 51.5 40.05 LIFT 3.1 52.3 40.65} {
        lassign [at xpw 46.48 $pin_y] - y
        h metal2 $y 49.3 50.0 0.2
        via 2 4 50.0 $y
        h metal4 $y 50.0 $column
        v metal4 $column $row $y
        set cl_column($net) $column
        set cl_row($net) $row
    }
    foreach {net pin_y drop} {IMP 10.3 1.6 ISP 12.96 0.8 LIFT 6.6 3.2} {
        set x [expr {$cl_x - $drop}]
        set y [expr {$cl_y + $pin_y}]
        h metal4 $cl_row($net) $cl_column($net) $x
        via 2 4 $x $cl_row($net)
        v metal2 $x $y $cl_row($net)
        h metal2 $y $x [expr {$cl_x + 0.3}] 0.14
        name $net metal4 80.0 $cl_row($net)
    }

    # KICK from power_stage's lowest pin down the west gap on Metal4 and east below the
    # others, all four under V1's Metal3 row and below the foot of its Metal4 drop
    lassign [at xpw 46.48 0.1] - y
    h metal2 $y 49.3 50.0 0.2
    via 2 4 50.0 $y
    v metal4 50.0 38.85 $y
    h metal4 38.85 50.0 [expr {$cl_x - 2.4}]
    via 2 4 [expr {$cl_x - 2.4}] 38.85
    v metal2 [expr {$cl_x - 2.4}] [expr {$cl_y + 8.0}] 38.85
    h metal2 [expr {$cl_y + 8.0}] [expr {$cl_x - 2.4}] [expr {$cl_x + 0.3}] 0.14
    name KICK metal4 80.0 38.85

    # VOUT from the spine down to the south pin
    set x [expr {$cl_x - 3.0}]
    set y [expr {$cl_y - 0.7}]
    v metal5 $x $y 43.8 0.15
    via 2 5 $x $y
    h metal2 $y $x [expr {$cl_x + 4.9}]
    v metal2 [expr {$cl_x + 4.9}] $y [expr {$cl_y + 0.4}]

    # VIN on Metal1 from overshoot's feed off power_stage's lower strap
    via 1 2 26.2 42.9
    h metal1 42.9 26.2 [expr {$cl_x + 9.0}]
    via 1 2 [expr {$cl_x + 9.0}] 42.9
    v metal2 [expr {$cl_x + 9.0}] [expr {$cl_y + 13.0}] 42.9

    # ON from power_stage's ON stack, east on Metal3 and down the gap east of the VBP lines,
    # then on Metal1 above the VSS line, 2.6 um clear of V1's Metal3 row: beside V1's
    # Metal4 drop on Metal4 it put 0.65 fF on V1
    lassign [at xpw 0 4.9] - on_y
    h metal3 $on_y 50.0 53.0
    v metal3 53.0 44.0 $on_y
    via 1 3 53.0 44.0
    h metal1 44.0 53.0 [expr {$cl_x + 20.7}]
    via 1 2 [expr {$cl_x + 20.7}] 44.0
    v metal2 [expr {$cl_x + 20.7}] [expr {$cl_y + 10.5}] 44.0
    h metal2 [expr {$cl_y + 10.5}] [expr {$cl_x + 19.5}] [expr {$cl_x + 20.7}]

    # ON on into overshoot's west pin, the clamp of its follower node: west on Metal1 from
    # the ON line's drop, down beside the west edge on Metal2
    lassign [at xos 0 33.4] - os_on_y
    h metal1 44.0 2.2 53.0
    via 1 2 2.2 44.0
    v metal2 2.2 $os_on_y 44.0
    via 2 3 2.2 $os_on_y
    h metal3 $os_on_y 2.2 3.3 0.14

    # VSS from the west edge's Metal4 VSS line. A drop from error_amp's rail at the east gap
    # took 0.15 fF off V1, but the regulator's load step at slow then stopped with
    # 'Timestep too small' on the supply ramp, so this line stays.
    via 3 4 1.7 43.3
    h metal3 43.3 1.7 [expr {$cl_x + 22.7}]
    via 2 3 [expr {$cl_x + 22.7}] 43.3
    v metal2 [expr {$cl_x + 22.7}] [expr {$cl_y - 1.5}] 43.3
    h metal2 [expr {$cl_y - 1.5}] [expr {$cl_x + 10.5}] [expr {$cl_x + 22.7}]
    v metal2 [expr {$cl_x + 10.5}] [expr {$cl_y - 1.5}] [expr {$cl_y + 0.4}]

    # ------------------------------------------------------------------ power-good
    # power_good's pins, in its own coordinates: OFF, HOLD, VBN, VREF and VOUT on Metal2
    # and VSS on Metal1 along its south edge, VIN on Metal1 at its west edge level with
    # bias_gen's top rail, PG on Metal2 at its north edge and PGS on Metal4 at its east edge,
    # level with the divider's PGS pin
    lassign [at xpg 0 0] pg_x pg_y
    set pg_south [expr {$pg_y - 0.4}]
    # OFF, HOLD and VBN on Metal4 rows just inside bias_gen's south edge, from their pins'
    # Metal2 rises east to power_good, 1.6 um apart, the row that starts furthest east
    # lowest, so none crosses another
    foreach {net start_y row x} {OFF 136.0 139.8 0.8 HOLD 136.3 138.2 1.8 VBN 135.0 136.6 2.8} {
        set x0 $bias_x($net)
        set x1 [expr {$pg_x + $x}]
        via 2 4 $x0 $start_y
        v metal4 $x0 $start_y $row
        h metal4 $row $x0 $x1
        v metal4 $x1 $row $pg_south
        via 2 4 $x1 $pg_south
        v metal2 $x1 $pg_south [expr {$pg_y + 0.3}]
    }
    # VREF from the end of its north-channel row, and VOUT from the top of bias_gen's Metal4
    # rise, east under the rows and up on Metal5 over them
    set x [expr {$pg_x + 4.6}]
    via 3 5 $x 134.8
    v metal5 $x 134.8 $pg_south
    via 2 5 $x $pg_south
    v metal2 $x $pg_south [expr {$pg_y + 0.3}]
    set x [expr {$pg_x + 7.4}]
    h metal4 135.5 $bias_x(VOUT) $x
    via 4 5 $x 135.5
    v metal5 $x 135.5 $pg_south
    via 2 5 $x $pg_south
    v metal2 $x $pg_south [expr {$pg_y + 0.3}] 0.3
    # VSS from the divider's VSS column east of the cell, VIN from bias_gen's top rail
    rect metal1 [expr {$pg_x + 9.5}] [expr {$pg_y - 0.7}] [expr {$pg_x + 10.5}] [expr {$pg_y + 0.3}]
    h metal1 [expr {$pg_y - 0.5}] [expr {$pg_x + 10.0}] $column_x(VSS,107.8) 0.2
    via 1 2 $column_x(VSS,107.8) [expr {$pg_y - 0.5}]
    rect metal1 [expr {$bias_x0 + 104.5}] [expr {$bias_top - 0.6}] [expr {$pg_x + 0.5}] $bias_top
    # PGS across to the divider's west pin, 2 um lower than power_good's
    lassign [at xfb -6.5 70.47] fb_pgs_x fb_pgs_y
    lassign [at xpg 12.2 47.07] - pg_pgs_y
    set jog [expr {$fb_pgs_x - 0.6}]
    h metal4 $pg_pgs_y [expr {$pg_x + 11.7}] [expr {$jog + 0.14}] 0.14
    v metal4 $jog [expr {$fb_pgs_y - 0.14}] [expr {$pg_pgs_y + 0.14}] 0.14
    h metal4 $fb_pgs_y [expr {$jog - 0.14}] [expr {$fb_pgs_x + 0.5}] 0.14
    name PGS metal4 [expr {$fb_pgs_x - 0.5}] $fb_pgs_y
    # PG up from power_good's north edge and east on Metal3 over the divider's top to its pin
    lassign [at xpg 6.0 115.43] pg_out_x pg_out_y
    set pg_row [expr {$height - 1.0}]
    v metal2 $pg_out_x [expr {$pg_out_y - 0.3}] $pg_row
    via 2 3 $pg_out_x $pg_row
    h metal3 $pg_row $pg_out_x $width
    name PG metal3 180.0 $pg_row

    # ------------------------------------------------------------------ pins
    pin VIN metal7 0 48.5 15.0 87.25
    port use power
    port class inout
    pin VOUT metal7 $vout_x1 43.5 $vout_x2 $strap_y2
    port use power
    port class output
    pin VSS metal7 0 1.0 15.0 37.0
    port use ground
    port class inout
    foreach {net layer y} {TRIM0 metal3 36.5 TRIM1 metal3 25.5 TRIM2 metal3 14.5 TRIM3 metal3 3.5 VSNS metal2 44.5} {
        lassign [at xfb 93.0 $y] x yy
        pin $net $layer [expr {$x - 0.5}] [expr {$yy - 0.14}] $x [expr {$yy + 0.14}]
        port use signal
        port class input
    }
    pin VREF metal3 [expr {$width - 0.5}] 106.86 $width 107.14
    port use signal
    port class input
    pin EN metal4 [expr {$width - 0.5}] 108.46 $width 108.74
    port use signal
    port class input
    pin PG metal3 [expr {$width - 0.5}] [expr {$pg_row - 0.14}] $width [expr {$pg_row + 0.14}]
    port use signal
    port class output

    # the macro's outline
    select top cell
    box values 0 0 $width $height
    property FIXED_BBOX [box values]
    units microns
    puts [format "lioq_ldo: %.1f x %.1f um, %.0f um2 = %.4f mm2 (budget 64,000 um2)" \
              $width $height [expr {$width * $height}] [expr {$width * $height * 1e-6}]]
    if {$width * $height > 64000} {
        error "the macro is over its 64,000 um2"
    }

    # power paths from the pins to MP, with power_stage's own part as its script counted it
    set in [open power_stage.paths]
    set paths [read $in]
    close $in
    set vin_path [dict get $paths vin]
    set vout_path [concat \
        [list [list metal TopMetal2 [expr {$strap_y2 - $strap_y1}] [expr {$vout_x2 - $vout_x1}] 1 through]] \
        [list [list via TopVia2 $vout_cuts]] \
        [lrange [dict get $paths vout] 1 end]]
    puts "lioq_ldo: VIN pin is power_stage's TopMetal2 bar, so its path is the leaf's"
    path::check VIN $vin_path 35.0 0.5
    puts "lioq_ldo: VOUT pin over power_stage's VOUT strap, TopVia2 into its TopMetal1"
    path::check VOUT $vout_path 35.0 0.5

    gds write lioq_ldo.gds
    lef write lioq_ldo.lef -hide

    # capacitance only, for the wiring include that layout/top_wiring.py writes from lioq_ldo.ext
    extract style ngspice()
    extract all
}

if {[catch build message]} {
    puts stderr "lioq_ldo layout failed: $message"
    exit 1
}
exit 0
