package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model_spectrum.tcl]
set cases [file join $here cases model_spectrum]

test parameters-good {each name takes its number} -body {
    set values [spectrum::parameters [file join $cases good.txt]]
    list [dict get $values GAIN] [dict get $values NOISE] [dict size $values]
} -result {974.3 0.00019 12}

test parameters-missing {a file without the noise fails} -body {
    spectrum::parameters [file join $cases no_noise.txt]
} -returnCodes error -match glob -result {*lacks NOISE*}

test parameters-garbled {a value that is not a number fails} -body {
    spectrum::parameters [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*where a name and a number stand*}

test parameters-absent {a run without the file fails} -body {
    spectrum::parameters [file join $cases none.txt]
} -returnCodes error -match glob -result {*cannot read*}

test run-empty {a run folder without model runs fails} -body {
    spectrum::main $cases [file join [temporaryDirectory] spectrum.txt]
} -returnCodes error -match glob -result {*holds no model runs*}

cleanupTests
