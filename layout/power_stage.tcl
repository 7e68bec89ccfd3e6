# power_stage layout from the kit's device generators, written to power_stage.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] path_resistance.tcl]

# generator cell placed with its own origin at (x, y)
proc place {name x y args} {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos {*}$args guard 0 viagate 0 doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# A strap: plates from Metal2 to TopMetal1 over one box, with full via arrays between them,
# TopMetal1 carried on west to x = 0. Returns the cuts of each level.
proc strap {x1 y1 x2 y2} {
    set counts [dict create]
    foreach layer {metal2 metal3 metal4 metal5} {
        rect $layer $x1 $y1 $x2 $y2
    }
    rect metal6 0 $y1 $x2 $y2
    foreach level {2 3 4} {
        dict set counts Via$level [cuts via$level $x1 $y1 $x2 $y2 0.19 0.29 0.1]
    }
    dict set counts TopVia1 [cuts via5 $x1 $y1 $x2 $y2 0.42 0.42 0.42]
    return $counts
}

proc build {} {
    drc off
    load power_stage
    units microns
    box values 0 0 0 0

    # Floorplan. The west edge lies on the macro's edge and carries VIN and VOUT. MSP sits
    # at the east end of both rows, facing error_amp, with V1 and HOLD on the east edge;
    # second_stage lies north of MP, where V2 leaves on the north edge. The outline stays
    # at 46.48 um, and the current limit's pins share the east edge below ON.
    set pitch 0.78
    set hold_pitch 0.88
    set fingers 33
    set sub_fingers 6
    set finger_w 10.0
    set plate_gap 5.6
    set vin_h 5.0
    set vout_h 6.0
    set bar_w 12.0
    set ring_w 1.0
    set right 46.48
    set hold2_x [expr {$ring_w + 0.6 + $hold_pitch / 2.0}]
    set v2_x [expr {$hold2_x + $hold_pitch / 2.0 + 0.72}]
    set kick2_x [expr {$v2_x + 0.72 + 1.5 * $pitch}]
    set replica2_x [expr {$kick2_x + $pitch}]
    set mp_x0 [expr {$replica2_x + 1.5 * $pitch}]
    set mp_x [expr {$mp_x0 + $fingers * $pitch / 2.0}]
    set msp_x0 [expr {$mp_x0 + ($fingers + 2) * $pitch}]
    set msp_x [expr {$msp_x0 + $sub_fingers * $pitch / 2.0}]
    set msp_x1 [expr {$msp_x0 + $sub_fingers * $pitch}]
    set v1_x [expr {$msp_x1 + 0.82}]
    set hold1_x [expr {$v1_x + 0.7 + $hold_pitch / 2.0}]
    set ring_e [expr {$hold1_x + $hold_pitch / 2.0 + 0.6}]
    set imp_x [expr {$ring_e + 1.18}]
    set isp_x [expr {$imp_x + 0.7}]
    set lift_x [expr {$isp_x + 0.7}]
    set kick_x [expr {$imp_x - 0.7}]
    set kick_drop_x [expr {$v2_x + 0.7}]
    set half [expr {$finger_w / 2.0}]
    set row2_y [expr {$vin_h + $plate_gap}]
    set row1_y [expr {$row2_y + 2 * $plate_gap + $vout_h}]
    set top [expr {$row1_y + $plate_gap + $vin_h}]
    set plate_x1 [expr {$kick2_x - $pitch / 2.0 - 0.24}]
    set plate_x2 [expr {$msp_x1 + 0.24}]

    # The V2 clamp's four fingers fill the west end of the lower row, centred below the V2
    # spine, and the V2 lift stands above them in the gap between the rows, west of the
    # spine. The replica of MP sits between the clamp and MP, and the replica of MSP on the
    # row's centre line beside the V1 spine with the V1 lift above it. The lifts' gate line
    # runs along the top of the row, the replica of MP's drain line along its bottom. The
    # kick of V2 stands in the upper row between the V2 spine and MP, and its gate line runs
    # down the west end and east under the lower VIN strap, below the V1 spine.
    set lift2_y [expr {$row2_y + $half + 3.6}]
    set lift1_y [expr {$row2_y + 2.7}]
    set lift_y [expr {$row2_y + 4.2}]
    set imp_y [expr {$row2_y - 4.5}]

    # The replica of MP is just under half a finger (1:140 of MP), in the lower half of its place, so that its one
    # gate contact lands on the row's lower V2 line and its drain stripe reaches the IMP line.
    set replica2_w 4.7
    set replica2_y [expr {$row2_y - $half + $replica2_w / 2.0}]
    set replica1_w 0.75

    # devices: MP and MSP in two rows, the hold pull-ups at the ends of the upper row,
    # the V2 clamp on ON at the west end of the lower row, the replicas, the lifts and the kick
    foreach row {1 2} {
        set y [set row${row}_y]
        place XMp_$row $mp_x $y w $finger_w l 0.4 nf $fingers conn_gates 1
        place XMsp_$row $msp_x $y w $finger_w l 0.4 nf $sub_fingers conn_gates 1
    }
    place XMH2 $hold2_x $row1_y w 10 l 0.5 nf 1
    place XMH1 $hold1_x $row1_y w 2 l 0.5 nf 1
    # Without its top contact the generator's cell is centred 0.095 um higher on its finger.
    # The clamp and the V2 lift keep only their lower gate contacts. The clamp's stripes are
    # drawn without their Metal2, which would couple V2 to VIN along every finger.
    place XMC2 $v2_x [expr {$row2_y - 0.095}] w $finger_w l 0.4 nf 4 conn_gates 1 topc 0 \
        viasrc 0 viadrn 0
    place XMrp $replica2_x [expr {$replica2_y - 0.095}] w $replica2_w l 0.4 nf 1 topc 0
    place XML2 $hold2_x [expr {$lift2_y - 0.095}] w 4 l 0.4 nf 1 topc 0
    place XMrsp $hold1_x $row2_y w $replica1_w l 0.4 nf 1 viasrc 0
    place XML1 $hold1_x $lift1_y w 1 l 0.4 nf 1
    place XMK2 $kick2_x [expr {$row1_y - 0.095}] w $finger_w l 0.4 nf 1 topc 0

    # one ntap ring round both rows, its top and bottom sides under the VIN straps
    set ring_y1 [expr {$vin_h / 2.0}]
    set ring_y2 [expr {$top - $vin_h / 2.0}]
    rect nwell [expr {$ring_w - 0.8}] [expr {$ring_y1 - 1.0}] [expr {$ring_e + 0.8}] [expr {$ring_y2 + 1.0}]
    box values [expr {($ring_w + $ring_e) / 2.0}] [expr {($ring_y1 + $ring_y2) / 2.0}] \
        [expr {($ring_w + $ring_e) / 2.0}] [expr {($ring_y1 + $ring_y2) / 2.0}]
    sg13g2::guard_ring [expr {$ring_e - $ring_w}] [expr {$ring_y2 - $ring_y1}] \
        [dict merge $sg13g2::ruleset {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell
            guard_sub_surround 0.62 sub_surround 0.62 full_metal 1}]
    # The thick-oxide marker that Magic writes over a lone ring side is 0.84 um wide, under
    # the 0.86 um of TGO.f, so the top and bottom sides get a wider tap diffusion.
    foreach y [list $ring_y1 $ring_y2] {
        rect hvnsd [expr {$ring_w - 0.15}] [expr {$y + 0.15}] [expr {$ring_e + 0.15}] [expr {$y + 0.19}]
        rect hvnsd [expr {$ring_w - 0.15}] [expr {$y - 0.19}] [expr {$ring_e + 0.15}] [expr {$y - 0.15}]
        rect metal1 $plate_x1 [expr {$y - 0.15}] $plate_x2 [expr {$y + 0.15}]
        cuts via1 $plate_x1 [expr {$y - 0.15}] $plate_x2 [expr {$y + 0.15}] 0.19 0.29 0.05
    }

    # drains and sources: Metal2 widened over every stripe, sources out to the VIN straps,
    # drains to the VOUT strap between the rows
    set sources 0
    set drains 0
    foreach row {1 2} {
        set y [set row${row}_y]
        set out [expr {$row == 1 ? 1 : -1}]
        foreach {x0 nf} [list $mp_x0 $fingers $msp_x0 $sub_fingers] {
            for {set k 0} {$k <= $nf} {incr k} {
                set x [expr {$x0 + $k * $pitch}]
                if {$k % 2 == 0} {
                    set end [expr {$y + $out * $plate_gap}]
                    incr sources
                } else {
                    set end [expr {$y - $out * $plate_gap}]
                    incr drains
                }
                rect metal2 [expr {$x - 0.24}] [expr {min($y - $half + 0.03, $end)}] \
                    [expr {$x + 0.24}] [expr {max($y + $half - 0.03, $end)}]
            }
        }
    }
    # The replica of MP takes its source down to the VIN strap like an MP finger, and keeps
    # its drain stripe to the finger.
    set replica_s [expr {$replica2_x - $pitch / 2.0}]
    set replica_d [expr {$replica2_x + $pitch / 2.0}]
    set replica_top [expr {$replica2_y + $replica2_w / 2.0 - 0.03}]
    rect metal2 [expr {$replica_s - 0.24}] [expr {$row2_y - $plate_gap}] \
        [expr {$replica_s + 0.24}] $replica_top
    rect metal2 [expr {$replica_d - 0.24}] [expr {$row2_y - $half + 0.03}] \
        [expr {$replica_d + 0.24}] $replica_top
    set kick_s [expr {$kick2_x + $pitch / 2.0}]
    rect metal2 [expr {$kick_s - 0.24}] [expr {$row1_y - $half + 0.03}] \
        [expr {$kick_s + 0.24}] [expr {$row1_y + $plate_gap}]

    # the generator's via1 column on each stripe of a 10 um finger, as counted in the written GDS
    set stripe_cuts 24

    # straps
    set vin_top [strap $plate_x1 [expr {$row1_y + $plate_gap}] $plate_x2 $top]
    set vin_bottom [strap $plate_x1 0 $plate_x2 $vin_h]
    set vout [strap $plate_x1 [expr {$row2_y + $plate_gap}] $plate_x2 [expr {$row1_y - $plate_gap}]]

    # VIN bar on TopMetal2 over the west end, joined to both VIN straps
    rect metal7 0 0 $bar_w $top
    set bar_cuts 0
    foreach y1 [list 0 [expr {$top - $vin_h}]] {
        incr bar_cuts [cuts via6 0 $y1 $bar_w [expr {$y1 + $vin_h}] 0.9 1.06 0.5]
    }

    # gates: both gate lines of every row joined to V2 and V1
    foreach row {1 2} {
        set y [set row${row}_y]
        foreach side {1 -1} {
            set yg [expr {$y + $side * 5.22}]
            if {$row == 1 && $side < 0} {
                # The kick's gate contact sits on this line, so the line steps down
                # round it to the spine and leaves the contact to KICK.
                set yd [expr {$yg - 0.48}]
                set xj [expr {$kick2_x + 0.4}]
                rect metal1 $xj [expr {$yg - 0.105}] [expr {$mp_x0 + 0.1}] [expr {$yg + 0.105}]
                rect metal1 $xj [expr {$yd - 0.105}] [expr {$xj + 0.21}] [expr {$yg + 0.105}]
                rect metal1 [expr {$v2_x - 0.2}] [expr {$yd - 0.105}] [expr {$xj + 0.21}] [expr {$yd + 0.105}]
                rect via1 [expr {$v2_x - 0.1}] [expr {$yd - 0.1}] [expr {$v2_x + 0.1}] [expr {$yd + 0.1}]
            } elseif {$row == 2 && $side < 0} {
                # The clamp's ON contacts take this line's west end, so the line starts east
                # of them and reaches V2 through the clamp's east drain.
                set xe [expr {$v2_x + 2 * $pitch}]
                set yb [expr {$y - $half + 0.27}]
                rect metal1 [expr {$xe + 0.2}] [expr {$yg - 0.105}] [expr {$mp_x0 + 0.1}] [expr {$yg + 0.105}]
                rect metal1 [expr {$xe + 0.2}] [expr {$yg - 0.105}] [expr {$xe + 0.38}] $yb
                rect metal1 [expr {$xe - 0.15}] [expr {$yb - 0.2}] [expr {$xe + 0.38}] $yb
            } else {
                set xw [expr {$row == 2 ? $v2_x - 2 * $pitch - 0.15 : $v2_x - 0.2}]
                rect metal1 $xw [expr {$yg - 0.105}] [expr {$mp_x0 + 0.1}] [expr {$yg + 0.105}]
                rect via1 [expr {$v2_x - 0.1}] [expr {$yg - 0.1}] [expr {$v2_x + 0.1}] [expr {$yg + 0.1}]
            }
            rect metal1 [expr {$msp_x1 - 0.1}] [expr {$yg - 0.105}] [expr {$v1_x + 0.2}] [expr {$yg + 0.105}]
            rect via1 [expr {$v1_x - 0.1}] [expr {$yg - 0.1}] [expr {$v1_x + 0.1}] [expr {$yg + 0.1}]
        }
    }
    set spine_y1 [expr {$row2_y - 5.42}]
    rect metal2 [expr {$v2_x - 0.2}] [expr {$row2_y + 5.02}] [expr {$v2_x + 0.2}] $top
    rect metal2 [expr {$v1_x - 0.2}] $spine_y1 [expr {$v1_x + 0.2}] [expr {$row1_y + 5.42}]

    # hold pull-ups: drains on the spines, sources on the ring, gates on the HOLD line
    set hold_y [expr {$row1_y + 5.7}]
    set hold_run_y [expr {$row1_y + 6.3}]
    foreach {x h drain_side} [list $hold2_x 5.0 1 $hold1_x 1.0 -1] {
        set xd [expr {$x + $drain_side * $hold_pitch / 2.0}]
        set xs [expr {$x - $drain_side * $hold_pitch / 2.0}]
        set xv [expr {$drain_side > 0 ? $v2_x : $v1_x}]
        rect metal2 [expr {min($xd, $xv) - 0.1}] [expr {$row1_y - $h + 0.03}] \
            [expr {max($xd, $xv) + 0.1}] [expr {$row1_y + $h - 0.03}]
        set xr [expr {$drain_side > 0 ? $ring_w : $ring_e}]
        rect metal1 [expr {min($xs, $xr) - 0.08}] [expr {$row1_y - $h + 0.07}] \
            [expr {max($xs, $xr) + 0.08}] [expr {$row1_y + $h - 0.07}]
        rect metal1 [expr {$x - 0.25}] [expr {$row1_y + $h + 0.14}] [expr {$x + 0.25}] [expr {$hold_run_y + 0.1}]
        rect metal1 [expr {$x - 0.25}] [expr {$row1_y - $h - 0.35}] [expr {$x + 0.25}] [expr {$row1_y - $h - 0.14}]
    }
    # Like the ON line, the HOLD line runs 0.6 um beyond its pin, clear of the gate lines.
    rect metal1 [expr {$hold2_x - 0.25}] [expr {$hold_run_y - 0.1}] [expr {$hold1_x + 0.25}] [expr {$hold_run_y + 0.1}]
    rect metal1 [expr {$hold1_x - 0.25}] [expr {$hold_y - 0.15}] [expr {$hold1_x + 0.25}] [expr {$hold_y + 0.15}]
    rect via1 [expr {$hold1_x - 0.1}] [expr {$hold_y - 0.1}] [expr {$hold1_x + 0.1}] [expr {$hold_y + 0.1}]

    # V2 clamp: drains up into the row's upper V2 gate line, which passes over the ends of
    # its gates; sources through a via at their lower ends down to the lower VIN strap;
    # gates joined on the ON line along the bottom of the row, out through a via at the east end
    set on_y [expr {$row2_y - 5.7}]
    set on_run_y [expr {$row2_y - 6.3}]
    set clamp_w [expr {$v2_x - 2 * $pitch}]
    set clamp_e [expr {$v2_x + 2 * $pitch}]
    foreach k {0 2 4} {
        set x [expr {$clamp_w + $k * $pitch}]
        rect metal1 [expr {$x - 0.15}] [expr {$row2_y + $half - 0.1}] [expr {$x + 0.15}] [expr {$row2_y + 5.22}]
    }
    foreach k {1 3} {
        set x [expr {$clamp_w + $k * $pitch}]
        set yv [expr {$row2_y - $half + 0.12}]
        rect via1 [expr {$x - 0.1}] $yv [expr {$x + 0.1}] [expr {$yv + 0.2}]
        rect metal2 [expr {$x - 0.15}] [expr {$vin_h - 0.5}] [expr {$x + 0.15}] [expr {$yv + 0.25}]
    }
    rect metal2 [expr {$clamp_w + $pitch - 0.15}] [expr {$vin_h - 0.5}] $plate_x1 $vin_h
    # The ON line runs 0.6 um below its pin, clear of the lower gate lines, and steps up at the via.
    rect metal1 $clamp_w [expr {$on_run_y - 0.1}] $clamp_e [expr {$row2_y - 5.22}]
    rect metal1 $clamp_w [expr {$on_run_y - 0.1}] [expr {$hold1_x + 0.25}] [expr {$on_run_y + 0.1}]
    rect metal1 [expr {$hold1_x - 0.25}] [expr {$on_run_y - 0.1}] [expr {$hold1_x + 0.25}] $on_y
    rect metal1 [expr {$hold1_x - 0.25}] [expr {$on_y - 0.15}] [expr {$hold1_x + 0.25}] [expr {$on_y + 0.15}]
    rect via1 [expr {$hold1_x - 0.1}] [expr {$on_y - 0.1}] [expr {$hold1_x + 0.1}] [expr {$on_y + 0.1}]

    # V2 lift: drain onto the V2 spine, source on the ring, gate down to a via above the
    # clamp and on Metal3 to the lifts' line
    set lift2_d [expr {$hold2_x + $pitch / 2.0}]
    set lift2_s [expr {$hold2_x - $pitch / 2.0}]
    set lift2_via_y [expr {$row2_y + $half + 0.85}]
    rect metal2 [expr {$lift2_d - 0.1}] [expr {$lift2_y - 1.97}] [expr {$v2_x + 0.1}] [expr {$lift2_y + 1.97}]
    rect metal1 [expr {$ring_w - 0.08}] [expr {$lift2_y - 1.93}] [expr {$lift2_s + 0.08}] [expr {$lift2_y + 1.93}]
    rect metal1 [expr {$hold2_x - 0.15}] $lift2_via_y [expr {$hold2_x + 0.15}] [expr {$lift2_y - 2.22}]
    tap h 3 $hold2_x $lift2_via_y
    vline metal3 $hold2_x $lift_y [expr {$lift2_via_y + 0.15}] 0.15

    # Replica of MSP: gate from its upper contact onto the V1 spine, source on the ring.
    # The drain's Metal2 reaches east over the gate to the via up to Metal3, so that ISP
    # keeps off the V1 spine. The source stripe has no Metal2.
    set replica1_h [expr {$replica1_w / 2.0}]
    set gate_y [expr {$row2_y + $replica1_h + 0.22}]
    set xd [expr {$hold1_x - $pitch / 2.0}]
    set xs [expr {$hold1_x + $pitch / 2.0}]
    rect metal1 [expr {$v1_x - 0.2}] [expr {$gate_y - 0.105}] [expr {$hold1_x + 0.18}] [expr {$gate_y + 0.105}]
    rect via1 [expr {$v1_x - 0.1}] [expr {$gate_y - 0.1}] [expr {$v1_x + 0.1}] [expr {$gate_y + 0.1}]
    rect metal1 [expr {$xs - 0.08}] [expr {$row2_y - $replica1_h + 0.07}] [expr {$ring_e + 0.08}] [expr {$row2_y + $replica1_h - 0.07}]
    set isp_via_x [expr {$xd + 0.3}]
    rect metal2 [expr {$xd - 0.13}] [expr {$row2_y - 0.2}] [expr {$isp_via_x + 0.15}] [expr {$row2_y + 0.2}]
    stack 2 3 $isp_via_x $row2_y
    hline metal3 $row2_y [expr {$isp_via_x - 0.15}] [expr {$isp_x + 0.15}] 0.15

    # V1 lift: drain onto the V1 spine, source on the ring, gate up to the lifts' line
    rect metal2 [expr {$v1_x - 0.1}] [expr {$lift1_y - 0.47}] [expr {$xd + 0.1}] [expr {$lift1_y + 0.47}]
    rect metal1 [expr {$xs - 0.08}] [expr {$lift1_y - 0.43}] [expr {$ring_e + 0.08}] [expr {$lift1_y + 0.43}]
    rect metal1 [expr {$hold1_x - 0.15}] [expr {$lift1_y + 0.64}] [expr {$hold1_x + 0.15}] [expr {$lift_y + 0.15}]
    stack 1 3 $hold1_x $lift_y

    # Kick of V2: drain onto the V2 spine, gate from its lower contact west to a drop
    # beside the spine, down on Metal4 and east on Metal1 under the lower VIN strap.
    # The top gate contact is left out for the upper V2 line that passes over it.
    set kick_pin_y 0.1
    set kick_gate_y [expr {$row1_y - 5.22}]
    set kick_d [expr {$kick2_x - $pitch / 2.0}]
    rect metal2 [expr {$v2_x - 0.1}] [expr {$kick_gate_y + 0.42}] [expr {$kick_d + 0.1}] [expr {$row1_y + $half - 0.03}]
    hline metal1 $kick_gate_y [expr {$kick_drop_x - 0.2}] $kick2_x 0.105
    stack 1 4 $kick_drop_x $kick_gate_y
    vline metal4 $kick_drop_x [expr {$kick_pin_y - 0.15}] [expr {$kick_gate_y + 0.15}] 0.15
    stack 1 4 $kick_drop_x $kick_pin_y
    hline metal1 $kick_pin_y [expr {$kick_drop_x - 0.2}] [expr {$kick_x + 0.2}]
    stack 1 2 $kick_x $kick_pin_y

    # the unused lower gate contacts widened to the least Metal1 area
    foreach {x y} [list $hold1_x [expr {$row2_y - $replica1_h - 0.22}] $hold1_x [expr {$lift1_y - 0.72}]] {
        rect metal1 [expr {$x - 0.24}] [expr {$y - 0.105}] [expr {$x + 0.24}] [expr {$y + 0.105}]
    }

    # The lifts' line and the replica of MP's drain run east on Metal3 over the lower row,
    # and all three lines go down beyond the ring to their pins below ON.
    set imp_pin_y 1.1
    set isp_pin_y 2.1
    set lift_pin_y 3.1
    hline metal3 $lift_y [expr {$hold2_x - 0.15}] [expr {$lift_x + 0.15}] 0.15
    vline metal3 $lift_x [expr {$lift_pin_y - 0.15}] [expr {$lift_y + 0.15}] 0.15
    stack 2 3 $lift_x $lift_pin_y
    stack 2 3 $replica_d $imp_y
    hline metal3 $imp_y [expr {$replica_d - 0.15}] [expr {$imp_x + 0.15}] 0.15
    vline metal3 $imp_x [expr {$imp_pin_y - 0.15}] [expr {$imp_y + 0.15}] 0.15
    stack 2 3 $imp_x $imp_pin_y
    vline metal3 $isp_x [expr {$isp_pin_y - 0.15}] [expr {$row2_y + 0.15}] 0.15
    stack 2 3 $isp_x $isp_pin_y

    # ports
    pin VIN metal7 0 0 $bar_w $top
    pin VOUT metal6 0 [expr {$row2_y + $plate_gap}] 2.0 [expr {$row1_y - $plate_gap}]
    pin V2 metal2 [expr {$v2_x - 0.2}] [expr {$top - 1.0}] [expr {$v2_x + 0.2}] $top
    pin V1 metal2 [expr {$v1_x - 0.2}] [expr {$row1_y + 2.8}] $right [expr {$row1_y + 3.2}]
    pin HOLD metal2 [expr {$hold1_x - 0.15}] [expr {$hold_y - 0.2}] $right [expr {$hold_y + 0.2}]
    pin ON metal2 [expr {$hold1_x - 0.15}] [expr {$on_y - 0.2}] $right [expr {$on_y + 0.2}]
    pin LIFT metal2 [expr {$lift_x - 0.2}] [expr {$lift_pin_y - 0.2}] $right [expr {$lift_pin_y + 0.2}]
    pin ISP metal2 [expr {$isp_x - 0.2}] [expr {$isp_pin_y - 0.2}] $right [expr {$isp_pin_y + 0.2}]
    pin IMP metal2 [expr {$imp_x - 0.2}] [expr {$imp_pin_y - 0.2}] $right [expr {$imp_pin_y + 0.2}]
    pin KICK metal2 [expr {$kick_x - 0.2}] [expr {$kick_pin_y - 0.2}] $right [expr {$kick_pin_y + 0.2}]

    # The kit's guard ring sets the cell's fixed bounding box, so it is set again to the whole
    # cell, down to the 0.35 um below the VIN strap that the capacitor's plate once took.
    select top cell
    box values 0 -0.35 $right $top
    units internal
    property FIXED_BBOX [box values]
    units microns
    puts "power_stage: [box values] um"

    # Power paths, pin to devices. The plates of a strap carry the current only across their
    # own thickness, between arrays stacked over the same box. The TopMetal1 of a strap and
    # each stripe over a finger are fed from one end and give up their current evenly along
    # the row, and each stripe runs through from its strap to the finger. The pieces are
    # judged at the current limit's held current into a short, not at the 10 mA load.
    set current 35.0
    set row_run [expr {$plate_x2 - $plate_x1}]
    set vin_path [list \
        [list metal TopMetal2 [expr {$bar_w / 2.0}] $vin_h 2 through] \
        [list via TopVia2 $bar_cuts] \
        [list metal TopMetal1 [expr {$plate_x2 - $bar_w / 2.0}] $vin_h 2 end] \
        [list via TopVia1 [expr {[dict get $vin_top TopVia1] + [dict get $vin_bottom TopVia1]}]] \
        [list via Via4 [expr {[dict get $vin_top Via4] + [dict get $vin_bottom Via4]}]] \
        [list via Via3 [expr {[dict get $vin_top Via3] + [dict get $vin_bottom Via3]}]] \
        [list via Via2 [expr {[dict get $vin_top Via2] + [dict get $vin_bottom Via2]}]] \
        [list metal Metal2 $vin_h $row_run 2 end] \
        [list metal Metal2 [expr {$plate_gap - $half}] 0.48 $sources through] \
        [list metal Metal2 $finger_w 0.48 $sources end] \
        [list via Via1 [expr {$sources * $stripe_cuts}]]]
    set vout_path [list \
        [list metal TopMetal1 $plate_x1 $vout_h 1 through] \
        [list metal TopMetal1 $row_run $vout_h 1 end] \
        [list via TopVia1 [dict get $vout TopVia1]] \
        [list via Via4 [dict get $vout Via4]] \
        [list via Via3 [dict get $vout Via3]] \
        [list via Via2 [dict get $vout Via2]] \
        [list metal Metal2 [expr {$vout_h / 2.0}] $row_run 2 end] \
        [list metal Metal2 [expr {$plate_gap - $half}] 0.48 $drains through] \
        [list metal Metal2 $finger_w 0.48 $drains end] \
        [list via Via1 [expr {$drains * $stripe_cuts}]]]
    path::check VIN $vin_path $current 0.25
    path::check VOUT $vout_path $current 0.25

    # the macro carries both paths on from its pins
    set out [open power_stage.paths w]
    puts $out [list vin $vin_path vout $vout_path]
    close $out

    gds write power_stage.gds
}

if {[catch build message]} {
    puts stderr "power_stage layout failed: $message"
    exit 1
}
exit 0
