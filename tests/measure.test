package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

set pi [expr {acos(-1)}]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc tone {count bin amplitude phase offset} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * cos(2.0 * acos(-1) * $bin * $n / $count + $phase)}]
    }
    return $samples
}

proc add_tone {samples bin amplitude} {
    set count [llength $samples]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {[lindex $samples $n] + $amplitude * cos(2.0 * acos(-1) * $bin * $n / $count)}]
    }
    return $result
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SINE FIT
test fit-amplitude {amplitude, phase and offset of a coherent tone} -body {
    lassign [measure::sine_fit [tone 64 29 0.4 0.3 0.003] [expr {29.0 / 64}]] amplitude phase offset
    list [close_to $amplitude 0.4 1e-9] [close_to $phase 0.3 1e-9] [close_to $offset 0.003 1e-9]
} -result {1 1 1}

test fit-factor-two {twice the amplitude reads twice, not the same} -body {
    set small [lindex [measure::sine_fit [tone 64 29 0.2 0.0 0.0] [expr {29.0 / 64}]] 0]
    set large [lindex [measure::sine_fit [tone 64 29 0.4 0.0 0.0] [expr {29.0 / 64}]] 0]
    close_to [expr {$large / $small}] 2.0 1e-9
} -result 1

test fit-sign {an inverted tone reads as a phase of pi, not a negative amplitude} -body {
    lassign [measure::sine_fit [tone 64 29 -0.4 0.0 0.0] [expr {29.0 / 64}]] amplitude phase
    list [close_to $amplitude 0.4 1e-9] [close_to [expr {abs($phase)}] $pi 1e-9]
} -result {1 1}

test fit-too-short {three samples cannot carry a fit} -body {
    measure::sine_fit {0.1 0.2 0.3} 0.25
} -returnCodes error -match glob -result {*at least 4 samples*}

# SFDR
test sndr-one-spur {a spur 40 dB down, with an offset in bin 0, reads 40 dB} -body {
    format %.6f [measure::sndr_db [add_tone [tone 64 29 0.4 0.3 0.004] 5 0.004] 29]
} -result 40.000000

test sndr-spurs-add {spurs of 3 and 4 mV add in power, to 5 mV} -body {
    set samples [add_tone [add_tone [tone 64 29 0.4 0.0 0.0] 5 0.004] 11 0.003]
    format %.4f [measure::sndr_db $samples 29]
} -result 38.0618

test sndr-nyquist {a tone at Nyquist counts its one side} -body {
    format %.4f [measure::sndr_db [add_tone [tone 64 29 0.4 0.0 0.0] 32 0.004] 29]
} -result [format %.4f [expr {10 * log10(0.4 ** 2 / 2 / 0.004 ** 2)}]]

test sndr-length {a record that is not a power of two fails} -body {
    measure::sndr_db [lrange [tone 64 29 0.4 0.0 0.0] 0 59] 29
} -returnCodes error -match glob -result {*power-of-two*}

test sfdr-known-spur {a third harmonic 65 dB down reads 65 dBc} -body {
    set samples [add_tone [tone 64 29 0.4 0.0 0.0] 23 [expr {0.4 * pow(10, -65 / 20.0)}]]
    format %.6f [measure::sfdr_dbc $samples 29]
} -result 65.000000

test sfdr-factor-two {a spur twice as large reads 6.02 dB less} -body {
    set low [measure::sfdr_dbc [add_tone [tone 64 29 0.4 0.0 0.0] 5 0.0004] 29]
    set high [measure::sfdr_dbc [add_tone [tone 64 29 0.4 0.0 0.0] 5 0.0008] 29]
    format %.3f [expr {$low - $high}]
} -result 6.021

test sfdr-offset-left-out {a 4 mV offset in bin 0 does not count as a spur} -body {
    set samples [add_tone [tone 64 29 0.4 0.0 0.004] 7 [expr {0.4 * pow(10, -70 / 20.0)}]]
    format %.3f [measure::sfdr_dbc $samples 29]
} -result 70.000

test sfdr-largest-of-two-first {the larger of two spurs sets the figure, larger one first} -body {
    set samples [add_tone [add_tone [tone 64 29 0.4 0.0 0.0] 3 0.0004] 11 0.0001]
    format %.2f [measure::sfdr_dbc $samples 29]
} -result 60.00

test sfdr-largest-of-two-last {the larger of two spurs sets the figure, larger one last} -body {
    set samples [add_tone [add_tone [tone 64 29 0.4 0.0 0.0] 3 0.0001] 11 0.0004]
    format %.2f [measure::sfdr_dbc $samples 29]
} -result 60.00

test sfdr-nyquist-bin {a spur at Nyquist counts its power, which is its amplitude squared} -body {
    set samples [add_tone [tone 64 29 0.4 0.0 0.0] 32 0.0004]
    format %.4f [measure::sfdr_dbc $samples 29]
} -result [format %.4f [expr {10 * log10(0.4 ** 2 / 2 / 0.0004 ** 2)}]]

test sfdr-wrong-length {a record of 63 samples fails} -body {
    measure::sfdr_dbc [lrange [tone 64 29 0.4 0.0 0.0] 0 62] 29
} -returnCodes error -match glob -result {*power-of-two*}

test sfdr-no-signal {an empty signal bin fails} -body {
    measure::sfdr_dbc [tone 64 5 0.4 0.0 0.0] 29
} -returnCodes error -match glob -result {*no signal*}

# SETTLING
proc exponential {initial final tau start stop step} {
    set points {}
    for {set time 0.0} {$time <= $stop + 1e-15} {set time [expr {$time + $step}]} {
        if {$time < $start} {
            set value $initial
        } else {
            set value [expr {$final + ($initial - $final) * exp(-($time - $start) / $tau)}]
        }
        lappend points [list $time $value]
    }
    return $points
}

test settle-rising {a first-order rise settles to 0.1% in tau ln 1000} -body {
    set points [exponential 0.0 0.4 1e-9 0.0 200e-9 0.01e-9]
    close_to [measure::settle_time $points 0.0 0.001] [expr {1e-9 * log(1000)}] 0.02e-9
} -result 1

test settle-falling {a falling step settles in the same time} -body {
    set points [exponential 0.4 0.0 1e-9 0.0 200e-9 0.01e-9]
    close_to [measure::settle_time $points 0.0 0.001] [expr {1e-9 * log(1000)}] 0.02e-9
} -result 1

test settle-from-start {time counts from the given start, not from zero} -body {
    set points [exponential 0.0 0.4 1e-9 5e-9 200e-9 0.01e-9]
    close_to [measure::settle_time $points 5e-9 0.001] [expr {1e-9 * log(1000)}] 0.02e-9
} -result 1

test settle-twice-tau {twice the time constant reads twice the time} -body {
    set fast [measure::settle_time [exponential 0.0 0.4 1e-9 0.0 200e-9 0.01e-9] 0.0 0.001]
    set slow [measure::settle_time [exponential 0.0 0.4 2e-9 0.0 200e-9 0.01e-9] 0.0 0.001]
    close_to [expr {$slow / $fast}] 2.0 0.01
} -result 1

test settle-late-excursion {a late excursion out of the band counts} -body {
    set points [exponential 0.0 0.4 1e-9 0.0 200e-9 0.01e-9]
    set index [lsearch -real -index 0 -sorted -bisect $points 50e-9]
    lset points $index 1 0.39
    expr {[measure::settle_time $points 0.0 0.001] > 50e-9}
} -result 1

test settle-never {a waveform still moving at its end fails} -body {
    measure::settle_time [exponential 0.0 0.4 100e-9 0.0 200e-9 0.1e-9] 0.0 0.001
} -returnCodes error -match glob -result {*not settled*}

test settle-flat {a flat line makes no step and fails} -body {
    measure::settle_time {{0 0.1} {1e-9 0.1} {2e-9 0.1} {3e-9 0.1}} 0.0 0.001
} -returnCodes error -match glob -result {*no step*}

test settle-drifting-reference {against its drift line a rise drifting 4 mV/us reads tau ln 1000} -body {
    set points {}
    foreach point [exponential 0.0 0.4 1e-9 0.0 200e-9 0.01e-9] {
        lassign $point time value
        lappend points [list $time [expr {$value - 4000.0 * $time}]]
    }
    set line [measure::line_fit $points 40e-9 100e-9]
    close_to [measure::settle_time $points 0.0 0.001 $line] [expr {1e-9 * log(1000)}] 0.02e-9
} -result 1

test settle-drift-without-reference {the same drift read against its last point counts as settling, to about 100 ns} -body {
    set points {}
    foreach point [exponential 0.0 0.4 1e-9 0.0 200e-9 0.01e-9] {
        lassign $point time value
        lappend points [list $time [expr {$value - 4000.0 * $time}]]
    }
    expr {[measure::settle_time $points 0.0 0.001] > 90e-9}
} -result 1

test step-settling {a stretched hold drifting 4 mV/us settles in tau ln 1000 and gives its drift} -body {
    set points {}
    foreach point [exponential 0.0 0.4 1e-9 5e-9 205e-9 0.01e-9] {
        lassign $point time value
        lappend points [list $time [expr {$value - 4000.0 * $time}]]
    }
    lassign [measure::step_settling $points 5e-9 0.001] settle line
    list [close_to $settle [expr {1e-9 * log(1000)}] 0.02e-9] [format %.1f [lindex $line 0]]
} -result {1 -4000.0}

# STRAIGHT LINE
test line-fit {a ramp of -2 mV/us from 0.3 V reads its slope and intercept} -body {
    set points {}
    for {set k 0} {$k <= 100} {incr k} {
        set time [expr {$k * 1e-9}]
        lappend points [list $time [expr {0.3 - 2000.0 * $time}]]
    }
    lassign [measure::line_fit $points 10e-9 90e-9] slope intercept
    list [format %.1f $slope] [format %.4f $intercept]
} -result {-2000.0 0.3000}

test line-fit-empty {no points in the window fails} -body {
    measure::line_fit {{0 1.0} {1e-7 0.0}} 1e-6 2e-6
} -returnCodes error -match glob -result {*fewer than 3 points*}

# DROOP
test droop-slope {a ramp of -2 mV/us reads -2000 V/s} -body {
    set points {}
    for {set n 0} {$n <= 100} {incr n} {
        set time [expr {$n * 12e-9}]
        lappend points [list $time [expr {0.4 - 2000.0 * $time}]]
    }
    format %.3f [measure::droop_slope $points 0.1e-6 1.1e-6]
} -result -2000.000

test droop-rising {a rising ramp keeps its sign} -body {
    set points {}
    for {set n 0} {$n <= 100} {incr n} {
        set time [expr {$n * 12e-9}]
        lappend points [list $time [expr {-0.4 + 500.0 * $time}]]
    }
    format %.3f [measure::droop_slope $points 0.1e-6 1.1e-6]
} -result 500.000

test droop-window {points outside the window are left out} -body {
    set points {{0 1.0} {1e-7 0.0} {2e-7 0.0} {3e-7 0.0} {4e-7 5.0}}
    format %.3f [measure::droop_slope $points 0.5e-7 3.5e-7]
} -result 0.000

test droop-empty {a window with no points fails} -body {
    measure::droop_slope {{0 1.0} {1e-7 0.0}} 1e-6 2e-6
} -returnCodes error -match glob -result {*fewer than 3 points*}

# DEVICE STRESS
test stress-known {a gate 1.5 V above a grounded source reads 1.25 on 1.2 V} -body {
    set rows {{0 0.0 0.6} {1 1.5 0.6} {2 0.2 0.6}}
    lassign [measure::terminal_stress $rows {g 1 d 2} {{m1 d g 0}} 1.2] ratio device pair time
    list [format %.4f $ratio] $device $pair $time
} -result {1.2500 m1 gs 1}

test stress-worst-pair {the gate-drain pair wins when it is larger} -body {
    set rows {{0 1.0 -0.5 0.0}}
    lrange [measure::terminal_stress $rows {g 1 d 2 s 3} {{m1 d g s}} 1.0] 0 2
} -result {1.5 m1 gd}

test stress-device-order {the worst device is found whichever comes first} -body {
    set rows {{0 0.3 1.1}}
    set first [lindex [measure::terminal_stress $rows {a 1 b 2} {{m1 a a 0} {m2 b b 0}} 1.0] 1]
    set last [lindex [measure::terminal_stress $rows {a 1 b 2} {{m2 b b 0} {m1 a a 0}} 1.0] 1]
    list $first $last
} -result {m2 m2}

test stress-missing-node {a node that was not recorded fails} -body {
    measure::terminal_stress {{0 1.0}} {g 1} {{m1 d g 0}} 1.2
} -returnCodes error -match glob -result {*node d of m1 was not recorded*}

test stress-subcircuit {MOS devices are read from a subcircuit, others left out} -body {
    measure::subcircuit_mos [file join $cases switch_cell.spice] switch_cell
} -result {{xm1 out g in} {xm2 g en vss}}

# WORST CASE
test worst-negative-last {the largest magnitude is picked when it comes last} -body {
    measure::worst {1.0 2.0 -3.0}
} -result -3.0

test worst-negative-first {the largest magnitude is picked when it comes first} -body {
    measure::worst {-3.0 2.0 1.0}
} -result -3.0

test worst-positive {a positive worst keeps its sign} -body {
    measure::worst {-1.0 3.5 2.0}
} -result 3.5

test worst-empty {an empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*no values*}

# LOGIC LEVELS
# A clock of period 10 with a column that toggles once in the first cycle
# and twice in the second
set logic_rows {}
foreach {time clock data} {
    0 0 0   1 1 0   2 1 1   5 0 1   6 0 1   11 1 1   12 1 0   13 1 1   15 0 1   21 1 1   25 0 1
} {
    lappend logic_rows [list $time $clock $data]
}

test crossings-interpolate {a crossing is placed between its two records} -body {
    measure::crossings {{0 0.0} {1 1.0} {2 1.0} {4 0.0}} 1 0.5
} -result {{0.5 1} {3.0 0}}

test pulses-width {high pulses are measured rise to fall} -body {
    lmap width [measure::high_pulses {{0 0} {1 0} {1.2 1} {4 1} {4.2 0} {6 0} {6.1 1} {6.9 1} {7.0 0}} 1 0.5] {
        format %.3f $width
    }
} -result {3.000 0.900}

test pulses-open-start {a pulse already high at the start is left out} -body {
    measure::high_pulses {{0 1} {3 1} {3.2 0} {5 0} {5.2 1} {7 1} {7.2 0}} 1 0.5
} -result 2.0

test share-cut-last {a pulse of 20 among pulses of 25 reads 0.8 when it comes last} -body {
    measure::shortest_share {25 25 20}
} -result 0.8

test share-cut-first {a pulse of 20 among pulses of 25 reads 0.8 when it comes first} -body {
    measure::shortest_share {20 25 25}
} -result 0.8

test share-half {a pulse of half the width reads 0.5, not 2} -body {
    measure::shortest_share {10e-9 20e-9}
} -result 0.5

test share-one-pulse {a single pulse has nothing to be compared with and fails} -body {
    measure::shortest_share {25}
} -returnCodes error -match glob -result {*at least two pulses*}

test edges-most-later {two crossings in the second cycle give two} -body {
    measure::most_edges_per_cycle $logic_rows 1 {2} 0.5
} -result 2

test edges-most-earlier {two crossings in the first cycle give two} -body {
    set rows {}
    foreach {time clock data} {
        0 0 0   1 1 0   2 1 1   3 1 0   4 1 1   5 0 1   11 1 1   12 1 0   15 0 0   21 1 0   25 0 0
    } {
        lappend rows [list $time $clock $data]
    }
    measure::most_edges_per_cycle $rows 1 {2} 0.5
} -result 3

test edges-no-cycle {a clock with one rise bounds no cycle and fails} -body {
    measure::most_edges_per_cycle {{0 0 0} {1 1 0} {5 1 1}} 1 {2} 0.5
} -returnCodes error -match glob -result {*fewer than two clock rises*}

# FILES
test read-good {a two-column file reads as numbers} -body {
    measure::read_columns [file join $cases samples_good.txt] 2
} -result {{0.0 0.25} {1.0 -0.125} {2.0 3e-5}}

test read-skip {header lines are skipped when asked} -body {
    measure::read_columns [file join $cases samples_header.txt] 2 1
} -result {{0.0 0.5} {1.0 0.25}}

test read-header-unskipped {a header read as data fails} -body {
    measure::read_columns [file join $cases samples_header.txt] 2
} -returnCodes error -match glob -result {*where a number stands*}

test read-missing {a missing file fails} -body {
    measure::read_columns [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a word where a number stands fails} -body {
    measure::read_columns [file join $cases samples_garbled.txt] 2
} -returnCodes error -match glob -result {*where a number stands*}

test read-short {a line with one column fails} -body {
    measure::read_columns [file join $cases samples_short.txt] 2
} -returnCodes error -match glob -result {*fewer than 2 columns*}

test read-empty {an empty file fails} -body {
    measure::read_columns [file join $cases samples_empty.txt] 2
} -returnCodes error -match glob -result {*no records*}

cleanupTests
