#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] block.tcl]

namespace eval crossings {
    variable script [file join $block::root tcl block.tcl]
    variable queue {}
    variable running 0
    variable output
    variable failed
}

# JOBS
# calibrate is the shortest full-circuit bench that runs the sampler and the
# trim DAC, and step holds the settling row. Benches run longest first, so
# that the short ones fill the end.
proc crossings::jobs {} {
    set cells [lsort [lmap path [glob -directory [file join $block::root benches block] *.sp] {
        file rootname [file tail $path]
    }]]
    set benches {}
    foreach name {sika_bootswitch sika_comparator calibrate step sika_clockgen} {
        if {$name in $cells || $name in {calibrate step}} {
            lappend benches $name
        }
    }
    foreach cell $cells {
        if {$cell ni $benches} {
            lappend benches $cell
        }
    }

    set result {}
    foreach bench $benches {
        foreach corner [dict keys $block::crossings] {
            lappend result [list $bench $corner]
        }
    }
    return $result
}

proc crossings::start {} {
    variable queue
    variable running
    variable script
    variable output
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set output($job) ""
    set channel [open |[list [info nameofexecutable] $script {*}$job 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list crossings::collect $channel $job]
    incr running
    puts "started [join $job { at }]"
}

proc crossings::collect {channel job} {
    variable queue
    variable running
    variable output
    variable failed
    append output($job) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set failed($job) [catch {close $channel}]
    incr running -1
    puts "[expr {$failed($job) ? "failed" : "done"}] [join $job { at }]"
    if {[llength $queue] > 0} {
        start
    }
}

# The commit, and the tracked files that differ from it
proc crossings::revision {} {
    if {[catch {
        set commit [exec git -C $block::root rev-parse --short HEAD]
        set changed [lmap line [split [exec git -C $block::root status --porcelain --untracked-files=no] \n] {string range $line 3 end}]
    }]} {
        return "no git commit"
    }
    if {[llength $changed] == 0} {
        return "commit $commit"
    }
    return "commit $commit with changes to [join $changed {, }]"
}

proc crossings::run {results parallel} {
    variable queue
    variable running
    variable output
    variable failed
    set started [clock seconds]
    set revision [revision]
    set queue [jobs]
    set all $queue
    while {$running < $parallel && [llength $queue] > 0} {
        start
    }
    while {$running > 0} {
        vwait ::crossings::running
    }

    file mkdir [file dirname $results]
    set channel [open $results w]
    puts $channel "# tclsh tcl/crossings.tcl $results $parallel"
    puts $channel "# started [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {([clock seconds] - $started + 30) / 60}] min, $revision"
    set misses {}
    foreach job $all {
        lassign $job bench corner
        if {$failed($job)} {
            lappend misses "$bench $corner"
            foreach line [split [string trim $output($job)] \n] {
                puts $channel "$bench $corner: FAILED: $line"
            }
        } else {
            puts -nonewline $channel $output($job)
        }
    }
    close $channel
    puts "[llength $all] runs written to $results"
    if {[llength $misses] > 0} {
        puts stderr "crossings: [llength $misses] runs failed: [join $misses {, }]"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: crossings.tcl RESULTS \[PARALLEL\]"
        exit 2
    }
    lassign $argv results parallel
    if {$parallel eq ""} {
        set parallel 3
    }
    if {![string is digit -strict $parallel] || $parallel < 1} {
        puts stderr "crossings.tcl: PARALLEL is a count of runs, not '$parallel'"
        exit 2
    }
    crossings::run $results $parallel
}
