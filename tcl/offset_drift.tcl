#!/usr/bin/env tclsh
# The calibration over temperature, from the drift bench outside CI: for
# each mismatch draw at ss and at ff, the code that the search finds at
# -40 C and at 105 C, and the offset at each end with the other end's code.
#
#   tclsh tcl/offset_drift.tcl FOLDER RESULTS ?-samples N? ?-run SIGNOFF_RUN? ?-read?
#
# The search is derived from the holds as the logic decides: from code 0,
# each bit from the MSB is tried and kept when the hold at the trial code is
# above zero (CMP high). The MSB's trial, code 32, is held at clock edge 2,
# and the bench holds code 32 at edge 2 as well. The later trials are held
# at edges 3 to 7, by which the hold at a fixed code has moved (about
# 0.3 mV at ss from edge 2 to edge 5), so they are read from the straight
# lines through codes 0 (edge 3), 32 (edge 5) and 63 (edge 4). The offset
# at a code in normal mode is the normal-mode hold at code 32 (edges 6 and
# 7) moved by the same step as those lines. With -run, the codes are compared with those
# that the calibrate bench of that sign-off run printed for the same seeds.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] provenance.tcl]
source [file join [file dirname [file normalize [info script]]] trim_coverage.tcl]

namespace eval offset_drift {
    variable root $block::root
    variable bench drift
    variable parallel 3
    variable samples 10
    # Each process at its locked -40 C corner; the bench runs 105 C itself.
    # The calibrate bench's corners at the two ends, for -run.
    variable corners {ss ss_cold ff ff_cold}
    variable calibrate_corners {ss {ss_cold ss_hot} ff {ff_cold {}}}
    variable ends {cold -40 hot 105}
    variable names {held32_mv held0_mv held63_mv held32b_mv normal32_mv ph1c_share ph1d_cal_share ph1d_normal_share}
}

proc offset_drift::configuration {} {
    variable bench
    return [join [list \
        {include = "signoff/sika_track.toml"} \
        {name = "offset_drift"} \
        {} \
        {[[bench]]} \
        "name = \"$bench\"" \
        "deck = \"benches/$bench.sp\"" \
        {} \
        {[[spec]]} \
        {name = "drift_normal32"} \
        "figure = \"$bench.normal32_mv_hot\"" \
        {max = 4} \
        {unit = "mV"} \
        {stretch = true} \
        {samples = 10} \
        {corners = ["ss_cold", "ff_cold"]} \
        {reason = "gates nothing; it only makes signoff run the mismatch draws"}] \n]\n
}

# ONE DRAW
# {cold {name value ...} hot {...}} from one run's log. A stopped analysis,
# an ngspice error, an analysis at any other temperature, a missing figure
# or a hold outside its mode fails.
proc offset_drift::read_sample {log} {
    variable names
    variable ends
    set text [files::read_text $log]
    if {[regexp -line -nocase {^.*(timestep too small|simulation\(s\) aborted).*$} $text line]} {
        error "offset_drift: $log: ngspice stopped: [string trim $line]"
    }
    if {[catch {block::check_circuit_log $text {}} message]} {
        error "offset_drift: $log: $message"
    }
    set temperatures [lsort -unique -real [lmap {-> value} \
        [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {set value}]]
    if {[llength $temperatures] != 2 || abs([lindex $temperatures 0] + 40) > 0.01
            || abs([lindex $temperatures 1] - 105) > 0.01} {
        error "offset_drift: $log: analyses ran at [join $temperatures {, }] C, not at -40 and 105 C"
    }
    set printed [block::figures $text]
    set result {}
    foreach {end temp} $ends {
        set figures {}
        foreach name $names {
            set key ${name}_$end
            set index [lsearch -exact $printed $key]
            if {$index < 0 || $index % 2 || ![block::number [lindex $printed $index+1]]} {
                error "offset_drift: $log gives no $key"
            }
            dict set figures $name [expr {double([lindex $printed $index+1])}]
        }
        dict with figures {
            if {$ph1c_share < 0.9 || $ph1d_cal_share > 0.1 || $ph1d_normal_share < 0.9} {
                error "offset_drift: $log: at $temp C PH1C reached $ph1c_share, PH1D $ph1d_cal_share in calibration and $ph1d_normal_share in normal mode, so a hold is not of its mode"
            }
            if {$held0_mv <= $held32_mv || $held32_mv <= $held63_mv} {
                error "offset_drift: $log: at $temp C the holds do not fall from code 0 to 63"
            }
        }
        dict set result $end $figures
    }
    return $result
}

# THE SEARCH
# The calibration hold at a code at edges 3 to 7, on the lines through
# codes 0, 32 (its edge-5 hold) and 63
proc offset_drift::held {figures code} {
    dict with figures {
        if {$code <= 32} {
            return [expr {$held0_mv + ($held32b_mv - $held0_mv) * $code / 32.0}]
        }
        return [expr {$held32b_mv + ($held63_mv - $held32b_mv) * ($code - 32) / 31.0}]
    }
}

proc offset_drift::search {figures} {
    set code 0
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {$bit == 5} {
            set hold [dict get $figures held32_mv]
        } else {
            set hold [held $figures $trial]
        }
        if {$hold > 0.0} {
            set code $trial
        }
    }
    return $code
}

# The offset in normal mode with a code held
proc offset_drift::offset {figures code} {
    expr {[dict get $figures normal32_mv] + [held $figures $code] - [dict get $figures held32b_mv]}
}

# {seed ... cold_code hot_code cold_mv hot_mv hot_with_cold_mv cold_with_hot_mv}
proc offset_drift::draw {seed sample} {
    set cold [dict get $sample cold]
    set hot [dict get $sample hot]
    set cold_code [search $cold]
    set hot_code [search $hot]
    dict create seed $seed cold_code $cold_code hot_code $hot_code \
        cold_mv [offset $cold $cold_code] hot_mv [offset $hot $hot_code] \
        hot_with_cold_mv [offset $hot $cold_code] cold_with_hot_mv [offset $cold $hot_code]
}

# The largest offset with the other end's code, and where
proc offset_drift::worst {draws} {
    set worst 0.0
    set where ""
    foreach draw $draws {
        foreach {name label} {hot_with_cold_mv "105 C with the -40 C code" cold_with_hot_mv "-40 C with the 105 C code"} {
            set value [dict get $draw $name]
            if {abs($value) > abs($worst)} {
                set worst $value
                set where "seed [dict get $draw seed], $label"
            }
        }
    }
    return [list $worst $where]
}

# The code and offset that a sign-off run's calibrate bench printed for one
# seed
proc offset_drift::calibrate_result {run corner seed} {
    set log [file join $run spec calibrate ${corner}_sample_$seed run.log]
    set text [files::read_text $log]
    if {![regexp -line {^code = (\d+)\s*$} $text -> code]
            || ![regexp -line {^offset_mv = (\S+)\s*$} $text -> offset] || ![block::number $offset]} {
        error "offset_drift: $log prints no code or offset"
    }
    return [list $code $offset]
}

# RESULTS
# TRIM COVERAGE
# For each process and temperature end, over the draws that ran, the
# statistics of the trim coverage bench (trim_coverage::summary) on the
# calibration holds: the hold at code 32 is the offset before calibration,
# as the calibrate and offset32 benches read it, and the range on each side
# is the distance of the code 0 and code 63 holds from it. The step of each
# draw is added. HELD is a flat list of process and sample.
proc offset_drift::coverage {held} {
    variable ends
    set rows {}
    foreach process [lsort -unique [dict keys $held]] {
        foreach {end temp} $ends {
            set draws {}
            set steps {}
            foreach {name sample} $held {
                if {$name ne $process} continue
                set figures [dict get $sample $end]
                dict with figures {
                    lappend draws [dict create offset32_mv $held32_mv held0_mv $held0_mv held63_mv $held63_mv \
                        above_mv [expr {$held0_mv - $held32_mv}] below_mv [expr {$held32_mv - $held63_mv}]]
                    lappend steps [expr {($held0_mv - $held63_mv) / 63.0}]
                }
            }
            set count [llength $draws]
            if {$count < 2} {
                error "offset_drift: $process at $temp C has $count draws, too few for a sigma"
            }
            set summary [trim_coverage::summary $draws]
            dict with summary {
                lappend rows [dict create process $process temp $temp count $count mean $mean_mv sigma $sigma_mv \
                    up $above_mv least_up $above_least_mv down $below_mv least_down $below_least_mv \
                    ratio $ratio outside $outside \
                    step [expr {[tcl::mathop::+ {*}$steps] / double($count)}] \
                    least_step [tcl::mathfunc::min {*}$steps] most_step [tcl::mathfunc::max {*}$steps]]
            }
        }
    }
    return $rows
}

proc offset_drift::results_text {header tables nominals {failures {}} {coverage {}}} {
    set lines $header
    lappend lines "" \
        "Codes that the search would find at each end of the range, derived from the drift bench's holds of one mismatch draw at -40 C and at 105 C, and the offset after calibration in normal mode with each code, in mV. A limit of 4 mV holds the offset row." \
        "" \
        "| process | seed | code at -40 C | code at 105 C | offset at -40 C | offset at 105 C | 105 C with the -40 C code | -40 C with the 105 C code | the calibrate bench's codes and offsets at -40 C, 105 C |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach {process draws checks} $tables {
        foreach draw $draws check $checks {
            dict with draw {
                lappend lines [format "| %s | %d | %d | %d | %.3f | %.3f | %.3f | %.3f | %s |" $process $seed \
                    $cold_code $hot_code $cold_mv $hot_mv $hot_with_cold_mv $cold_with_hot_mv $check]
            }
        }
    }
    lappend lines ""
    foreach {process draw} $nominals {
        dict with draw {
            lappend lines [format "%s without mismatch: codes %d at -40 C and %d at 105 C, offsets %.3f and %.3f mV, with the other end's code %.3f at 105 C and %.3f mV at -40 C" \
                $process $cold_code $hot_code $cold_mv $hot_mv $hot_with_cold_mv $cold_with_hot_mv]
        }
    }
    foreach {process draws checks} $tables {
        lassign [worst $draws] value where
        lappend lines [format "%s: largest offset with the other end's code %.3f mV (%s) over %d draws" $process $value $where [llength $draws]]
    }
    if {[llength $coverage] > 0} {
        lappend lines "" \
            "Trim coverage from the same draws: the calibration hold at code 32 is the offset before calibration, and the range on each side is the distance of the code 0 and code 63 holds from it (mean over the draws, least in brackets). Outside counts the draws whose offset lies beyond their own range. The sigma is the sample's (n - 1)." \
            "" \
            "| process | temperature | draws | mean, mV | sigma, mV | code 0 above code 32, mV (least) | code 63 below code 32, mV (least) | smaller side over sigma | step, mV (least to most) | outside |" \
            "|---|---|---|---|---|---|---|---|---|---|"
        foreach row $coverage {
            dict with row {
                lappend lines [format "| %s | %d C | %d | %.3f | %.3f | %.2f (%.2f) | %.2f (%.2f) | %.2f | %.3f (%.3f to %.3f) | %d |" \
                    $process $temp $count $mean $sigma $up $least_up $down $least_down $ratio $step $least_step $most_step $outside]
            }
        }
    }
    if {[llength $failures] > 0} {
        lappend lines "" "Draws that gave no result, which count as failures of this run: [llength $failures]"
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    return "[join $lines \n]\n"
}

proc offset_drift::usage {} {
    return "usage: tclsh tcl/offset_drift.tcl FOLDER RESULTS ?-samples N? ?-parallel P? ?-run SIGNOFF_RUN? ?-read?"
}

proc offset_drift::main {arguments} {
    global env
    variable root
    variable bench
    variable parallel
    variable samples
    variable corners
    variable calibrate_corners
    if {[llength $arguments] < 2} {
        error [usage]
    }
    set options [lassign $arguments folder results]
    set simulate 1
    set run ""
    while {[llength $options] > 0} {
        set options [lassign $options option]
        switch -- $option {
            -read {set simulate 0}
            -samples {set options [lassign $options samples]}
            -parallel {set options [lassign $options parallel]}
            -run {set options [lassign $options run]}
            default {error [usage]}
        }
    }
    if {![string is integer -strict $samples] || $samples < 1} {
        error "offset_drift: -samples needs a whole number"
    }
    if {![string is integer -strict $parallel] || $parallel < 1} {
        error "offset_drift: -parallel needs a whole number"
    }
    set command "tclsh tcl/offset_drift.tcl [join $arguments { }]"
    cd $root
    set folder [file normalize $folder]
    if {$simulate} {
        file mkdir $folder
        set channel [open [file join $folder drift.toml] w]
        puts -nonewline $channel [configuration]
        close $channel
        provenance::write_runs $folder $command
        set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
        foreach {process corner} $corners {
            foreach {out count} [list nominal_$process 0 $process $samples] {
                set line [list $signoff sim [file join $folder drift.toml] $bench --corner $corner \
                    --samples $count -j $parallel --out [file join $folder $out]]
                puts "running: $line"
                if {[catch {exec {*}$line > [file join $folder $out.log] 2>@1} message]} {
                    puts "signoff ended with an error at $corner ($message); the logs are read all the same"
                }
            }
        }
    }

    set tables {}
    set nominals {}
    set failures {}
    set held {}
    foreach {process corner} $corners {
        set log [file join $folder nominal_$process spec $bench $corner run.log]
        lappend nominals $process [draw 0 [read_sample $log]]
        set draws {}
        set checks {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            set log [file join $folder $process spec $bench ${corner}_sample_$seed run.log]
            # A draw that gives no result is listed and fails the run at the
            # end, after the draws that did run are written down
            if {[catch {read_sample $log} sample]} {
                lappend failures "$process seed $seed: $sample"
                continue
            }
            set draw [draw $seed $sample]
            lappend draws $draw
            lappend held $process $sample
            set check "not run"
            set pair [dict get $calibrate_corners $process]
            if {$run ne "" && [lindex $pair 1] ne ""} {
                lassign [calibrate_result $run [lindex $pair 0] $seed] cold_code cold_offset
                lassign [calibrate_result $run [lindex $pair 1] $seed] hot_code hot_offset
                set same [expr {$cold_code == [dict get $draw cold_code]
                    && $hot_code == [dict get $draw hot_code] ? "equal" : "differ"}]
                set check [format "%d, %d (%s); offsets %.3f, %.3f; with them, 105 C with the -40 C code %.3f, -40 C with the 105 C code %.3f" \
                    $cold_code $hot_code $same $cold_offset $hot_offset \
                    [offset [dict get $sample hot] $cold_code] [offset [dict get $sample cold] $hot_code]]
            } elseif {$run ne ""} {
                set check "no locked corner"
            }
            lappend checks $check
        }
        lappend tables $process $draws $checks
    }
    set header [provenance::header tcl/offset_drift.tcl $command]
    lappend header {*}[provenance::runs $folder]
    if {$run ne ""} {
        lappend header "calibrate codes read from: $run"
    }
    set channel [open $results w]
    puts -nonewline $channel [results_text $header $tables $nominals $failures [coverage $held]]
    close $channel
    puts "wrote $results"
    if {[llength $failures] > 0} {
        error "offset_drift: [llength $failures] draws gave no result (listed in $results)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset_drift::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
