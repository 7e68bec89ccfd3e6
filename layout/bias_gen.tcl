# bias_gen layout from the kit's device generators, written to bias_gen.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# Every transistor is a one-finger generator unit. Units sit in rows of ringed
# groups; each terminal off its group's ring net rises on Metal2 to a Metal3
# track of its net in the channel above the row, and tracks of one net in
# different channels meet on that net's Metal4 spines.

set width 105.0
# from a unit's channel edge to its ring's centre line, clear of the ring's implants
set ring_gap 0.8
set track_pitch 0.5

# name type w l drain gate source
set devices {
    XMP1 p 1 4 pa VBP VIN          XMP2 p 1 4 pb VBP VIN
    XMP3 p 1 4 pc VBP VIN          XMP6 p 1 4 pe VBP VIN
    XMRT p 1 4 nrt VBP VIN         XMP5 p 1 4 VBPS VBPS VIN
    XMP1C p 2 1 vbn_core VBPC pa   XMP2C p 2 1 VBP VBPC pb
    XMP3C p 2 1 vbnc_core VBPC pc  XMP4C p 2 1 VBPC VBPC pd
    XMP6C p 2 1 VBN VBPC pe        XMSP1 p 0.5 4 nsp VBP VIN 
    XMSP1C p 1 1 det VBPC nsp      XMDTP p 0.3 4 detn det VIN
    XMIS p 1 0.5 ninj OFF VIN      XMI3 p 0.3 4 vbnc_core det ninj
    XMI4 p 0.3 8 vbn_core det ninj XMI5 p 0.3 8 VBN det ninj
    XMRP p 1 2 ok VREF nrr         XMG1 p 0.3 8 deadlow det ng1
    XMG1S p 0.5 0.5 ng1 OFF VIN    XMB1P p 0.3 2 okn ok VIN
    XMB2P p 0.3 2 HOLD okn VIN     XMCP1 p 0.3 1 VBP ON VIN
    XMCP2 p 0.3 1 VBPC ON VIN      XMCP3 p 0.3 1 VBPS ON VIN
    XMN1 n 1 4 na vbn_core VSS     XMN4 n 1 4 nd vbn_core VSS
    XMN5 n 1 4 ns vbn_core VSS     XMN6 n 1 4 ne VBN VSS
    XMSD n 1 4 nsr nsr VSS         XMSM n 1 2 det nsr VSS
    XMRS n 1 8 ok vbn_core VSS
    XMN1C n 2 1 vbn_core vbnc_core na   XMN2C n 2 1 VBP vbnc_core nb
    XMN3C n 2 1 vbnc_core vbnc_core nc  XMN4C n 2 1 VBPC vbnc_core nd
    XMN5C n 2 1 VBPS vbnc_core ns       XMN6C n 2 1 VBN vbnc_core ne
    XMDN n 1 1 kn kn vbn_core      XMDNC n 1 1 knc knc vbnc_core
    XMG3 n 1 1 deadlow VOUT VSS    XMI2S n 1 0.5 ni2 ON VSS
    XMCN8 n 2 0.5 HOLD OFF VSS     XMDTN n 0.3 4 detn det VSS
    XMI2 n 0.3 4 VBPC detn ni2     XMRD n 0.3 1 ok deadlow VSS
    XMG2 n 0.3 1 deadlow det VSS   XMB1N n 0.3 2 okn ok VSS
    XMB2N n 0.3 2 HOLD okn VSS     XMCN1 n 0.3 1 vbn_core OFF VSS
    XMCN2 n 0.3 1 vbnc_core OFF VSS  XMCN3 n 0.3 1 VBN OFF VSS
    XMCN4 n 0.3 1 VBNC OFF VSS     XMCN5 n 0.3 1 det OFF VSS
    XMCN6 n 0.3 1 deadlow OFF VSS  XMCN7 n 0.3 1 ok OFF VSS
}
foreach {name type w l d g s} $devices {
    set device($name) [list $type $w $l $d $g $s]
}
for {set k 1} {$k <= 8} {incr k} {
    set device(XMN2_$k) {n 1 4 nb vbn_core nres}
}

# Rows from the bottom; a group is {type ring_net dummy_w dummy_l units}. The
# unit sources and sinks are interdigitated between dummies, with the eight
# fingers of XMN2 symmetric about the row's centre.
set rows {
    {
        {n VSS 1 4 {XMSM XMSD}}
        {n VSS 1 4 {dummy XMN2_1 XMN1 XMN2_2 XMN4 XMN2_3 XMN2_4 XMN2_5 XMN2_6 XMN5 XMN2_7 XMN6 XMN2_8 dummy}}
        {n VSS 1 4 {XMRS}}
    }
    {
        {n VSS 1 1 {XMCN5 XMDTN XMG2 XMCN6 XMG3 XMI2 XMI2S XMCN1 XMCN2 XMCN3 XMCN4 XMDN XMDNC
                    XMN1C XMN2C XMN3C XMN4C XMN5C XMN6C XMCN8 XMB2N XMB1N XMRD XMCN7}}
    }
    {
        {p VIN 1 4 {dummy XMP1 XMP2 XMRT XMP3 XMP6 dummy}}
        {p VIN 1 1 {XMP5 XMSP1}}
    }
    {
        {p VIN 1 1 {XMCP1 XMCP2 XMCP3 XMIS XMG1S XMSP1C XMDTP XMI3 XMI4 XMI5 XMG1}}
        {p VIN 1 1 {XMP1C XMP2C XMP3C XMP4C XMP6C XMB2P XMB1P}}
        {p nrr 1 1 {XMRP}}
    }
}

# Resistor segments, from the kit's rhigh model at tt: a 0.5 um segment is
# 320 ohm of heads and contacts plus 3238 ohm/um, so N segments of one resistor
# are each (L - (N - 1) x 0.0989 um) / N long to keep the whole at L. Every
# total is within 0.005 % of the schematic's single resistor.
set resistors {
    XRREF 3 84.93 nres VSS
    XRNC 9 85.47 nc VSS
    XRPC 9 87.58 VIN pd
    XRBNC 9 85.47 vbnc_core VBNC
    XRRH 12 84.91 nrt nrr
}

# Pins on the bottom edge, and the rails' spines
set pins {ON 41.0 OFF 44.0 HOLD 46.5 VBPS 70.0 VBP 84.0 VBPC 87.0 VBN 90.0 VBNC 93.0 VREF 96.0 VOUT 99.0}
set fixed {
    VIN {3.0 35.0 64.0}
    VSS {61.0 75.5 85.5}
}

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

# x of every unit and ring of every group, from the left edge
proc place_rows {} {
    set ::row_count [llength $::rows]
    set dummies 0
    for {set r 0} {$r < $::row_count} {incr r} {
        set x 1.0
        set gid 0
        foreach group [lindex $::rows $r] {
            lassign $group type ring dw dl units
            set names {}
            foreach unit $units {
                if {$unit eq "dummy"} {
                    set unit DUMMY[incr dummies]
                    set ::device($unit) [list $type $dw $dl $ring $ring $ring]
                    set ::dummy($unit) 1
                }
                lappend names $unit
            }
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
        if {$x - 2.5 > $::width - 1.0} {
            error "row $r is [expr {$x - 2.5}] um long"
        }
    }
}

# terminals that leave a row upwards, by net: {x kind} with kind d, s, g or ring
proc row_terminals {r} {
    set terms [dict create]
    foreach group $::groups($r) {
        lassign $group type ring names x1 x2 wmax
        dict lappend terms $ring [list $x1 ring]
        foreach name $names {
            if {[info exists ::dummy($name)]} {
                continue
            }
            lassign $::device($name) t w l d g s
            set x $::unit_x($name)
            set offset [expr {$l / 2.0 + 0.19}]
            if {$d ne $ring} {
                dict lappend terms $d [list [expr {$x - $offset}] d]
            }
            if {$s ne $ring} {
                dict lappend terms $s [list [expr {$x + $offset}] s]
            }
            dict lappend terms $g [list $x g]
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
# the mean of its terminals; a net with resistor ends keeps its spine over the
# resistor array, where those ends reach it on Metal3.
proc assign_spines {} {
    set ::spine [dict create]
    set used {}
    dict for {net xs} $::fixed {
        dict set ::spine $net $xs
        lappend used {*}$xs
    }
    foreach {net x} $::pins {
        if {![dict exists $::spine $net]} {
            dict set ::spine $net {}
        }
        dict set ::spine $net [linsert [dict get $::spine $net] 0 $x]
        lappend used $x
    }
    set ::stack_x 52.5
    dict lappend ::spine VSS $::stack_x
    set ::nsr_x [expr {$::stack_x + 50.19}]
    dict set ::spine nsr $::nsr_x
    lappend used $::stack_x $::nsr_x

    # places of each net: channels, resistor ends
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
    foreach {name count l a b} $::resistors {
        dict lappend places $a res
        dict lappend places $b res
    }
    foreach net {kn knc VBN VBNC VBPS VBPC VBP det} {
        dict lappend places $net cap
    }
    dict for {net list} $places {
        if {[dict exists $::spine $net] || [llength [lsort -unique $list]] < 2} {
            continue
        }
        set target [mean [dict get $xs $net]]
        if {[lsearch $list res] >= 0} {
            set target [expr {min(max($target, $::res_x1 + 1.0), $::res_x2 - 1.0)}]
        }
        set best ""
        for {set k 0} {$k < 400} {incr k} {
            foreach sign {1 -1} {
                set x [expr {round(($target + $sign * $k * 0.3) / 0.1) * 0.1}]
                if {$x < 1.0 || $x > $::width - 1.0} {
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
        dict set ::spine $net [list $best]
        lappend used $best
    }
}

# spines that a track of a net joins: the nearest for a rail, all for any other net
proc joined_spines {net xs} {
    if {![dict exists $::spine $net]} {
        return {}
    }
    set spines [dict get $::spine $net]
    if {$net ne "VIN" && $net ne "VSS"} {
        return $spines
    }
    set centre [mean $xs]
    set best [lindex $spines 0]
    foreach x $spines {
        if {abs($x - $centre) < abs($best - $centre)} {
            set best $x
        }
    }
    return [list $best]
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
    return [left_edge_tracks $spans]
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

# the drawn row r with its centre line at y; gives the y of its highest track
proc draw_row {r y tracks ntracks} {
    set ring_top 0.0
    foreach group $::groups($r) {
        set dy [expr {[lindex $group 5] / 2.0 + $::ring_gap}]
        set ring_top [expr {max($ring_top, $y + $dy)}]
    }
    set base [expr {$ring_top + 0.5}]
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
        group_ring $type $x1 $bottom $x2 $top $y [dict get $track_y $ring]

        set taps {}
        foreach name $names {
            lassign $::device($name) t w l d g s
            set x $::unit_x($name)
            unit $name $x $y
            lappend taps {*}[wire_unit $x $y $w $l $d $g $s $ring $bottom $top $track_y]
        }
        close_tap_notches $taps $bottom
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

# the spine of a net nearest to x
proc nearest_spine {net x} {
    set best ""
    foreach spine [dict get $::spine $net] {
        if {$best eq "" || abs($spine - $x) < abs($best - $x)} {
            set best $spine
        }
    }
    return $best
}

# an x near the given one, clear of every spine, for a via stack to Metal5
proc free_x {x} {
    set all {}
    dict for {net xs} $::spine {
        lappend all {*}$xs
    }
    for {set k 0} {$k < 100} {incr k} {
        foreach sign {1 -1} {
            set candidate [expr {$x + $sign * $k * 0.3}]
            set free 1
            foreach spine $all {
                if {abs($spine - $candidate) < 0.6} {
                    set free 0
                }
            }
            if {$free} {
                return $candidate
            }
        }
    }
    error "no free x near $x"
}

# a free height between y1 and y2 for a Metal3 jog from x1 to x2
proc next_jog {y1 y2 x1 x2} {
    set lo [expr {min($x1, $x2) - 0.5}]
    set hi [expr {max($x1, $x2) + 0.5}]
    for {set candidate $y1} {$candidate <= $y2} {set candidate [expr {$candidate + 0.6}]} {
        set free 1
        foreach other $::jogs {
            lassign $other yo a b
            if {abs($yo - $candidate) < 0.6 && $a < $hi && $b > $lo} {
                set free 0
            }
        }
        if {$free} {
            lappend ::jogs [list $candidate $lo $hi]
            return $candidate
        }
    }
    error "no free jog height from $y1 to $y2"
}

# x for a riser near x, clear of the spines, or "" if there is none
proc riser_x {x} {
    foreach dx {0.0 0.3 -0.3 0.6 -0.6 0.9 1.2} {
        set candidate [expr {$x + $dx}]
        set free 1
        dict for {other xs} $::spine {
            foreach xo $xs {
                if {abs($xo - $candidate) < 0.6} {
                    set free 0
                }
            }
        }
        if {$free} {
            return $candidate
        }
    }
    return ""
}

# A plate's via stack near x, between y1 and y2, to the net's spine: a Metal3 jog
# where the stack's Metal3 is free, otherwise a Metal4 riser from y1 up to a jog
# above the stack's ring. The riser may stand from 0.6 um left to 1.2 um right of
# x, clear of the spines, on Metal5 from x. Gives the height at which the via
# stack meets Metal5.
proc reach {net x y1 y2 spine_x} {
    if {$y1 >= $::jog_low} {
        set yj [next_jog $y1 $y2 $x $spine_x]
        jog $net $x $spine_x $yj
        return $yj
    }
    set riser [riser_x $x]
    if {$riser eq ""} {
        error "no room for the riser of $net at $x"
    }
    set yj [next_jog $::jog_low [expr {$::jog_low + 8.0}] $riser $spine_x]
    stack 4 5 $riser $y1
    rect metal5 [expr {min($riser, $x) - 0.2}] [expr {$y1 - 0.31}] [expr {max($riser, $x) + 0.2}] [expr {$y1 + 0.31}]
    vline metal4 $riser [expr {$y1 - 0.2}] [expr {$yj + 0.2}]
    stack 3 4 $riser $yj
    hline metal3 $yj [expr {min($riser, $spine_x) - 0.2}] [expr {max($riser, $spine_x) + 0.2}]
    stack 3 4 $spine_x $yj
    attach $net $yj
    return $y1
}

# Metal3 at y from a plate's via stack at x to the net's spine
proc jog {net x spine_x y} {
    stack 3 5 $x $y
    hline metal3 $y [expr {min($x, $spine_x) - 0.2}] [expr {max($x, $spine_x) + 0.2}]
    stack 3 4 $spine_x $y
    attach $net $y
}

proc build {} {
    drc off
    load bias_gen
    units microns
    box values 0 0 0 0

    # resistor array outline, needed before the spines are placed
    set ::res_xc [expr {$::width / 2.0}]
    set ::res_x1 [expr {$::res_xc - 44.0}]
    set ::res_x2 [expr {$::res_xc + 44.0}]

    place_rows
    for {set r 0} {$r < $::row_count} {incr r} {
        set ::terms($r) [row_terminals $r]
    }
    assign_spines
    set ::attachments [dict create]

    # rails and pins
    rect metal1 0 0 $::width 0.6
    set band 6.5
    foreach {net x} $::pins {
        vline metal2 $x 0 [expr {$band + 0.2}] 0.15
        stack 2 4 $x $band
        attach $net $band
    }
    foreach x [dict get $::spine VSS] {
        stack 3 4 $x $band
        vline metal3 $x 0.1 [expr {$band + 0.2}] 0.14
        stack 1 3 $x 0.3
        attach VSS $band
    }

    # transistor rows
    set y [expr {$band + 2.4}]
    for {set r 0} {$r < $::row_count} {incr r} {
        lassign [pack $r] tracks ntracks
        set wmax 0
        foreach group $::groups($r) {
            set wmax [expr {max($wmax, [lindex $group 5])}]
        }
        if {$r > 0} {
            set y [expr {$y + $wmax / 2.0 + $::ring_gap}]
        }
        set top [draw_row $r $y $tracks $ntracks]
        puts "row $r at y $y, $ntracks tracks up to $top"
        set y [expr {$top + 0.75}]
    }

    # Resistor array. Every segment is its own instance, turned to run along x, at a
    # pitch of 0.98 um. The segments of the five resistors are spread evenly through
    # the array, so XRREF tracks the other four. Segments of one resistor join at
    # alternate ends on a Metal3 column of that resistor beyond the heads.
    set order {}
    set index 0
    foreach {name count l a b} $::resistors {
        for {set k 0} {$k < $count} {incr k} {
            lappend order [list [expr {($k + 0.5) / $count}] $index $name $k $l]
        }
        set column($name) $index
        incr index
    }
    set order [lsort -real -index 0 $order]
    set y0 [expr {$top + 1.0}]
    set lmax 87.58
    set position 0
    foreach entry $order {
        lassign $entry fraction index name k l
        set yp [expr {$y0 + 0.98 * $position}]
        set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l $l nx 1 bar 0 guard 0 doports 0]
        getcell $cell 90 child 0 0 parent ${::res_xc}um ${yp}um
        identify ${name}_[expr {$k + 1}]
        set piece($name,$k) [list $yp $l]
        incr position
    }
    set res_top [expr {$y0 + 0.98 * ($position - 1)}]
    foreach {name count l a b} $::resistors {
        for {set k 0} {$k < $count} {incr k} {
            lassign $piece($name,$k) yp
            set left [expr {$::res_xc - $l / 2.0 - 0.24}]
            set right [expr {$::res_xc + $l / 2.0 + 0.24}]
            # the segment's way in and out: in on the left if k is even
            set in [expr {$k % 2 == 0 ? "left" : "right"}]
            set out [expr {$k % 2 == 0 ? "right" : "left"}]
            foreach end {left right} {
                set xh [set $end]
                set sign [expr {$end eq "left" ? -1 : 1}]
                if {($k == 0 && $end eq $in) || ($k == $count - 1 && $end eq $out)} {
                    # resistor end: on Metal3 inwards to its net's spine
                    set net [expr {$k == 0 && $end eq $in ? $a : $b}]
                    rect metal2 [expr {$xh - 0.185}] [expr {$yp - 0.18}] [expr {$xh + 0.185}] [expr {$yp + 0.18}]
                    rect metal2 [expr {min($xh, $xh + $sign * 0.3) - 0.185}] [expr {$yp - 0.18}] [expr {max($xh, $xh + $sign * 0.3) + 0.185}] [expr {$yp + 0.18}]
                    stack 2 3 $xh $yp
                    set xsp [lindex [joined_spines $net [list $xh]] 0]
                    hline metal3 $yp [expr {min($xh, $xsp) - 0.3}] [expr {max($xh, $xsp) + 0.3}]
                    stack 3 4 $xsp $yp
                    attach $net $yp
                } else {
                    set xcol [expr {$::res_xc + $sign * ($lmax / 2.0 + 0.24 + 0.7 + 0.5 * $column($name))}]
                    rect metal2 [expr {min($xh, $xcol) - 0.185}] [expr {$yp - 0.18}] [expr {max($xh, $xcol) + 0.185}] [expr {$yp + 0.18}]
                    stack 2 3 $xcol $yp
                    lappend link($name,$end) $yp
                }
            }
        }
        foreach end {left right} {
            if {![info exists link($name,$end)]} {
                continue
            }
            set sign [expr {$end eq "left" ? -1 : 1}]
            set xcol [expr {$::res_xc + $sign * ($lmax / 2.0 + 0.24 + 0.7 + 0.5 * $column($name))}]
            foreach {ya yb} [lsort -real $link($name,$end)] {
                vline metal3 $xcol [expr {$ya - 0.2}] [expr {$yb + 0.2}] 0.14
            }
        }
    }

    # Start-up stack: thirty 0.3u/100u pieces in series from VIN at the top to nsr at
    # the bottom, in one n-well, every gate on a Metal2 line to VSS. The pieces have
    # their gate contact on the top side only, which lets them stand 1.05 um apart;
    # the generator then centres the cell 0.095 um above the channel.
    set pieces 30
    set stack_pitch 1.05
    set s0 [expr {$res_top + 1.8 + 0.8}]
    set xs $::stack_x
    set offset 50.19
    for {set k 0} {$k < $pieces} {incr k} {
        set yk [expr {$s0 + $stack_pitch * $k}]
        set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.3 l 100 nf 1 guard 0 viagate 0 doports 0 botc 0]
        getcell $cell child 0 0 parent ${xs}um [expr {$yk + 0.095}]um
        identify XMST_[expr {$pieces - $k}]
        foreach sign {-1 1} {
            set x [expr {$xs + $sign * $offset}]
            rect metal1 [expr {min($x - $sign * 0.15, $x + $sign * 0.31)}] [expr {$yk - 0.105}] [expr {max($x - $sign * 0.15, $x + $sign * 0.31)}] [expr {$yk + 0.105}]
        }
        tap h 2 $xs [expr {$yk + 0.37}]
        # chain: piece k is entered on the right if (pieces - 1 - k) is even
        if {$k > 0} {
            set side [expr {($pieces - 1 - $k) % 2 == 0 ? -1 : 1}]
            set x [expr {$xs + $side * $offset}]
            vline metal2 $x [expr {$yk - $stack_pitch - 0.145}] [expr {$yk + 0.145}] 0.1
            # The node between two pieces also runs on Metal2 along the gate contacts of
            # the lower piece, for a few fF to VSS. With only the 0.25 fF of the link,
            # ngspice stopped with 'Timestep too small' in the regulator's start-up.
            set yc [expr {$yk - $stack_pitch + 0.37}]
            rect metal2 [expr {min($x, $xs + $side * 0.7)}] [expr {$yc - 0.15}] [expr {max($x, $xs + $side * 0.7)}] [expr {$yc + 0.15}]
        }
    }
    set s_top [expr {$s0 + $stack_pitch * ($pieces - 1)}]
    set ring_bottom [expr {$s0 - 0.8}]
    set ring_top [expr {$s_top + 0.95}]
    set hx [expr {$offset + 0.15 + 0.31 + 0.75}]
    ring p [expr {$xs - $hx}] $ring_bottom [expr {$xs + $hx}] $ring_top {diff_width 0.34}
    rect nwell [expr {$xs - $hx}] $ring_bottom [expr {$xs + $hx}] $ring_top
    # VIN into the top piece's left stripe; nsr out of the bottom piece's right stripe
    set x [expr {$xs + $offset}]
    vline metal2 $x $s_top [expr {$ring_top + 0.2}] 0.1
    tap h 2 $x $ring_top
    set below [expr {$ring_bottom - 0.9}]
    vline metal2 $::nsr_x [expr {$below - 0.2}] $s0 0.1
    stack 2 4 $::nsr_x $below
    attach nsr $below
    vline metal2 $xs [expr {$below - 0.2}] [expr {$s_top + 0.37 + 0.15}] 0.1
    stack 2 4 $xs $below
    attach VSS $below

    # VIN rail on the top edge, joined to the stack's ring
    set height [expr {$ring_top + 0.9}]
    rect metal1 0 [expr {$height - 0.6}] $::width $height
    foreach x {10.0 95.0} {
        vline metal1 $x $ring_top [expr {$height - 0.3}] 0.15
    }
    foreach x [dict get $::spine VIN] {
        stack 1 4 $x [expr {$height - 0.3}]
        attach VIN [expr {$height - 0.3}]
    }

    # MIM capacitors over the stack, where Metal3 is free. A bottom plate sits on its
    # net's spine where one passes under it, and otherwise reaches it by a Metal3 jog;
    # a top plate has a TopMetal1 tab on its left and a Metal3 jog to its net's spine.
    set ::jogs {}
    set ::jog_low [expr {$ring_bottom + 0.8}]
    set row_a [expr {$height - 1.5 - 10.6}]
    set row_b [expr {$row_a - 10.6 - 2.5 - 9.25}]
    foreach {name side x_left y top_net bottom_net} [list \
        XCSN 20 3.6 $row_a VIN kn \
        XCSNC 20 27.4 $row_a VIN knc \
        XCDN 20 51.2 $row_a VBN VSS \
        XCDNC 20 75.0 $row_a VBNC VSS \
        XCDT 6 3.0 $row_b det VSS \
        XCSS 17.3 13.2 $row_b VBPS VIN \
        XCPC 14 34.7 $row_b VIN VBPC \
        XCPB 10 52.9 $row_b VIN VBP \
        XCSSG 10 67.1 $row_b VBPS VSS] {
        # A plate of the lower row moves right until its tab's riser finds room
        # between the spines, and stays 3 um from the plate on its left.
        if {$y - $side / 2.0 + 1.2 < $::jog_low} {
            if {[info exists right_edge($y)]} {
                set x_left [expr {max($x_left, $right_edge($y) + 3.0)}]
            }
            while {[riser_x [expr {$x_left - 1.7}]] eq ""} {
                set x_left [expr {$x_left + 0.3}]
            }
        }
        set right_edge($y) [expr {$x_left + $side + 1.2}]
        set xc [expr {$x_left + $side / 2.0 + 0.6}]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side nx 1 ny 1 doports 0]
        getcell $cell child 0 0 parent ${xc}um ${y}um
        identify $name
        set x1 [expr {$x_left + 0.8}]
        set x2 [expr {$x_left + $side + 0.4}]

        set under ""
        foreach x [dict get $::spine $bottom_net] {
            if {$x > $x1 && $x < $x2} {
                set under $x
            }
        }
        if {$under ne ""} {
            stack 4 5 $under $y
            attach $bottom_net $y
        } else {
            set spine_x [nearest_spine $bottom_net $xc]
            set x [free_x [expr {min(max($spine_x, $x1), $x2)}]]
            reach $bottom_net $x [expr {$y - $side / 2.0 + 1.2}] [expr {$y + $side / 2.0 - 1.2}] $spine_x
        }

        set x [expr {$x_left - 1.7}]
        set spine_x [nearest_spine $top_net $x]
        set yt [reach $top_net $x [expr {$y - $side / 2.0 + 1.2}] [expr {$y + $side / 2.0 - 1.2}] $spine_x]
        rect metal5 [expr {$x - 0.2}] [expr {$yt - 0.31}] [expr {$x + 1.4}] [expr {$yt + 0.31}]
        rect via5 [expr {$x + 0.78}] [expr {$yt - 0.31}] [expr {$x + 1.4}] [expr {$yt + 0.31}]
        rect metal6 [expr {$x + 0.36}] [expr {$yt - 0.82}] [expr {$xc - $side / 2.0 + 0.4}] [expr {$yt + 0.82}]
    }

    # spines, each over the whole span of its net's places
    dict for {net xs} $::spine {
        if {![dict exists $::attachments $net]} {
            error "spine of $net reaches nothing"
        }
        set ys [dict get $::attachments $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach x $xs {
            vline metal4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
        }
    }

    # ports
    pin VSS metal1 0 0 $::width 0.6
    pin VIN metal1 0 [expr {$height - 0.6}] $::width $height
    foreach {net x} $::pins {
        pin $net metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.0
    }

    select top cell
    units internal
    property FIXED_BBOX [box values]
    units microns
    puts "bias_gen: [box values] um"
    gds write bias_gen.gds
}

if {[catch build message]} {
    puts stderr "bias_gen layout failed: $message"
    exit 1
}
exit 0
