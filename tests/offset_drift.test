package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl offset_drift.tcl]
set cases [file join $here cases offset_drift]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# KNOWN ANSWERS
# At -40 C the holds are 16, -4 and -26 mV at codes 0, 32 and 63, so below
# code 32 a hold is 16 - 0.625 code mV and crosses zero at code 25.6. The
# search tries 32 (-4, cleared), 16 (6, kept), 24 (1, kept), 28 (-1.5),
# 26 (-0.25), 25 (0.375, kept): code 25. At 105 C the holds are 30, 2 and
# -29 mV, so above code 32 a hold is 2 - (code - 32) mV: 32 kept, 48, 40,
# 36 and 34 (exactly zero) cleared, 33 kept: code 33.
test drift-search-cold {the search keeps each bit whose trial hold is above zero} -body {
    offset_drift::search [dict create held0_mv 16.0 held32_mv -4.0 held63_mv -26.0]
} -result 25

test drift-search-hot {a trial hold of exactly zero clears its bit} -body {
    offset_drift::search [dict create held0_mv 30.0 held32_mv 2.0 held63_mv -29.0]
} -result 33

# The offset at a code is the normal-mode hold at 32 moved by the
# calibration hold's change from code 32. At -40 C: code 25 gives -4.1 +
# 0.375 + 4 = 0.275 mV, and the 105 C code 33, on the upper line at
# -4 - 22/31 mV, gives -4.1 - 0.70968 = -4.80968 mV. At 105 C: code 33
# gives 1.5 + 1 - 2 = 0.5 mV, and the -40 C code 25, on the lower line at
# 30 - 28 * 25/32 = 8.125 mV, gives 7.625 mV.
test drift-draw {a draw gives its codes, its own offsets and the cross-held ones} -body {
    set draw [offset_drift::draw 7 [offset_drift::read_sample [file join $cases good.log]]]
    list [dict get $draw seed] [dict get $draw cold_code] [dict get $draw hot_code] \
        [close_to [dict get $draw cold_mv] 0.275 1e-9] \
        [close_to [dict get $draw hot_mv] 0.5 1e-9] \
        [close_to [dict get $draw cold_with_hot_mv] -4.80968 1e-5] \
        [close_to [dict get $draw hot_with_cold_mv] 7.625 1e-9]
} -result {7 25 33 1 1 1 1}

test drift-worst {the worst is the largest cross-held offset in size, with where} -body {
    set draws [list \
        [dict create seed 1 hot_with_cold_mv 1.0 cold_with_hot_mv -2.5] \
        [dict create seed 2 hot_with_cold_mv 2.0 cold_with_hot_mv 0.1]]
    offset_drift::worst $draws
} -result {-2.5 {seed 1, -40 C with the 105 C code}}

# CHECKS OF A RUN
test drift-one-temperature {a run whose analyses are not at -40 and 105 C fails} -body {
    offset_drift::read_sample [file join $cases one_temperature.log]
} -returnCodes error -match glob -result {*analyses ran at -40* C, not at -40 and 105 C}

test drift-stopped {a run that stopped fails} -body {
    offset_drift::read_sample [file join $cases stopped.log]
} -returnCodes error -match glob -result {*ngspice stopped*Timestep too small*}

test drift-mode {a calibration hold with PH1D pulsing fails} -body {
    offset_drift::read_sample [file join $cases wrong_mode.log]
} -returnCodes error -match glob -result {*so a hold is not of its mode}

test drift-missing {a missing log fails} -body {
    offset_drift::read_sample [file join $cases none.log]
} -returnCodes error -match glob -result {cannot read *}

test drift-failures-listed {draws that gave no result are listed as failures under the table} -body {
    set draw [dict create seed 1 cold_code 30 hot_code 31 cold_mv 0.1 hot_mv -0.2 hot_with_cold_mv 0.5 cold_with_hot_mv -0.4]
    set text [offset_drift::results_text {header} [list ss [list $draw] [list {not run}]] {} [list {ss seed 2: offset_drift: x: ngspice stopped}]]
    list [string match "*largest offset with the other end's code 0.500 mV (seed 1, 105 C with the -40 C code) over 1 draws*" $text] \
        [string match "*count as failures of this run: 1\n- ss seed 2: offset_drift: x: ngspice stopped*" $text]
} -result {1 1}

cleanupTests
