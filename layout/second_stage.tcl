# second_stage layout from the kit's device generators, written to second_stage.gds in the working folder (um throughout)

source [file join [file dirname [info script]] draw.tcl]

# generator cell placed with its own origin at (x, y)
proc place {device name x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc build {} {
    drc off
    load second_stage
    units microns
    box values 0 0 0 0

    # placement: the Miller capacitor below with XRz over its west column, then the mirror
    # row, then XMs with XMc at its corner
    set cap_x 27.8
    set cap_y 28.1
    set mirror_y 59.9
    set mirror_x0 34.0
    set unit_pitch 2.4
    set pull_up_x 23.68
    set pull_up_y 69.9
    # XMc shares the left column and bottom rail of its ring with the ring of XMs
    set copy_w 1.5
    set copy_x [expr {$pull_up_x + 23.31}]
    set copy_y [expr {$pull_up_y - 5.09 + $copy_w / 2.0}]
    set copy_gate [expr {$copy_w / 2.0 + 0.22}]
    set right 55.6
    set top 76.6

    # Both gate contacts are kept, because without the lower one the generator's pSD
    # misses the thick-oxide rules. They are drawn without vias, so that drains can
    # pass them on Metal2, and the script adds a via where a gate is wired.
    place cap_cmim XCm $cap_x $cap_y w 26 l 26 nx 2 ny 2
    set units {XDa XMo1 XMd XMo2 XDb}
    for {set k 0} {$k < 5} {incr k} {
        place sg13_hv_nmos [lindex $units $k] [expr {$mirror_x0 + $k * $unit_pitch}] $mirror_y \
            w 1 l 1 nf 1 guard 1 viagate 0
    }
    place sg13_hv_pmos XMs $pull_up_x $pull_up_y w 10 l 4 nf 10 guard 1 viagate 0
    place sg13_hv_pmos XMc $copy_x $copy_y w $copy_w l 0.4 nf 1 guard 1 viagate 0 glc 0

    # common centroid of the mirror
    lassign [centroid {XMo1 XMo2}] ox oy
    lassign [centroid {XMd}] dx dy
    set offset [expr {hypot($ox - $dx, $oy - $dy)}]
    puts "mirror centroids: XMo ($ox, $oy), XMd ($dx, $dy), offset $offset um"
    if {$offset > 0.001} {
        error "the centroids of XMo and XMd are $offset um apart"
    }

    # Miller capacitor: the generator joins the units of a column only. The bottom plates
    # (VOUT) are joined across the gap; the top plates are not, so that the east column is
    # V2 and the west column ncm, behind XRz.
    foreach row_y [list [expr {$cap_y - 13.9}] [expr {$cap_y + 13.9}]] {
        rect metal5 [expr {$cap_x - 0.3}] [expr {$row_y - 0.5}] [expr {$cap_x + 0.3}] [expr {$row_y + 0.5}]
    }

    # XRz along the top of the west column, turned to run along x
    set res_x 8.0
    set res_y 59.6
    set res_l 5.0
    set cell [magic::gencell_makecell sg13g2::rhigh w 1 l $res_l bar 0 guard 0 doports 0]
    getcell $cell 90 child 0 0 parent ${res_x}um ${res_y}um
    identify XRz
    set head_w [expr {$res_x - $res_l / 2.0 - 0.24}]
    set head_e [expr {$res_x + $res_l / 2.0 + 0.24}]

    # mirror units: sources, and the whole of each dummy, to the ptap rings (VSS)
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$mirror_x0 + $k * $unit_pitch}]
        set y $mirror_y
        rect metal1 [expr {$x - 1.12}] [expr {$y - 0.2}] [expr {$x - 0.84}] [expr {$y + 0.2}]
        if {$k == 0 || $k == 4} {
            rect metal1 [expr {$x + 0.84}] [expr {$y - 0.2}] [expr {$x + 1.12}] [expr {$y + 0.2}]
            rect metal1 [expr {$x - 0.2}] [expr {$y + 0.8}] [expr {$x + 0.2}] [expr {$y + 1.01}]
        } else {
            # gates up to the n2 bus
            rect metal1 [expr {$x - 0.44}] [expr {$y + 0.615}] [expr {$x + 0.44}] [expr {$y + 0.825}]
            rect via1 [expr {$x - 0.1}] [expr {$y + 0.62}] [expr {$x + 0.1}] [expr {$y + 0.82}]
            rect metal2 [expr {$x - 0.2}] [expr {$y + 0.62}] [expr {$x + 0.2}] 62.1
        }
    }

    # XMd drain tied to its gate
    set x [expr {$mirror_x0 + 2 * $unit_pitch}]
    rect metal1 [expr {$x + 0.3}] [expr {$mirror_y + 0.3}] [expr {$x + 0.84}] [expr {$mirror_y + 0.825}]

    # XMo drains down to the lower V2 bus
    foreach k {1 3} {
        set x [expr {$mirror_x0 + $k * $unit_pitch}]
        rect metal2 [expr {$x + 0.59}] 57.3 [expr {$x + 0.79}] [expr {$mirror_y - 0.4}]
    }

    # n2 bus, from the mirror gates to the drain of XMc
    rect metal2 [expr {$mirror_x0 + $unit_pitch - 0.2}] 61.7 [expr {$copy_x + 0.49}] 62.1
    rect metal2 [expr {$copy_x + 0.29}] 61.7 [expr {$copy_x + 0.49}] [expr {$copy_y - 0.4}]

    # XMs: gates joined at the top, sources up to the ntap ring (VIN), drains down to the upper V2 bus
    set x0 [expr {$pull_up_x - 21.9}]
    rect metal1 [expr {$pull_up_x - 21.69}] [expr {$pull_up_y + 5.115}] [expr {$pull_up_x + 21.69}] [expr {$pull_up_y + 5.325}]
    for {set i 0} {$i <= 10} {incr i} {
        set x [expr {$x0 + 4.38 * $i}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] [expr {$pull_up_y + 4.9}] [expr {$x + 0.1}] [expr {$pull_up_y + 6.05}]
            rect metal1 [expr {$x - 0.25}] [expr {$pull_up_y + 5.51}] [expr {$x + 0.25}] [expr {$pull_up_y + 6.05}]
            rect via1 [expr {$x - 0.1}] [expr {$pull_up_y + 5.8}] [expr {$x + 0.1}] [expr {$pull_up_y + 6.0}]
        } else {
            rect metal2 [expr {$x - 0.1}] 62.9 [expr {$x + 0.1}] [expr {$pull_up_y - 4.9}]
        }
    }

    # XMc: source to its ring, gate up and out to V1
    rect metal1 [expr {$copy_x - 0.82}] [expr {$copy_y - 0.2}] [expr {$copy_x - 0.54}] [expr {$copy_y + 0.2}]
    set v1_y [expr {$pull_up_y - 2.5}]
    set yg [expr {$copy_y + $copy_gate}]
    rect metal1 [expr {$copy_x - 0.215}] [expr {$yg - 0.105}] [expr {$copy_x + 0.215}] [expr {$yg + 0.105}]
    rect via1 [expr {$copy_x - 0.1}] [expr {$yg - 0.1}] [expr {$copy_x + 0.1}] [expr {$yg + 0.1}]
    rect metal2 [expr {$copy_x - 0.1}] [expr {$yg - 0.145}] [expr {$copy_x + 0.1}] $v1_y
    # the unused lower gate contact is too small alone
    set yg [expr {$copy_y - $copy_gate}]
    rect metal1 [expr {$copy_x - 0.25}] [expr {$yg - 0.105}] [expr {$copy_x + 0.25}] [expr {$yg + 0.105}]

    # V2: upper bus under XMs, joined at x = 30 to the lower bus above the capacitor
    rect metal2 0 62.9 [expr {$x0 + 4.38 * 9 + 0.1}] 63.3
    rect metal2 30.0 57.3 30.4 63.3
    rect metal2 30.0 57.3 42.0 57.7

    # V2 down to the top plate: a staircase of vias from metal2 to TopMetal1 over the plate's tab
    rect metal3 38.2 57.3 39.7 57.7
    rect via2 38.3 57.4 38.5 57.6
    rect metal4 39.3 57.3 40.8 57.7
    rect via3 39.4 57.4 39.6 57.6
    rect metal5 40.4 57.19 42.01 57.81
    rect via4 40.5 57.4 40.7 57.6
    rect metal6 40.88 54.8 42.52 58.2
    rect via5 41.39 57.19 42.01 57.81

    # XRz: the east head up to the V2 bus, the west head down a staircase of vias to the
    # top plate of the west column (ncm)
    rect metal2 [expr {$head_e - 0.2}] [expr {$res_y - 0.2}] [expr {$head_e + 0.2}] 63.1
    set a [expr {$head_w - 0.1}]
    rect metal2 [expr {$head_w - 0.2}] [expr {$res_y - 0.2}] [expr {$a + 0.3}] [expr {$res_y + 0.2}]
    rect metal3 [expr {$a - 0.1}] [expr {$res_y - 0.2}] [expr {$a + 1.4}] [expr {$res_y + 0.2}]
    rect via2 $a [expr {$res_y - 0.1}] [expr {$a + 0.2}] [expr {$res_y + 0.1}]
    rect metal4 [expr {$a + 1.0}] [expr {$res_y - 0.2}] [expr {$a + 2.5}] [expr {$res_y + 0.2}]
    rect via3 [expr {$a + 1.1}] [expr {$res_y - 0.1}] [expr {$a + 1.3}] [expr {$res_y + 0.1}]
    rect metal5 [expr {$a + 2.1}] [expr {$res_y - 0.31}] [expr {$a + 3.71}] [expr {$res_y + 0.31}]
    rect via4 [expr {$a + 2.2}] [expr {$res_y - 0.1}] [expr {$a + 2.4}] [expr {$res_y + 0.1}]
    rect metal6 [expr {$a + 2.58}] 54.0 [expr {$a + 4.22}] [expr {$res_y + 0.7}]
    rect via5 [expr {$a + 3.09}] [expr {$res_y - 0.31}] [expr {$a + 3.71}] [expr {$res_y + 0.31}]

    # ports
    set vin_x [expr {$x0 + 4.38 * 2}]
    pin VIN metal1 [expr {$vin_x - 0.25}] [expr {$pull_up_y + 5.51}] [expr {$vin_x + 0.25}] $top
    rect metal1 [expr {$pull_up_x + 2.09}] [expr {$pull_up_y + 5.115}] [expr {$pull_up_x + 2.29}] [expr {$pull_up_y + 5.325}]
    rect via1 [expr {$pull_up_x + 2.09}] [expr {$pull_up_y + 5.12}] [expr {$pull_up_x + 2.29}] [expr {$pull_up_y + 5.32}]
    pin VBP metal2 [expr {$pull_up_x + 2.09}] [expr {$pull_up_y + 5.075}] [expr {$pull_up_x + 2.29}] $top
    pin V1 metal2 [expr {$copy_x - 0.1}] [expr {$v1_y - 0.4}] $right $v1_y
    pin VSS metal1 [expr {$mirror_x0 + 4 * $unit_pitch + 1.12}] [expr {$mirror_y - 0.2}] $right [expr {$mirror_y + 0.2}]
    pin V2 metal2 0 62.9 1.0 63.3
    set tab_x [expr {$cap_x - 13.9}]
    pin VOUT metal5 [expr {$tab_x - 0.5}] 0 [expr {$tab_x + 0.5}] [expr {$cap_y - 27.5}]

    select top cell
    puts "second_stage: [box values] um"
    gds write second_stage.gds
}

if {[catch build message]} {
    puts stderr "second_stage layout failed: $message"
    exit 1
}
exit 0
