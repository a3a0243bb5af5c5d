package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl logic.tcl]
set cases [file join $here cases logic]

proc bench_output {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# FAILURES
test failures-good {three FAIL lines among the case lines give three failures} -body {
    logic::failures [bench_output bench_good.txt]
} -result 3

test failures-clean {a clean run gives zero} -body {
    logic::failures [bench_output bench_clean.txt]
} -result 0

test failures-no-final {a bench that stops before its final line fails} -body {
    logic::failures [bench_output bench_no_final.txt]
} -returnCodes error -match glob -result {*ended without its "failures = N" line*}

test failures-garbled {a count with a letter in it fails} -body {
    logic::failures [bench_output bench_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse "failures = 1x"*}

test failures-count-mismatch {a count that disagrees with the FAIL lines fails} -body {
    logic::failures [bench_output bench_count_mismatch.txt]
} -returnCodes error -match glob -result {*failures = 1 but 2 FAIL lines*}

test failures-after-final {output after the final line fails} -body {
    logic::failures [bench_output bench_after_final.txt]
} -returnCodes error -match glob -result {*printed more after*}

test failures-other-figure {another line of the figure form fails} -body {
    logic::failures [bench_output bench_other_figure.txt]
} -returnCodes error -match glob -result {*unexpected line "code = 55"*}

test failures-empty {no output fails} -body {
    logic::failures ""
} -returnCodes error -match glob -result {*printed nothing*}

# RESET UNKNOWNS
test reset-good {the unknown outputs of two scenarios add up to seven} -body {
    logic::reset_unknowns [bench_output reset_good.txt]
} -result 7

test reset-no-final {a reset test that stops before its final line fails} -body {
    logic::reset_unknowns [bench_output reset_no_final.txt]
} -returnCodes error -match glob -result {*ended without its "reset_unknowns = N" line*}

test reset-garbled {a word for the count fails} -body {
    logic::reset_unknowns [bench_output reset_garbled.txt]
} -returnCodes error -match glob -result {*cannot parse "reset_unknowns = none"*}

test reset-sum-mismatch {a total that disagrees with the scenarios' lines fails} -body {
    logic::reset_unknowns [bench_output reset_sum_mismatch.txt]
} -returnCodes error -match glob -result {*reset_unknowns = 0 but the scenarios' lines add up to 2*}

test reset-wrong-figure {the bench's figure under the reset test's name fails} -body {
    logic::reset_unknowns [bench_output bench_clean.txt]
} -returnCodes error -match glob -result {*unexpected line "failures = 0"*}

cleanupTests
