#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh and sums the results. A failure
# named in tests/misses is a known miss: it is printed but does not fail.

set here [file dirname [file normalize [info script]]]

set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses] r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set unexpected {}
set known {}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files in $here"
    exit 1
}
foreach file $files {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts stderr "all.tcl: [file tail $file] ended without its totals"
        exit 1
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name in $misses} {
            lappend known $name
        } else {
            lappend unexpected $name
        }
    }
}

foreach name $known {
    puts "known miss: $name"
}
puts "tcltest: $passed passed, $failed failed, $skipped skipped"
if {[llength $unexpected] > 0} {
    puts stderr "all.tcl: unexpected failures: $unexpected"
    exit 1
}
