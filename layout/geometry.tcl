# Lengths in um. Every corner is snapped to the kit's 5 nm grid.

proc geometry_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc geometry_rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [geometry_snap $x1]um [geometry_snap $y1]um [geometry_snap $x2]um [geometry_snap $y2]um
    paint $layer
}

# Cut of 0.2 um centred on x y. Each metal is a layer name, which gets a 0.3 um square pad, or
# {layer x_overhang y_overhang} with its overhang beyond the cut on each side.
proc geometry_via {cut x y args} {
    foreach metal $args {
        lassign $metal layer dx dy
        if {$dx eq ""} {lassign {0.05 0.05} dx dy}
        geometry_rect $layer [expr {$x - 0.1 - $dx}] [expr {$y - 0.1 - $dy}] \
            [expr {$x + 0.1 + $dx}] [expr {$y + 0.1 + $dy}]
    }
    geometry_rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal3 pin with its label made a port. Without a position Magic places the label and takes the
# layer under it, and without an index the port is numbered after the last one.
proc geometry_pin {name x1 y1 x2 y2 {position ""} {index ""}} {
    geometry_rect metal3 $x1 $y1 $x2 $y2
    if {$position eq ""} {
        label $name
    } else {
        label $name $position metal3
    }
    port make {*}$index
}
