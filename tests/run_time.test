package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl run_time.tcl]

# A run folder laid out as signoff writes one, with file times set here
proc lay_out {root runs} {
    file delete -force $root
    foreach {folder times} $runs {
        file mkdir [file join $root spec $folder]
        set index 0
        foreach time $times {
            set path [file join $root spec $folder file[incr index].txt]
            close [open $path w]
            file mtime $path $time
        }
    }
    return $root
}

set base 1800000000

test sums-by-bench {two runs of one bench add up, and the longer bench comes first} -body {
    set root [lay_out [file join [temporaryDirectory] run_sums] [list \
        step/tt [list $base [expr {$base + 30}]] \
        step/ss_cold [list [expr {$base + 5}] [expr {$base + 45}]] \
        sine/tt [list $base [expr {$base + 20}] [expr {$base + 200}]]]]
    run_time::benches $root
} -result {{sine 1 200} {step 2 70}}

test nested-files {files in a run's subfolders count, as the model bench writes them} -body {
    set root [lay_out [file join [temporaryDirectory] run_nested] [list \
        model/tt [list [expr {$base + 10}]] \
        model/tt/record [list [expr {$base + 250}]] \
        model/tt/loop [list $base]]]
    run_time::summary $root
} -result {250 s over 1 runs: model 250}

test link-own-time {a link counts with its own time, not its target's} -body {
    set root [lay_out [file join [temporaryDirectory] run_link] [list \
        calibrate/tt [list [expr {$base + 100}] [expr {$base + 180}]]]]
    set target [file join [temporaryDirectory] run_link_target]
    close [open $target w]
    file mtime $target $base
    set link [file join $root spec calibrate tt cosim]
    file link -symbolic $link $target
    exec touch -h -d @[expr {$base + 100}] $link
    run_time::benches $root
} -result {{calibrate 1 80}}

test empty-run {a run folder with no file fails} -body {
    set root [file join [temporaryDirectory] run_empty]
    file delete -force $root
    file mkdir [file join $root spec step tt]
    run_time::benches $root
} -returnCodes error -match glob -result {*holds no file*}

test no-spec {a folder without bench runs fails} -body {
    run_time::benches [file join [temporaryDirectory] no_such_run]
} -returnCodes error -match glob -result {*no folder of bench runs*}

foreach name {run_sums run_nested run_empty run_link run_link_target} {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
