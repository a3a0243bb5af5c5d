package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl area_estimate.tcl]
set cases [file join $here cases area]

proc cells_of {name} {
    area::read_netlists [list [file join $::cases $name]]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A GDS of the given top cells, each holding one box of the given size in um
proc write_gds {path tops} {
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
layer = layout.layer(8, 0)
for name, width, height in zip(sys.argv[2::3], sys.argv[3::3], sys.argv[4::3]):
    cell = layout.create_cell(name)
    cell.shapes(layer).insert(db.DBox(-1.0, 2.0, -1.0 + float(width), 2.0 + float(height)))
layout.write(sys.argv[1])
}
    exec $python -c $script $path {*}$tops
}

# KNOWN ANSWERS
test area-known {two MOS of unequal size, a capacitor, a resistor and a subcircuit placed twice} -body {
    lassign [area::cell_area [cells_of known.spice] top] devices total
    list $devices [close_to $total 76.95 1e-9]
} -result {6 1}

test area-mos {each MOS by its own width, length and fingers} -body {
    set cells [cells_of known.spice]
    list [close_to [lindex [area::cell_area $cells pair] 1] 8.475 1e-9] \
        [area::cell_area [dict create top [dict create ports {} params {} \
            elements [lrange [dict get $cells pair elements] 1 1]]] top]
} -result {1 {1 2.975}}

test area-blocks {instances are grouped by the subcircuit they place} -body {
    set blocks [area::blocks [cells_of known.spice] top]
    lassign [dict get $blocks pair] copies devices total
    list [dict keys $blocks] $copies $devices [close_to $total 16.95 1e-9]
} -result {pair 2 4 1}

test area-params {a width from a parameter, by default and set on the instance} -body {
    lassign [area::cell_area [cells_of params.spice] top] devices total
    list $devices [close_to $total 7.75 1e-9]
} -result {2 1}

test area-values {SPICE numbers with their scale letters} -body {
    list [area::value 0.13u {}] [area::value 2meg {}] [area::value 1.5e-6 {}] [area::value {{2*w}} {w 3}]
} -result {1.3e-7 2000000.0 1.5e-6 6.0}

# REFUSALS
test area-no-width {a MOS without its width fails} -body {
    area::cell_area [cells_of no_width.spice] top
} -returnCodes error -match glob -result {*xn1 at * has no w*}

test area-garbled {a length that is no number fails} -body {
    area::cell_area [cells_of garbled.spice] top
} -returnCodes error -match glob -result {*cannot read the value 0.1.3u*}

test area-unknown {a device the rules do not cover fails} -body {
    area::cell_area [cells_of unknown.spice] top
} -returnCodes error -match glob -result {*places npn13g2, which is neither a subcircuit nor a kit device*}

test area-missing-netlist {a missing netlist fails} -body {
    area::read_netlists [list [file join $cases no_such.spice]]
} -returnCodes error -match glob -result {*cannot read*no_such.spice*}

test area-no-cell {a cell that no netlist defines fails} -body {
    area::cell_area [cells_of known.spice] sika_track
} -returnCodes error -match glob -result {*no subcircuit sika_track*}

# LOGIC
test area-logic {cells, flip-flops and chip area from a Yosys statistics report} -body {
    area::logic_area [file join $cases stat.txt]
} -result {33 18 1021.506000}

test area-logic-no-area {a report without its chip area fails} -body {
    area::logic_area [file join $cases stat_no_area.txt]
} -returnCodes error -match glob -result {*gives no chip area*}

test area-flow {cells, flip-flops and cell area without the fillers from the flow's final metrics} -body {
    area::flow_area [file join $cases flow_report.json]
} -result {83 18 1553.13}

test area-flow-no-area {flow metrics without the cell area fail} -body {
    area::flow_area [file join $cases flow_no_area.json]
} -returnCodes error -match glob -result {*gives no finish__design__instance__area__stdcell*}

# DRAWN LAYOUT
test area-drawn {bounding box of the top cell of a GDS} -body {
    set gds [file join [temporaryDirectory] one_top.gds]
    write_gds $gds {block 12.5 4.25}
    lassign [area::drawn_box $gds] top width height
    list $top [close_to $width 12.5 1e-9] [close_to $height 4.25 1e-9]
} -cleanup {
    file delete -force [file join [temporaryDirectory] one_top.gds]
} -result {block 1 1}

test area-drawn-two-tops {a GDS with two top cells fails} -body {
    set gds [file join [temporaryDirectory] two_tops.gds]
    write_gds $gds {first 1 2 second 3 4}
    area::drawn_box $gds
} -cleanup {
    file delete -force [file join [temporaryDirectory] two_tops.gds]
} -returnCodes error -match glob -result {*2 top cells*}

test area-drawn-missing {a missing GDS fails} -body {
    area::drawn_box [file join $cases no_such.gds]
} -returnCodes error -match glob -result {*cannot read*no_such.gds*}

cleanupTests
