# power_good layout from the kit's device generators, written to power_good.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# Every transistor is a one-finger generator unit, as in bias_gen. Units sit in
# rows of ringed groups; each terminal off its group's ring net rises on Metal2
# to a Metal3 track of its net in the channel above the row, and tracks of one
# net in different channels meet on that net's Metal4 spines.

# from a unit's channel edge to its ring's centre line, clear of the ring's implants
set ring_gap 0.8
set track_pitch 0.5
# left edge of the rows; the pins' spines stand west of it
set row_x0 4.4

# name type w l drain gate source
set devices {
    XMt p 0.5 6 tail VBP VIN        XMa p 3 4 na PGS tail
    XMb p 3 4 out1 VREF tail        XMsp p 0.3 6 out2 VBP VIN
    XMib p 0.3 8 nib VBP VIN        XMco p 1 1 m c VIN
    XMna n 4 4 na na VSS            XMnb n 4 4 out1 na VSS
    XMnh n 2 4 na na nh             XMhs n 1 1 nh cmd VSS
    XMs n 1 1 out2 out1 VSS         XMc1 n 1 1 b a VSS
    XMni n 3.75 2 m m VSS           XMno n 0.5 2 g m VSS
    XMnd n 0.5 2 d m VSS            XMgd n 1 0.5 g d VSS
    XMpd n 1 0.5 PG cmd_n VSS
    XMhi_n n 0.5 0.5 hold_n HOLD VSS  XMgn1 n 0.5 0.5 cmd out2 VSS
    XMgn2 n 0.5 0.5 cmd hold_n VSS    XMgn3 n 0.5 0.5 cmd OFF VSS
    XMci_n n 0.5 0.5 cmd_n cmd VSS    XMbo n 0.5 0.5 b cmd_n VSS
    XMbd n 0.5 0.5 b d VSS            XMdr n 0.5 0.5 d cmd_n VSS
    XMibs p 0.5 0.5 b cmd_n nib       XMhi_p p 0.5 0.5 hold_n HOLD VIN
    XMg1 p 0.5 0.5 ng1 hold_n VIN     XMg2 p 0.5 0.5 ng2 out2 ng1
    XMg3 p 0.5 0.5 cmd OFF ng2        XMci_p p 0.5 0.5 cmd_n cmd VIN
    XMgu p 1 0.5 g cmd VOUT           XMpu p 1 0.5 PG g VOUT
    XMr p 0.3 3 d g VOUT
}
foreach {name type w l d g s} $devices {
    set device($name) [list $type $w $l $d $g $s]
}
# XMcp and XMc2 are 9 um wide, drawn as three 3 um units each
for {set k 1} {$k <= 3} {incr k} {
    set device(XMcp_$k) {p 3 1 c c VIN}
    set device(XMc2_$k) {n 3 1 c b a}
}

# Rows from the bottom; a group is {type ring_net units}. The mirror and the
# hysteresis diode stand side by side, and so do the input pair.
set rows {
    {
        {n VSS {XMnh XMna XMnb XMs XMhs XMc1 XMc2_1 XMc2_2 XMc2_3 XMni XMno XMnd XMgd XMpd}}
    }
    {
        {p VIN {XMt XMa XMb XMsp XMib XMcp_1 XMcp_2 XMcp_3 XMco}}
    }
    {
        {n VSS {XMhi_n XMgn1 XMgn2 XMgn3 XMci_n XMbo XMbd XMdr}}
        {p VIN {XMibs XMhi_p XMg1 XMg2 XMg3 XMci_p}}
        {p VOUT {XMgu XMpu XMr}}
    }
}

# spines of the west pins, in order from the edge
set west_pins {VIN VSS VOUT VBP HOLD OFF}

# half extent of a unit along the row, to the edge of its drain or source Metal1
proc half {name} {
    lassign $::device($name) type w l
    return [expr {$l / 2.0 + 0.34 + ($w < 0.5 ? 0.16 : 0.0)}]
}

# PMOS units stand further apart, so that the pSD that the generator grows
# around each gate leaves no notch to the next one
proc pitch {a b} {
    set pitch [expr {[half $a] + [half $b] + 0.25}]
    lassign $::device($a) type wa la
    lassign $::device($b) type wb lb
    if {$type eq "p"} {
        set pitch [expr {max($pitch, ($la + $lb) / 2.0 + 1.15)}]
    }
    return $pitch
}

# x of every unit and ring of every group, from the rows' left edge
proc place_rows {} {
    set ::row_count [llength $::rows]
    set ::row_end 0.0
    for {set r 0} {$r < $::row_count} {incr r} {
        set x $::row_x0
        foreach group [lindex $::rows $r] {
            lassign $group type ring names
            set ring_x1 $x
            set xc [expr {$x + 0.75 + [half [lindex $names 0]]}]
            set previous ""
            set wmax 0
            foreach name $names {
                if {$previous ne ""} {
                    set xc [expr {$xc + [pitch $previous $name]}]
                }
                set ::unit_x($name) $xc
                set previous $name
                set wmax [expr {max($wmax, [lindex $::device($name) 1])}]
            }
            set ring_x2 [expr {$xc + [half $previous] + 0.75}]
            lappend ::groups($r) [list $type $ring $names $ring_x1 $ring_x2 $wmax]
            set x [expr {$ring_x2 + 2.5}]
        }
        set ::row_end [expr {max($::row_end, $x - 2.5)}]
    }
}

# terminals that leave a row upwards, by net: {x kind} with kind d, s, g or ring
proc row_terminals {r} {
    set terms [dict create]
    foreach group $::groups($r) {
        lassign $group type ring names x1 x2 wmax
        dict lappend terms $ring [list $x1 ring]
        foreach name $names {
            lassign $::device($name) t w l d g s
            set x $::unit_x($name)
            set offset [expr {$l / 2.0 + 0.19}]
            if {$d ne $ring} {
                dict lappend terms $d [list [expr {$x - $offset}] d]
            }
            if {$s ne $ring} {
                dict lappend terms $s [list [expr {$x + $offset}] s]
            }
            if {$g ne $ring} {
                dict lappend terms $g [list $x g]
            }
        }
    }
    return $terms
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# A Metal4 spine for each net that more than one place uses, on a free x near
# the mean of its terminals. The pins' and the capacitors' nets have theirs fixed.
proc assign_spines {} {
    set used {}
    dict for {net xs} $::spine {
        lappend used {*}$xs
    }
    set places [dict create]
    set xs [dict create]
    for {set r 0} {$r < $::row_count} {incr r} {
        dict for {net terms} $::terms($r) {
            dict lappend places $net ch$r
            foreach term $terms {
                dict lappend xs $net [lindex $term 0]
            }
        }
    }
    dict lappend places a res
    dict lappend places PGS pin
    dict lappend places VREF pin
    dict for {net list} $places {
        if {[dict exists $::spine $net] || [llength [lsort -unique $list]] < 2} {
            continue
        }
        set target [mean [dict get $xs $net]]
        set best ""
        for {set k 0} {$k < 400} {incr k} {
            foreach sign {1 -1} {
                set x [expr {round(($target + $sign * $k * 0.3) / 0.1) * 0.1}]
                if {$x < $::row_x0 || $x > $::width - 0.6} {
                    continue
                }
                set free 1
                foreach other $used {
                    if {abs($other - $x) < 0.6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set best $x
                    break
                }
            }
            if {$best ne ""} {
                break
            }
        }
        if {$best eq ""} {
            error "no room for the spine of $net"
        }
        dict set ::spine $net [list $best]
        lappend used $best
    }
}

# spines that a track of a net joins
proc joined_spines {net xs} {
    if {![dict exists $::spine $net]} {
        return {}
    }
    return [dict get $::spine $net]
}

# left-edge packing of a channel's nets into tracks; gives {net x1 x2 track}
proc pack {r} {
    set spans {}
    dict for {net terms} $::terms($r) {
        set xs {}
        foreach term $terms {
            lappend xs [lindex $term 0]
        }
        set all [concat $xs [joined_spines $net $xs]]
        set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.2}]
        # a track long enough for the minimum Metal3 area
        set short [expr {max(0.0, 0.6 - ($x2 - $x1)) / 2.0}]
        lappend spans [list $net [expr {$x1 - $short}] [expr {$x2 + $short}]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set result {}
    foreach span $spans {
        lassign $span net x1 x2
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.3 < $x1} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        lappend result [list $net $x1 $x2 $track]
    }
    return [list $result [llength $ends]]
}

# y of a place that a spine must reach, by net
proc attach {net y} {
    dict lappend ::attachments $net $y
}

proc unit {name x y} {
    lassign $::device($name) type w l
    set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf 1 guard 0 viagate 0 doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# half height of row r, from its centre line to its rings' centre lines
proc row_half {r} {
    set dy 0.0
    foreach group $::groups($r) {
        set dy [expr {max($dy, [lindex $group 5] / 2.0 + $::ring_gap)}]
    }
    return $dy
}

# the drawn row r with its centre line at y; gives the y of its highest track
proc draw_row {r y tracks ntracks} {
    set base [expr {$y + [row_half $r] + 0.5}]
    set track_y [dict create]
    foreach entry $tracks {
        lassign $entry net x1 x2 track
        dict set track_y $net [expr {$base + $track * $::track_pitch}]
    }

    foreach group $::groups($r) {
        lassign $group type ring names x1 x2 wmax
        set dy [expr {$wmax / 2.0 + $::ring_gap}]
        set bottom [expr {$y - $dy}]
        set top [expr {$y + $dy}]
        ring $type $x1 $bottom $x2 $top {diff_width 0.34}
        if {$type eq "p"} {
            rect nwell $x1 $bottom $x2 $top
        }
        set ::ring_box($ring,$r) [list $x1 $bottom $x2 $top]
        # the ring up to its net's track from its left side
        tap v 2 $x1 $y
        vline metal2 $x1 [expr {$y - 0.2}] [expr {[dict get $track_y $ring] + 0.2}] 0.1
        stack 2 3 $x1 [dict get $track_y $ring]

        set taps {}
        foreach name $names {
            lassign $::device($name) t w l d g s
            set x $::unit_x($name)
            unit $name $x $y
            set offset [expr {$l / 2.0 + 0.19}]
            # The 0.3 um stripes hold too little Metal1, so they grow away from the gate,
            # and the contacts of a gate under 1 um long get a patch each.
            if {$w < 0.5} {
                rect metal1 [expr {$x - $offset - 0.31}] [expr {$y - 0.105}] [expr {$x - $offset + 0.15}] [expr {$y + 0.105}]
                rect metal1 [expr {$x + $offset - 0.15}] [expr {$y - 0.105}] [expr {$x + $offset + 0.31}] [expr {$y + 0.105}]
            }
            set yg [expr {$y + $w / 2.0 + 0.22}]
            set yb [expr {$y - $w / 2.0 - 0.22}]
            if {$l < 1} {
                foreach yc [list $yg $yb] {
                    rect metal1 [expr {$x - 0.25}] [expr {$yc - 0.105}] [expr {$x + 0.25}] [expr {$yc + 0.105}]
                }
            }
            foreach {side net} [list d $d s $s] {
                set xt [expr {$side eq "d" ? $x - $offset : $x + $offset}]
                if {$net eq $ring} {
                    vline metal2 $xt [expr {$bottom - 0.2}] $y 0.1
                    tap h 2 $xt $bottom
                    lappend taps $xt
                } else {
                    set yt [dict get $track_y $net]
                    vline metal2 $xt $y [expr {$yt + 0.2}] 0.1
                    stack 2 3 $xt $yt
                }
            }
            if {$g eq $ring} {
                vline metal1 $x $yg $top 0.15
            } else {
                set yt [dict get $track_y $g]
                tap h 2 $x $yg
                vline metal2 $x [expr {$yg - 0.15}] [expr {$yt + 0.2}] 0.1
                stack 2 3 $x $yt
            }
        }
        # close the notch between two taps that nearly touch
        set taps [lsort -real $taps]
        foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
            if {$b - $a < 0.7} {
                rect metal1 $a [expr {$bottom - 0.105}] $b [expr {$bottom + 0.105}]
            }
        }
    }

    foreach entry $tracks {
        lassign $entry net x1 x2 track
        set yt [dict get $track_y $net]
        hline metal3 $yt $x1 $x2
        set xs {}
        foreach term [dict get $::terms($r) $net] {
            lappend xs [lindex $term 0]
        }
        foreach x [joined_spines $net $xs] {
            stack 3 4 $x $yt
            attach $net $yt
        }
    }
    return [expr {$base + ($ntracks - 1) * $::track_pitch}]
}

# A MIM capacitor of side s with its bottom plate's lower left corner at (x, y). The
# top plate is reached from the net's spine at x - 1.7 through a Metal5 pad clear of
# the bottom plate, a TopVia1 and a TopMetal1 tab at height y_tab.
proc capacitor {name s x y top_net y_tab} {
    set xc [expr {$x + $s / 2.0 + 0.6}]
    set yc [expr {$y + $s / 2.0 + 0.6}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $s l $s nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    identify $name
    set xt [expr {$x - 1.7}]
    stack 4 5 $xt $y_tab
    attach $top_net $y_tab
    rect metal5 [expr {$xt - 0.2}] [expr {$y_tab - 0.31}] [expr {$xt + 1.4}] [expr {$y_tab + 0.31}]
    rect via5 [expr {$xt + 0.78}] [expr {$y_tab - 0.31}] [expr {$xt + 1.4}] [expr {$y_tab + 0.31}]
    rect metal6 [expr {$xt + 0.36}] [expr {$y_tab - 0.82}] [expr {$xc - $s / 2.0 + 0.4}] [expr {$y_tab + 0.82}]
    return [list $x $y [expr {$x + $s + 1.2}] [expr {$y + $s + 1.2}]]
}

proc build {} {
    drc off
    load power_good
    units microns
    box values 0 0 0 0

    # Sizes, as in the schematic: XR's four segments, XCm and XCf
    set res_l 24.93
    set cm_side 11.5
    set cf_side 10.0

    place_rows
    # The capacitor column stands over the rows' east ends, its plates on the east edge,
    # which lies 0.85 um beyond the last ring's centre line to take in its n-well.
    set ::width [expr {$::row_end + 0.85}]
    set cap_x [expr {$::width - $cm_side - 1.2}]

    # fixed spines: the west pins, then the capacitors' nets, each top plate's net
    # 1.7 um west of its plate and PG under XCm
    set ::spine [dict create]
    set x 0.6
    foreach net $::west_pins {
        dict set ::spine $net [list $x]
        set x [expr {$x + 0.6}]
    }
    set cf_x [expr {$cap_x + ($cm_side - $cf_side)}]
    dict set ::spine out2 [list [expr {$cf_x - 1.7}]]
    dict set ::spine g [list [expr {$cap_x - 1.7}]]
    dict set ::spine PG [list [expr {$cap_x + 2.0}]]

    for {set r 0} {$r < $::row_count} {incr r} {
        set ::terms($r) [row_terminals $r]
    }
    assign_spines
    set ::attachments [dict create]

    # transistor rows
    # the lowest ring's thick-oxide marker reaches 0.44 um below its centre line
    set y [expr {0.5 + [row_half 0]}]
    for {set r 0} {$r < $::row_count} {incr r} {
        lassign [pack $r] tracks ntracks
        if {$r > 0} {
            set y [expr {$y + [row_half $r]}]
        }
        set ::row_y($r) $y
        set top [draw_row $r $y $tracks $ntracks]
        puts "row $r at y $y, $ntracks tracks up to $top"
        set y [expr {$top + 0.75}]
    }

    # XR: four segments along x at a pitch of 0.98 um above the last channel, joined
    # at alternate ends on Metal2; a enters on the left of the lowest, and the highest
    # leaves to VSS on the left
    set res_x1 [expr {$::row_x0 + 0.6}]
    set res_xc [expr {$res_x1 + $res_l / 2.0 + 0.24}]
    set y0 [expr {$top + 1.2}]
    for {set k 0} {$k < 4} {incr k} {
        set yp [expr {$y0 + 0.98 * $k}]
        set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $res_l nx 1 bar 0 guard 0 doports 0]
        getcell $cell 90 child 0 0 parent ${res_xc}um ${yp}um
        identify XR[expr {$k + 1}]
        set head_y($k) $yp
    }
    set left [expr {$res_xc - $res_l / 2.0 - 0.24}]
    set right [expr {$res_xc + $res_l / 2.0 + 0.24}]
    foreach {k end} [list 0 $right 1 $left 2 $right] {
        vline metal2 $end [expr {$head_y($k) - 0.185}] [expr {$head_y([expr {$k + 1}]) + 0.185}] 0.18
    }
    foreach {k net} {0 a 3 VSS} {
        set yp $head_y($k)
        rect metal2 [expr {$left - 0.3}] [expr {$yp - 0.185}] [expr {$left + 0.18}] [expr {$yp + 0.185}]
        stack 2 3 $left $yp
        set xsp [lindex [dict get $::spine $net] 0]
        hline metal3 $yp [expr {min($left, $xsp) - 0.3}] [expr {max($left, $xsp) + 0.3}]
        stack 3 4 $xsp $yp
        attach $net $yp
    }
    set res_top [expr {$head_y(3) + 0.5}]

    # capacitors: XCf at the foot of the column over row 0, whose ring's east side
    # reaches its bottom plate; XCm above it, PG's spine under its bottom plate and its
    # bottom plate on to the east edge as the PG pin
    set height [expr {max($res_top, $y - 0.35) + 0.4}]
    lassign $::ring_box(VSS,0) rx1 ry1 rx2 ry2
    set cf_y 0.2
    set box_f [capacitor XCf $cf_side $cf_x $cf_y out2 [expr {$cf_y + $cf_side - 1.0}]]
    tap v 5 $rx2 $::row_y(0)
    set cm_y [expr {$height - $cm_side - 1.2 - 0.2}]
    set box_m [capacitor XCm $cm_side $cap_x $cm_y g [expr {$cm_y + 2.0}]]
    set xpg [lindex [dict get $::spine PG] 0]
    stack 4 5 $xpg [expr {$cm_y + 1.0}]
    attach PG [expr {$cm_y + 1.0}]
    lassign $box_m mx1 my1 mx2 my2
    if {[lindex $box_f 3] + 0.6 > $my1} {
        error "the capacitors overlap: XCf up to [lindex $box_f 3], XCm from $my1"
    }

    # spines, each over the whole span of its net's places; PGS and VREF on to the
    # north edge
    attach PGS $height
    attach VREF $height
    set pin_y [dict create VIN 1.0 VSS 1.6 VOUT 2.2 VBP 2.8 HOLD 3.4 OFF 4.0]
    dict for {net y_pin} $pin_y {
        attach $net $y_pin
    }
    dict for {net xs} $::spine {
        if {![dict exists $::attachments $net]} {
            error "spine of $net reaches nothing"
        }
        set ys [dict get $::attachments $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach x $xs {
            if {$net eq "PGS" || $net eq "VREF"} {
                vline metal4 $x [expr {$y1 - 0.2}] $y2
            } else {
                vline metal4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
            }
        }
    }

    # ports: the west pins on Metal3 from the edge to their spines, PGS and VREF at
    # the top of their spines, PG on Metal5 at the east edge
    dict for {net y_pin} $pin_y {
        set x [lindex [dict get $::spine $net] 0]
        stack 3 4 $x $y_pin
        pin $net metal3 0 [expr {$y_pin - 0.14}] [expr {$x + 0.2}] [expr {$y_pin + 0.14}]
    }
    foreach net {PGS VREF} {
        set x [lindex [dict get $::spine $net] 0]
        pin $net metal4 [expr {$x - 0.14}] [expr {$height - 0.6}] [expr {$x + 0.14}] $height
    }
    pin PG metal5 [expr {$mx2 - 1.0}] [expr {$my1 + 3.0}] $::width [expr {$my1 + 4.0}]

    select top cell
    box values 0 0 $::width $height
    units internal
    property FIXED_BBOX [box values]
    units microns
    puts "power_good: [box values] um"
    gds write power_good.gds
}

if {[catch build message]} {
    puts stderr "power_good layout failed: $message"
    exit 1
}
exit 0
