#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "usage: post.tcl sine|step|droop|calibrate|stress|noise \[folder\]"
if {[llength $argv] < 1} {
    puts stderr $usage
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] > 1} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "post.tcl: no folder given and SIGNOFF_DIR is not set"
    exit 2
}

# Source amplitude of the full-scale sine, differential peak
set full_scale 0.4

# Records of a stretched hold between the two times of window.txt
proc hold_window {folder} {
    lassign [lindex [measure::read_columns [file join $folder window.txt] 2] 0] start stop
    set points {}
    foreach point [measure::read_columns [file join $folder hold.txt] 2] {
        set time [lindex $point 0]
        if {$time >= $start && $time <= $stop} {lappend points $point}
    }
    return [list $start $stop $points]
}

# Shortest whole high pulse on the PH1D and PH1C columns of digital.txt, in
# ns and as a share of the longest,
# whose first columns are time, VDD, CLK, PH1D and PH1C
proc shortest_track_pulses {rows} {
    set threshold [expr {[lindex $rows end 1] / 2.0}]
    foreach {name column} {ph1d 3 ph1c 4} {
        set widths [measure::high_pulses $rows $column $threshold]
        if {[llength $widths] == 0} {
            error "no whole $name pulse in the record"
        }
        puts [format "%s_min_pulse_ns = %.3f" $name [expr {[tcl::mathfunc::min {*}$widths] * 1e9}]]
        puts [format "%s_pulse_share = %.4f" $name [measure::shortest_share $widths]]
    }
}

# Worst device stress of the four bootstrapped switches, over the sine and
# over the steps, from a file of named columns
proc stress {folder} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set path [file join $folder stress.txt]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set names [regexp -all -inline {\S+} [gets $channel]]
    close $channel
    set columns {}
    set index 0
    foreach name $names {
        regexp {^v\((.*)\)$} $name -> name
        dict set columns [string tolower $name] $index
        incr index
    }
    set rows [measure::read_columns $path [llength $names] 1]

    set cell [measure::subcircuit_mos [file join $root spice sika_bootswitch.spice] sika_bootswitch]
    set ports {
        xinswitchp {vin inp vout xdut.botp en xdut.ph1d}
        xinswitchn {vin inn vout xdut.botn en xdut.ph1d}
        xfbswitchp {vin outp vout xdut.botp en xdut.ph2}
        xfbswitchn {vin outn vout xdut.botn en xdut.ph2}
    }
    set devices {}
    dict for {instance map} $ports {
        dict set map vdd vdd
        dict set map vss 0
        foreach device $cell {
            set nodes {}
            foreach node [lrange $device 1 3] {
                set node [string tolower $node]
                lappend nodes [expr {[dict exists $map $node] ? [dict get $map $node] : "xdut.$instance.$node"}]
            }
            lappend devices [list $instance.[lindex $device 0] {*}$nodes]
        }
    }

    lassign [lindex [measure::read_columns [file join $folder window.txt] 3] 0] start middle stop
    set supply [lindex [lindex $rows end] [dict get $columns vdd]]
    set report {}
    foreach {name from to} [list sine $start $middle steps $middle $stop] {
        set part {}
        foreach row $rows {
            set time [lindex $row 0]
            if {$time >= $from && $time <= $to} {lappend part $row}
        }
        set worst [measure::terminal_stress $part $columns $devices $supply]
        dict set report $name $worst
        puts [format "ratio_%s = %.4f" $name [lindex $worst 0]]
    }
    puts [format "ratio = %.4f" [tcl::mathfunc::max [lindex [dict get $report sine] 0] [lindex [dict get $report steps] 0]]]
    set channel [open [file join $folder stress_worst.txt] w]
    dict for {name worst} $report {
        puts $channel "$name: [join $worst { }]"
    }
    close $channel
}

if {[catch {
    switch -- $bench {
        sine {
            # index and differential held value, one record a sample
            set values {}
            foreach row [measure::read_columns [file join $folder samples.txt] 2] {
                lappend values [lindex $row 1]
            }
            if {[llength $values] != 64} {
                error "sine: expected 64 held samples, got [llength $values]"
            }
            set amplitude [lindex [measure::sine_fit $values [expr {29.0 / 64}]] 0]
            puts [format "gain = %.5f" [expr {$amplitude / $full_scale}]]
            puts [format "sfdr_dbc = %.2f" [measure::sfdr_dbc $values 29]]
        }
        step {
            # The held value drifts slowly through a stretched hold, so
            # settling is judged against the drift's line. The figure
            # against the value at the end of the window is printed beside
            # it.
            lassign [hold_window $folder] start stop points
            lassign [measure::step_settling $points $start 0.001] settle line
            puts [format "settle_ns = %.3f" [expr {$settle * 1e9}]]
            puts [format "drift_mv_per_us = %.4f" [expr {abs([lindex $line 0]) * 1e-3}]]
            set final [lindex $points end 1]
            set at_line [expr {[lindex $line 1] + [lindex $line 0] * ($start + 20e-9)}]
            puts [format "drift_to_end_mv = %.4f" [expr {abs($final - $at_line) * 1e3}]]
            if {[catch {measure::settle_time $points $start 0.001} settle_end]} {
                puts stderr "post.tcl: settling against the end of the window: $settle_end"
            } else {
                puts [format "settle_end_ns = %.3f" [expr {$settle_end * 1e9}]]
            }
        }
        droop {
            # the first 100 ns of the hold settle and the next microsecond is judged
            lassign [hold_window $folder] start stop points
            set from [expr {$start + 100e-9}]
            set slope [measure::droop_slope $points $from [expr {$from + 1e-6}]]
            puts [format "droop_mv_per_us = %.4f" [expr {abs($slope) * 1e-3}]]
        }
        calibrate {
            # time, VDD, CLK, PH1D, PH1C, then TRIM0 to TRIM5
            set rows [measure::read_columns [file join $folder digital.txt] 11]
            set threshold [expr {[lindex $rows end 1] / 2.0}]
            puts "trim_edges = [measure::most_edges_per_cycle $rows 2 {5 6 7 8 9 10} $threshold]"
            shortest_track_pulses $rows
        }
        stress {
            stress $folder
        }
        noise {
            # ngspice only warns at a quiet command that names a model,
            # device or parameter it does not know, and goes on, so such a
            # line in the log fails the shares
            set path [file join $folder run.log]
            if {![file readable $path]} {
                error "noise: cannot read $path"
            }
            set channel [open $path r]
            set refused [regexp -all -inline -line {^.*(?:Error|excess parameter|no such).*$} [read $channel]]
            close $channel
            if {[llength $refused] > 0} {
                error "noise: ngspice refused [llength $refused] lines, the first: [lindex $refused 0]"
            }
            puts "quiet_refused = 0"
        }
        default {
            error $usage
        }
    }
} message]} {
    puts stderr "post.tcl: $message"
    exit 1
}
