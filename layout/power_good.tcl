# power_good layout from the kit's device generators, written to power_good.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# The cell fills a channel of the macro 12.2 um wide. Every transistor is a one-finger
# generator unit, and units sit in short rows of ringed groups stacked up the cell. Each
# terminal off its group's ring net rises on Metal2 to a Metal3 track of its net in the
# channel above the row, and tracks of one net in different channels meet on its Metal4
# spine, which spans only the height of its net, so that nets far apart share an x.

set width 12.2
# from a unit's channel edge to its ring's centre line, clear of the ring's implants
set ring_gap 0.8
set track_pitch 0.5
# a PMOS ring's n-well reaches 0.79 um past its centre line and must stay 1 um inside
set pmos_x1 1.8
set pmos_x2 10.4
set spine_x1 0.3
set spine_x2 11.75
# Spines are 0.28 um wide with 0.22 um between them. A via stack's 0.4 um pad on Metal4
# keeps 0.6 um from a spine's centre.
set spine_pitch 0.5
set stack_pitch 0.6
# The off line's spines run most of the cell's height and lie on the path from OFF to
# PG, b climbs beside the gating lines, and out1 is the comparator's slowest node, so
# their neighbours keep 0.8 um.
set spine_clearance {off_d 0.8 off_n 0.8 b 0.8 out1 0.8}
# Lines that swing at PG's edges keep 1 um from the bias lines, the comparator's inputs
# and its first stage's output. bp is held by 10 nA alone, so a fast edge beside it
# would kick every PMOS gate on it.
set quiet {bp VBN VREF PGS out1}
set swinging {cmd cmd_n d off_d off_n b PG g}
set quiet_space 1.0
# The long swinging lines stand side by side east of the middle, so that the quiet ones
# keep the west half. off_n and off_d move at once and in opposite ways, so cmd_n and
# cmd, which are still while OFF rises, stand between them. cmd keeps 1.6 um from out2,
# the NOR's input. VIN stands east of VSS, which takes the place beside VBN, so that a
# step of VIN reaches the bias line through no spine.
# cmd stands between cmd_n and off_n. With cmd_n beside off_n (9.5 fF), cmd_n's fall pulled
# off_n back under off_d's threshold whenever off_n, held by 10 nA, was still rising
# through it as the gating let PG go, and the off line, the NOR and cmd_n's inverter rang
# at about 7 MHz for over a microsecond (the loop bench's start from rest at 1.6 V took
# 1,300 more time points of 0.2 ns there). cmd's rise pushes off_n the other way, so the
# crossing latches. With cmd on off_n's east side and cmd_n still on its west the ring
# stopped too, but off_n's added load let VOUT fall 5 mV more at fast before PG passed
# 0.2 V in the shutdown bench, and the overload bench at slow stopped with 'Timestep too
# small'.
set spine_ranges {
    VIN {3.85 3.85} bp {5.5 5.5} d {6.5 6.5} off_d {7.3 7.3} cmd_n {8.1 8.1} cmd {9.0 9.0}
    off_n {9.8 9.8} out2 {10.6 10.6}
}
# between the centre lines of two rings whose n-wells are on different nets
set well_space [expr {1.8 + 2 * 0.79}]

# name type w l drain gate source
set devices {
    XMbn n 0.3 12 bp VBN VSS        XMbp p 0.3 12 bp bp VIN
    XMt p 1 4 tail bp VIN           XMa p 3 4 na PGS tail
    XMb p 3 4 out1 VREF tail        XMsp p 0.3 6 out2 bp VIN
    XMrs p 0.5 0.5 out2 HOLD nrs
    XMrs2 p 0.5 0.5 nrs OFF VIN
    XMib p 0.3 8 nib bp VIN         XMco p 1 1 m c VIN
    XMna n 4 4 na na VSS            XMnb n 4 4 out1 na VSS
    XMnh n 2 4 na na nh             XMhs n 1 1 nh d VSS
    XMs n 1 1 out2 out1 VSS         XMc1 n 1 1 b a VSS
    XMni n 3.75 2 m m VSS           XMno n 0.5 2 g m VSS
    XMnd n 0.5 2 d m VSS            XMgd n 0.3 2 g d VSS
    XMpd n 1 0.5 PG cmd_n VSS       XMpo n 4 0.5 PG off_d VSS
    XMod n 2 0.5 off_n OFF VSS      XMoi_n n 0.5 0.5 off_d off_n VSS
    XMhi_n n 0.5 0.5 hold_n HOLD VSS  XMgn1 n 0.5 0.5 cmd out2 VSS
    XMgn2 n 0.5 0.5 cmd hold_n VSS    XMgn3 n 0.5 0.5 cmd off_d VSS
    XMci_n n 0.5 0.5 cmd_n cmd VSS    XMbo n 0.5 0.5 b cmd_n VSS
    XMbd n 0.5 0.5 b d VSS            XMdr n 0.5 0.5 d cmd_n VSS
    XMibs p 0.5 0.5 b cmd_n nib       XMhi_p p 0.5 0.5 hold_n HOLD VIN
    XMg1 p 0.5 0.5 ng1 hold_n VIN     XMg2 p 0.5 0.5 ng2 out2 ng1
    XMg3 p 0.5 0.5 cmd off_d ng2      XMci_p p 0.5 0.5 cmd_n cmd VIN
    XMol p 0.3 12 off_n bp VIN        XMoi_p p 2 0.5 off_d off_n VIN
    XMgu p 1 0.5 g cmd vp             XMpu p 1 0.5 PG g vp
    XMgo p 2 0.5 g off_n vp           XMr p 0.3 3 d g vp
}
foreach {name type w l d g s} $devices {
    set device($name) [list $type $w $l $d $g $s]
}
# XMcp is 9 um wide, drawn as two 4.5 um units, and XMc2 as three 3 um units
for {set k 1} {$k <= 2} {incr k} {
    set device(XMcp_$k) {p 4.5 1 c c VIN}
}
for {set k 1} {$k <= 3} {incr k} {
    set device(XMc2_$k) {n 3 1 c b a}
}

# Units too long for the width stand turned, gate length along y, with the drain above
# and the source below on its ring; the value is the side of the gate contact that is
# wired.
set turned {
    XMb west XMa east XMt east XMsp east XMbn east XMib east XMbp east XMol east XMr east
    XMgd east
}

# Rows from the bottom: {x of the first ring, c to centre the row or e to end it 1.2 um
# from the east edge} and groups of {type ring_net units}. The input pair stands side by
# side in one orientation in a well of its own on tail, and the mirror upright under it,
# XMnb under XMb, so that out1 stays on the west.
set rows {
    {e    {n VSS {XMod XMgn3 XMhi_n XMgn2 XMgn1 XMci_n}}}
    {c    {p VIN {XMhi_p XMg1 XMg2 XMg3 XMci_p}}}
    {c    {p VIN {XMt XMsp XMrs XMrs2 XMoi_p}}}
    {0.5  {n VSS {XMs XMhs XMnh}}}
    {0.5  {n VSS {XMnb XMna}}}
    {c    {p tail {XMb XMa}}}
    {1.6  {n VSS {XMbn}} {p VIN {XMib XMbp XMol}}}
    {c    {p VIN {XMcp_1 XMcp_2 XMco XMibs}}}
    {4.55 {n VSS {XMc2_1 XMc2_2 XMc2_3}}}
    {4.55 {n VSS {XMc1 XMni}}}
    {4.55 {n VSS {XMno XMnd}}}
    {4.55 {n VSS {XMbo XMbd XMdr XMoi_n}}}
    {4.55 {n VSS {XMgd XMpd XMpo}}}
    {c    {p vp {XMgo XMgu XMpu XMr}}}
}

# the row whose track of PGS is drawn at the pin's height, and the row under which the
# space that this leaves is put, so that the comparator's rows stay together
set pgs_row 5
set pgs_y 47.07
set lift_row 2
# the mirror's row, whose ring carries XCf's bottom plate
set mirror_row 4
# the row beside whose ring centre XR's lower heads stand
set xr_row 8

proc is_turned {name} {
    return [dict exists $::turned $name]
}

# half extent of a unit along the row, to the edge of its Metal1
proc half {name} {
    lassign $::device($name) type w l
    if {[is_turned $name]} {
        return [expr {$w / 2.0 + 0.3}]
    }
    return [expr {$l / 2.0 + 0.34 + ($w < 0.5 ? 0.16 : 0.0)}]
}

# from a unit's centre to its ring's centre line along the row
proc margin {name} {
    lassign $::device($name) type w l
    if {[is_turned $name]} {
        return [expr {$w / 2.0 + 0.7}]
    }
    return [expr {[half $name] + 0.75}]
}

# half height of a unit's ring, from the unit's centre to the ring's centre line
proc rise {name} {
    lassign $::device($name) type w l
    if {[is_turned $name]} {
        return [expr {$l / 2.0 + 0.34 + ($w < 0.5 ? 0.16 : 0.0) + 0.75}]
    }
    return [expr {$w / 2.0 + $::ring_gap}]
}

# Units stand 0.25 um apart at their Metal1. Two turned units keep 0.31 um between the
# pSD that the generator grows around each gate, so that it leaves no notch.
proc pitch {a b} {
    set pitch [expr {[half $a] + [half $b] + 0.25}]
    lassign $::device($a) type wa la
    lassign $::device($b) type wb lb
    if {[is_turned $a] && [is_turned $b]} {
        return [expr {max($pitch, ($wa + $wb) / 2.0 + 1.11)}]
    }
    # a narrow turned unit's gate riser stands out to 0.57 um
    if {[is_turned $a] && ![is_turned $b]} {
        set pitch [expr {max($pitch, 0.57 + 0.21 + $lb / 2.0 + 0.29)}]
    }
    if {[is_turned $b] && ![is_turned $a]} {
        set pitch [expr {max($pitch, 0.57 + 0.21 + $la / 2.0 + 0.29)}]
    }
    return $pitch
}

# x of every unit and ring of every group
proc place_rows {} {
    set ::row_count [llength $::rows]
    for {set r 0} {$r < $::row_count} {incr r} {
        set spec [lindex $::rows $r]
        set groups {}
        set x 0.0
        foreach group [lrange $spec 1 end] {
            lassign $group type ring names
            set ring_x1 $x
            set xc [expr {$x + [margin [lindex $names 0]]}]
            set previous ""
            set dy 0.0
            foreach name $names {
                if {$previous ne ""} {
                    set xc [expr {$xc + [pitch $previous $name]}]
                }
                set ::unit_x($name) $xc
                set previous $name
                set dy [expr {max($dy, [rise $name])}]
            }
            set ring_x2 [expr {$xc + [margin $previous]}]
            lappend groups [list $type $ring $names $ring_x1 $ring_x2 $dy]
            set x [expr {$ring_x2 + 2.5}]
        }
        set span [expr {$x - 2.5}]
        set x0 [lindex $spec 0]
        if {$x0 eq "c"} {
            set x0 [expr {($::width - $span) / 2.0}]
        } elseif {$x0 eq "e"} {
            set x0 [expr {$::width - 1.2 - $span}]
        }
        set ::groups($r) {}
        foreach group $groups {
            lassign $group type ring names x1 x2 dy
            foreach name $names {
                set ::unit_x($name) [expr {$::unit_x($name) + $x0}]
            }
            set x1 [expr {$x1 + $x0}]
            set x2 [expr {$x2 + $x0}]
            if {$type eq "p" && ($x1 < $::pmos_x1 - 1e-6 || $x2 > $::pmos_x2 + 1e-6)} {
                error "row $r: the n-well of $names leaves the cell's margin ($x1 to $x2)"
            }
            if {$type eq "n" && ($x1 < 0.45 || $x2 > $::width - 0.45)} {
                error "row $r: the ring of $names leaves the cell ($x1 to $x2)"
            }
            lappend ::groups($r) [list $type $ring $names $x1 $x2 $dy]
        }
    }
}

# Terminals that leave a row upwards, by net: {x kind}
proc row_terminals {r} {
    set terms [dict create]
    foreach group $::groups($r) {
        lassign $group type ring names x1 x2 dy
        dict lappend terms $ring [list $x1 ring]
        foreach name $names {
            lassign $::device($name) t w l d g s
            set x $::unit_x($name)
            if {[is_turned $name]} {
                # a turned unit's source below has no way up but its ring
                if {$s ne $ring} {
                    error "the source of the turned $name is not on its ring's net $ring"
                }
                if {$d ne $ring} {
                    dict lappend terms $d [list $x d]
                }
                if {$g ne $ring} {
                    dict lappend terms $g [list [gate_x $name] g]
                }
                continue
            }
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

# x of the riser from the wired gate contact of a turned unit, which keeps clear of a
# narrow unit's drain pad
proc gate_x {name} {
    lassign $::device($name) type w l
    set side [expr {[dict get $::turned $name] eq "east" ? 1 : -1}]
    return [expr {$::unit_x($name) + $side * max($w / 2.0 + 0.22, 0.47)}]
}

proc gate_bar {name} {
    lassign $::device($name) type w l
    set side [expr {[dict get $::turned $name] eq "east" ? 1 : -1}]
    return [expr {$::unit_x($name) + $side * ($w / 2.0 + 0.22)}]
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# half height of row r, from its centre line to its rings' centre lines
proc row_half {r} {
    set dy 0.0
    foreach group $::groups($r) {
        set dy [expr {max($dy, [lindex $group 5])}]
    }
    return $dy
}

# Row centre lines from the number of tracks in each channel. The rows from lift_row up
# are lifted so that the PGS track of the input pair's row lies at the pin's height, and
# the first row over XR clears it.
proc place_ys {ntracks} {
    stack_rows $ntracks 0.0
    set lift [expr {$::pgs_y - [pgs_track_y]}]
    if {$lift < -1e-6} {
        error "the PGS track of row $::pgs_row lies [expr {-$lift}] um above its pin"
    }
    stack_rows $ntracks $lift
}

proc stack_rows {ntracks lift} {
    # the lowest ring's implants reach 0.44 um below its centre line, clear of the pins' stubs
    set y [expr {1.5 + [row_half 0]}]
    for {set r 0} {$r < $::row_count} {incr r} {
        if {$r > 0} {
            if {[wells_apart [expr {$r - 1}] $r]} {
                set y [expr {max($y, $::row_y([expr {$r - 1}]) + [row_half [expr {$r - 1}]] + $::well_space)}]
            }
            set y [expr {$y + [row_half $r]}]
        }
        if {$r == $::lift_row} {
            set y [expr {$y + $lift}]
        }
        if {$r == $::xr_row + $::xr_rows} {
            # the first row over XR keeps 0.8 um from its implants
            set y [expr {max($y, $::row_y($::xr_row) + 26.6 + [row_half $r])}]
        }
        set ::row_y($r) $y
        set ::base($r) [expr {$y + [row_half $r] + 0.5}]
        set ::channel_top($r) [expr {$::base($r) + ([lindex $ntracks $r] - 1) * $::track_pitch}]
        set y [expr {$::channel_top($r) + 0.75}]
    }
    set ::rows_top [expr {$y - 0.75}]
}

# whether two rows hold n-wells of different nets, which need 1.8 um of p-well between them
proc wells_apart {a b} {
    foreach lower $::groups($a) {
        foreach upper $::groups($b) {
            if {[lindex $lower 0] eq "p" && [lindex $upper 0] eq "p" && [lindex $lower 1] ne [lindex $upper 1]} {
                return 1
            }
        }
    }
    return 0
}

proc pgs_track_y {} {
    set track [expr {[info exists ::pgs_track] ? $::pgs_track : 0}]
    return [expr {$::base($::pgs_row) + $track * $::track_pitch}]
}

# y of a place that a spine must reach, by net
proc attach {net y} {
    dict lappend ::attachments $net $y
}

# Spines: each net that more than one place uses gets a Metal4 spine over the height of
# its places, at a free x near the mean of its terminals. Spines whose heights do not
# overlap share an x. Fixed spines (pins, capacitor tabs) come first.
proc assign_spines {} {
    set places [dict create]
    set xs [dict create]
    set spans [dict create]
    for {set r 0} {$r < $::row_count} {incr r} {
        dict for {net terms} $::terms($r) {
            dict lappend places $net ch$r
            foreach term $terms {
                dict lappend xs $net [lindex $term 0]
            }
            dict lappend spans $net [expr {$::base($r) - 0.3}] [expr {$::channel_top($r) + 0.3}]
        }
    }
    dict for {net list} $::extra_places {
        foreach {place y} $list {
            dict lappend places $net $place
            dict lappend spans $net [expr {$y - 0.3}] [expr {$y + 0.3}]
        }
    }

    set ::spine [dict create]
    set ::spine_span [dict create]
    set taken $::obstacles
    dict for {net x} $::fixed_spines {
        set ys [dict get $spans $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        dict set ::spine $net $x
        dict set ::spine_span $net [list $y1 $y2]
        lappend taken [list $x $y1 $y2 $net]
    }

    # spines held to a range first, then the longest, so that they keep the x they want
    set order {}
    dict for {net list} $places {
        if {[dict exists $::spine $net] || [llength [lsort -unique $list]] < 2} {
            continue
        }
        set ys [dict get $spans $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set held [dict exists $::spine_limits $net]
        lappend order [list $net $y1 $y2 [expr {$y2 - $y1}] $held]
    }
    set order [lsort -real -decreasing -index 3 $order]
    foreach entry [lsort -integer -decreasing -index 4 $order] {
        lassign $entry net y1 y2
        set target [mean [dict get $xs $net]]
        set lo $::spine_x1
        set hi $::spine_x2
        if {[dict exists $::spine_limits $net]} {
            lassign [dict get $::spine_limits $net] lo hi
            set target [expr {min(max($target, $lo), $hi)}]
        }
        set best ""
        for {set k 0} {$k < 400 && $best eq ""} {incr k} {
            foreach sign {1 -1} {
                set x [expr {round(($target + $sign * $k * 0.1) / 0.05) * 0.05}]
                if {$x < $lo - 1e-6 || $x > $hi + 1e-6} {
                    continue
                }
                set free 1
                foreach other $taken {
                    lassign $other xo yo1 yo2 no
                    set pitch [expr {$no eq "stack" ? $::stack_pitch : $::spine_pitch}]
                    foreach name [list $net $no] {
                        if {[dict exists $::spine_clearance $name]} {
                            set pitch [expr {max($pitch, [dict get $::spine_clearance $name])}]
                        }
                    }
                    if {([lsearch $::quiet $net] >= 0 && [lsearch $::swinging $no] >= 0) ||
                        ([lsearch $::quiet $no] >= 0 && [lsearch $::swinging $net] >= 0)} {
                        set pitch [expr {max($pitch, $::quiet_space)}]
                    }
                    if {abs($xo - $x) < $pitch - 1e-6 && $yo1 < $y2 + 0.1 && $y1 < $yo2 + 0.1} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set best $x
                    break
                }
            }
        }
        if {$best eq ""} {
            set near {}
            foreach other $taken {
                lassign $other xo yo1 yo2 no
                if {$yo1 < $y2 + 0.1 && $y1 < $yo2 + 0.1} {
                    lappend near "$no [format %.2f $xo]"
                }
            }
            error "no room for the spine of $net from y $y1 to $y2 between [join [lsort -real -index 1 $near] {, }]"
        }
        dict set ::spine $net $best
        dict set ::spine_span $net [list $y1 $y2]
        lappend taken [list $best $y1 $y2 $net]
    }
}

# left-edge packing of a channel's nets into tracks; gives {net x1 x2 track}
proc pack {r} {
    set spans {}
    dict for {net terms} $::terms($r) {
        set xs {}
        foreach term $terms {
            lappend xs [lindex $term 0]
        }
        if {[dict exists $::spine $net]} {
            lappend xs [dict get $::spine $net]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        # a track long enough for the minimum Metal3 area
        set short [expr {max(0.0, 0.6 - ($x2 - $x1)) / 2.0}]
        lappend spans [list $net [expr {$x1 - $short}] [expr {$x2 + $short}]]
    }
    set spans [lsort -real -index 1 $spans]
    # PGS takes the lowest track, so that the pin's height fixes the row's
    set first [lsearch -index 0 $spans PGS]
    if {$first >= 0} {
        set spans [linsert [lreplace $spans $first $first] 0 [lindex $spans $first]]
    }
    return [left_edge_tracks $spans]
}

proc unit {name x y} {
    lassign $::device($name) type w l
    if {[is_turned $name]} {
        # the wide pair's source and drain vias stay clear of the gate's riser
        set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf 1 guard 0 viagate 0 \
                      viasrc 40 viadrn 40 doports 0]
        getcell $cell 90 child 0 0 parent ${x}um ${y}um
    } else {
        set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf 1 guard 0 viagate 0 doports 0]
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# the drawn row r
proc draw_row {r tracks} {
    set y $::row_y($r)
    set track_y [dict create]
    foreach entry $tracks {
        lassign $entry net x1 x2 track
        dict set track_y $net [expr {$::base($r) + $track * $::track_pitch}]
    }

    foreach group $::groups($r) {
        lassign $group type ring names x1 x2 dy
        set bottom [expr {$y - $dy}]
        set top [expr {$y + $dy}]
        set ::ring_box($r,$ring) [list $x1 $bottom $x2 $top]
        group_ring $type $x1 $bottom $x2 $top $y [dict get $track_y $ring]

        set taps {}
        foreach name $names {
            lassign $::device($name) t w l d g s
            set x $::unit_x($name)
            unit $name $x $y
            if {[is_turned $name]} {
                draw_turned $name $x $y $ring $bottom $track_y
                continue
            }
            lappend taps {*}[wire_unit $x $y $w $l $d $g $s $ring $bottom $top $track_y]
        }
        close_tap_notches $taps $bottom
    }

    foreach entry $tracks {
        lassign $entry net x1 x2 track
        set yt [dict get $track_y $net]
        hline metal3 $yt $x1 $x2
        if {[dict exists $::spine $net]} {
            stack 3 4 [dict get $::spine $net] $yt
            attach $net $yt
        }
    }
    set ::track_ys($r) $track_y
}

# A turned unit: drain above, source below on the ring, the gate contact on one side
proc draw_turned {name x y ring bottom track_y} {
    lassign $::device($name) t w l d g s
    set offset [expr {$l / 2.0 + 0.19}]
    set yd [expr {$y + $offset}]
    set ys [expr {$y - $offset}]
    if {$w < 0.5} {
        rect metal1 [expr {$x - 0.105}] [expr {$yd - 0.15}] [expr {$x + 0.105}] [expr {$yd + 0.31}]
        rect metal1 [expr {$x - 0.105}] [expr {$ys - 0.31}] [expr {$x + 0.105}] [expr {$ys + 0.15}]
    }
    set yt [dict get $track_y $d]
    vline metal2 $x [expr {$yd - 0.1}] [expr {$yt + 0.2}] 0.1
    stack 2 3 $x $yt

    vline metal2 $x [expr {$bottom - 0.2}] [expr {$ys + 0.1}] 0.1
    tap h 2 $x $bottom

    set xg [gate_x $name]
    set yg [expr {$y + $l / 2.0 - 0.5}]
    set xb [gate_bar $name]
    tap v 2 $xb $yg
    # the jog covers the via's end by 0.05 um
    set side [expr {$xg >= $xb ? 1 : -1}]
    hline metal2 $yg [expr {$xb - $side * 0.15}] [expr {$xg + $side * 0.1}] 0.1
    set yt [dict get $track_y $g]
    vline metal2 $xg [expr {$yg - 0.15}] [expr {$yt + 0.2}] 0.1
    stack 2 3 $xg $yt
}

# XR: four vertical segments at a pitch of 0.98 um west of the rows beside it, joined at
# alternate ends on Metal2. a leaves the first one's lower head on a via stack to its
# spine, and the last one's lower head runs on Metal2 to the ring east of it.
set res_l 24.93
set res_x0 0.6
proc draw_resistor {} {
    set y_low $::row_y($::xr_row)
    set yc [expr {$y_low + $::res_l / 2.0 + 0.24}]
    set y_high [expr {$yc + $::res_l / 2.0 + 0.24}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$::res_x0 + 0.98 * $k}]
        set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $::res_l nx 1 bar 0 guard 0 doports 0]
        getcell $cell child 0 0 parent ${x}um ${yc}um
        identify XR[expr {$k + 1}]
        set head_x($k) $x
    }
    foreach {k yh} [list 0 $y_high 1 $y_low 2 $y_high] {
        set xa $head_x($k)
        set xb $head_x([expr {$k + 1}])
        rect metal2 [expr {$xa - 0.18}] [expr {$yh - 0.185}] [expr {$xb + 0.18}] [expr {$yh + 0.185}]
    }
    # the head's own Metal2 is under the minimum area
    rect metal2 [expr {$head_x(0) - 0.18}] [expr {$y_low - 0.4}] [expr {$head_x(0) + 0.18}] [expr {$y_low + 0.185}]
    stack 2 4 $head_x(0) $y_low
    attach a $y_low
    lassign $::ring_box($::xr_row,VSS) rx1
    hline metal2 $y_low [expr {$head_x(3) - 0.18}] $rx1 0.185
    tap v 2 $rx1 $y_low
    return [expr {$yc + $::res_l / 2.0 + 0.24 + 0.37}]
}

# XRv: one upright segment at VOUT's x in the strip east of the top two rows, its upper
# head level with the top ring's north side. VOUT's spine ends at the lower head, and vp's
# spine runs from the upper head to the top row's channel.
set xrv_l 10.0
proc draw_vp_resistor {} {
    set x $::vout_x
    set yc [expr {($::xrv_low + $::xrv_high) / 2.0}]
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $::xrv_l nx 1 bar 0 guard 0 doports 0]
    getcell $cell child 0 0 parent ${x}um ${yc}um
    identify XRv
    # the heads' own Metal2 is under the minimum area
    rect metal2 [expr {$x - 0.18}] [expr {$::xrv_low - 0.4}] [expr {$x + 0.18}] [expr {$::xrv_low + 0.185}]
    rect metal2 [expr {$x - 0.18}] [expr {$::xrv_high - 0.185}] [expr {$x + 0.18}] [expr {$::xrv_high + 0.4}]
    stack 2 4 $x $::xrv_low
    attach VOUT $::xrv_low
    stack 2 4 $x $::xrv_high
    attach vp $::xrv_high
}

# A MIM capacitor of w by l um with its bottom plate's box from x to the east and from y
# up. The top plate is reached from its net's spine beside the plate, on the side given,
# through a Metal5 pad clear of the bottom plate, a TopVia1 and a TopMetal1 tab at y_tab.
proc capacitor {name w l x y top_net y_tab side} {
    set xc [expr {$x + $w / 2.0 + 0.6}]
    set yc [expr {$y + $l / 2.0 + 0.6}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${xc}um ${yc}um
    identify $name
    # the tab drawn for the west side, its x mirrored about the plate's centre for the east
    set sign [expr {$side eq "west" ? 1 : -1}]
    set edge [expr {$xc - $sign * ($w / 2.0 + 0.6)}]
    set xs [dict get $::spine $top_net]
    if {$sign * ($xs - ($edge - $sign * 1.7)) > 1e-6} {
        error "the spine of $top_net stands under $name's tab"
    }
    stack 4 5 $xs $y_tab
    attach $top_net $y_tab
    set pad_end [expr {$edge - $sign * 0.3}]
    rect metal5 [expr {$xs - $sign * 0.2}] [expr {$y_tab - 0.31}] $pad_end [expr {$y_tab + 0.31}]
    rect via5 [expr {$pad_end - $sign * 0.62}] [expr {$y_tab - 0.31}] $pad_end [expr {$y_tab + 0.31}]
    rect metal6 [expr {$edge - $sign * 1.34}] [expr {$y_tab - 0.82}] [expr {$edge + $sign * 1.0}] [expr {$y_tab + 0.82}]
    return [list $x $y [expr {$x + $w + 1.2}] [expr {$y + $l + 1.2}]]
}

# Sizes, as in the schematic: XCm 0.2 pF and XCf 150 fF as tall plates, XCcmd 54 fF
set cm_w 6.25
set cm_l 21.16
set cf_w 6.25
set cf_l 16.0
set cc_w 6.0
set cc_l 6.0
set cm_x [expr {$width - 0.1 - $cm_w - 1.2}]
set cf_x 0.1
set cc_x 0.1

# pins on the south edge, their stubs' vias 0.45 um up
set south_pins {OFF 0.8 HOLD 1.8 VBN 2.8 VREF 4.6 VOUT 7.4}
set pin_stack_y 0.45
# VOUT is used only by XRv's lower head. It climbs on Metal5 east of the capacitors' tabs
# to under XCm, where its spine starts, so it takes no Metal4 beside the spines below.
set vout_x 11.2
set vin_y 114.53
set vin_pin_x 0.3
set pg_x 6.0

proc build {} {
    drc off
    load power_good
    units microns
    box values 0 0 0 0

    set ::xr_rows 5
    place_rows
    for {set r 0} {$r < $::row_count} {incr r} {
        set ::terms($r) [row_terminals $r]
    }

    # Places beside the rows' channels: pins, the resistors' heads, the capacitors' tabs
    # and plates. Their heights come from the rows, so the spines and the rows are placed
    # again until every channel holds its tracks.
    set ntracks {}
    for {set r 0} {$r < $::row_count} {incr r} {
        lappend ntracks 1
    }
    for {set pass 0} {$pass < 20} {incr pass} {
        place_ys $ntracks
        set_places
        assign_spines
        set grown 0
        set counts {}
        for {set r 0} {$r < $::row_count} {incr r} {
            lassign [pack $r] tracks count
            set ::tracks($r) $tracks
            if {$r == $::pgs_row} {
                set ::pgs_track [lindex [lsearch -index 0 -inline $tracks PGS] 3]
            }
            if {$count > [lindex $ntracks $r]} {
                set grown 1
            }
            lappend counts [expr {max($count, [lindex $ntracks $r])}]
        }
        set ntracks $counts
        if {!$grown} {
            # the PGS track may have moved within its channel
            set before $::row_y($::pgs_row)
            place_ys $ntracks
            if {abs($::row_y($::pgs_row) - $before) < 1e-6} {
                break
            }
        }
    }
    if {$grown} {
        error "the channels did not settle"
    }
    set_places
    assign_spines
    for {set r 0} {$r < $::row_count} {incr r} {
        lassign [pack $r] ::tracks($r)
        puts "row $r at y [format %.3f $::row_y($r)], [lindex $ntracks $r] tracks up to [format %.3f $::channel_top($r)]"
    }

    # transistor rows
    set ::attachments [dict create]
    for {set r 0} {$r < $::row_count} {incr r} {
        draw_row $r $::tracks($r)
    }

    set res_top [draw_resistor]
    set first_over [expr {$::xr_row + $::xr_rows}]
    lassign $::ring_box($first_over,[lindex [lindex $::groups($first_over) 0] 1]) bx1 by1
    if {$res_top + 0.5 > $by1} {
        error "XR reaches $res_top, the ring over it starts at $by1"
    }
    for {set r $::xr_row} {$r < $first_over} {incr r} {
        foreach group $::groups($r) {
            if {[lindex $group 3] < 4.5} {
                error "row $r runs into XR"
            }
        }
    }

    draw_vp_resistor
    # XRv's EXTBlock keeps 0.31 um from the rings' implants and n-wells
    set xrv_x1 [expr {$::vout_x - 0.43 - 0.31}]
    set xrv_y1 [expr {$::xrv_low - 0.37 - 0.31}]
    set xrv_y2 [expr {$::xrv_high + 0.37 + 0.31}]
    for {set r 0} {$r < $::row_count} {incr r} {
        foreach group $::groups($r) {
            lassign $group type ring names x1 x2
            set out [expr {$type eq "p" ? 0.79 : 0.44}]
            set half [expr {[row_half $r] + $out}]
            if {$x2 + $out > $xrv_x1 && $::row_y($r) - $half < $xrv_y2 && $::row_y($r) + $half > $xrv_y1} {
                error "row $r runs into XRv"
            }
        }
    }

    # Capacitors: XCf over the comparator, its bottom plate on the mirror's ring; XCcmd
    # over it, its bottom plate on VSS's spine; XCm over the driver, its bottom plate on
    # PG's spine
    set box_f [capacitor XCf $::cf_w $::cf_l $::cf_x $::cf_y out2 $::cf_tab east]
    lassign $::ring_box($::mirror_row,VSS) rx1
    tap v 5 $rx1 $::row_y($::mirror_row)
    set box_c [capacitor XCcmd $::cc_w $::cc_l $::cc_x $::cc_y cmd $::cc_tab east]
    stack 4 5 [dict get $::spine VSS] $::cc_vss
    attach VSS $::cc_vss
    set box_m [capacitor XCm $::cm_w $::cm_l $::cm_x $::cm_y g $::cm_tab west]
    stack 4 5 $::pg_x $::cm_pg
    attach PG $::cm_pg
    if {[lindex $box_c 3] + 0.6 > [lindex $box_m 1]} {
        error "the capacitors overlap: XCcmd up to [lindex $box_c 3], XCm from [lindex $box_m 1]"
    }

    # pins
    set height $::height
    foreach {net x} $::south_pins {
        set half [expr {$net eq "VOUT" ? 0.3 : 0.14}]
        pin $net metal2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$::pin_stack_y + 0.2}]
        if {$net eq "VOUT"} {
            stack 2 5 $x $::pin_stack_y
            hline metal5 $::pin_stack_y [expr {$x - 0.2}] [expr {$::vout_x + 0.15}] 0.15
            vline metal5 $::vout_x $::pin_stack_y [expr {$::vout_via + 0.2}] 0.15
            stack 4 5 $::vout_x $::vout_via
            attach VOUT $::vout_via
            continue
        }
        stack 2 4 $x $::pin_stack_y
        attach $net $::pin_stack_y
    }
    # the pin stops under the ring's diffusion, and a strap carries it on to the ring
    lassign $::ring_box(0,VSS) rx1 ry1
    pin VSS metal1 9.5 0 10.5 [expr {$ry1 - 0.4}]
    rect metal1 9.5 [expr {$ry1 - 0.4}] 10.5 [expr {$ry1 + 0.1}]
    # VIN crosses to its spine on Metal5, over whatever the top row puts beside the pin
    set xvin [dict get $::spine VIN]
    pin VIN metal1 0 [expr {$::vin_y - 0.3}] 0.6 [expr {$::vin_y + 0.3}]
    stack 1 5 $::vin_pin_x $::vin_y
    hline metal5 $::vin_y [expr {$::vin_pin_x - 0.2}] [expr {$xvin + 0.15}] 0.3
    stack 4 5 $xvin $::vin_y
    attach VIN $::vin_y
    pin PG metal2 [expr {$::pg_x - 0.14}] [expr {$height - 0.65}] [expr {$::pg_x + 0.14}] $height
    stack 2 4 $::pg_x [expr {$height - 0.45}]
    attach PG [expr {$height - 0.45}]
    set xpgs [dict get $::spine PGS]
    pin PGS metal4 $xpgs [expr {$::pgs_y - 0.14}] $::width [expr {$::pgs_y + 0.14}]
    attach PGS $::pgs_y

    # spines, each over the span of its net's places
    dict for {net x} $::spine {
        if {![dict exists $::attachments $net]} {
            error "spine of $net reaches nothing"
        }
        set ys [dict get $::attachments $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        lassign [dict get $::spine_span $net] s1 s2
        if {$y1 < $s1 - 1e-6 || $y2 > $s2 + 1e-6} {
            error "spine of $net drawn from $y1 to $y2 outside its span $s1 to $s2"
        }
        vline metal4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    }

    select top cell
    box values 0 0 $::width $height
    units internal
    property FIXED_BBOX [box values]
    units microns
    puts "power_good: [box values] um"
    gds write power_good.gds
}

# Places other than channels that spines reach, at heights from the current rows, and
# the fixed spines and the Metal4 that no spine may pass
proc set_places {} {
    set ::extra_places [dict create]
    set ::fixed_spines [dict create]
    set ::spine_limits [dict create]
    set ::obstacles {}

    # cell top: the rows, with room for PG's stub over their last track, and the VIN strap
    set ::height [expr {max($::rows_top + 1.0, $::vin_y + 0.9)}]
    if {$::height > 118.0} {
        error "the cell is [format %.2f $::height] um tall"
    }

    foreach {net x} $::south_pins {
        if {$net eq "VOUT"} {
            continue
        }
        dict lappend ::extra_places $net pin $::pin_stack_y
        dict set ::fixed_spines $net $x
    }
    dict lappend ::extra_places VIN pin $::vin_y
    lappend ::obstacles [list $::vin_pin_x [expr {$::vin_y - 0.3}] [expr {$::vin_y + 0.3}] stack]
    # the strap's Metal5 keeps clear of XCm's bottom plate
    dict set ::spine_limits VIN [list $::spine_x1 [expr {$::cm_x - 0.6}]]
    dict lappend ::extra_places PG pin [expr {$::height - 0.45}]
    dict set ::fixed_spines PG $::pg_x
    dict lappend ::extra_places PGS pin $::pgs_y
    dict set ::fixed_spines PGS $::spine_x2

    # XR's head on a's spine
    dict lappend ::extra_places a res $::row_y($::xr_row)
    dict set ::fixed_spines a $::res_x0

    # XRv's heads on VOUT's x, VOUT below and vp above
    set top [expr {$::row_count - 1}]
    set ::xrv_high [expr {$::row_y($top) + [row_half $top]}]
    set ::xrv_low [expr {$::xrv_high - $::xrv_l - 0.48}]
    dict lappend ::extra_places VOUT res $::xrv_low
    dict lappend ::extra_places vp res $::xrv_high
    dict set ::fixed_spines vp $::vout_x

    # XCf from the mirror's row up, XCcmd over it, XCm under the top, each tab near its
    # plate's foot
    set ::cf_y [expr {$::row_y($::mirror_row) - 1.0}]
    set ::cf_tab [expr {$::cf_y + 2.0}]
    set ::cc_y [expr {$::cf_y + $::cf_l + 1.2 + 0.6}]
    set ::cc_tab [expr {$::cc_y + 2.0}]
    set ::cc_vss [expr {$::cc_y + ($::cc_l + 1.2) / 2.0}]
    set ::cm_y [expr {$::height - 0.2 - $::cm_l - 1.2}]
    set ::cm_tab [expr {$::cm_y + 2.0}]
    set ::cm_pg [expr {$::cm_y + 1.0}]
    set ::vout_via [expr {$::cm_y - 0.55}]
    dict lappend ::extra_places VOUT metal5 $::vout_via
    dict set ::fixed_spines VOUT $::vout_x
    dict lappend ::extra_places out2 cap $::cf_tab
    dict lappend ::extra_places g cap $::cm_tab
    dict lappend ::extra_places PG cap $::cm_pg
    set tab_end [expr {$::vout_x - 0.6}]
    dict set ::spine_limits out2 [list [expr {$::cf_x + $::cf_w + 1.2 + 1.7}] $tab_end]
    dict set ::spine_limits g [list $::spine_x1 [expr {$::cm_x - 1.7}]]
    dict lappend ::extra_places cmd cap $::cc_tab
    dict lappend ::extra_places VSS cap $::cc_vss
    dict set ::spine_limits cmd [list [expr {$::cc_x + $::cc_w + 1.2 + 1.7}] $tab_end]
    dict for {net range} $::spine_ranges {
        lassign $range lo hi
        if {[dict exists $::spine_limits $net]} {
            lassign [dict get $::spine_limits $net] low high
            set lo [expr {max($lo, $low)}]
            set hi [expr {min($hi, $high)}]
        }
        dict set ::spine_limits $net [list $lo $hi]
    }
    # VSS's via stands inside XCcmd's bottom plate
    dict set ::spine_limits VSS [list [expr {$::cc_x + 0.8}] [expr {$::cc_x + $::cc_w + 0.4}]]

    # the via stack from the mirror's ring up to XCf's bottom plate
    lassign [lindex $::groups($::mirror_row) 0] type ring names x1
    lappend ::obstacles [list $x1 [expr {$::row_y($::mirror_row) - 0.3}] [expr {$::row_y($::mirror_row) + 0.3}] stack]
}

if {[catch build message]} {
    puts stderr "power_good layout failed: $message"
    exit 1
}
exit 0
