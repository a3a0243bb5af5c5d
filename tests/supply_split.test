package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl supply_split.tcl]
set cases [file join $here cases supply_split]

proc lines_of {name} {
    set channel [open [file join $::cases $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

proc text_of {name} {
    join [lines_of $name] \n
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set base_figures {offset_mv 0.121245 code 31 idd_ma 1.0686}

# REWRITE
test split-rewrite {each block of the core, the logic and the bias source get a supply of their own, averaged as the total} -body {
    lassign [supply_split::rewrite [lines_of small.sp] core [lines_of logic.spice]] lines parts
    join $lines \n
} -result [text_of small_split.sp]

test split-parts {the parts come in deck order with the block they place and the source to read} -body {
    lindex [supply_split::rewrite [lines_of small.sp] core [lines_of logic.spice]] 1
} -result {{xamp amp v.xdut.vsup_xamp} {xbuf buf v.xdut.vsup_xbuf} {ibias ibias vsup_ibias} {xlogic amp_logic vsup_xlogic}}

test split-run {ngspice on the split deck gives 60, 30, 20 and 10 uA, which add up to the total} -body {
    set folder [file join [temporaryDirectory] split_run]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases logic.spice] $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [lindex [supply_split::rewrite [lines_of small.sp] core [lines_of logic.spice]] 0] \n]
    close $channel
    set log [exec sh -c {cd "$1" && exec ngspice -b run.sp 2>&1} sh $folder]
    set figures [supply_split::figures $log {idd isplit_xamp isplit_xbuf isplit_ibias isplit_xlogic}]
    set result {}
    foreach name {isplit_xamp isplit_xbuf isplit_ibias isplit_xlogic} expected {60 30 20 10} {
        lappend result [close_to [expr {[dict get $figures $name] * 1e6}] $expected 0.01]
    }
    lappend result [close_to [expr {-[dict get $figures idd] * 1e6}] 120 0.01]
} -cleanup {
    file delete -force [file join [temporaryDirectory] split_run]
} -result {1 1 1 1 1}

test split-no-vdd {a block with no VDD port fails} -body {
    supply_split::rewrite [lines_of no_vdd.sp] core
} -returnCodes error -match glob -result {*xres places res, which has no VDD port*}

test split-other-net {a block fed from a net other than the core's VDD fails} -body {
    supply_split::rewrite [lines_of other_net.sp] core
} -returnCodes error -match glob -result {*VDD port of xamp2 is on IN*}

test split-no-average {a deck that does not average the supply current fails} -body {
    supply_split::rewrite [lines_of no_average.sp] core
} -returnCodes error -match glob -result {*averages no supply current*}

test split-no-dut {a deck without the subcircuit to split fails} -body {
    supply_split::rewrite [lines_of small.sp] sika_track
} -returnCodes error -match glob -result {*no subcircuit sika_track*}

# LOG
test split-figures {the figures and the averages are read from the log} -body {
    supply_split::figures [text_of good.log] {offset_mv code idd_ma idd isplit_xota isplit_xlogic}
} -result {offset_mv 0.121245 code 31 idd_ma 1.0686 idd -1.068595e-03 isplit_xota 7.412000e-04 isplit_xlogic 2.100000e-06}

test split-figures-missing {a figure that the log does not give fails} -body {
    supply_split::figures [text_of good.log] {offset_mv isplit_xsampler}
} -returnCodes error -match glob -result {*gives no isplit_xsampler*}

test split-figures-garbled {a garbled figure fails} -body {
    supply_split::figures [text_of garbled.log] {code offset_mv}
} -returnCodes error -match glob -result {*gives offset_mv as '0.12.1245'*}

test split-figures-repeated {a figure given twice fails} -body {
    supply_split::figures [text_of repeated.log] {code}
} -returnCodes error -match glob -result {*gives code more than once*}

# CHECKS
test split-sum {parts within the tolerance of the total pass, the difference signed} -body {
    set split {offset_mv 0.121245 code 31 idd_ma 1.0686}
    list [supply_split::compare {700.0 300.0 68.0} 1066.0 $::base_figures $split] \
        [supply_split::compare {700.0 300.0 64.0} 1066.0 $::base_figures $split]
} -result {2.0 -2.0}

test split-sum-short {parts short of the total by 5 uA fail} -body {
    supply_split::compare {700.0 300.0 61.0} 1066.0 $::base_figures {offset_mv 0.121245 code 31 idd_ma 1.0686}
} -returnCodes error -match glob -result {*add up to 1061.00 uA against 1066.00 uA*}

test split-code {a split run that ends on another code fails} -body {
    supply_split::compare {1066.0} 1066.0 $::base_figures {offset_mv 0.121245 code 30 idd_ma 1.0686}
} -returnCodes error -match glob -result {*code 30 split against 31 unsplit*}

test split-offset {a split run with another offset fails} -body {
    supply_split::compare {1066.0} 1066.0 $::base_figures {offset_mv 0.123 code 31 idd_ma 1.0686}
} -returnCodes error -match glob -result {*offset_mv 0.123 split against 0.121245 unsplit*}

cleanupTests
