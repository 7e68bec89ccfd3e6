# overshoot layout from the kit's device generators, written to overshoot.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# A generator device in its own guard ring, centred at (x, y)
proc device {type name x y w l nf} {
    generator_device $type $name $x $y $w $l $nf 1
}

# y of the ring's top side
proc ring_top {name} {
    lassign $::geometry($name) x y w l nf
    return [expr {$y + $w / 2.0 + 0.59}]
}

# half width of the ring's Metal1, outer edge
proc ring_half {name} {
    lassign $::geometry($name) x y w l nf
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15 + 0.44}]
}

# a source stripe up on Metal2 to the ring's top side, as in second_stage
proc source_up {name k} {
    set x [stripe $name $k]
    lassign $::geometry($name) xc y w
    set top [ring_top $name]
    vline metal2 $x [expr {$y + $w / 2.0 - 0.1}] [expr {$top + 0.46}] 0.1
    rect metal1 [expr {$x - 0.25}] [expr {$top - 0.08}] [expr {$x + 0.25}] [expr {$top + 0.46}]
    rect via1 [expr {$x - 0.1}] [expr {$top + 0.21}] [expr {$x + 0.1}] [expr {$top + 0.41}]
}

# a gate contact tapped at x by via1, then Metal2 to a Metal3 bus at y_bus
proc gate_to {name side x y_bus} {
    set yg [gate_y $name $side]
    rect metal1 [expr {$x - 0.25}] [expr {$yg - 0.105}] [expr {$x + 0.25}] [expr {$yg + 0.105}]
    rect via1 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
    set start [expr {$y_bus > $yg ? $yg - 0.15 : $yg + 0.15}]
    set end [expr {$y_bus > $yg ? $y_bus + 0.2 : $y_bus - 0.2}]
    vline metal2 $x $start $end 0.1
    stack 2 3 $x $y_bus
}

# a diode: the right stripe joined to the top gate contact on Metal1
proc diode {name} {
    lassign $::geometry($name) x y w l
    set right [expr {[stripe $name 1] + 0.15}]
    rect metal1 [expr {$right - 0.64}] [expr {$y + $w / 2.0 - 0.2}] $right [expr {[gate_y $name top] + 0.105}]
}

# the split device's two halves must have their centroid on the centre of the other
proc check_centroid {halves centre} {
    lassign [centroid $halves] x y
    lassign [centroid [list $centre]] cx cy
    set offset [expr {hypot($x - $cx, $y - $cy)}]
    puts "$halves around $centre: offset [format %.4f $offset] um"
    if {$offset > 0.001} {
        error "the centroid of $halves is $offset um from $centre"
    }
}

# Metal1 between the facing sides of two neighbouring rings at height y
proc join_rings {left right y} {
    set x1 [expr {[lindex $::geometry($left) 0] + [ring_half $left] - 0.1}]
    set x2 [expr {[lindex $::geometry($right) 0] - [ring_half $right] + 0.1}]
    hline metal1 $y $x1 $x2 0.15
}

proc build {} {
    drc off
    load overshoot
    units microns
    box values 0 0 0 0

    # rows and buses, bottom to top
    set array_x 108.6
    set array_y 4.0
    set vout_low 10.2
    set row1 12.6
    set npg_y 15.0
    set nbd_y 15.7
    set off_y 16.4
    set row2 18.6
    set vout_high 21.2
    set ncs_y 20.2
    set ndis_y 22.6
    set row3 25.0
    set vbp_y 27.2
    set top 38.6
    set cap_x 80.9
    set cap_y 19.7
    set vout_x 59.5

    # gate resistor: eight 0.5u x 212u pieces, turned to run along the bottom edge
    set cell [magic::gencell_makecell sg13g2::rhigh w 0.5 l 212 nx 8 bar 0 guard 0 doports 0]
    getcell $cell 90 child 0 0 parent ${array_x}um ${array_y}um
    identify XRb
    set left [expr {$array_x - 106.24}]
    set right [expr {$array_x + 106.24}]
    for {set k 0} {$k < 8} {incr k} {
        set piece($k) [expr {$array_y + 3.43 - 0.98 * $k}]
    }
    # The generator's Metal2 pads on the heads are under the minimum area, so each is
    # lengthened towards the body.
    for {set k 0} {$k < 8} {incr k} {
        rect metal2 [expr {$left - 0.185}] [expr {$piece($k) - 0.18}] [expr {$left + 0.39}] [expr {$piece($k) + 0.18}]
        rect metal2 [expr {$right - 0.39}] [expr {$piece($k) - 0.18}] [expr {$right + 0.185}] [expr {$piece($k) + 0.18}]
    }

    # pieces in series from the top one, ends joined on Metal1, turning at alternate ends
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$k % 2 == 0 ? $right : $left}]
        rect metal1 [expr {$x - 0.145}] [expr {$piece([expr {$k + 1}]) - 0.23}] \
                    [expr {$x + 0.145}] [expr {$piece($k) + 0.23}]
    }

    # pull-down and its bias diode: 1u/4u fingers, five of XMpd on each side of XMbd
    set mid 31.5
    device n XMpd_a [expr {$mid - 14.96}] $row1 1 4 5
    device n XMbd $mid $row1 1 4 1
    device n XMpd_b [expr {$mid + 14.96}] $row1 1 4 5
    foreach {name sources drains} {XMpd_a {0 2 4} {1 3 5} XMpd_b {1 3 5} {0 2 4}} {
        foreach k $sources {
            source_up $name $k
        }
        foreach k $drains {
            set x [stripe $name $k]
            vline metal2 $x $row1 [expr {$vout_low - 0.15}] 0.1
        }
        gate_to $name top [lindex $::geometry($name) 0] $npg_y
    }
    source_left XMbd
    diode XMbd
    gate_to XMbd top $mid $nbd_y
    check_centroid {XMpd_a XMpd_b} XMbd
    join_rings XMpd_a XMbd $row1
    join_rings XMbd XMpd_b $row1
    hline metal2 $vout_low [expr {[stripe XMpd_a 1] - 0.1}] [expr {$vout_x + 0.2}] 0.15

    # copy mirror 1:4, the discharge device and the two clamps
    set mirror 10.0
    device n XMcm_a $mirror $row2 1 4 2
    device n XMcd [expr {$mirror + 8.39}] $row2 1 4 1
    device n XMcm_b [expr {$mirror + 16.78}] $row2 1 4 2
    device n XMdis 36.43 $row2 2 1 5
    device n XMCpg 42.39 $row2 0.3 1 1
    device n XMCdis 45.59 $row2 0.3 1 1
    foreach name {XMcm_a XMcm_b} {
        source_left $name
        set x [lindex $::geometry($name) 0]
        rect metal1 [expr {[stripe $name 2] - 0.1}] [expr {$row2 - 0.2}] [expr {$x + [ring_half $name] - 0.08}] [expr {$row2 + 0.2}]
        stripe_to $name 1 $ndis_y
        gate_to $name top [expr {$x + 2.19}] $ncs_y
    }
    source_left XMcd
    diode XMcd
    gate_to XMcd top [lindex $::geometry(XMcd) 0] $ncs_y
    foreach k {0 2 4} {
        source_up XMdis $k
    }
    foreach k {1 3 5} {
        stripe_to XMdis $k $vout_high
    }
    gate_to XMdis top 36.43 $ndis_y
    # The clamps' stripes are 0.3 um wide, too small alone for the minimum Metal1 and
    # Metal2 areas. The gate contacts run right up to the stripes, so the drain's Metal1
    # can only grow sideways, and it stops 0.18 um short of the ring and the gate's via.
    foreach name {XMCpg XMCdis} {
        source_left $name
        vline metal2 [stripe $name 0] [expr {$row2 - 0.4}] [expr {$row2 + 0.4}] 0.1
        set x [stripe $name 1]
        rect metal1 [expr {$x - 0.26}] [expr {$row2 - 0.105}] [expr {$x + 0.25}] [expr {$row2 + 0.105}]
        gate_to $name bottom [lindex $::geometry($name) 0] $off_y
    }
    stripe_to XMCpg 1 $npg_y
    stripe_to XMCdis 1 $ndis_y
    check_centroid {XMcm_a XMcm_b} XMcd
    join_rings XMcm_a XMcd $row2
    join_rings XMcd XMcm_b $row2
    join_rings XMcm_b XMdis $row2
    join_rings XMdis XMCpg $row2
    join_rings XMCpg XMCdis $row2
    # both rows of rings on VSS, joined left of the rings
    set x [expr {[lindex $::geometry(XMpd_a) 0] - [ring_half XMpd_a]}]
    hline metal1 $row1 4.0 [expr {$x + 0.1}] 0.15
    vline metal1 4.0 [expr {$row1 - 0.15}] [expr {$row2 + 0.15}] 0.15
    hline metal1 $row2 4.0 [expr {$mirror - [ring_half XMcm_a] + 0.1}] 0.15

    # matched 33 nA sources side by side, then the 1:80 copy of MSP
    set bias_x 12.0
    device p XMb $bias_x $row3 1 12 1
    device p XMref [expr {$bias_x + 14.2}] $row3 1 12 1
    # XMcs grows downward from the 1 um copy it was, so its ring keeps clear of XMq's
    device p XMcs [expr {$bias_x + 22.6}] [expr {$row3 - 0.25}] 1.5 0.4 1
    foreach name {XMb XMref XMcs} {
        source_left $name
    }
    join_rings XMb XMref $row3
    join_rings XMref XMcs $row3
    stripe_to XMref 1 $ndis_y
    stripe_to XMcs 1 $ncs_y
    # XMb's drain crosses the copy mirror on Metal4 down to nbd
    set x [stripe XMb 1]
    vline metal2 $x $row3 [expr {$row3 - 2.1}] 0.1
    stack 2 4 $x [expr {$row3 - 1.7}]
    vline metal4 $x [expr {$row3 - 1.5}] [expr {$nbd_y - 0.2}] 0.14
    stack 3 4 $x $nbd_y
    gate_to XMb top $bias_x $vbp_y
    gate_to XMref top [lindex $::geometry(XMref) 0] $vbp_y
    # The copy's gate is 0.4 um long, so both its contacts get Metal1 of the minimum area.
    set x [lindex $::geometry(XMcs) 0]
    foreach side {top bottom} {
        set y [gate_y XMcs $side]
        rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
    }
    rect via1 [expr {$x - 0.1}] [expr {[gate_y XMcs top] - 0.1}] [expr {$x + 0.1}] [expr {[gate_y XMcs top] + 0.1}]

    # supply-fall follower. The follower XMq and the copy XMk sit one above the other under
    # V1's pin, so that V1 reaches them without a wire of its own: the pin runs over XMq's
    # source stripe and onto XMk's lower gate contact. Their rings hang from XMcs's ring.
    # The common gate XMsp and the clamp XMsd join the middle row.
    set pin_x [lindex $::geometry(XMcs) 0]
    set vss_y 26.3
    set nm_y 28.73
    set nsen_y 17.1
    set sp_x 48.79
    set sd_x 53.49
    device p XMq [expr {$pin_x + 0.69}] 27.57 0.5 1 1
    # XMk grows upward from the 0.5 um copy it was, so its lower edge and nm's jog stay put
    device p XMk $pin_x 30.015 0.75 0.45 1
    device n XMsp $sp_x $row2 1 1 1
    device n XMsd $sd_x $row2 1 4 1
    # the three rings joined on Metal1 west of the pin
    rect metal1 [expr {$pin_x - 0.9}] [expr {[ring_top XMcs] - 0.1}] [expr {$pin_x - 0.5}] 29.15
    # XMq's well is wider than those of XMcs and XMk, which left a notch of 1.4 um in the
    # joined well on the west side, under the 1.5 um that NBL.b allows, so it is filled.
    rect nwell [expr {$pin_x - 1.67}] 26.8 [expr {$pin_x - 1.2}] 28.35
    join_rings XMCdis XMsp $row2
    join_rings XMsp XMsd $row2
    foreach name {XMk XMq} {
        set x [lindex $::geometry($name) 0]
        foreach side {top bottom} {
            set y [gate_y $name $side]
            rect metal1 [expr {$x - 0.25}] [expr {$y - 0.105}] [expr {$x + 0.25}] [expr {$y + 0.105}]
        }
    }
    # XMk's source stripe alone is under the minimum Metal2 area at 0.5 um wide.
    source_left XMk
    lassign $::geometry(XMk) - y
    set x [stripe XMk 0]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.1}] [expr {$y + 0.25}]
    set y [gate_y XMk bottom]
    rect via1 [expr {$pin_x - 0.1}] [expr {$y - 0.1}] [expr {$pin_x + 0.1}] [expr {$y + 0.1}]
    # nm: XMk's drain across and down onto the middle of XMq's upper gate contact, away
    # from the V1 pin, and east on Metal3
    set x [stripe XMk 1]
    set y [gate_y XMq top]
    set xg [lindex $::geometry(XMq) 0]
    lassign $::geometry(XMk) - yk wk
    set yj [expr {$yk - $wk / 2.0 + 0.05}]
    hline metal2 $yj [expr {$x - 0.1}] [expr {$xg + 0.1}] 0.1
    vline metal2 $xg [expr {$y - 0.15}] [expr {$yj + 0.1}] 0.1
    rect via1 [expr {$xg - 0.1}] [expr {$y - 0.1}] [expr {$xg + 0.1}] [expr {$y + 0.1}]
    set x $xg
    stack 2 3 $x $nm_y
    hline metal3 $nm_y [expr {$x - 0.2}] [expr {[stripe XMsp 1] + 0.2}]
    stripe_to XMsp 1 $nm_y
    # XMq's drain on Metal3 over the middle row, down to XMsd's ring
    stripe_to XMq 1 $vss_y
    set x 52.5
    hline metal3 $vss_y [expr {[stripe XMq 1] - 0.2}] [expr {$x + 0.2}]
    stack 2 3 $x $vss_y
    set top_ring [ring_top XMsd]
    rect metal1 [expr {$x - 0.25}] [expr {$top_ring - 0.08}] [expr {$x + 0.25}] [expr {$top_ring + 0.46}]
    rect via1 [expr {$x - 0.1}] [expr {$top_ring + 0.21}] [expr {$x + 0.1}] [expr {$top_ring + 0.41}]
    vline metal2 $x [expr {$top_ring + 0.11}] [expr {$vss_y + 0.2}] 0.1
    gate_to XMsp bottom $sp_x $nbd_y
    stripe_to XMsp 0 $nsen_y
    source_left XMsd
    diode XMsd
    stripe_to XMsd 1 $nsen_y

    # nm clamp for the off state, drawn as XMcs west of the pin column. Its ring joins the
    # VIN pin on Metal1, its drain the nm line, which runs on west on Metal3, and its gate
    # the ON line to the west edge.
    set cnm_x 28.0
    set cnm_y 31.6
    set on_y 33.4
    device p XMCnm $cnm_x $cnm_y 1 0.4 1
    source_left XMCnm
    hline metal1 $cnm_y 23.2 [expr {$cnm_x - [ring_half XMCnm] + 0.1}] 0.15
    stripe_to XMCnm 1 $nm_y
    hline metal3 $nm_y [expr {[stripe XMCnm 1] - 0.2}] [expr {[lindex $::geometry(XMq) 0] + 0.2}]
    set y [gate_y XMCnm bottom]
    rect metal1 [expr {$cnm_x - 0.25}] [expr {$y - 0.105}] [expr {$cnm_x + 0.25}] [expr {$y + 0.105}]
    gate_to XMCnm top $cnm_x $on_y

    # XCc and XCs: VIN on the joined bottom plates, nm and nsen onto the top plates from below
    set cap_yc 34.9
    set cc_x 40.0
    set cs_x 52.4
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 4 l 4 nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${cc_x}um ${cap_yc}um
    identify XCc
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 16.2 l 5 nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${cs_x}um ${cap_yc}um
    identify XCs
    rect metal5 [expr {$cc_x + 2.4}] [expr {$cap_yc - 1.9}] [expr {$cs_x - 8.5}] [expr {$cap_yc + 1.9}]
    # VIN from XMq's ring up to XCc's bottom plate
    lassign $::geometry(XMq) x y
    set edge [expr {$x + [ring_half XMq]}]
    rect metal1 [expr {$edge - 0.1}] [expr {$y - 0.25}] [expr {$edge + 0.98}] [expr {$y + 0.25}]
    set x [expr {$edge + 0.73}]
    stack 1 5 $x $y
    rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$cap_yc - 2.4}]
    # a top plate from below: Metal5 pad, TopVia1, TopMetal1 up into the plate
    foreach {x y half from} [list $cc_x $nm_y 2.0 3 57.0 [expr {$cap_yc - 4.8}] 2.5 2] {
        stack $from 5 $x $y
        rect metal5 [expr {$x - 0.31}] [expr {$y - 0.2}] [expr {$x + 0.31}] [expr {$y + 1.4}]
        rect via5 [expr {$x - 0.31}] [expr {$y + 0.78}] [expr {$x + 0.31}] [expr {$y + 1.4}]
        rect metal6 [expr {$x - 0.82}] [expr {$y + 0.36}] [expr {$x + 0.82}] [expr {$cap_yc - $half + 0.6}]
    }
    # nsen on Metal3 along the middle row, then up on Metal2 right of XMsd
    set x 57.0
    hline metal3 $nsen_y [expr {[stripe XMsp 0] - 0.2}] [expr {$x + 0.2}]
    stack 2 3 $x $nsen_y
    vline metal2 $x [expr {$nsen_y - 0.2}] [expr {$cap_yc - 4.6}] 0.1

    # buses
    hline metal3 $npg_y [expr {$left - 0.14}] [expr {$cap_x - 20.1}]
    hline metal3 $nbd_y 0.8 [expr {$sp_x + 0.2}]
    hline metal3 $off_y 0 [expr {45.59 + 0.2}]
    hline metal3 $on_y 0 [expr {$cnm_x + 0.2}]
    hline metal3 $vout_high [expr {[stripe XMdis 1] - 0.2}] [expr {$vout_x + 0.2}]
    hline metal3 $ncs_y [expr {$mirror + 2.19 - 0.2}] [expr {[stripe XMcs 1] + 0.2}]
    hline metal3 $ndis_y [expr {[stripe XMcm_a 1] - 0.2}] [expr {[stripe XMCdis 1] + 0.2}]
    hline metal3 $vbp_y [expr {$bias_x - 0.2}] [expr {$bias_x + 14.4}]

    # npg down to the top piece, nbd on Metal4 to the bottom piece
    vline metal3 $left $npg_y [expr {$piece(0) - 0.2}] 0.14
    stack 2 3 $left $piece(0)
    stack 3 4 1.0 $nbd_y
    vline metal4 1.0 [expr {$nbd_y + 0.2}] [expr {$piece(7) - 0.2}] 0.14
    stack 3 4 1.0 $piece(7)
    hline metal3 $piece(7) 0.8 [expr {$left + 0.2}]
    stack 2 3 $left $piece(7)

    # Cr lies over the middle of the resistor array, which only poly and Metal1 use,
    # so the cell is no taller than the capacitor. npg reaches the top plate from the
    # left, VOUT the bottom plate by Metal4 and Metal5.
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 36 l 36 nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent ${cap_x}um ${cap_y}um
    identify XCr
    set x [expr {$cap_x - 20.3}]
    stack 3 5 $x $npg_y
    rect metal5 [expr {$x - 0.2}] [expr {$npg_y - 0.31}] [expr {$x + 1.4}] [expr {$npg_y + 0.31}]
    rect via5 [expr {$x + 0.78}] [expr {$npg_y - 0.31}] [expr {$x + 1.4}] [expr {$npg_y + 0.31}]
    rect metal6 [expr {$x + 0.36}] [expr {$npg_y - 0.82}] [expr {$cap_x - 17.4}] [expr {$npg_y + 0.82}]
    stack 2 4 $vout_x $vout_low
    stack 3 4 $vout_x $vout_high
    vline metal4 $vout_x [expr {$vout_low - 0.2}] [expr {$vout_high + 0.2}] 0.14
    stack 4 5 $vout_x $vout_high
    rect metal5 [expr {$vout_x - 0.31}] [expr {$vout_high - 0.31}] [expr {$cap_x - 18.4}] [expr {$vout_high + 0.31}]

    # ports
    pin VSS metal1 0 [expr {$row1 - 0.15}] 4.15 [expr {$row1 + 0.15}]
    pin OFF metal3 0 [expr {$off_y - 0.14}] 0.5 [expr {$off_y + 0.14}]
    pin ON metal3 0 [expr {$on_y - 0.14}] 0.5 [expr {$on_y + 0.14}]
    set x [expr {$bias_x + 11.2}]
    pin VIN metal1 [expr {$x - 0.15}] [expr {$row3 + 1.01}] [expr {$x + 0.15}] $top
    pin VBP metal2 [expr {$bias_x - 0.1}] $vbp_y [expr {$bias_x + 0.1}] $top
    set x [lindex $::geometry(XMcs) 0]
    pin V1 metal2 [expr {$x - 0.1}] [expr {[gate_y XMcs top] - 0.145}] [expr {$x + 0.1}] $top
    pin VOUT metal5 [expr {$cap_x - 0.5}] [expr {$cap_y + 18.0}] [expr {$cap_x + 0.5}] $top

    select top cell
    puts "overshoot: [box values] um"
    gds write overshoot.gds
}

if {[catch build message]} {
    puts stderr "overshoot layout failed: $message"
    exit 1
}
exit 0
