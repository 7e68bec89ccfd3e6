# Drawing procedures that the cell and macro scripts source (um throughout)

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# a port is a top-cell patch of metal with its label
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# centre of a placed cell's bounding box
proc centre {name} {
    select cell $name
    set bbox [box values]
    select clear
    return [list [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}] \
                 [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]
}

# mean of the centres of a list of placed cells
proc centroid {names} {
    set sx 0.0
    set sy 0.0
    foreach name $names {
        lassign [centre $name] x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set n [llength $names]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# straight wires along x and along y, of half width $half
proc hline {layer y x1 x2 {half 0.14}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.14}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# vias from metal $from up to metal $to at one point, with pads on the metals between
proc stack {from to x y} {
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} {
            rect metal$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Metal1 widened to 0.21 um across a gate contact or a ring side, so that a
# via fits, then a via up to metal $to; dir is the direction the Metal1 runs
proc tap {dir to x y} {
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
    } else {
        rect metal1 [expr {$x - 0.105}] [expr {$y - 0.2}] [expr {$x + 0.105}] [expr {$y + 0.2}]
    }
    stack 1 $to $x $y
}

# guard ring of the kit's generator around the box of its centre line, with any
# of the generator's options beside the defaults
proc ring {type x1 y1 x2 y2 {options {}}} {
    if {$type eq "n"} {
        set kind {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    } else {
        set kind {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell
                  guard_sub_surround 0.62 sub_surround 0.62}
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    box values $x $y $x $y
    sg13g2::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [dict merge $sg13g2::ruleset $kind {full_metal 1} $options]
}

# Square cuts of one via level over a rectangle, at the pitch of the kit's array rules,
# centred in the rectangle less the border. Each cut is painted alone, so the GDS holds
# exactly the cuts counted here. Returns the number of cuts.
proc cuts {type x1 y1 x2 y2 size space border} {
    set pitch [expr {$size + $space}]
    set nx [expr {int(($x2 - $x1 - 2 * $border + $space) / $pitch + 1e-9)}]
    set ny [expr {int(($y2 - $y1 - 2 * $border + $space) / $pitch + 1e-9)}]
    set x0 [expr {($x1 + $x2 - $nx * $pitch + $space) / 2.0}]
    set y0 [expr {($y1 + $y2 - $ny * $pitch + $space) / 2.0}]
    # the painted square is the cut and the enclosure that Magic's output rule strips
    set grow [dict get {via1 0.005 via2 0.005 via3 0.005 via4 0.005 via5 0.1 via6 0.5} $type]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {$x0 + $i * $pitch}]
            set cy [expr {$y0 + $j * $pitch}]
            rect $type [expr {$cx - $grow}] [expr {$cy - $grow}] \
                [expr {$cx + $size + $grow}] [expr {$cy + $size + $grow}]
        }
    }
    return [expr {$nx * $ny}]
}

# A generator device centred at (x, y), in a guard ring of its own (guard 1) or
# without one (guard 0). Gates are joined on both contacts without vias, and the
# cell's script adds a via where a gate is wired. Its geometry is kept for stripe
# and gate_y.
proc generator_device {type name x y w l nf guard} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf $nf \
                  guard $guard viagate 0 conn_gates 1 doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set ::geometry($name) [list $x $y $w $l $nf]
}

# x of drain or source stripe k of a generator device, counted from the left
proc stripe {name k} {
    lassign $::geometry($name) x y w l nf
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

# y of a generator device's top or bottom gate contact
proc gate_y {name side} {
    lassign $::geometry($name) x y w l nf
    set offset [expr {$w / 2.0 + 0.22}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# the left stripe of a generator device by Metal1 across to its ring
proc source_left {name} {
    lassign $::geometry($name) x y w
    set edge [expr {[stripe $name 0] - 0.15}]
    set half [expr {min($w / 2.0 - 0.05, 0.2)}]
    rect metal1 [expr {$edge - 0.36}] [expr {$y - $half}] [expr {$edge + 0.1}] [expr {$y + $half}]
}

# a drain or source stripe on Metal2 to a Metal3 bus at y_bus
proc stripe_to {name k y_bus} {
    set x [stripe $name $k]
    lassign $::geometry($name) xc y
    set end [expr {$y_bus > $y ? $y_bus + 0.2 : $y_bus - 0.2}]
    vline metal2 $x $y $end 0.1
    stack 2 3 $x $y_bus
}

# The wiring of a one-finger unit at (x, y) in a ringed row from bottom to top: its
# drain and source drop on Metal2 to a tap on the ring where the ring is their net and
# rise to their Metal3 track otherwise, and its gate goes up to the ring's top on Metal1
# or to its track. track_y gives each net's track. It returns the x of the taps it put on
# the ring, for close_tap_notches.
proc wire_unit {x y w l d g s ring bottom top track_y} {
    set taps {}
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
    return $taps
}

# close the notch between two taps on a ring's bottom side that nearly touch
proc close_tap_notches {taps bottom} {
    set taps [lsort -real $taps]
    foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
        if {$b - $a < 0.7} {
            rect metal1 $a [expr {$bottom - 0.105}] $b [expr {$bottom + 0.105}]
        }
    }
}

# Left-edge packing of spans {net x1 x2}, in the order given, into tracks that keep
# more than 0.3 um between the spans that share one; gives {{net x1 x2 track} ...} and
# the number of tracks.
proc left_edge_tracks {spans} {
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

# The ring of a group of units in a row, from bottom to top with its n-well for PMOS,
# and its rise on Metal2 from its left side at the row's centre line y to its net's
# Metal3 track at track_y.
proc group_ring {type x1 bottom x2 top y track_y} {
    ring $type $x1 $bottom $x2 $top {diff_width 0.34}
    if {$type eq "p"} {
        rect nwell $x1 $bottom $x2 $top
    }
    tap v 2 $x1 $y
    vline metal2 $x1 [expr {$y - 0.2}] [expr {$track_y + 0.2}] 0.1
    stack 2 3 $x1 $track_y
}
