#!/usr/bin/env tclsh
# Magic extracts every finger of a drawn MOS as a device of its own. The
# fingers that share gate, bulk, model and length and sit between the same
# two nets are one device of the schematic, and simulating them one by one
# nearly doubled the run time of the full-circuit transients. This writes
# them back as one device each, with the width, fingers and junctions
# summed and every other line of the netlist kept as it is.
#
#   tclsh tcl/merge_fingers.tcl EXTRACTED MERGED

namespace eval merge_fingers {}

proc merge_fingers::value {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number unit]} {
        error "merge_fingers: cannot read the value $text"
    }
    set scale [dict create {} 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set unit [string tolower $unit]
    if {![dict exists $scale $unit] || ![string is double -strict $number]} {
        error "merge_fingers: cannot read the value $text"
    }
    return [expr {$number * [dict get $scale $unit]}]
}

# One line of a netlist as a dict, or the empty string for a line that is
# no kit MOS
proc merge_fingers::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_[np]mos$} [lindex $words 5]]} {
        return {}
    }
    set device [dict create name [lindex $words 0] drain [lindex $words 1] gate [lindex $words 2] \
        source [lindex $words 3] bulk [lindex $words 4] model [lindex $words 5] ng 1 rest {}]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key text]} {
            error "merge_fingers: cannot read $word in $line"
        }
        set key [string tolower $key]
        switch -- $key {
            w - l - as - ad - ps - pd {dict set device $key [value $text]}
            ng {dict set device ng [value $text]}
            m {
                if {[value $text] != 1} {error "merge_fingers: a multiplier in $line"}
            }
            default {dict lappend device rest $word}
        }
    }
    foreach key {w l as ad ps pd} {
        if {![dict exists $device $key]} {
            error "merge_fingers: no $key in $line"
        }
    }
    return $device
}

proc merge_fingers::merge {lines} {
    set groups [dict create]
    set output {}
    foreach line $lines {
        set device [device $line]
        if {$device eq {}} {
            lappend output [list line $line]
            continue
        }
        dict with device {
            set ends [lsort [list $drain $source]]
            set key [list $model $gate $bulk {*}$ends $l $rest]
        }
        if {![dict exists $groups $key]} {
            dict set groups $key $device
            lappend output [list merged $key]
            continue
        }
        # A finger turned the other way round has its junctions swapped
        set first [dict get $groups $key]
        set turned [expr {[dict get $device drain] ne [dict get $first drain]}]
        foreach key_sum {w ng ps pd as ad} {
            set from $key_sum
            if {$turned && $key_sum in {as ad ps pd}} {
                set from [string map {as ad ad as ps pd pd ps} $key_sum]
            }
            dict set first $key_sum [expr {[dict get $first $key_sum] + [dict get $device $from]}]
        }
        dict set groups $key $first
    }
    set result {}
    foreach entry $output {
        lassign $entry kind text
        if {$kind eq "line"} {
            lappend result $text
            continue
        }
        set device [dict get $groups $text]
        dict with device {
            lappend result [format "%s %s %s %s %s %s w=%.6gu l=%.6gu ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu%s" \
                $name $drain $gate $source $bulk $model [expr {$w * 1e6}] [expr {$l * 1e6}] [expr {round($ng)}] \
                [expr {$as * 1e12}] [expr {$ad * 1e12}] [expr {$ps * 1e6}] [expr {$pd * 1e6}] \
                [expr {[llength $rest] ? " [join $rest]" : ""}]]
        }
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv from to
    if {[catch {
        set channel [open $from r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        if {![llength [lsearch -all -regexp $lines {sg13_(lv|hv)_[np]mos}]]} {
            error "merge_fingers: $from holds no MOS"
        }
        set merged [merge_fingers::merge $lines]
        set channel [open $to w]
        puts $channel [join $merged \n]
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
