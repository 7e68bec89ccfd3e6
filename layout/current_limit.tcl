# current_limit layout from the kit's device generators, written to current_limit.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# A generator device in its own guard ring, centred at (x, y)
proc device {type name x y w l} {
    generator_device $type $name $x $y $w $l 1 1
}

# y of the ring's top or bottom side
proc ring_edge {name side} {
    lassign $::geometry($name) x y w
    set offset [expr {$w / 2.0 + 0.59}]
    return [expr {$side eq "top" ? $y + $offset : $y - $offset}]
}

# half width of the ring's Metal1, outer edge
proc ring_half {name} {
    lassign $::geometry($name) x y w l nf
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15 + 0.44}]
}

# Metal1 between the facing sides of two neighbouring rings at height y
proc join_rings {left right y} {
    set x1 [expr {[lindex $::geometry($left) 0] + [ring_half $left] - 0.1}]
    set x2 [expr {[lindex $::geometry($right) 0] - [ring_half $right] + 0.1}]
    hline metal1 $y $x1 $x2 0.15
}

# a gate contact with Metal1 of the minimum area
proc gate_patch {name side} {
    set x [lindex $::geometry($name) 0]
    set y [gate_y $name $side]
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
}

# a gate contact tapped by via1, then Metal2 to y_to
proc gate_up {name side y_to} {
    set x [lindex $::geometry($name) 0]
    set yg [gate_y $name $side]
    gate_patch $name $side
    rect via1 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
    set start [expr {$y_to > $yg ? $yg - 0.15 : $yg + 0.15}]
    vline metal2 $x $start $y_to 0.1
}

# the same, ending on a Metal3 bus at y_bus
proc gate_to {name side y_bus} {
    set x [lindex $::geometry($name) 0]
    gate_up $name $side [expr {$y_bus > [gate_y $name $side] ? $y_bus + 0.2 : $y_bus - 0.2}]
    stack 2 3 $x $y_bus
}

# a diode: the right stripe joined to the top gate contact on Metal1, no wider than the
# stripe so that it stays clear of the left stripe at 0.4 um gates
proc diode {name} {
    lassign $::geometry($name) x y w
    set right [stripe $name 1]
    rect metal1 [expr {$right - 0.15}] [expr {$y + $w / 2.0 - 0.2}] [expr {$right + 0.15}] \
        [expr {[gate_y $name top] + 0.08}]
}

# one rhigh along y with its body centred at (x, y); its heads' pads are centred l/2 + 0.24 from it
proc resistor {name x y w l} {
    set cell [magic::gencell_makecell sg13g2::rhigh w $w l $l bar 0 guard 0 doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
    set ::piece($name) [list $x $y $w $l]
}

proc head {name end} {
    lassign $::piece($name) x y w l
    set offset [expr {$l / 2.0 + 0.24}]
    return [expr {$end eq "top" ? $y + $offset : $y - $offset}]
}

proc build {} {
    drc off
    load current_limit
    units microns
    box values 0 0 0 0

    # sizes, as in the schematic
    set sense_w 2.0
    # with XMdet's threshold, sets the limit
    set sense_l 9.0
    set split_w 1.0
    set split_l 1.0
    # 0.2 pF
    set cap_side 11.5
    set det_w 2.0
    set det_l 1.0
    set kick_w 4.0
    set kick_diode_w 1.0
    set kick_off_w 0.3
    set kick_l 1.0
    set mirror_w 1.0
    set off_w 0.5
    set pmos_l 0.4

    # Floorplan. The resistors stand in a column on the west edge, where ISP, IMP, LIFT and
    # KICK leave. The NMOS row and the PMOS row above it lie under the kick capacitor, whose
    # bottom plate is VOUT; the channel between the rows holds the Metal3 buses.
    # the column's SalBlock on the west edge
    set res_x [expr {$sense_w / 2.0 + 0.2}]
    set row_n 3.4
    set n_x0 7.3
    set n_pitch 3.2
    set p_x0 9.0
    set p_pitch 2.6
    set vout_y 0.82
    # every NMOS ring's diffusion ends 0.74 um beyond its device, and an NWell must keep
    # 0.62 um from it (NW.f1)
    set n_top [expr {$row_n + max($det_w, $kick_w, $kick_diode_w, $kick_off_w) / 2.0 + 0.74}]
    set lift_y [expr {$n_top + 0.46}]
    set bus_y [expr {$lift_y + 0.7}]
    set kick_y [expr {$bus_y + 0.7}]
    set row_p [expr {$n_top + 0.9 + max($mirror_w, $off_w) / 2.0 + 1.36}]
    set on_y [expr {$row_p + 1.6}]
    # a longer XRs raises its IMP head and XRsp with it
    set imp_y [expr {max($row_p + 1.4, $vout_y + $sense_l + 0.48)}]

    # devices, west to east
    device n XMdet $n_x0 $row_n $det_w $det_l
    device n XMk [expr {$n_x0 + $n_pitch}] $row_n $kick_w $kick_l
    device n XMkd [expr {$n_x0 + 2 * $n_pitch}] $row_n $kick_diode_w $kick_l
    device n XMkoff [expr {$n_x0 + 3 * $n_pitch}] $row_n $kick_off_w $kick_l
    device p XMdio $p_x0 $row_p $mirror_w $pmos_l
    device p XMoff [expr {$p_x0 + $p_pitch}] $row_p $off_w $pmos_l
    device p XMkp [expr {$p_x0 + 2 * $p_pitch}] $row_p $mirror_w $pmos_l
    device p XMkoff2 [expr {$p_x0 + 3 * $p_pitch}] $row_p $off_w $pmos_l
    join_rings XMdet XMk $row_n
    join_rings XMk XMkd $row_n
    join_rings XMkd XMkoff $row_n
    join_rings XMdio XMoff $row_p
    join_rings XMoff XMkp $row_p
    join_rings XMkp XMkoff2 $row_p

    # XRs hangs from its IMP head, so that a change of its length moves only the VOUT head;
    # XRsp stands above it, 0.8 um of poly apart
    set sense_y [expr {$imp_y - $sense_l / 2.0 - 0.24}]
    resistor XRs $res_x $sense_y $sense_w $sense_l
    set split_y [expr {$imp_y + 0.19 + 0.8 + $split_l / 2.0 + 0.43}]
    resistor XRsp $res_x $split_y $split_w $split_l

    # IMP: the heads joined, down over XRs to the bus, and along it to the detector's gate
    set half [expr {min($sense_w, $split_w) / 2.0 - 0.07}]
    rect metal2 [expr {$res_x - $half}] [expr {$imp_y - 0.185}] [expr {$res_x + $half}] [head XRsp bottom]
    set imp_x [expr {$res_x + $sense_w / 2.0 - 0.5}]
    vline metal2 $imp_x [expr {$bus_y - 0.2}] $imp_y 0.1
    stack 2 3 $imp_x $bus_y
    gate_to XMdet top $bus_y
    hline metal3 $bus_y [expr {$imp_x - 0.2}] [expr {$n_x0 + 0.2}]

    # VOUT: the bottom head, the detector's source and the capacitor's bottom plate
    set vout_head [head XRs bottom]
    if {$vout_head > $vout_y} {
        vline metal2 $res_x $vout_y $vout_head 0.185
    }
    set x [stripe XMdet 0]
    hline metal2 $vout_y $res_x [expr {$x + 0.1}]
    vline metal2 $x $vout_y $row_n 0.1

    # LIFT: the detector, the diode and the off switch on one bus
    stripe_to XMdet 1 $lift_y
    stripe_to XMdio 1 $lift_y
    stripe_to XMoff 1 $lift_y
    diode XMdio
    gate_patch XMdio bottom
    set lift_x 0.7
    hline metal3 $lift_y [expr {$lift_x - 0.2}] [expr {[stripe XMoff 1] + 0.2}]
    stack 2 3 $lift_x $lift_y

    # KICK: the kick device, its diode and its off switch on the bus above the other two
    stripe_to XMk 1 $kick_y
    stripe_to XMkp 1 $kick_y
    stripe_to XMkoff2 1 $kick_y
    diode XMkp
    gate_patch XMkp bottom
    source_left XMkp
    hline metal3 $kick_y [expr {$lift_x - 0.2}] [expr {[stripe XMkoff2 1] + 0.2}]
    stack 2 3 $lift_x $kick_y

    # nk: the kick device's gate, its diode and the off clamp, east to the top plate
    source_left XMk
    gate_to XMk top $bus_y
    source_left XMkd
    diode XMkd
    gate_to XMkd top $bus_y
    # The clamp's stripes are 0.3 um wide, too small alone for the minimum Metal1 and
    # Metal2 areas, so the source keeps a longer Metal2 and the drain's Metal1 grows sideways.
    source_left XMkoff
    vline metal2 [stripe XMkoff 0] [expr {$row_n - 0.4}] [expr {$row_n + 0.4}] 0.1
    set x [stripe XMkoff 1]
    rect metal1 [expr {$x - 0.26}] [expr {$row_n - 0.105}] [expr {$x + 0.25}] [expr {$row_n + 0.105}]
    stripe_to XMkoff 1 $bus_y

    # off switches: a source stripe alone is under the minimum Metal2 area at 0.5 um wide,
    # so that Metal2 grows away from the gate's via above it
    foreach name {XMoff XMkoff2} {
        source_left $name
        set x [stripe $name 0]
        rect metal2 [expr {$x - 0.35}] [expr {$row_p - 0.3}] [expr {$x + 0.1}] [expr {$row_p + 0.22}]
        gate_patch $name bottom
        gate_up $name top [expr {$on_y + 0.14}]
    }
    source_left XMdio

    # kick capacitor over both rows, VOUT onto its rim west of the MIM from the VOUT line
    set cap_x [expr {$n_x0 + 1.5 * $n_pitch}]
    set cap_y [expr {$cap_side / 2.0 + 0.6}]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_side l $cap_side nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${cap_x}um ${cap_y}um
    identify XCk
    set plate [expr {$cap_side / 2.0 + 0.6}]
    stack 2 5 [expr {$cap_x - $plate + 0.3}] $vout_y

    # nk onto the top plate from the east: Metal5 pad clear of the bottom plate, TopVia1 on
    # it, and TopMetal1 west into the plate
    set tap_x [expr {$cap_x + $plate + 0.61}]
    set x1 [lindex $::geometry(XMk) 0]
    hline metal3 $bus_y [expr {$x1 - 0.2}] [expr {$tap_x + 0.2}]
    stack 3 5 $tap_x $bus_y
    rect metal5 [expr {$tap_x - 0.31}] [expr {$bus_y - 0.31}] [expr {$tap_x + 0.31}] [expr {$bus_y + 1.4}]
    rect via5 [expr {$tap_x - 0.31}] [expr {$bus_y + 0.78}] [expr {$tap_x + 0.31}] [expr {$bus_y + 1.4}]
    set right [expr {$tap_x + 0.82}]
    rect metal6 [expr {$cap_x + $cap_side / 2.0 - 0.6}] [expr {$bus_y + 0.27}] $right [expr {$bus_y + 1.91}]

    # outline: the resistors' SalBlock reaches 0.2 um beyond the body, their pSD 0.18 um
    # beyond the heads
    set left [expr {$res_x - $sense_w / 2.0 - 0.2}]
    set bottom 0.0
    set top [expr {$split_y + $split_l / 2.0 + 0.43 + 0.18}]

    # ports
    set y [head XRsp top]
    # ISP across the whole head, so that its box has not moved since XRs was 4 um wide
    pin ISP metal2 $left [expr {$y - 0.185}] [expr {$res_x + $split_w / 2.0 + 0.2}] [expr {$y + 0.185}]
    pin IMP metal2 $left [expr {$imp_y - 0.185}] [expr {$res_x - $sense_w / 2.0 + 0.2}] [expr {$imp_y + 0.185}]
    pin LIFT metal2 $left [expr {$lift_y - 0.14}] [expr {$lift_x + 0.2}] [expr {$lift_y + 0.14}]
    pin KICK metal2 $left [expr {$kick_y - 0.14}] [expr {$lift_x + 0.2}] [expr {$kick_y + 0.14}]
    set x 4.9
    pin VOUT metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] $vout_y
    # VSS from the bottom side of the kick device's ring
    set x [lindex $::geometry(XMk) 0]
    set y [ring_edge XMk bottom]
    tap h 2 $x $y
    pin VSS metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$y + 0.1}]
    # VIN from the top side of the diode's ring
    set x [lindex $::geometry(XMdio) 0]
    set y [ring_edge XMdio top]
    tap h 2 $x $y
    pin VIN metal2 [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] $top
    set x [lindex $::geometry(XMoff) 0]
    pin ON metal2 [expr {$x - 0.1}] [expr {$on_y - 0.14}] $right [expr {$on_y + 0.14}]
    # the return device's gate joined to its own ring on Metal1, so on VSS
    set x [lindex $::geometry(XMkoff) 0]
    gate_patch XMkoff bottom
    rect metal1 [expr {$x - 0.25}] [expr {[ring_edge XMkoff bottom] - 0.1}] [expr {$x + 0.25}] \
        [expr {[gate_y XMkoff bottom] + 0.105}]

    select top cell
    box values $left $bottom $right $top
    units internal
    property FIXED_BBOX [box values]
    units microns
    puts "current_limit: [box values] um"
    gds write current_limit.gds
}

if {[catch build message]} {
    puts stderr "current_limit layout failed: $message"
    exit 1
}
exit 0
