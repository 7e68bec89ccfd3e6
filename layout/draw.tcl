# Drawing procedures that the five cell scripts source (um throughout)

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
