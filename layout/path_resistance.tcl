# Resistance and current density of a power path, counted piece by piece (plain Tcl, no Magic)

namespace eval path {
    # typical sheet resistance (ohm/sq) and resistance per cut (ohm), from the SG13G2 Process
    # Specification, sections 2.13 (Resistances, Line Width Deltas, Temperature Coefficients)
    # and 2.14 (Contact & Via Resistances)
    variable sheet {Metal1 0.110 Metal2 0.088 Metal3 0.088 Metal4 0.088 Metal5 0.088
                    TopMetal1 0.018 TopMetal2 0.011}
    variable cut {Via1 9.0 Via2 9.0 Via3 9.0 Via4 9.0 TopVia1 2.2 TopVia2 1.1}

    # Current rule of the same document, section 2.15 (Maximum Current Densities), given for
    # 11 years at 105 C and so also met at 85 C. A line up to the narrow width carries a fixed
    # current (mA), a wider one a current per width (mA/um); a cut carries a fixed current (mA).
    variable line_rule {Metal1 {0.36 0.36 1.0} Metal2 {0.3 0.6 2.0} Metal3 {0.3 0.6 2.0}
                        Metal4 {0.3 0.6 2.0} Metal5 {0.3 0.6 2.0}
                        TopMetal1 {0 0 15.0} TopMetal2 {0 0 16.0}}
    variable cut_rule {Via1 0.4 Via2 0.4 Via3 0.4 Via4 0.4 TopVia1 1.4 TopVia2 10.0}
}

# allowed current of one line, mA
proc path::line_limit {layer width} {
    variable line_rule
    lassign [dict get $line_rule $layer] narrow fixed per_width
    if {$width <= $narrow} {
        return $fixed
    }
    return [expr {$per_width * $width}]
}

# A path lists its pieces in series, from the pin to the devices:
#   {metal LAYER LENGTH WIDTH COUNT FEED}  COUNT equal straps in parallel, LENGTH along the current
#   {via LEVEL CUTS}                       every cut of the level in that piece
# A strap with FEED "through" carries the whole current over its whole length. One with FEED
# "end" is fed from one end and gives up its current evenly along its length, which is a third
# of the end-to-end resistance. Every cut of an array is taken to carry an equal share.
proc path::piece_resistance {piece} {
    variable sheet
    variable cut
    set kind [lindex $piece 0]
    if {$kind eq "via"} {
        lassign $piece kind level cuts
        return [expr {[dict get $cut $level] / double($cuts)}]
    }
    lassign $piece kind layer length width count feed
    set ohms [expr {[dict get $sheet $layer] * $length / $width / $count}]
    switch -- $feed {
        through { return $ohms }
        end { return [expr {$ohms / 3.0}] }
        default { error "unknown feed \"$feed\" of a $layer piece" }
    }
}

# current of a piece's worst line or cut against its rule, {mA limit_mA}: the whole share of a
# strap at its fed end, and the average cut of an array
proc path::piece_density {piece current_ma} {
    variable cut_rule
    set kind [lindex $piece 0]
    if {$kind eq "via"} {
        lassign $piece kind level cuts
        return [list [expr {$current_ma / double($cuts)}] [dict get $cut_rule $level]]
    }
    lassign $piece kind layer length width count feed
    return [list [expr {$current_ma / double($count)}] [line_limit $layer $width]]
}

proc path::resistance {pieces} {
    set total 0.0
    foreach piece $pieces {
        set total [expr {$total + [piece_resistance $piece]}]
    }
    return $total
}

# cuts at each via level, in the order met
proc path::cuts {pieces} {
    set counts [dict create]
    foreach piece $pieces {
        if {[lindex $piece 0] eq "via"} {
            dict incr counts [lindex $piece 1] [lindex $piece 2]
        }
    }
    return $counts
}

# Prints every piece and the total, and returns {ohms worst_ratio}. Stops with an error if
# the total is over max_ohms or any piece is over its current rule.
proc path::check {name pieces current_ma max_ohms} {
    set worst 0.0
    set over {}
    foreach piece $pieces {
        set ohms [piece_resistance $piece]
        lassign [piece_density $piece $current_ma] carried limit
        set ratio [expr {$carried / $limit}]
        set worst [expr {max($worst, $ratio)}]
        if {[lindex $piece 0] eq "via"} {
            set what "[lindex $piece 1] x[lindex $piece 2]"
            set unit "mA/cut"
        } else {
            lassign $piece kind layer length width count feed
            set what [format "%s %gx%g um x%d %s" $layer $length $width $count $feed]
            set unit "mA/line"
        }
        puts [format "%s path: %-34s %8.4f ohm %8.4f %s of %g" $name $what $ohms $carried $unit $limit]
        if {$ratio > 1.0} {
            lappend over $what
        }
    }
    set total [resistance $pieces]
    puts [format "%s path: %.4f ohm, %.2f mV at %g mA, densest piece at %.0f %% of its rule" \
              $name $total [expr {$total * $current_ma}] $current_ma [expr {100 * $worst}]]
    if {[llength $over] > 0} {
        error "$name path over the current rule in: [join $over {, }]"
    }
    if {$total > $max_ohms} {
        error [format "%s path is %.4f ohm, over %g ohm" $name $total $max_ohms]
    }
    return [list $total $worst]
}
