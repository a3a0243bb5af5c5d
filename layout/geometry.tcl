# GEOMETRY
# Coordinates in um, snapped to the 5 nm grid
proc snap {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {level x y} {
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    # the kit's via procedures read the box in internal units
    units internal
    if {$level == 1} {sg13g2::via1_draw horz} else {sg13g2::via${level}_draw}
    units microns
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}
