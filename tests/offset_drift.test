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
    offset_drift::search [dict create held0_mv 16.0 held32_mv -4.0 held32b_mv -4.0 held63_mv -26.0]
} -result 25

test drift-search-hot {a trial hold of exactly zero clears its bit} -body {
    offset_drift::search [dict create held0_mv 30.0 held32_mv 2.0 held32b_mv 2.0 held63_mv -29.0]
} -result 33

# The MSB reads the edge-2 hold alone: 0.1 keeps code 32 although the
# edge-5 hold at code 32 is -0.5, and every later trial above 32 reads
# below zero on the upper line, so the code stays 32.
test drift-search-msb {the MSB's decision reads the edge-2 hold, the later ones the lines} -body {
    offset_drift::search [dict create held0_mv 16.0 held32_mv 0.1 held32b_mv -0.5 held63_mv -26.0]
} -result 32

# The MSB's trial reads the edge-2 hold at code 32 and the later trials
# the lines through codes 0, 32 at edge 5 (held32b) and 63. At -40 C the
# edge-2 hold is -4 (32 cleared), and on 16 - 20.3 code/32 the trials 16
# (5.85) and 24 (0.775) are kept, 28 and 26 cleared and 25 (0.140625)
# kept: code 25, whose offset is the normal-mode hold moved by the line's
# change from code 32, -4.1 + 0.140625 + 4.3 = 0.340625 mV. At 105 C the
# edge-2 hold is 2 (32 kept), and on 1.6 - 30.6 (code - 32)/31 the trials
# 48, 40, 36 and 34 (-0.374) are cleared and 33 (0.6129) kept: code 33,
# offset 1.5 + 0.612903 - 1.6 = 0.512903 mV. Crossed, code 33 at -40 C
# lies at -4.3 - 21.7/31 = -5.0 and gives -4.8 mV, and code 25 at 105 C at
# 30 - 28.4 * 25/32 = 7.8125 and gives 7.7125 mV.
test drift-draw {a draw gives its codes, its own offsets and the cross-held ones} -body {
    set draw [offset_drift::draw 7 [offset_drift::read_sample [file join $cases good.log]]]
    list [dict get $draw seed] [dict get $draw cold_code] [dict get $draw hot_code] \
        [close_to [dict get $draw cold_mv] 0.340625 1e-9] \
        [close_to [dict get $draw hot_mv] 0.512903 1e-6] \
        [close_to [dict get $draw cold_with_hot_mv] -4.8 1e-9] \
        [close_to [dict get $draw hot_with_cold_mv] 7.7125 1e-9]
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

test drift-coverage {coverage gives each end's sigma, ranges, step and the draws outside their range} -body {
    set one [dict create cold [dict create held32_mv 1.0 held0_mv 20.0 held63_mv -18.0] hot [dict create held32_mv 2.0 held0_mv 22.0 held63_mv -19.0]]
    set two [dict create cold [dict create held32_mv -1.0 held0_mv 18.0 held63_mv -20.0] hot [dict create held32_mv 0.0 held0_mv -0.5 held63_mv -41.0]]
    set rows [offset_drift::coverage [list ss $one ss $two]]
    set cold [lindex $rows 0]
    set hot [lindex $rows 1]
    list [dict get $cold temp] [format %.4f [dict get $cold sigma]] [dict get $cold up] [dict get $cold least_down] \
        [format %.4f [dict get $cold ratio]] [dict get $cold outside] [dict get $hot outside] [format %.4f [dict get $cold step]]
} -result {-40 1.4142 19.0 19.0 13.4350 0 1 0.6032}

test drift-coverage-few {one draw gives no sigma and fails} -body {
    offset_drift::coverage [list ss [dict create cold [dict create held32_mv 1.0 held0_mv 20.0 held63_mv -18.0] hot [dict create held32_mv 1.0 held0_mv 20.0 held63_mv -18.0]]]
} -returnCodes error -match glob -result {*1 draws, too few for a sigma}

cleanupTests
