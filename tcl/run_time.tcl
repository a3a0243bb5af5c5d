#!/usr/bin/env tclsh
# Sums the bench runs of a sign-off run as the README's run-time table
# counts them: each run folder's last file time less its first, added up
# by bench.
#
#   tclsh tcl/run_time.tcl build/signoff/sika_track

namespace eval run_time {}

# Modification times of every file under a folder. A link counts with its
# own time, not its target's, because signoff links the compiled logic
# into each run folder.
proc run_time::file_times {folder} {
    set times {}
    foreach entry [glob -nocomplain -directory $folder *] {
        file lstat $entry status
        if {$status(type) eq "directory"} {
            lappend times {*}[file_times $entry]
        } else {
            lappend times $status(mtime)
        }
    }
    return $times
}

# {bench runs seconds} for each bench folder under RUN/spec, longest first
proc run_time::benches {run} {
    set spec [file join $run spec]
    if {![file isdirectory $spec]} {
        error "run_time: $spec is no folder of bench runs"
    }
    set result {}
    foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
        set runs 0
        set seconds 0
        foreach folder [glob -nocomplain -type d -directory $bench *] {
            set times [file_times $folder]
            if {[llength $times] == 0} {
                error "run_time: the run folder $folder holds no file"
            }
            incr runs
            incr seconds [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
        }
        if {$runs == 0} {
            error "run_time: the bench folder $bench holds no run"
        }
        lappend result [list [file tail $bench] $runs $seconds]
    }
    if {[llength $result] == 0} {
        error "run_time: $spec holds no bench"
    }
    return [lsort -integer -decreasing -index 2 $result]
}

proc run_time::summary {run} {
    set total 0
    set count 0
    set parts {}
    foreach entry [benches $run] {
        lassign $entry bench runs seconds
        incr total $seconds
        incr count $runs
        lappend parts [expr {$runs > 1 ? "$bench $seconds ($runs runs)" : "$bench $seconds"}]
    }
    return "$total s over $count runs: [join $parts {, }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: run_time.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {puts [run_time::summary [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
