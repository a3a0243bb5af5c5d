package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl trim_coverage.tcl]
set cases [file join $here cases trim_coverage]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc draw {offset above below} {
    dict create offset32_mv $offset above_mv $above below_mv $below \
        held0_mv [expr {$offset + $above}] held63_mv [expr {$offset - $below}] drift_mv 0.1
}

# KNOWN ANSWER
# Offsets -3, -1, 1 and 5 mV: mean 0.5 mV, sigma sqrt(35/3) = 3.4157 mV.
# Mean range 15.0 mV above and 14.1 mV below, so the smaller side is 4.128
# sigma and the nearer end, 13.6 mV from the mean, 3.982 sigma.
test coverage-known {four draws give their mean, sigma, range and ratios} -body {
    set figures [trim_coverage::summary [trim_coverage::read_corner [file join $cases good] tt 4 27]]
    list [dict get $figures samples] \
        [close_to [dict get $figures mean_mv] 0.5 1e-6] \
        [close_to [dict get $figures sigma_mv] 3.41565 1e-4] \
        [close_to [dict get $figures above_mv] 15.0 1e-6] \
        [close_to [dict get $figures below_mv] 14.1 1e-6] \
        [close_to [dict get $figures above_least_mv] 14.8 1e-6] \
        [close_to [dict get $figures below_least_mv] 13.8 1e-6] \
        [close_to [dict get $figures ratio] 4.12807 1e-4] \
        [close_to [dict get $figures nearer_ratio] 3.98166 1e-4] \
        [dict get $figures outside] \
        [close_to [dict get $figures drift_mv] 0.125 1e-9]
} -result {4 1 1 1 1 1 1 1 1 0 1}

test coverage-sample {one log's figures are read as numbers} -body {
    set sample [trim_coverage::read_sample [file join $cases good spec offset32 tt_sample_4 run.log] 27]
    list [dict get $sample offset32_mv] [dict get $sample held0_mv] [dict get $sample held63_mv] \
        [dict get $sample above_mv] [dict get $sample below_mv]
} -result {5.0 20.0 -9.4 15.0 14.4}

test coverage-outside {a draw whose offset lies beyond its own range is counted} -body {
    dict get [trim_coverage::summary [list [draw 0 15 14] [draw 14.5 15 14] [draw -16 15 14]]] outside
} -result 2

test coverage-negative-range {a range that does not lower the output as the code rises fails} -body {
    trim_coverage::summary [list [draw 0 -15 -14] [draw 1 -15 -14]]
} -returnCodes error -match glob -result {*code 0 is not above code 32*}

test coverage-no-mismatch {the same offset in every draw fails} -body {
    trim_coverage::summary [list [draw 1 15 14] [draw 1 15 14] [draw 1 15 14]]
} -returnCodes error -match glob -result {*mismatch was not applied*}

test coverage-one-draw {a single draw gives no sigma} -body {
    trim_coverage::summary [list [draw 1 15 14]]
} -returnCodes error -match glob -result {*1 samples give no sigma*}

# FAULTY LOGS
test coverage-missing {a log without a figure fails} -body {
    trim_coverage::read_sample [file join $cases missing run.log] 27
} -returnCodes error -match glob -result {*gives no below_mv*}

test coverage-empty {a figure printed without a value, as after a failed measure, fails} -body {
    trim_coverage::read_sample [file join $cases empty run.log] 27
} -returnCodes error -match glob -result {*below_mv has no value*}

test coverage-garbled {a garbled number fails} -body {
    trim_coverage::read_sample [file join $cases garbled run.log] 27
} -returnCodes error -match glob -result {*offset32_mv has no value*}

test coverage-stopped {a run whose analysis stopped fails} -body {
    trim_coverage::read_sample [file join $cases stopped run.log] 27
} -returnCodes error -match glob -result {*ngspice stopped*Timestep too small*}

test coverage-temperature {a run at another corner's temperature fails} -body {
    trim_coverage::read_sample [file join $cases cold run.log] 27
} -returnCodes error -match glob -result {*ran at -40.000000 C, not 27 C*}

test coverage-track {holds that are not of the calibration path fail} -body {
    trim_coverage::read_sample [file join $cases track run.log] 27
} -returnCodes error -match glob -result {*not in calibration*}

test coverage-inconsistent {a range that does not follow from the printed holds fails} -body {
    trim_coverage::read_sample [file join $cases inconsistent run.log] 27
} -returnCodes error -match glob -result {*does not follow from the holds*}

test coverage-short {a corner with fewer logs than samples fails} -body {
    trim_coverage::read_corner [file join $cases short] tt 3 27
} -returnCodes error -match glob -result {*sample 3 of tt has no log*}

test coverage-no-folder {a missing run folder fails} -body {
    trim_coverage::read_corner [file join $cases nothing] tt 2 27
} -returnCodes error -match glob -result {*sample 1 of tt has no log*}

test coverage-extracted {the cells simulated from their layout are named from signoff's cells file} -body {
    trim_coverage::extracted [file join $cases good] tt
} -result {sika_ota sika_sampler}

# CONFIGURATION
test coverage-configuration {another trim DAC is named as a cell of its own} -body {
    set text [trim_coverage::configuration build/old/sika_trimdac.spice]
    list [regexp {include = "signoff/sika_track.toml"} $text] \
        [regexp {deck = "benches/offset32.sp"} $text] \
        [regexp {\[\[cell\]\]\nname = "sika_trimdac"\nschematic = "build/old/sika_trimdac.spice"} $text] \
        [regexp {sika_trimdac} [trim_coverage::configuration spice/sika_trimdac.spice]]
} -result {1 1 1 0}

cleanupTests
