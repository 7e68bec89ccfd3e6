# error_amp layout from the kit's device generators, written to error_amp.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# one generator unit with its centre at (x, y), mirrored left to right if flip
proc unit {type name x y flip w l} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_${type}mos w $w l $l nf 1 guard 0 viagate 0 doports 0]
    if {$flip} {
        getcell $cell h child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell child 0 0 parent ${x}um ${y}um
    }
    identify $name
    set ::geometry($name) [list $x $y $flip $w $l]
}

# x of a unit's drain or source stripe, y of its gate contacts
proc terminal {name side} {
    lassign $::geometry($name) x y flip w l
    set offset [expr {$l / 2.0 + 0.19}]
    if {($side eq "d") != $flip} {
        return [expr {$x - $offset}]
    }
    return [expr {$x + $offset}]
}

proc gate {name side} {
    lassign $::geometry($name) x y flip w l
    if {$side eq "top"} {
        return [expr {$y + $w / 2.0 + 0.22}]
    }
    return [expr {$y - $w / 2.0 - 0.22}]
}

# A row of units, mirrored about its centre x. Each name is a device of the
# schematic, or "dummy"; a unit is called after its device and a count.
proc row {type group cx y pitch w l devices} {
    set n [llength $devices]
    set units {}
    for {set k 0} {$k < $n} {incr k} {
        set device [lindex $devices $k]
        set x [expr {$cx + ($k - ($n - 1) / 2.0) * $pitch}]
        set name ${device}_[incr ::count($device)]
        unit $type $name $x $y [expr {$k > ($n - 1) / 2.0}] $w $l
        lappend ::members($group) $name
        lappend units $name
    }
    return $units
}

proc device_of {name} {
    return [regsub {_[0-9]+$} $name {}]
}

# Drains and sources of a row: rail terminals and the whole of each dummy go
# on Metal2 to the ring side at y = rail_y, every other net by via2 to its
# Metal3 bus at a height in the row. Returns the x span of each net's taps.
proc wire_row {units rail rail_y buses} {
    set span [dict create]
    set taps {}
    foreach name $units {
        lassign $::geometry($name) x y flip w l
        set device [device_of $name]
        foreach side {d s} {
            set xt [terminal $name $side]
            set net [expr {$device eq "dummy" ? $rail : $::net($device,$side)}]
            if {$net ne $rail && ![dict exists $buses $net]} {
                continue
            }
            if {$net eq $rail && $rail_y ne ""} {
                set end [expr {$rail_y > $y ? $rail_y + 0.2 : $rail_y - 0.2}]
                vline metal2 $xt $y $end 0.1
                tap h 2 $xt $rail_y
                lappend taps $xt
            } else {
                set yb [expr {$y + [dict get $buses $net]}]
                stack 2 3 $xt $yb
                dict lappend span $net $xt
            }
        }
    }
    # close the notch between two taps that nearly touch
    set taps [lsort -real $taps]
    foreach a [lrange $taps 0 end-1] b [lrange $taps 1 end] {
        if {$b - $a < 0.7} {
            rect metal1 $a [expr {$rail_y - 0.105}] $b [expr {$rail_y + 0.105}]
        }
    }
    return $span
}

# a Metal3 bus through the taps of its net, on to the given x and to the
# net's spine, where a via takes it to Metal4
proc bus {span net y args} {
    set xs [concat [dict get $span $net] $args]
    if {[dict exists $::spine $net]} {
        set x [dict get $::spine $net]
        lappend xs $x
        stack 3 4 $x $y
    }
    hline metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# every device of a group must have its units' centroid on the same point
proc check_centroids {group} {
    set units {}
    foreach name $::members($group) {
        set device [device_of $name]
        if {$device ne "dummy"} {
            dict lappend units $device $name
        }
    }
    set report {}
    dict for {device names} $units {
        lappend report $device {*}[centroid $names]
    }
    lassign $report first x0 y0
    set line "$group centroids:"
    set worst 0.0
    foreach {device x y} $report {
        append line " $device ([format %.3f $x], [format %.3f $y])"
        set offset [expr {hypot($x - $x0, $y - $y0)}]
        if {$offset > $worst} {
            set worst $offset
            set off $device
        }
    }
    puts $line
    if {$worst > 0.001} {
        error "in $group the centroid of $off is [format %.3f $worst] um from that of $first"
    }
}

# a matched group in one row, checked for a common centroid and ringed; gives
# the row and the ring's top edge
proc ringed_row {type group x y pitch w l devices ring_dx ring_dy} {
    set units [row $type $group $x $y $pitch $w $l $devices]
    check_centroids $group
    set top [expr {$y + $ring_dy}]
    ring $type [expr {$x - $ring_dx}] [expr {$y - $ring_dy}] [expr {$x + $ring_dx}] $top
    return [list $units $top]
}

# a PMOS mirror row's gates: the end dummies tied off to the ring, the rest
# strapped over the top, and the diode's (the second unit's) gate taken down
# on Metal2 from y_from to its drain bus at y_bus
proc mirror_gates {units ring_top y_from y_bus} {
    foreach name [list [lindex $units 0] [lindex $units end]] {
        tie_gate $name top $ring_top
    }
    strap [lrange $units 1 end-1] top
    set diode [lindex $units 2]
    set x [lindex $::geometry($diode) 0]
    tap h 2 $x [gate $diode top]
    vline metal2 $x $y_from [expr {[gate $diode top] + 0.2}] 0.1
    stack 2 3 $x $y_bus
}

# a matched group in two rows at y + dy and y - dy, checked for a common
# centroid and ringed; gives the two rows and the ring's top and bottom
proc quad {type group x y dy pitch w l upper lower ring_dx ring_dy} {
    set up [row $type $group $x [expr {$y + $dy}] $pitch $w $l $upper]
    set lo [row $type $group $x [expr {$y - $dy}] $pitch $w $l $lower]
    check_centroids $group
    set top [expr {$y + $ring_dy}]
    set bottom [expr {$y - $ring_dy}]
    ring $type [expr {$x - $ring_dx}] $bottom [expr {$x + $ring_dx}] $top
    return [list $up $lo $top $bottom]
}

# Metal1 strap along the gate contacts of a run of units
proc strap {units side} {
    set first [lindex $units 0]
    set last [lindex $units end]
    lassign $::geometry($first) x0 y flip w l
    set x1 [lindex $::geometry($last) 0]
    set half [expr {$l / 2.0 - 0.02}]
    hline metal1 [gate $first $side] [expr {$x0 - $half}] [expr {$x1 + $half}] 0.08
}

# a dummy's gate, by Metal1 from its contact straight to the ring side
proc tie_gate {name side ring_y} {
    vline metal1 [lindex $::geometry($name) 0] [gate $name $side] $ring_y 0.15
}

# a MIM top plate reached from Metal3 at (x, y): vias to a Metal5 pad clear of
# the bottom plate, a TopVia1 on it, and TopMetal1 across to the plate at x_plate
proc plate_tap {x y x_plate} {
    stack 3 5 $x $y
    rect metal5 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 1.4}] [expr {$y + 0.31}]
    rect via5 [expr {$x + 0.78}] [expr {$y - 0.31}] [expr {$x + 1.4}] [expr {$y + 0.31}]
    rect metal6 [expr {$x + 0.36}] [expr {$y - 0.82}] [expr {$x_plate + 0.4}] [expr {$y + 0.82}]
}

# nets of each device's drain and source
array set net {
    XMsa,d nfa    XMsa,s VSS
    XMsb,d nfb    XMsb,s VSS
    XMsad,d nfa   XMsad,s VSS
    XMsbd,d nfb   XMsbd,s VSS
    XMnt,d npd    XMnt,s VSS
    XMnd,d nd     XMnd,s VSS
    XMca,d V1     XMca,s nfa
    XMcb,d nmir   XMcb,s nfb
    XM1,d nfb     XM1,s ntail
    XM2,d nfa     XM2,s ntail
    XMla,d V1     XMla,s VIN
    XMlb,d nmir   XMlb,s VIN
    XMtd,d ntail  XMtd,s VIN
    XMpd,d npd    XMpd,s VIN
}

proc build {} {
    drc off
    load error_amp
    units microns
    box values 0 0 0 0

    # spines on Metal4, by net
    set ::spine [dict create nfa 41.0 nfb 41.5 V1 61.5 nmir 49.0 ntail 38.2 npd 24.2 \
                   VBN 35.0 nd 62.5 VFB 24.9 VREF 25.4 VBP 63.0 VBNC 64.5]

    # static sinks: cross-quad of 3u/16u units, XMsa and XMsb
    set sx 35.0
    set sy 4.9
    lassign [quad n sinks $sx $sy 2.0 17.0 3 16 {dummy XMsa XMsb dummy} {dummy XMsb XMsa dummy} 34.2 4.09] \
        upper lower top bottom
    set span [wire_row $upper VSS $top {nfa -0.5 nfb 0.5}]
    bus $span nfa [expr {$sy + 1.5}] 68.5
    bus $span nfb [expr {$sy + 2.5}]
    set span [wire_row $lower VSS $bottom {nfa 0.5 nfb -0.5}]
    bus $span nfa [expr {$sy - 1.5}]
    bus $span nfb [expr {$sy - 2.5}]
    foreach name [list [lindex $upper 0] [lindex $upper end]] {
        tie_gate $name top $top
    }
    foreach name [list [lindex $lower 0] [lindex $lower end]] {
        tie_gate $name bottom $bottom
    }
    # the inner gate contacts of both rows joined, and taken up to VBN
    set y1 [gate [lindex $lower 1] top]
    set y2 [gate [lindex $upper 1] bottom]
    foreach name [lrange $upper 1 2] {
        vline metal1 [lindex $::geometry($name) 0] $y1 $y2 0.15
    }
    foreach y [list $y1 $y2] {
        hline metal1 $y [expr {$sx - 0.6}] [expr {$sx + 0.6}] 0.08
    }
    vline metal1 $sx $y1 $y2 0.15
    stack 1 4 $sx $sy

    # dynamic sinks and the copy mirror: 4u/4u units in three rows, each
    # device point-symmetric about the diode XMnd at the centre
    set dx 20.65
    set dy 17.72
    set d_top [row n dynamic $dx [expr {$dy + 5.04}] 4.9 4 4 {dummy XMsad XMsbd XMsad XMsbd XMsad XMsbd dummy}]
    set d_mid [row n dynamic $dx $dy 4.9 4 4 {dummy XMnt XMnt XMnd XMnt XMnt dummy}]
    set d_bot [row n dynamic $dx [expr {$dy - 5.04}] 4.9 4 4 {dummy XMsbd XMsad XMsbd XMsad XMsbd XMsad dummy}]
    check_centroids dynamic
    set top [expr {$dy + 7.63}]
    set bottom [expr {$dy - 7.63}]
    ring n [expr {$dx - 19.85}] $bottom [expr {$dx + 19.85}] $top
    set span [wire_row $d_top VSS $top {nfa 0.6 nfb -0.6}]
    bus $span nfa [expr {$dy + 5.64}]
    bus $span nfb [expr {$dy + 4.44}]
    set span [wire_row $d_bot VSS $bottom {nfa -0.6 nfb 0.6}]
    bus $span nfa [expr {$dy - 5.64}]
    bus $span nfb [expr {$dy - 4.44}]
    set span [wire_row $d_mid VSS "" {npd 0.6 VSS -0.6}]
    bus $span npd [expr {$dy + 0.6}]
    bus $span VSS [expr {$dy - 0.6}] [expr {$dx - 19.85}] [expr {$dx + 19.85}]
    foreach x [list [expr {$dx - 19.85}] [expr {$dx + 19.85}]] {
        tap v 3 $x [expr {$dy - 0.6}]
    }
    foreach name [list [lindex $d_top 0] [lindex $d_top end]] {
        tie_gate $name top $top
    }
    foreach name [list [lindex $d_bot 0] [lindex $d_bot end]] {
        tie_gate $name bottom $bottom
    }
    foreach {name ring_x} [list [lindex $d_mid 0] [expr {$dx - 19.85}] [lindex $d_mid end] [expr {$dx + 19.85}]] {
        hline metal1 [gate $name top] [lindex $::geometry($name) 0] $ring_x 0.08
    }
    # gates: straps on both contacts of every row, joined by two Metal2 risers
    # over the channels; XMnd's drain goes up to its own row's strap
    foreach units [list $d_top $d_mid $d_bot] {
        set actives [lrange $units 1 end-1]
        strap $actives top
        strap $actives bottom
    }
    set riser_bottom [gate [lindex $d_bot 1] bottom]
    set nd_y 26.0
    foreach x [list [expr {$dx - 1.2}] [expr {$dx + 1.2}]] {
        vline metal2 $x [expr {$riser_bottom - 0.2}] [expr {$nd_y + 0.2}] 0.1
        foreach units [list $d_top $d_mid $d_bot] {
            foreach side {top bottom} {
                tap h 2 $x [gate [lindex $units 1] $side]
            }
        }
        stack 2 3 $x $nd_y
    }
    set diode [lindex $d_mid 3]
    set xd [terminal $diode d]
    vline metal2 $xd $dy [expr {[gate $diode top] + 0.2}] 0.1
    tap h 2 $xd [gate $diode top]

    # NMOS cascodes: 8u/1u units in the order a b b a a b b a between dummies
    set cx 51.8
    set cy 14.68
    set cascodes [row n cascodes $cx $cy 2.0 8 1 {dummy XMca XMcb XMcb XMca XMca XMcb XMcb XMca dummy}]
    check_centroids cascodes
    set top [expr {$cy + 4.59}]
    ring n [expr {$cx - 10.2}] [expr {$cy - 4.59}] [expr {$cx + 10.2}] $top
    # nfa and nfb on the heights of the dynamic group's lower buses, which they meet
    set buses {nfa -2.6 nfb -1.4 nmir 0.5 V1 1.5}
    set span [wire_row $cascodes VSS $top $buses]
    foreach {name offset} $buses {
        bus $span $name [expr {$cy + $offset}]
    }
    foreach name [list [lindex $cascodes 0] [lindex $cascodes end]] {
        tie_gate $name top $top
    }
    strap [lrange $cascodes 1 end-1] top
    set x [lindex $::geometry([lindex $cascodes 4]) 0]
    set y [gate [lindex $cascodes 4] top]
    tap h 2 $x $y
    vline metal2 $x [expr {$y - 0.2}] 20.2 0.1
    stack 2 3 $x 20.0
    bus [dict create VBNC $x] VBNC 20.0

    # VBN from its pin to the static sinks' spine
    set vbn_y 26.5
    bus [dict create VBN 0.2] VBN $vbn_y

    # input pair: two rows of 8u/2u units in the orders a b b a and b a a b, XM1
    # on VFB and XM2 on VREF
    set ix 28.85
    set iy 36.9
    lassign [quad p input $ix $iy 4.52 2.9 8 2 {dummy XM1 XM2 XM2 XM1 dummy} {dummy XM2 XM1 XM1 XM2 dummy} \
                 8.95 9.11] i_up i_lo top bottom
    set span [wire_row $i_up VIN $top {nfb -1.0 ntail 0 nfa 1.0}]
    foreach {name offset} {nfb -1.0 ntail 0 nfa 1.0} {
        bus $span $name [expr {$iy + 4.52 + $offset}]
    }
    set span [wire_row $i_lo VIN $bottom {nfa -1.0 ntail 0 nfb 1.0}]
    foreach {name offset} {nfa -1.0 ntail 0 nfb 1.0} {
        bus $span $name [expr {$iy - 4.52 + $offset}]
    }
    foreach name [list [lindex $i_up 0] [lindex $i_up end]] {
        tie_gate $name top $top
    }
    foreach name [list [lindex $i_lo 0] [lindex $i_lo end]] {
        tie_gate $name bottom $bottom
    }
    # gates: the upper row's out at the top, the lower row's at the bottom, each
    # on its signal's own Metal3 line
    set lines {top,XM1 46.5 top,XM2 47.0 bottom,XM1 27.75 bottom,XM2 27.25}
    foreach {units side} [list [lrange $i_up 1 end-1] top [lrange $i_lo 1 end-1] bottom] {
        foreach name $units {
            set x [lindex $::geometry($name) 0]
            set yg [gate $name $side]
            set device [device_of $name]
            set y_line [dict get $lines $side,$device]
            set xs [dict get $::spine [expr {$device eq "XM1" ? "VFB" : "VREF"}]]
            set end [expr {$y_line > $yg ? $y_line + 0.2 : $y_line - 0.2}]
            set start [expr {$y_line > $yg ? $yg - 0.2 : $yg + 0.2}]
            tap h 2 $x $yg
            vline metal2 $x $start $end 0.1
            stack 2 3 $x $y_line
            hline metal3 $y_line [expr {min($x, $xs) - 0.2}] [expr {max($x, $xs) + 0.2}]
            stack 3 4 $xs $y_line
        }
    }

    # PMOS mirror loads: 4u/3u units, XMlb the diode
    set lx2 50.55
    set ly2 43.42
    lassign [ringed_row p loads $lx2 $ly2 3.9 4 3 {dummy XMla XMlb XMlb XMla dummy} 11.95 2.59] loads top
    set span [wire_row $loads VIN $top {V1 0.5 nmir -0.5}]
    bus $span V1 [expr {$ly2 + 0.5}]
    bus $span nmir [expr {$ly2 - 0.5}]
    # the gates join the diode's drain through the nmir bus, by Metal2 over a channel
    mirror_gates $loads $top [expr {$ly2 - 0.7}] [expr {$ly2 - 0.5}]

    # tail mirror: 2u/1u units, XMpd the diode
    set tx 44.8
    set ty 38.44
    lassign [ringed_row p tail $tx $ty 2.0 2 1 {dummy XMtd XMpd XMpd XMtd dummy} 6.2 1.59] tail top
    set span [wire_row $tail VIN $top {ntail -0.5 npd 0.45}]
    set gx 54.5
    bus $span ntail [expr {$ty - 0.5}] [expr {$gx - 2.19}]
    bus $span npd [expr {$ty + 0.45}]
    mirror_gates $tail $top [expr {$ty + 0.25}] [expr {$ty + 0.45}]

    # unmatched PMOS: static tail XMt, copy ceiling XMcc and MSP copy XMcp
    set gy 37.94
    unit p XMt $gx $gy 0 1 4
    unit p XMcc [expr {$gx + 3.48}] $gy 1 3 1
    unit p XMcp [expr {$gx + 5.16}] $gy 1 1.5 0.4
    set top [expr {$gy + 2.09}]
    ring p [expr {$gx - 2.7}] [expr {$gy - 2.09}] [expr {$gx + 6.06}] $top
    stack 2 3 [terminal XMt d] $gy
    foreach name {XMt XMcc} {
        set x [terminal $name s]
        vline metal2 $x $gy [expr {$top + 0.2}] 0.1
        tap h 2 $x $top
    }
    rect metal1 [terminal XMcc d] [expr {$gy - 0.15}] [terminal XMcp s] [expr {$gy + 0.15}]
    set vbp_y 40.6
    foreach name {XMt XMcc} {
        set x [lindex $::geometry($name) 0]
        set yg [gate $name top]
        tap h 2 $x $yg
        vline metal2 $x [expr {$yg - 0.2}] [expr {$vbp_y + 0.2}] 0.1
        stack 2 3 $x $vbp_y
    }
    bus [dict create VBP [list $gx [lindex $::geometry(XMcc) 0]]] VBP $vbp_y
    # The copy's gate is 0.4 um long, so its via sits close to the drain and
    # source stripes, and its Metal2 starts no lower than the endcap needs.
    set x [lindex $::geometry(XMcp) 0]
    set yg [gate XMcp top]
    foreach side {top bottom} {
        set y [gate XMcp $side]
        rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    }
    tap h 2 $x $yg
    vline metal2 $x [expr {$yg - 0.145}] 41.4 0.1
    stack 2 3 $x 41.2
    bus [dict create V1 $x] V1 41.2
    set x [terminal XMcp d]
    vline metal2 $x $gy 35.1 0.1
    stack 2 3 $x 35.3
    bus [dict create nd $x] nd 35.3
    bus [dict create nd [list [expr {$dx - 1.2}] [expr {$dx + 1.2}]]] nd $nd_y

    # spines, each from its lowest to its highest tap
    foreach {name y1 y2} [list \
        nfa [expr {$sy - 1.5}] [expr {$iy + 5.52}] \
        nfb [expr {$sy - 2.5}] [expr {$iy + 3.52}] \
        V1 [expr {$cy + 1.5}] 47.4 \
        nmir [expr {$cy + 0.5}] [expr {$ly2 - 0.5}] \
        ntail [expr {$iy - 4.52}] [expr {$iy + 4.52}] \
        npd [expr {$dy + 0.6}] [expr {$ty + 0.45}] \
        VBN $sy $vbn_y \
        nd $nd_y 35.3 \
        VFB 27.75 47.4 \
        VREF 27.25 47.4 \
        VBP $vbp_y 47.4 \
        VBNC 20.0 47.4] {
        set x [dict get $::spine $name]
        vline metal4 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}]
    }

    # rings joined on Metal1: the NMOS rings carry VSS, the PMOS rings VIN
    foreach x {2.4 13.0 28.0 45.5 58.0} {
        vline metal1 $x [expr {$sy + 4.09}] [expr {$dy - 7.63}] 0.15
    }
    hline metal1 11.0 [expr {$dx + 19.85}] [expr {$cx - 10.2}] 0.15
    hline metal1 44.5 [expr {$ix + 8.95}] [expr {$lx2 - 11.95}] 0.15
    hline metal1 37.0 [expr {$ix + 8.95}] [expr {$tx - 6.2}] 0.15
    hline metal1 38.5 [expr {$tx + 6.2}] [expr {$gx - 2.7}] 0.15
    vline metal1 53.0 [expr {$gy + 2.09}] [expr {$ly2 - 2.59}] 0.15

    # compensation: Cc beside the folding node, Cm1 beside V1, bottom plates on VOUT
    foreach {name width length x y} {XCc 35.3 29 88.65 15.7 XCm1 12.5 11.9 77.25 37.95} {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length nx 1 ny 1 doports 0]
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }
    rect metal5 70.4 30.8 84.1 31.4
    plate_tap 68.5 [expr {$sy + 1.5}] 71.2
    stack 3 4 [dict get $::spine V1] 38.0
    hline metal3 38.0 [expr {[dict get $::spine V1] - 0.2}] 68.7
    plate_tap 68.5 38.0 71.2

    # ports
    pin VSS metal1 [expr {$sx - 0.5}] [expr {$sy - 4.17}] [expr {$sx + 0.5}] [expr {$sy - 4.01}]
    pin VIN metal1 35.35 [expr {$iy + 9.11}] 35.65 47.6
    foreach name {VFB VREF V1 VBP VBNC} {
        set x [dict get $::spine $name]
        pin $name metal4 [expr {$x - 0.14}] 47.0 [expr {$x + 0.14}] 47.6
    }
    pin VBPC metal4 65.86 47.0 66.14 47.6
    pin VBN metal3 0 [expr {$vbn_y - 0.14}] 0.5 [expr {$vbn_y + 0.14}]
    pin VOUT metal5 85.0 0 86.0 0.6

    # The kit's guard ring sets the cell's fixed bounding box, so it is set
    # again here to the whole cell.
    select top cell
    units internal
    property FIXED_BBOX [box values]
    units microns
    puts "error_amp: [box values] um"
    gds write error_amp.gds
}

if {[catch build message]} {
    puts stderr "error_amp layout failed: $message"
    exit 1
}
exit 0
