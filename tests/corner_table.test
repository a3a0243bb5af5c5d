package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl corner_table.tcl]
set cases [file join $here cases corner_table]
set run [file join $cases run]

test characteristics-worst-both-ways {least and most are found whichever corner holds them} -body {
    set corner_table::characteristics {
        sine gain "" "gain" ""
        sine sfdr_dbc "" "SFDR" dBc
    }
    lrange [split [corner_table::characteristics $run] \n] 2 end
} -result {{| gain | 0.9984 (ss_hot) | 0.999 | 0.9995 (ff_cold) |  | sine |} {| SFDR | 77.73 (ss_hot) | 95.01 | 103.2 (ff_cold) | dBc | sine |}}

test characteristics-hot {a row at 105 C reads the folders of its three corners} -body {
    set corner_table::characteristics {noise noise_uv _temp_105 "noise" "uV rms"}
    lindex [split [corner_table::characteristics $run] \n] 2
} -result {| noise | 191.9 (ss_hot) | 199.0 | 207.3 (ff_cold) | uV rms | noise |}

test characteristics-garbled {a figure that is not a number fails} -body {
    set corner_table::characteristics {step settle_ns "" "settling" ns}
    corner_table::characteristics $run
} -returnCodes error -match glob -result {*prints settle_ns = twelve*}

test characteristics-missing {a corner without its run folder fails} -body {
    set corner_table::characteristics {droop droop_mv_per_us _temp_105 "droop" mV/us}
    corner_table::characteristics $run
} -returnCodes error -match glob -result {*no run folder*}

test offsets-known {range and sigma of three seeds at each corner} -body {
    set corner_table::corners {tt ss_hot}
    lrange [split [corner_table::offsets $run] \n] 2 end
} -result {{| tt | 3 | -2.00 to 4.00 mV | 3.00 mV | -0.25 to 0.50 mV |} {| ss_hot | 3 | 3.00 to 6.00 mV | 1.73 mV | 0.20 to 0.30 mV |}}

test offsets-no-seeds {a corner without seeded runs fails} -body {
    set corner_table::corners {tt ff_cold}
    corner_table::offsets $run
} -returnCodes error -match glob -result {*ff_cold has 0 seeded*}

test rewrite-block {only the block between its markers is written anew} -setup {
    file copy -force [file join $cases doc.md] [file join [temporaryDirectory] doc.md]
    set corner_table::corners {tt ss_hot}
} -body {
    corner_table::rewrite $run [file join [temporaryDirectory] doc.md]
    set channel [open [file join [temporaryDirectory] doc.md] r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 3] [lindex $lines end-2] [lindex $lines end-1]
} -cleanup {
    file delete [file join [temporaryDirectory] doc.md]
} -result {before {<!-- corner_table: offsets -->} |---|---|---|---|---| {<!-- end -->} after}

test rewrite-open {a block without its end fails} -body {
    corner_table::rewrite $run [file join $cases open.md]
} -returnCodes error -match glob -result {*has no end*}

cleanupTests
