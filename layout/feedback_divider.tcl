# feedback_divider layout from the kit's device generators, written to feedback_divider.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# A guard ring whose diffusion is 0.34 um wide, not 0.3, because the thick oxide that
# Magic grows around a 0.3 um ring is 0.84 um wide (TGO.f wants 0.86). A PMOS ring
# gets its n-well over the whole inside, so that every body inside is on it.
proc wide_ring {type x1 y1 x2 y2} {
    ring $type $x1 $y1 $x2 $y2 {diff_width 0.34}
    if {$type eq "p"} {
        rect nwell $x1 $y1 $x2 $y2
    }
}

# one generator MOS with its centre at (x, y); drain on the left, source on the right
proc mos {type name x y w l} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf 1 guard 0 viagate 0 doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set ::geometry($name) [list $x $y $w $l]
}

proc terminal {name side} {
    lassign $::geometry($name) x y w l
    set offset [expr {$l / 2.0 + 0.19}]
    return [expr {$side eq "d" ? $x - $offset : $x + $offset}]
}

proc gate {name side} {
    lassign $::geometry($name) x y w l
    set offset [expr {$w / 2.0 + 0.22}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# A gate contact of a short device holds too little Metal1 alone (M1.d), so
# each one gets a patch that stays 0.185 um from the drain and source stripes.
proc patch {name side} {
    set x [lindex $::geometry($name) 0]
    set y [gate $name $side]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
}

# one rhigh piece, its body centred at (x, y)
proc resistor {name x y l} {
    set cell [magic::gencell_makecell sg13g2::rhigh w 2 l $l bar 0 guard 0 doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set ::piece($name) [list $x $y $l]
}

# centre height of a piece's head at its top or bottom end
proc head {name end} {
    lassign $::piece($name) x y l
    set offset [expr {$l / 2.0 + 0.24}]
    return [expr {$end eq "top" ? $y + $offset : $y - $offset}]
}

# XRT9's column: XRT9 over XRT9L, their poly 0.4 um apart, PGS on Metal1 and
# Metal2 across the two heads between them. The pair sits so that its centroid,
# weighted by resistance, is at y, as the whole piece's was. Returns PGS's height.
proc sense_column {x y} {
    set upper 71.38
    set lower 24.28
    # each piece's poly runs 0.43 um past its body
    set pitch [expr {($upper + $lower) / 2.0 + 2 * 0.43 + 0.4}]
    set share [expr {[resistance $upper] / ([resistance $upper] + [resistance $lower])}]
    set y_lower [expr {$y - $pitch * $share}]
    resistor XRT9 $x [expr {$y_lower + $pitch}] $upper
    resistor XRT9L $x $y_lower $lower
    set y1 [head XRT9L top]
    set y2 [head XRT9 bottom]
    rect metal1 [expr {$x - 0.98}] [expr {$y1 - 0.145}] [expr {$x + 0.98}] [expr {$y2 + 0.145}]
    rect metal2 [expr {$x - 0.93}] [expr {$y1 - 0.185}] [expr {$x + 0.93}] [expr {$y2 + 0.185}]
    return [expr {($y1 + $y2) / 2.0}]
}

# a 2 um rhigh piece as the kit simulates it at tt, heads included
proc resistance {l} {
    return [expr {80.0 + 708.3 * $l}]
}

# centroid of a group of columns, each a list of pieces weighted by resistance
proc group_centroid {columns} {
    set sx 0.0
    set sy 0.0
    foreach column $columns {
        set weight 0.0
        set cx 0.0
        set cy 0.0
        foreach name $column {
            lassign $::piece($name) x y l
            set r [resistance $l]
            set weight [expr {$weight + $r}]
            set cx [expr {$cx + $r * $x}]
            set cy [expr {$cy + $r * $y}]
        }
        set sx [expr {$sx + $cx / $weight}]
        set sy [expr {$sy + $cy / $weight}]
    }
    set n [llength $columns]
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}

# Metal1 and Metal2 across the heads of two pieces at the same end, and on to x_to if given
proc bridge {a b end {x_to ""}} {
    set xs [list [lindex $::piece($a) 0] [lindex $::piece($b) 0]]
    set ys [list [head $a $end] [head $b $end]]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.93}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.93}]
    if {$x_to ne ""} {
        set x1 [expr {min($x1, $x_to - 0.14)}]
        set x2 [expr {max($x2, $x_to + 0.14)}]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.145}] [expr {$x2 + 0.05}] [expr {$y2 + 0.145}]
    rect metal2 $x1 [expr {$y1 - 0.185}] $x2 [expr {$y2 + 0.185}]
}

# One level of the tap tree. ins holds {x index} of each input in x order; each
# pair of inputs gets two switches whose outputs meet on a Metal1 strap, and a
# switch whose input index is even is the L one, on the top bus. Returns the
# strap centres as the next level's inputs.
proc level {row y ins} {
    set outs {}
    foreach {a b} $ins {
        lassign $a xa ia
        lassign $b xb ib
        set pair [expr {min($ia, $ib) / 2}]
        set prefix [expr {$row eq "D" ? "XMD" : "XM$row$pair"}]
        set left $prefix[expr {$ia % 2 ? "H" : "L"}]
        set right $prefix[expr {$ib % 2 ? "H" : "L"}]
        mos n $left [expr {$xa + 0.415}] $y 1 0.45
        mos n $right [expr {$xb - 0.415}] $y 1 0.45
        foreach name [list $left $right] {
            set x [lindex $::geometry($name) 0]
            patch $name top
            patch $name bottom
            if {[string index $name end] eq "L"} {
                rect metal1 [expr {$x - 0.25}] [expr {$y + 0.615}] [expr {$x + 0.25}] [expr {$y + 1.5}]
                stack 1 2 $x [expr {$y + 1.3}]
            } else {
                rect metal1 [expr {$x - 0.25}] [expr {$y - 1.5}] [expr {$x + 0.25}] [expr {$y - 0.615}]
                stack 1 2 $x [expr {$y - 1.3}]
            }
        }
        set x1 [terminal $left s]
        set x2 [terminal $right d]
        hline metal1 $y [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] 0.15
        set middle [expr {($x1 + $x2) / 2.0}]
        stack 1 3 $middle $y
        lappend outs [list $middle $pair]
    }
    return $outs
}

# Metal3 from a net's via at (x, y1) down to an input stripe at (x, y2)
proc drop {x y1 y2} {
    vline metal3 $x [expr {$y1 + 0.2}] [expr {$y2 - 0.2}]
    stack 2 3 $x $y2
}

# A MIM top plate reached from metal $from at (x, y): vias to a Metal5 pad clear
# of the bottom plate, a TopVia1 on it, and TopMetal1 up to y_plate.
proc plate_tap {from x y y_plate} {
    stack $from 5 $x $y
    rect metal5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 1.4}] [expr {$y + 0.31}]
    rect via5 [expr {$x + 0.78}] [expr {$y - 0.31}] [expr {$x + 1.4}] [expr {$y + 0.31}]
    rect metal6 [expr {$x + 0.27}] [expr {$y - 0.82}] [expr {$x + 1.91}] $y_plate
}

# One level shifter on the centre line y, from x. The tree's bus of bit_n ends
# on the first Metal2 riser at x; the bus of bit hops over the others on Metal3.
# Gates are taken up to tracks above the row, drains down to tracks below.
# Until VOUT is up, bit is held low only by its capacitance against the preset
# on bit_n, so bit and bit_n never run side by side: their tracks lie 1.6 um
# and 1.8 um apart, and trim_n's riser stands between theirs.
proc shifter {k x y right} {
    set up [dict create TRIM 2.7 trim_n 3.3 bit 3.9 bit_n 5.5]
    set down [dict create bit_n -2.7 trim_n -3.3 bit -4.5]
    set riser [dict create bit_n 0.0 trim_n 0.8 bit 1.6]

    mos n XMR${k}N [expr {$x + 2.9}] $y 2 0.45
    mos n XML${k}N [expr {$x + 5.3}] $y 2 0.45
    mos n XMI${k}N [expr {$x + 7.7}] $y 0.5 0.45
    mos p XMI${k}P [expr {$x + 13.1}] $y 0.5 0.45
    mos p XML${k}P [expr {$x + 21.5}] $y 0.3 4
    mos p XMR${k}P [expr {$x + 28.0}] $y 0.3 4
    wide_ring n [expr {$x + 1.8}] [expr {$y - 2.1}] [expr {$x + 9.2}] [expr {$y + 2.1}]
    wide_ring p [expr {$x + 11.6}] [expr {$y - 2.1}] [expr {$x + 14.6}] [expr {$y + 2.1}]
    wide_ring p [expr {$x + 18.4}] [expr {$y - 2.1}] [expr {$x + 31.6}] [expr {$y + 2.1}]

    # gate, drain and source of each device
    set devices [list \
        XMR${k}N trim_n bit VSS   XML${k}N TRIM bit_n VSS   XMI${k}N TRIM trim_n VSS \
        XMI${k}P TRIM trim_n VOUT XML${k}P bit bit_n VIN    XMR${k}P bit_n bit VIN]
    set span [dict create]
    foreach {name g d s} $devices {
        lassign $::geometry($name) xc yc w l
        set yg [gate $name top]
        rect metal1 [expr {$xc - 0.105}] [expr {$yg - 0.08}] [expr {$xc + 0.105}] [expr {$y + 1.75}]
        stack 1 2 $xc [expr {$y + 1.6}]
        set yt [expr {$y + [dict get $up $g]}]
        vline metal2 $xc [expr {$y + 1.4}] [expr {$yt + 0.2}] 0.1
        stack 2 3 $xc $yt
        dict lappend span up,$g $xc
        if {$l < 1} {
            patch $name bottom
        }
        # the 0.3 um stripes hold too little Metal1, so they grow outwards, away from the gate
        if {$w < 0.5} {
            set xd [terminal $name d]
            set xs [terminal $name s]
            rect metal1 [expr {$xd - 0.45}] [expr {$yc - 0.105}] [expr {$xd + 0.15}] [expr {$yc + 0.105}]
            rect metal1 [expr {$xs - 0.15}] [expr {$yc - 0.105}] [expr {$xs + 0.45}] [expr {$yc + 0.105}]
        }
        set xd [terminal $name d]
        set yt [expr {$y + [dict get $down $d]}]
        vline metal2 $xd $yc [expr {$yt - 0.2}] 0.1
        stack 2 3 $xd $yt
        dict lappend span down,$d $xd
        set xs [terminal $name s]
        vline metal2 $xs $yc [expr {$y - 2.3}] 0.1
        tap h 2 $xs [expr {$y - 2.1}]
    }

    # risers join the tracks above and below
    dict for {net offset} $riser {
        set xr [expr {$x + $offset}]
        vline metal2 $xr [expr {$y + [dict get $down $net] - 0.2}] [expr {$y + [dict get $up $net] + 0.2}] 0.1
        foreach side {up down} table [list $up $down] {
            set yt [expr {$y + [dict get $table $net]}]
            stack 2 3 $xr $yt
            dict lappend span $side,$net $xr
        }
    }
    set bus_end [expr {$x - 0.8}]
    stack 2 3 $bus_end [expr {$y - 1.3}]
    hline metal3 [expr {$y - 1.3}] [expr {$bus_end - 0.2}] [expr {$x + 1.8}]
    stack 2 3 [expr {$x + 1.6}] [expr {$y - 1.3}]

    # preset capacitor: VIN on the top plate, bit_n on the bottom plate from its track
    set cap_x [expr {$x + 36.6}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 6 l 6 nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${cap_x}um ${y}um
    identify XCP$k
    set xb [expr {$cap_x - 4.2}]
    stack 3 5 $xb [expr {$y + 5.5}]
    rect metal5 [expr {$xb - 0.3}] [expr {$y + 2.5}] [expr {$cap_x - 2.6}] [expr {$y + 5.8}]
    dict lappend span up,bit_n $xb

    # tracks from their first to their last via; TRIM on to the right edge
    dict lappend span up,TRIM [expr {$right - 0.2}]
    dict for {key xs} $span {
        lassign [split $key ,] side net
        set table [expr {$side eq "up" ? $up : $down}]
        hline metal3 [expr {$y + [dict get $table $net]}] \
            [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }
    pin TRIM$k metal3 [expr {$right - 0.5}] [expr {$y + 2.56}] $right [expr {$y + 2.84}]
}

proc build {} {
    drc off
    load feedback_divider
    units microns
    box values 0 0 0 0

    # String: ten pieces above the taps (T) and eight below (B) interleaved in
    # one row at a 3 um pitch, each group symmetric about the row's centre, with
    # a dummy of the upper length at each end. XRT9, the first column, is split at PGS.
    set pitch 3.0
    set string_y 94.3
    set upper 95.77
    set lower 85.14
    set order {T B T B T B T B T T B T B T B T B T}
    set t [llength [lsearch -all $order T]]
    set b [llength [lsearch -all $order B]]
    set tops {}
    set bottoms {}
    set position 0
    foreach group $order {
        set x [expr {$position * $pitch}]
        if {$group eq "T"} {
            set name XRT[incr t -1]
            if {$name eq "XRT9"} {
                set sense_y [sense_column $x $string_y]
                lappend tops {XRT9 XRT9L}
            } else {
                resistor $name $x $string_y $upper
                lappend tops $name
            }
        } else {
            set name XRB[incr b -1]
            resistor $name $x $string_y $lower
            lappend bottoms $name
        }
        set at($position) $name
        incr position
    }
    resistor dummy_left [expr {-$pitch}] $string_y $upper
    resistor dummy_right [expr {18 * $pitch}] $string_y $upper

    # common centroid of the two groups
    lassign [group_centroid $tops] tx ty
    lassign [group_centroid $bottoms] bx by
    set offset [expr {hypot($tx - $bx, $ty - $by)}]
    puts "string centroids: upper ($tx, $ty), lower ($bx, $by), offset $offset um"
    if {$offset > 0.001} {
        error "the centroids of the upper and lower pieces are $offset um apart"
    }

    # The pieces of each group in series, alternating ends. VSNS and the lower
    # string's VSS end come out at the bottom, as do tap_m8 and tap_p7.
    set chain_top {XRT0 XRT1 XRT2 XRT3 XRT4 XRT5 XRT6 XRT7 XRT8 XRT9}
    set chain_bottom {XRB0 XRB1 XRB2 XRB3 XRB4 XRB5 XRB6 XRB7}
    foreach chain [list $chain_top $chain_bottom] {
        set end top
        foreach a [lrange $chain 0 end-1] b [lrange $chain 1 end] {
            bridge $a $b $end
            set end [expr {$end eq "top" ? "bottom" : "top"}]
        }
    }

    # string ring on VSS, the dummies tied to it at both heads
    set ring_left -5.2
    set ring_right 56.2
    set ring_bottom 37.5
    set ring_top 144.0
    wide_ring n $ring_left $ring_bottom $ring_right $ring_top
    foreach end {top bottom} {
        set y [head dummy_left $end]
        rect metal1 [expr {$ring_left - 0.08}] [expr {$y - 0.145}] -2.02 [expr {$y + 0.145}]
        set y [head dummy_right $end]
        rect metal1 54.0 [expr {$y - 0.145}] [expr {$ring_right + 0.08}] [expr {$y + 0.145}]
    }
    set y [head XRB7 bottom]
    rect metal2 [expr {$ring_left - 0.2}] [expr {$y - 0.185}] [lindex $::piece(XRB7) 0] [expr {$y + 0.185}]
    tap v 2 $ring_left $y

    # Tap segments in order along one row, each with its own heads, joined
    # alternately at the top and the bottom; node n of the row lies at n x 3.2 um
    set tap_pitch 3.2
    set tap_y 41.0
    set segments {XRSM7 3.70 XRSM6 3.66 XRSM5 3.62 XRSM4 3.58 XRSM3 3.54 XRSM2 3.51 XRSM1 3.47
                  XRSP0 3.43 XRSP1 3.40 XRSP2 3.36 XRSP3 3.33 XRSP4 3.30 XRSP5 3.26 XRSP6 3.23 XRSP7 3.20}
    set names {}
    set n 0
    foreach {name length} $segments {
        resistor $name [expr {($n + 0.5) * $tap_pitch}] $tap_y $length
        lappend names $name
        incr n
    }
    set nodes [list [list 0.0 [head [lindex $names 0] bottom]]]
    bridge [lindex $names 0] [lindex $names 0] bottom 0.0
    for {set n 1} {$n < 15} {incr n} {
        set end [expr {$n % 2 ? "top" : "bottom"}]
        bridge [lindex $names [expr {$n - 1}]] [lindex $names $n] $end
        set a [head [lindex $names [expr {$n - 1}]] $end]
        set b [head [lindex $names $n] $end]
        lappend nodes [list [expr {$n * $tap_pitch}] [expr {($a + $b) / 2.0}]]
    }
    bridge [lindex $names 14] [lindex $names 14] top [expr {15 * $tap_pitch}]
    lappend nodes [list [expr {15 * $tap_pitch}] [head [lindex $names 14] top]]

    # string ends to the row: tap_m8 from XRT9L, tap_p7 from XRB0
    vline metal2 0.0 [head XRT9L bottom] [head [lindex $names 0] bottom]
    vline metal2 48.0 [head XRB0 bottom] [head [lindex $names 14] top]

    # Tap tree: four rows of switches under the taps, each row's gates on a
    # Metal2 bus above (bit_n) and below (bit), VFB from the last strap
    set row_pitch 11.0
    set row_a 33.8
    set ins {}
    set n 0
    foreach node $nodes {
        lassign $node x y
        stack 1 3 $x $y
        drop $x $y $row_a
        lappend ins [list $x [expr {($n + 8) % 16}]]
        incr n
    }
    set rows {A B C D}
    for {set k 0} {$k < 4} {incr k} {
        set y [expr {$row_a - $k * $row_pitch}]
        set row_y($k) $y
        set outs [level [lindex $rows $k] $y $ins]
        if {$k < 3} {
            foreach out $outs {
                drop [lindex $out 0] $y [expr {$y - $row_pitch}]
            }
        }
        set ins $outs
    }
    set vfb_x [lindex $ins 0 0]
    set row_d $row_y(3)
    set bottom [expr {$row_d - 6.4}]
    vline metal3 $vfb_x $bottom [expr {$row_d + 0.2}]
    wide_ring n -2.0 [expr {$row_d - 2.3}] 50.0 [expr {$row_a + 2.3}]
    vline metal1 -2.0 [expr {$row_a + 2.3}] $ring_bottom 0.15

    # Level shifters, one beside each row, on its buses
    set shift_x 52.0
    set right 93.0
    for {set k 0} {$k < 4} {incr k} {
        set y $row_y($k)
        hline metal2 [expr {$y + 1.3}] -0.5 $shift_x
        hline metal2 [expr {$y - 1.3}] -0.5 [expr {$shift_x - 0.6}]
        shifter $k $shift_x $y $right
        hline metal1 $y 50.0 [expr {$shift_x + 1.8}] 0.15
    }

    # rails of the shifters' rings: VSS, VOUT and VIN columns
    for {set k 0} {$k < 3} {incr k} {
        set y1 [expr {$row_y($k) - 2.1}]
        set y2 [expr {$row_y([expr {$k + 1}]) + 2.1}]
        foreach offset {1.8 11.6 18.4} {
            vline metal1 [expr {$shift_x + $offset}] $y1 $y2 0.15
        }
    }
    set cap_x [expr {$shift_x + 36.6}]
    vline metal1 [expr {$shift_x + 11.6}] [expr {$row_d - 2.1}] $bottom 0.15
    # VIN reaches TopMetal1 below the last capacitor, 1.64 um clear of its top plate (TM1.b)
    vline metal1 [expr {$shift_x + 18.4}] [expr {$row_d - 2.1}] [expr {$bottom + 0.82}] 0.15
    plate_tap 1 [expr {$shift_x + 18.4}] [expr {$bottom + 1.02}] [expr {$bottom + 1.84}]
    rect metal6 [expr {$shift_x + 18.67}] [expr {$bottom + 0.2}] [expr {$cap_x + 1.0}] [expr {$bottom + 1.84}]
    rect metal6 [expr {$cap_x - 1.0}] $bottom [expr {$cap_x + 1.0}] [expr {$row_a + 2.6}]

    # Speed-up capacitors right of the string: XCT on VSNS, XCB on VSS, both top plates tap_0
    set cap_x 70.5
    # Magic's GDS writer crashed (in its cell binning) with both of them placed
    # straight in the top cell, so they sit in a cell of their own at the origin.
    load feedback_divider_speedup
    # XCB's lower edge stays at 74.425 um, where the tap_0 strap from XCT meets its top plate
    set cb 20.5
    foreach {name side y} [list XCT 22.5 59.0 XCB $cb [expr {74.425 + $cb / 2.0}]] {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side nx 1 ny 1 doports 0]
        getcell $cell child 0 0 parent ${cap_x}um ${y}um
        identify $name
    }
    load feedback_divider
    getcell feedback_divider_speedup child 0 0 parent 0um 0um
    identify speedup
    rect metal6 [expr {$cap_x - 1.0}] 69.0 [expr {$cap_x + 1.0}] 76.0
    lassign [lindex $nodes 8] x y
    stack 1 4 $x $y
    vline metal4 $x [expr {$y - 0.2}] 44.2
    hline metal4 44.0 [expr {$x - 0.2}] 60.2
    plate_tap 4 60.0 44.0 49.0
    set y [head XRT0 bottom]
    vline metal2 51.0 44.36 $y
    hline metal2 44.5 50.86 $right
    stack 2 5 80.0 44.5
    rect metal5 79.7 44.2 80.3 48.0
    tap v 5 $ring_right 86.5
    rect metal5 [expr {$ring_right - 0.2}] 86.2 [expr {$cap_x - $cb / 2.0 - 0.13}] 86.8

    # PGS on Metal4, west from XRT9's column over the dummy and the ring to the west
    # edge, where power_good sits beside the cell in the macro, clear of every tap
    stack 2 4 0.0 $sense_y
    rect metal4 -0.2 [expr {$sense_y - 0.2}] 0.2 [expr {$sense_y + 0.2}]
    hline metal4 $sense_y -6.5 0.0 0.1

    # ports
    pin PGS metal4 -6.5 [expr {$sense_y - 0.14}] -6.0 [expr {$sense_y + 0.14}]
    pin VSNS metal2 [expr {$right - 0.5}] 44.36 $right 44.64
    pin VFB metal3 [expr {$vfb_x - 0.14}] $bottom [expr {$vfb_x + 0.14}] [expr {$bottom + 0.5}]
    pin VOUT metal1 [expr {$shift_x + 11.45}] $bottom [expr {$shift_x + 11.75}] [expr {$bottom + 0.5}]
    pin VIN metal6 [expr {$shift_x + 35.6}] $bottom [expr {$shift_x + 37.6}] [expr {$bottom + 1.0}]
    pin VSS metal1 -6.5 90.0 [expr {$ring_left + 0.08}] 91.0

    # The kit's guard ring sets the cell's fixed bounding box, so it is set
    # again here to the whole cell.
    select top cell
    units internal
    property FIXED_BBOX [box values]
    units microns
    set bbox [box values]
    puts "feedback_divider: $bbox um"
    gds write feedback_divider.gds
}

if {[catch build message]} {
    puts stderr "feedback_divider layout failed: $message"
    exit 1
}
exit 0
