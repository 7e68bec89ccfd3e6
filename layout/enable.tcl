# enable layout, written to enable.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# The long pull-ups and pull-downs are strips of 0.15 um wide channel, one piece a row,
# drawn by paint rather than by the generator: rows that share a gate share one poly
# sheet at a 0.51 um pitch, where a generator device with its own gate contacts takes
# twice that. Each gate stays a rectangle (Gat.f).
set ::pitch 0.51

# one strip: active of width w centred at y from x, gate of length l from x + 0.37,
# a contact and a Metal1 pad at each end
proc strip {type x y l w} {
    set diff [expr {$type eq "p" ? "hvpdiff" : "hvndiff"}]
    set cont [expr {$type eq "p" ? "hvpdc" : "hvndc"}]
    set end [expr {$x + $l + 0.74}]
    rect $diff $x [expr {$y - $w / 2.0}] $end [expr {$y + $w / 2.0}]
    set half [expr {max($w / 2.0, 0.15)}]
    set cut [expr {$half - 0.07}]
    foreach x1 [list $x [expr {$end - 0.3}]] {
        rect $diff $x1 [expr {$y - $half}] [expr {$x1 + 0.3}] [expr {$y + $half}]
        rect $cont [expr {$x1 + 0.07}] [expr {$y - $cut}] [expr {$x1 + 0.23}] [expr {$y + $cut}]
        rect metal1 $x1 [expr {$y - max($cut + 0.025, 0.105)}] [expr {$x1 + 0.3}] [expr {$y + max($cut + 0.025, 0.105)}]
    }
}

# poly over the gates of rows from y1 to y2 (centres) of width w
proc sheet {x l y1 y2 w} {
    rect poly [expr {$x + 0.37}] [expr {$y1 - $w / 2.0 - 0.18}] [expr {$x + 0.37 + $l}] [expr {$y2 + $w / 2.0 + 0.18}]
}

# gate contact on a poly tab beyond the active edge at y, up (1) or down (-1), from x1 to x2;
# returns the centre height of its Metal1
proc tab {x1 x2 y dir} {
    set far [expr {$y + $dir * 0.4}]
    rect poly $x1 [expr {min($y, $far)}] $x2 [expr {max($y, $far)}]
    set c1 [expr {$y + $dir * 0.15}]
    set c2 [expr {$y + $dir * 0.31}]
    rect pc [expr {$x1 + 0.07}] [expr {min($c1, $c2)}] [expr {$x2 - 0.07}] [expr {max($c1, $c2)}]
    set mid [expr {$y + $dir * 0.23}]
    rect metal1 $x1 [expr {$mid - 0.105}] $x2 [expr {$mid + 0.105}]
    return $mid
}

# Metal1 bar joining the end pads of two rows at x (the strip's x, or its end - 0.3)
proc link {x y1 y2} {
    rect metal1 $x [expr {min($y1, $y2) - 0.105}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.105}]
}

# A generator device centred at (x, y), without a ring: the cell's taps lie within reach.
proc device {type name x y w l {nf 1}} {
    generator_device $type $name $x $y $w $l $nf 0
}

# a gate contact widened for a via1 at x, then Metal2 to y_to
proc gate_up {name side x y_to} {
    set yg [gate_y $name $side]
    rect metal1 [expr {$x - 0.25}] [expr {$yg - 0.105}] [expr {$x + 0.25}] [expr {$yg + 0.105}]
    lift 1 2 $x $yg
    vline metal2 $x $yg $y_to 0.1
}

# a stripe's Metal2 on to y_to
proc stripe_to {name k y_to} {
    lassign $::geometry($name) xc y
    vline metal2 [stripe $name $k] $y $y_to 0.1
}

# a via1 on a Metal1 pad at (x, y) and Metal2 on to y_to
proc pad_up {x y y_to} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    lift 1 2 $x $y
    vline metal2 $x $y $y_to 0.1
}

# Metal2 from (x, y) to the net's Metal3 track, with a via2 there
proc rise {x y net} {
    set yt $::track($net)
    set end [expr {$yt > $y ? $yt + 0.2 : $yt - 0.2}]
    vline metal2 $x $y $end 0.1
    lift 2 3 $x $yt
    lappend ::span($net) $x
}

# vias as in stack, with Metal2 lengthened along y where a line ends on one
proc lift {from to x y} {
    stack $from $to $x $y
    if {$from <= 2 && $to >= 2} {
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.16}] [expr {$x + 0.1}] [expr {$y + 0.16}]
    }
}

proc build {} {
    drc off
    load enable
    units microns
    box values 0 0 0 0

    set width 44.0
    set height 32.0

    # rails on taps
    pin VSS metal1 0 0 $width 0.6
    rect hvpsd 0.3 0.28 [expr {$width - 0.3}] 0.58
    rect hvpsc 0.4 0.35 [expr {$width - 0.4}] 0.51
    rect nwell 0.05 6.55 33.45 $height
    rect nwell 0.05 25.2 [expr {$width - 0.05}] $height
    pin VIN metal1 0 [expr {$height - 0.6}] $width $height
    # The nwell must enclose its taps by 0.62 um, so the top tap lies below the rail.
    rect hvnsd 0.7 30.9 [expr {$width - 0.7}] 31.3
    rect hvnsc 0.8 31.02 [expr {$width - 0.8}] 31.18
    rect metal1 0.7 30.85 [expr {$width - 0.7}] 31.4
    # n taps down both sides of the PMOS strips, so that every PMOS lies within reach of one
    foreach x {0.7 32.53} {
        rect hvnsd $x 7.2 [expr {$x + 0.3}] 31.3
        rect hvnsc [expr {$x + 0.07}] 7.3 [expr {$x + 0.23}] 31.18
        rect metal1 $x 7.2 [expr {$x + 0.3}] 31.4
    }

    # NMOS strips, bottom to top
    set x0 1.35
    set y_in 1.6
    strip n $x0 $y_in 28 1.0
    sheet $x0 28 $y_in $y_in 1.0
    set en_tab [tab 5.0 6.0 [expr {$y_in + 0.5}] 1]

    set xpd 3.35
    set y_pd4 2.935
    strip n $xpd $y_pd4 25 0.15
    sheet $xpd 25 $y_pd4 $y_pd4 0.15
    set off_tab [tab 6.5 7.5 [expr {$y_pd4 + 0.075}] 1]
    set y_pd(3) 3.845
    set y_pd(2) [expr {$y_pd(3) + $::pitch}]
    set y_pd(1) [expr {$y_pd(2) + $::pitch}]
    foreach k {1 2 3} {
        strip n $xpd $y_pd($k) 25 0.15
    }
    sheet $xpd 25 $y_pd(3) $y_pd(1) 0.15
    set vin_tab [tab 8.5 9.5 [expr {$y_pd(1) + 0.075}] 1]
    set pd_right [expr {$xpd + 25.44}]
    link $pd_right $y_pd(1) $y_pd(2)
    link $xpd $y_pd(2) $y_pd(3)
    link $pd_right $y_pd(3) $y_pd4

    set y_i1 5.775
    strip n $x0 $y_i1 30 0.15
    sheet $x0 30 $y_i1 $y_i1 0.15
    set sense_tab [tab 9.8 10.8 [expr {$y_i1 + 0.075}] 1]

    # VSS ends of XMin, XMi1n and XMpd4 down to the rail
    rect metal1 $x0 0.6 [expr {$x0 + 0.3}] $y_i1
    rect metal1 $xpd 0.6 [expr {$xpd + 0.3}] $y_pd4

    # PMOS strips: XMon1 at the bottom up to XMon25 at the top, on one sheet at VSS
    set y_p0 7.32
    for {set k 9} {$k < 33} {incr k} {
        set y_p($k) [expr {$y_p0 + $k * $::pitch}]
        strip p $x0 $y_p($k) 30 0.15
    }
    set y_p(33) [expr {$y_p(32) + 0.69}]
    strip p $x0 $y_p(33) 30 0.15
    sheet $x0 30 $y_p(9) $y_p(33) 0.15
    set vss_tab [tab 12.5 13.5 [expr {$y_p(9) - 0.075}] -1]
    set p_right [expr {$x0 + 30.44}]
    for {set k 9} {$k < 33} {incr k} {
        link [expr {($k - 9) % 2 == 0 ? $x0 : $p_right}] $y_p($k) $y_p([expr {$k + 1}])
    }

    # VIN from the end of XMon1 across to the right tap
    rect metal1 [expr {$p_right + 0.3}] [expr {$y_p(9) - 0.105}] 32.6 [expr {$y_p(9) + 0.105}]

    # nhy, between XMon16 and XMon17 on the right, by a Metal1 jog in from the joint, clear
    # of n1's riser at the strips' end
    set y_hy [expr {($y_p(24) + $y_p(25)) / 2.0}]
    set x_hy [expr {$p_right - 0.5}]
    rect metal1 [expr {$x_hy - 0.15}] [expr {$y_p(24) - 0.105}] $p_right [expr {$y_p(25) + 0.105}]
    lift 1 2 $x_hy $y_hy

    # small PMOS along the top, sources up to the rail
    set top_y 27.9
    device p XMco 4.0 $top_y 4 4
    device p XMi1p 9.0 $top_y 4 0.5
    device p XMi2p 11.5 $top_y 4 0.45
    device p XMi3p 15.0 $top_y 0.3 2
    device p XMsw 19.0 $top_y 0.3 0.4
    device p XMcs 21.5 $top_y 1 0.4
    foreach {name k} {XMco 0 XMco 1 XMi1p 0 XMi2p 0 XMi3p 0 XMsw 1} {
        set x [stripe $name $k]
        vline metal2 $x $top_y 31.6 0.1
        lift 1 2 $x 31.5
    }

    # XMcr on its own sheet below XMon1: VIN on the right, ncs on the left on Metal4 under
    # XCs up to XMcs, the OFF gate from a tab below onto the riser of XCoff's bottom plate
    set y_cr [expr {$y_p0 + 7 * $::pitch}]
    strip p $x0 $y_cr 30 0.15
    sheet $x0 30 $y_cr $y_cr 0.15
    set cr_tab [tab 20.7 21.7 [expr {$y_cr - 0.075}] -1]
    lift 1 2 21.2 $cr_tab
    vline metal2 21.2 $cr_tab 12.0 0.1
    rect metal1 [expr {$p_right + 0.3}] [expr {$y_cr - 0.105}] 32.6 [expr {$y_cr + 0.105}]
    set x_cr [expr {$x0 + 0.15}]
    rect metal1 [expr {$x_cr - 0.15}] [expr {$y_cr - 0.2}] [expr {$x_cr + 0.15}] [expr {$y_cr + 0.2}]
    lift 1 4 $x_cr $y_cr
    rect metal4 [expr {$x_cr - 0.2}] [expr {$y_cr - 0.2}] [expr {$x_cr + 0.2}] [expr {$y_cr + 0.2}]
    hline metal4 $y_cr $x_cr 20.64
    vline metal4 20.5 [expr {$y_cr - 0.14}] 23.74
    hline metal4 23.6 20.36 [stripe XMcs 0]

    # small NMOS and the VOUT pull-down on the right
    device n XMsp 37.5 4.0 1.5 1 4
    device n XMi2n 38.3 12.0 1 0.45
    device n XMi3n 40.0 14.5 1 0.45
    # XMcn sits in the corner right of the NMOS strips
    device n XMcn 31.8 3.2 2 2
    set res_x 42.6
    set cell [magic::gencell_makecell sg13g2::rhigh w 2 l 14.7 bar 0 guard 0 doports 0]
    getcell $cell child 0 0 parent ${res_x}um 8.95um
    identify XRpd
    set head_low [expr {8.95 - 7.59}]
    set head_high [expr {8.95 + 7.59}]

    # tracks on Metal3, one a net
    set ::track(EN) 18.8
    set ::track(OFF) 19.4
    set ::track(sense) 20.0
    set ::track(n1) 20.6
    set ::track(ON) 21.2
    set ::track(nhy) 21.8
    set ::track(VOUT) 23.0

    # NMOS strip ends and gate tabs
    pad_up 3.5 $y_pd(1) $y_pd(1)
    rise 3.5 $y_pd(1) EN
    rise 5.5 $en_tab EN
    lift 1 2 5.5 $en_tab
    rise 7.0 $off_tab OFF
    lift 1 2 7.0 $off_tab
    rise 10.3 $sense_tab sense
    lift 1 2 10.3 $sense_tab
    set x_in [expr {$x0 + 28.44 + 0.15}]
    pad_up $x_in $y_in $y_in
    rise $x_in $y_in sense
    set x_i1 [expr {$x0 + 30.44 + 0.15}]
    pad_up $x_i1 $y_i1 $y_i1
    rise $x_i1 $y_i1 n1

    # VIN gate of XMpd1 to XMpd3 across to the left tap on Metal3
    lift 1 2 9.0 $vin_tab
    vline metal2 9.0 $vin_tab 6.75 0.1
    lift 2 3 9.0 6.75
    hline metal3 6.75 0.65 9.2
    rect metal1 0.7 6.5 1.0 7.2
    lift 1 3 0.85 6.75

    # VSS gate of the PMOS sheet down to the rail
    lift 1 2 13.0 $vss_tab
    vline metal2 13.0 $vss_tab 0.3 0.1
    lift 1 2 13.0 0.3

    # PMOS strip ends: nhy from its jog, sense at the top left
    rise $x_hy $y_hy nhy
    rect metal1 $x0 [expr {$y_p(33) - 0.105}] 2.6 [expr {$y_p(33) + 0.105}]
    pad_up 2.4 $y_p(33) $y_p(33)
    rise 2.4 $y_p(33) sense

    # small PMOS gates, dropped beside their drains where these go down too
    foreach {name x_to net} {XMi1p 8.56 sense XMi2p 11.085 n1 XMsw 16.19 ON XMcs 20.3 ON} {
        lassign $::geometry($name) xc
        set yg [gate_y $name bottom]
        set yj [expr {$yg - 0.5}]
        rect metal1 [expr {$xc - 0.1}] $yj [expr {$xc + 0.1}] $yg
        rect metal1 [expr {min($xc, $x_to) - 0.15}] [expr {$yj - 0.105}] [expr {max($xc, $x_to) + 0.15}] [expr {$yj + 0.105}]
        lift 1 2 $x_to $yj
        if {$name ne "XMsw"} {
            rise $x_to [expr {$yj + 0.1}] $net
        }
    }
    foreach name {XMco XMi3p} {
        lassign $::geometry($name) xc
        set yg [gate_y $name bottom]
        rect metal1 [expr {$xc - 0.25}] [expr {$yg - 0.105}] [expr {$xc + 0.25}] [expr {$yg + 0.105}]
        lift 1 2 $xc $yg
        rise $xc $yg OFF
    }
    # the narrow devices' stripes get Metal1 outwards, for the minimum area
    foreach {name k dir} {XMi3p 0 -1 XMi3p 1 1 XMsw 0 -1 XMsw 1 1} {
        set x [stripe $name $k]
        rect metal1 [expr {min($x, $x + $dir * 0.45)}] [expr {$top_y - 0.105}] [expr {max($x, $x + $dir * 0.45)}] [expr {$top_y + 0.105}]
    }
    foreach {name k net} {XMi1p 1 n1 XMi2p 1 OFF XMi3p 1 ON XMsw 0 nhy XMcs 1 sense} {
        rise [stripe $name $k] $top_y $net
    }

    # small NMOS: sources to VSS on Metal3 at y 9, XMsp's drains to the resistor on Metal3
    foreach k {0 2 4} {
        stripe_to XMsp $k 0.3
        lift 1 2 [stripe XMsp $k] 0.3
    }
    vline metal2 [stripe XMsp 0] 4.0 9.2 0.1
    foreach x [list [stripe XMsp 0] [stripe XMi2n 0] [stripe XMi3n 0]] {
        lift 2 3 $x 9.0
    }
    hline metal3 9.0 [expr {[stripe XMsp 0] - 0.2}] [expr {[stripe XMi3n 0] + 0.2}]
    stripe_to XMi2n 0 8.8
    stripe_to XMi3n 0 8.8
    foreach k {1 3} {
        stripe_to XMsp $k 7.4
        lift 2 3 [stripe XMsp $k] 7.2
    }
    hline metal3 7.2 [expr {[stripe XMsp 1] - 0.2}] [expr {$res_x + 0.14}]
    vline metal3 $res_x 7.34 [expr {$head_low - 0.2}]
    lift 2 3 $res_x $head_low

    # gates and drains of the small NMOS
    set x_off 36.81
    set yg [gate_y XMsp top]
    rect metal1 [expr {$x_off - 0.25}] [expr {$yg - 0.105}] [expr {$x_off + 0.25}] [expr {$yg + 0.105}]
    lift 1 2 $x_off $yg
    rise $x_off $yg OFF
    foreach {name net} {XMi2n n1 XMi3n OFF} {
        lassign $::geometry($name) x
        set yg [gate_y $name top]
        rect metal1 [expr {$x - 0.25}] [expr {$yg - 0.105}] [expr {$x + 0.25}] [expr {$yg + 0.105}]
        lift 1 2 $x $yg
        rise $x $yg $net
    }
    rise [stripe XMi2n 1] 12.0 OFF
    rise [stripe XMi3n 1] 14.5 ON
    rise $res_x $head_high VOUT

    # XMcn: both stripes to the rail, the gate on the riser of n1 above it
    foreach k {0 1} {
        stripe_to XMcn $k 0.3
        lift 1 2 [stripe XMcn $k] 0.3
    }
    set yg [gate_y XMcn top]
    rect metal1 [expr {$x_i1 - 0.25}] [expr {$yg - 0.105}] [expr {$x_i1 + 0.25}] [expr {$yg + 0.105}]
    lift 1 2 $x_i1 $yg
    vline metal2 $x_i1 $yg $y_i1 0.1

    # capacitors: XCs (VIN below, ncs on top) and XCoff (OFF below, VIN on top) along the
    # bottom, XCon (VSS below, ON on top) above XCoff out to the east edge
    foreach {name w l x y} {XCs 17 17 9.5 9.5 XCoff 14 14 29.4 8.0 XCon 19 12.8 32.9 23.2} {
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 doports 0]
        getcell $cell child 0 0 parent ${x}um ${y}um
        identify $name
    }
    # XCf above XCs: OFF below from XMco's gate riser, sense on top from the riser at the
    # top left
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 5.2 l 5.2 nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent 6.6um 24.5um
    identify XCf
    lift 2 5 4.0 22.8
    lift 2 5 2.4 23.0
    rect metal5 1.9 22.69 2.71 23.31
    rect via5 1.9 22.69 2.52 23.31
    rect metal6 1.39 22.1 5.0 23.9

    # XCh right of XCf: nhy below from its track, sense on top joined to XCf's top plate
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 2.5 l 2.5 nx 1 ny 1 doports 0]
    getcell $cell child 0 0 parent 12.5um 24.5um
    identify XCh
    lift 3 5 14.0 $::track(nhy)
    lappend ::span(nhy) 14.0
    rect metal5 13.7 [expr {$::track(nhy) - 0.3}] 14.3 23.0
    rect metal6 8.5 23.5 11.8 25.5

    # XCs bottom plate from the left tap
    lift 1 5 0.85 19.3
    rect metal5 0.65 18.4 1.05 19.5
    # XCoff top plate from XCs's bottom plate, on TopMetal1
    rect metal5 18.4 1.9 21.2 4.1
    rect via5 20.0 2.69 20.62 3.31
    rect metal6 19.5 2.18 23.4 3.82
    # XCoff bottom plate to OFF
    lift 2 5 21.2 12.0
    rect metal5 21.0 11.8 22.2 12.2
    vline metal2 21.2 12.0 [expr {$::track(OFF) + 0.2}] 0.1
    lift 2 3 21.2 $::track(OFF)
    lappend ::span(OFF) 21.2
    # XCs top plate from XMcs
    set x [stripe XMcs 0]
    vline metal2 $x $top_y 23.6 0.1
    lift 2 5 $x 23.6
    rect metal5 [expr {$x - 1.4}] 23.29 [expr {$x + 0.31}] 23.91
    rect via5 [expr {$x - 1.4}] 23.29 [expr {$x - 0.78}] 23.91
    rect metal6 [expr {$x - 1.91}] 16.2 [expr {$x - 0.27}] 24.42
    rect metal6 17.0 16.2 [expr {$x - 0.27}] 17.84
    # XCon bottom plate from the rail
    vline metal2 22.6 0.3 25.1 0.1
    lift 1 2 22.6 0.3
    lift 2 5 22.6 24.9
    rect metal5 22.4 24.7 23.2 25.1
    # XCon top plate from the ON port's riser, above the bottom plate
    set x [stripe XMi3n 1]
    lift 2 5 $x 31.13
    rect metal5 [expr {$x - 0.31}] 30.82 [expr {$x + 1.4}] 31.44
    rect via5 [expr {$x + 0.78}] 30.82 [expr {$x + 1.4}] 31.44
    rect metal6 [expr {$x - 0.2}] 29.0 [expr {$x + 2.0}] 31.95

    # signal ports, left to right, on Metal2 up to the top edge
    rise 34.5 $::track(VOUT) VOUT
    vline metal2 34.5 $::track(VOUT) $height 0.15
    pin VOUT metal2 34.35 [expr {$height - 1.0}] 34.65 $height
    vline metal2 $x_off $::track(OFF) $height 0.15
    pin OFF metal2 [expr {$x_off - 0.15}] [expr {$height - 1.0}] [expr {$x_off + 0.15}] $height
    set x_on [stripe XMi3n 1]
    vline metal2 $x_on $::track(ON) $height 0.15
    pin ON metal2 [expr {$x_on - 0.15}] [expr {$height - 1.0}] [expr {$x_on + 0.15}] $height
    rise 43.5 $::track(EN) EN
    vline metal2 43.5 $::track(EN) $height 0.15
    pin EN metal2 43.35 [expr {$height - 1.0}] 43.65 $height

    # tracks from their first to their last via
    foreach net [array names ::span] {
        set xs $::span($net)
        hline metal3 $::track($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }

    select top cell
    puts "enable: [box values] um"
    gds write enable.gds
}

if {[catch build message]} {
    puts stderr "enable layout failed: $message"
    exit 1
}
exit 0
