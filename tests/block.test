package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl block.tcl]
set cases [file join $here cases]

proc corners_of {name} {
    block::read_corners [file join $::cases corners $name.toml]
}

# A calibrate record of CLK, the trim bits, OUTP and OUTN. Edge n rises at
# 75 + 50n ns and holds for 25 ns, the holds of edges 2 to 7 carry the
# given codes, and the held difference is offset - step * (code - 32).
proc search_record {codes offset step} {
    set digital {}
    set held {}
    for {set tenth 0} {$tenth <= 6000} {incr tenth} {
        set time [expr {$tenth * 1e-10}]
        set edge [expr {int(floor(($time - 75e-9) / 50e-9 + 1e-9))}]
        set clock [expr {$edge >= 1 && $time - (75e-9 + 50e-9 * $edge) < 25e-9 - 1e-15 ? 1.2 : 0.0}]
        set code [expr {$edge >= 2 && $edge <= 7 ? [lindex $codes [expr {$edge - 2}]] : 32}]
        set row [list $time 1.2 $clock 0.0 0.0]
        foreach bit {0 1 2 3 4 5} {
            lappend row [expr {$code >> $bit & 1 ? 1.2 : 0.0}]
        }
        lappend digital $row
        set difference [expr {$offset - $step * ($code - 32)}]
        lappend held [list $time [expr {0.6 + $difference / 2}] [expr {0.6 - $difference / 2}]]
    }
    return [list $digital $held]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# CORNER READER
test corners-locked {the locked limits give the four corners as written} -body {
    block::read_corners [file join $here .. signoff sika_track.limits.toml]
} -result {tt {process tt vdd 1.2 temp 27 res typ cap typ} ss_hot {process ss vdd 1.08 temp 105 res wcs cap wcs} ss_cold {process ss vdd 1.08 temp -40 res wcs cap wcs} ff_cold {process ff vdd 1.32 temp -40 res bcs cap bcs}}

test corners-good {strings of both quotes, comments, a negative temperature and the other tables are read} -body {
    corners_of good
} -result {tt {process tt vdd 1.2 temp 27 res typ cap typ} slow_hot {process ss vdd 1.08 temp 105 res wcs cap wcs} fast_cold {process ff vdd 1.32 temp -40 res bcs cap bcs}}

test corners-other-tables {the spec table's inline table, array and boolean keep their types} -body {
    set sections [block::read_toml [file join $cases corners good.toml]]
    lassign [block::tables $sections spec] line keys
    list $line [dict get $keys stretch] [dict get $keys at] [dict get $keys corners]
} -result {31 {boolean false} {table {temp {number 105} vdd {array {{number 1.08} {number 1.32}}}}} {array {{string tt} {string slow_hot} {string fast_cold}}}}

test corners-missing-file {a missing limits file fails} -body {
    corners_of no_such_file
} -returnCodes error -match glob -result {block: cannot read *no_such_file.toml}

test corners-garbled {a corner value with a word after the number fails at its line} -body {
    corners_of garbled
} -returnCodes error -match glob -result {*garbled.toml:16: vdd: *}

test corners-not-a-key {a line that is neither table nor key fails at its line} -body {
    corners_of not_a_key
} -returnCodes error -match glob -result {*not_a_key.toml:11: cannot read 'temp: 27'}

test corners-open-array {an array that runs past its line fails} -body {
    corners_of open_array
} -returnCodes error -match glob -result {*open_array.toml:37: corners: *does not close*}

test corners-no-vdd {a corner without vdd fails} -body {
    corners_of no_vdd
} -returnCodes error -match glob -result {*no_vdd.toml:22: corner: no vdd}

test corners-string-vdd {a quoted supply is a string, not a number} -body {
    corners_of string_vdd
} -returnCodes error -match glob -result {*string_vdd.toml:13: corner: vdd is a string, not a number}

test corners-bad-passive {a passive corner that the kit does not have fails} -body {
    corners_of bad_passive
} -returnCodes error -match glob -result {*fast_cold: res is one of typ bcs wcs}

test corners-twice {two corners of one name fail} -body {
    corners_of twice
} -returnCodes error -match glob -result {*tt is given twice}

test corners-params {corner parameters that a block run cannot apply fail} -body {
    corners_of params
} -returnCodes error -match glob -result {*params is not a key that block.tcl can apply}

test corners-none {a file without corners fails} -body {
    corners_of none
} -returnCodes error -match glob -result {*has no \[\[corner\]\] table}

# CROSSINGS
test crossings-merged {the crossings follow the locked corners} -body {
    dict keys [block::corner_table $block::limits $block::crossings]
} -result {tt ss_hot ss_cold ff_cold ff_hot_low ss_cold_high ss_hot_bcs ff_cold_wcs}

test crossings-new {every crossing differs from each locked corner} -body {
    set locked [block::read_corners $block::limits]
    set same {}
    dict for {name crossing} $block::crossings {
        dict for {other corner} $locked {
            if {$crossing eq $corner} {lappend same $name}
        }
    }
    set same
} -result {}

test crossings-clash {a crossing named as a locked corner fails} -body {
    block::corner_table $block::limits {ss_hot {process ff vdd 1.08 temp 105 res typ cap typ}}
} -returnCodes error -match glob -result {*crossing ss_hot is also a corner*}

# CELLS OF A FULL-CIRCUIT BENCH
test cell-files-drawn {a drawn cell takes its extracted netlist, another its schematic} -body {
    set sections [block::read_toml [file join $block::root tests cases cell_files drawn.toml]]
    lmap path [block::cell_files $sections {built plain} tests/cases/cell_files/{cell}.spice] {file tail $path}
} -result {built_merged.spice plain.spice}

test cell-files-missing {a drawn cell whose extracted netlist is not built fails} -body {
    set sections [block::read_toml [file join $block::root tests cases cell_files drawn.toml]]
    block::cell_files $sections {built missing plain} tests/cases/cell_files/{cell}.spice
} -returnCodes error -match glob -result {block: missing is drawn, and its extracted netlist * is not built (make extract)}

# FIGURES
test figures-values {numbers and a device path are figures, other lines are not} -body {
    block::figures "Circuit: bench\nron_034 = 21.137\nstress_worst_steps = xp.xmps2\nidd = -1e-3 from= 5e-7 to= 7e-7\n  gain_vcm_db = 6.52e+01"
} -result {ron_034 21.137 stress_worst_steps xp.xmps2 gain_vcm_db 6.52e+01}

test figures-empty {a figure that ngspice could not compute fails} -body {
    block::figures "ron_034 = 21.1\nturnoff_delay_ps = "
} -returnCodes error -result {block: turnoff_delay_ps has no value}

test figures-nan {nan is no value} -body {
    block::figures "sfdr_db = nan"
} -returnCodes error -result {block: sfdr_db has no value}

test figures-none {a log without figures fails} -body {
    block::figures "Circuit: bench\nNote: done"
} -returnCodes error -result {block: no figures}

test log-stopped {a transient that stopped fails} -body {
    block::check_log "Doing analysis at TEMP = 27.000000\ndoAnalyses: TRAN:  Timestep too small; time = 1e-7\ntran simulation(s) aborted" 27
} -returnCodes error -match glob -result {block: ngspice stopped: *Timestep too small*}

test log-temperature {an analysis at another temperature fails} -body {
    block::check_log "Doing analysis at TEMP = 27.000000\nDoing analysis at TEMP = 105.000000" 105
} -returnCodes error -result {block: an analysis ran at 27.000000 C, not 105 C}

test log-no-analysis {a log without an analysis fails} -body {
    block::check_log "Circuit: bench" 27
} -returnCodes error -result {block: the deck ran no analysis}

test circuit-log-measure {a failed measure of a full-circuit bench fails unless the bench allows it} -body {
    set log " meas tran ready_at when v(ready)=6.000000e-01 rise=1 failed!"
    list [catch {block::check_circuit_log $log {}} message] $message [catch {block::check_circuit_log $log ready_at}]
} -result {1 {block: the measures ready_at failed} 0}

test circuit-log-error {an ngspice error in a full-circuit bench fails} -body {
    block::check_circuit_log "Error: unknown subckt: xdut sika_newcell" {}
} -returnCodes error -match glob -result {block: ngspice: Error: unknown subckt*}

# TRIM STEP
test trim-step {a 0.8 mV step reads 0.8 mV with no fit error} -body {
    lassign [search_record {32 48 40 36 34 35} 3e-3 0.8e-3] digital held
    lassign [block::trim_step $digital $held] step error
    list [close_to $step 0.8e-3 1e-9] [close_to $error 0 1e-9]
} -result {1 1}

test trim-step-factor-two {twice the step reads twice} -body {
    lassign [search_record {32 16 24 28 30 31} -2e-3 1.6e-3] digital held
    close_to [lindex [block::trim_step $digital $held] 0] 1.6e-3 1e-9
} -result 1

test trim-step-sign {a DAC that raises the output with the code reads a negative step} -body {
    lassign [search_record {32 48 40 36 34 35} 3e-3 -0.8e-3] digital held
    close_to [lindex [block::trim_step $digital $held] 0] -0.8e-3 1e-9
} -result 1

test trim-step-outlier {a hold off the line shows as fit error} -body {
    lassign [search_record {32 48 40 36 34 35} 3e-3 0.8e-3] digital held
    set shifted {}
    foreach row $held {
        lassign $row time outp outn
        if {$time > 379e-9 && $time < 400e-9} {set outp [expr {$outp + 0.5e-3}]}
        lappend shifted [list $time $outp $outn]
    }
    expr {[lindex [block::trim_step $digital $shifted] 1] > 0.2e-3}
} -result 1

test trim-step-short {a record with fewer than seven clock edges fails} -body {
    lassign [search_record {32 48 40 36 34 35} 3e-3 0.8e-3] digital held
    block::trim_step [lrange $digital 0 3000] [lrange $held 0 3000]
} -returnCodes error -result {block: the search needs 7 clock edges, the record has 4}

test trim-missing {a run folder without its records fails} -body {
    block::trim_figures [file join $cases corners]
} -returnCodes error -match glob -result {measure: cannot read *digital.txt}

test trim-garbled {a record with a word where a number stands fails} -body {
    block::trim_figures [file join $cases trim_garbled]
} -returnCodes error -match glob -result {measure: *digital.txt line 2 has 'x' where a number stands}

cleanupTests
