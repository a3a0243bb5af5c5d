#!/usr/bin/env tclsh
package require Tcl 8.6

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build logic]
    variable benches {
        sika_cal_tb       {rtl/sika_cal.sv model/sika_track.sv rtl/sika_cal_tb.sv}       failures
        sika_cal_reset_tb {rtl/sika_cal.sv rtl/sika_cal_reset_tb.sv}                       reset_unknowns
    }
}

# FINAL LINE
# A bench ends with "NAME = COUNT" and prints no other line of that form
proc logic::final_count {text figure} {
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {[llength $lines] == 0} {
        error "logic: the bench printed nothing"
    }

    set found {}
    foreach line $lines {
        if {![string match *=* $line]} continue
        if {[regexp {^(\w+)\s*=\s*(.*)$} $line -> name value] && $name eq $figure} {
            lappend found $value
            continue
        }
        error "logic: unexpected line \"$line\""
    }
    if {[llength $found] == 0} {
        error "logic: the bench ended without its \"$figure = N\" line"
    }
    if {[llength $found] > 1} {
        error "logic: \"$figure\" printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![regexp {^\d+$} $value]} {
        error "logic: cannot parse \"$figure = $value\""
    }
    if {![regexp "^$figure\\s*=" [lindex $lines end]]} {
        error "logic: the bench printed more after \"$figure = $value\""
    }
    return [scan $value %d]
}

# BENCH FIGURES
# The count must agree with the bench's own lines: one FAIL line for each
# failure, and the unknown outputs of each reset scenario adding up
proc logic::failures {text} {
    set count [final_count $text failures]
    set lines [regexp -all -line {^case \d+: FAIL } $text]
    if {$lines != $count} {
        error "logic: failures = $count but $lines FAIL lines"
    }
    return $count
}

proc logic::reset_unknowns {text} {
    set count [final_count $text reset_unknowns]
    set sum 0
    foreach {-> n} [regexp -all -inline -line {^scenario \d+: (\d+) unknown } $text] {
        incr sum $n
    }
    if {$sum != $count} {
        error "logic: reset_unknowns = $count but the scenarios' lines add up to $sum"
    }
    return $count
}

# COMPILE AND RUN
proc logic::run {name sources} {
    variable root
    variable build
    set binary [file join $build $name.vvp]
    set log [file join $build $name.log]
    file delete -force $binary $log

    set paths [lmap source $sources {file join $root $source}]
    if {[catch {exec iverilog -g2012 -o $binary {*}$paths 2>@1} output]} {
        error "logic: iverilog failed on $name:\n$output"
    }

    set here [pwd]
    cd $build
    set failed [catch {exec vvp -n $binary 2>@1} output]
    cd $here
    set channel [open $log w]
    puts -nonewline $channel $output
    close $channel
    if {$failed} {
        error "logic: vvp failed on $name (log in $log):\n$output"
    }
    return $output
}

proc logic::main {} {
    variable build
    variable benches
    file mkdir $build

    set figures {}
    foreach {name sources figure} $benches {
        set output [run $name $sources]
        foreach line [split $output \n] {
            if {[regexp {^(case|scenario) \d+: } $line]} {
                puts $line
            }
        }
        dict set figures $figure [$figure $output]
    }

    dict for {figure value} $figures {
        puts "$figure = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr $message
        exit 1
    }
}
