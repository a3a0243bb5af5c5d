#!/usr/bin/env tclsh
package require Tcl 8.6
package require json
package require sha256
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval plot_data {
    variable records 64
    variable signal_bin 29
    variable sample_rate 20e6
    variable floor_dbc -240.0   ;# level given to an empty bin
    variable tolerance 0.001    ;# settling band as a share of the step, as post.tcl judges it
    variable shown 25e-9        ;# start of the hold that is drawn
    variable spacing 0.05e-9    ;# least time between drawn points
    variable corners {tt ss_cold ss_hot ff_cold}
}

# SPECTRUM
# Single-sided amplitude of each bin from 0 to Nyquist over that of the
# signal bin, in dB, for a coherent record with no window. Bins 0 and N/2
# have no image, so their amplitude is |X|/N and that of the others 2|X|/N.
proc plot_data::spectrum {samples signal_bin} {
    variable floor_dbc
    set powers [measure::bin_powers $samples]
    set count [llength $samples]
    set half [expr {$count / 2}]
    if {$signal_bin < 1 || $signal_bin >= $half} {
        error "plot_data: signal bin $signal_bin lies outside 1 to [expr {$half - 1}]"
    }
    set amplitudes {}
    set k 0
    foreach power $powers {
        set scale [expr {$k == 0 || $k == $half ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale * sqrt($power) / $count}]
        incr k
    }
    set signal [lindex $amplitudes $signal_bin]
    if {$signal <= 1e-9 * [tcl::mathfunc::max {*}$amplitudes]} {
        error "plot_data: no signal in bin $signal_bin"
    }
    set result {}
    set k 0
    foreach amplitude $amplitudes {
        set ratio [expr {$amplitude / $signal}]
        lappend result [list $k [expr {$ratio > 1e-12 ? 20.0 * log10($ratio) : $floor_dbc}]]
        incr k
    }
    return $result
}

# Held values of a samples.txt of "index value" lines, indices counting up
# from 0 and exactly the record's length
proc plot_data::read_samples {path} {
    variable records
    set values {}
    set index 0
    foreach row [measure::read_columns $path 2] {
        lassign $row k value
        if {$k != $index} {
            error "plot_data: $path has sample [format %g $k] where sample $index stands"
        }
        lappend values $value
        incr index
    }
    if {[llength $values] != $records} {
        error "plot_data: $path holds [llength $values] samples, not $records"
    }
    return $values
}

# SETTLING
# The held difference of one step run over its window, with the settling
# time that post.tcl gives. Returns start, final value (the drift line at
# the end of the part drawn), step, settling time and the {time error}
# points of the first part of the hold against the drift line, in seconds
# and volts, thinned to the spacing given.
proc plot_data::settling {folder} {
    variable tolerance
    variable shown
    variable spacing
    lassign [lindex [measure::read_columns [file join $folder window.txt] 2] 0] start stop
    if {$stop <= $start + $shown} {
        error "plot_data: the window of [file join $folder window.txt] is shorter than [expr {$shown * 1e9}] ns"
    }
    set points {}
    foreach point [measure::read_columns [file join $folder hold.txt] 2] {
        set time [lindex $point 0]
        if {$time >= $start && $time <= $stop} {lappend points $point}
    }
    if {[llength $points] < 3} {
        error "plot_data: fewer than 3 points of [file join $folder hold.txt] lie in its window"
    }
    lassign [measure::step_settling $points $start $tolerance] settle line
    lassign $line slope intercept
    set final [expr {$intercept + $slope * ($start + $shown)}]
    set step [expr {$final - [lindex $points 0 1]}]
    set errors {}
    set drawn -1.0
    foreach point $points {
        lassign $point time value
        if {$time > $start + $shown} break
        if {$time - $start - $drawn >= $spacing} {
            set drawn [expr {$time - $start}]
            lappend errors [list $drawn [expr {$value - $intercept - $slope * $time}]]
        }
    }
    return [list $start $final $step $settle $errors]
}

# OFFSET
# The offset before and after calibration that one calibrate run printed
proc plot_data::offsets {path} {
    set text [files::read_text $path]
    set result {}
    foreach name {offset_before_mv offset_mv} {
        set found [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "plot_data: $path has [expr {[llength $found] / 2}] lines '$name = X', not one"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || $number != $number || abs($number) > 1e300} {
            error "plot_data: $path has '$value' where $name stands"
        }
        lappend result $number
    }
    return $result
}

# Seeded calibrate runs of a run folder as {corner sample folder}, corners
# in the specification's order and samples counting up
proc plot_data::calibrate_runs {run} {
    variable corners
    set runs {}
    foreach folder [glob -nocomplain -types d -directory [file join $run spec calibrate] *_sample_*] {
        if {[regexp {^(.+)_sample_([0-9]+)$} [file tail $folder] -> corner sample]} {
            set order [lsearch -exact $corners $corner]
            if {$order < 0} {set order [llength $corners]}
            lappend runs [list $corner $sample $folder $order]
        }
    }
    if {[llength $runs] == 0} {
        error "plot_data: no seeded calibrate run in [file join $run spec calibrate]"
    }
    set runs [lsort -integer -index 1 $runs]
    set runs [lsort -index 0 $runs]
    set runs [lsort -integer -index 3 $runs]
    return [lmap entry $runs {lrange $entry 0 2}]
}

# Corners of the step bench that the run holds, in the specification's order
proc plot_data::step_corners {run} {
    variable corners
    set found [lmap folder [glob -nocomplain -types d -directory [file join $run spec step] *] {file tail $folder}]
    if {[llength $found] == 0} {
        error "plot_data: no step run in [file join $run spec step]"
    }
    set ordered {}
    foreach corner $corners {
        if {$corner in $found} {lappend ordered $corner}
    }
    foreach corner [lsort $found] {
        if {$corner ni $ordered} {lappend ordered $corner}
    }
    return $ordered
}

# REPORT
proc plot_data::read_report {run} {
    set path [file join $run report.json]
    if {[catch {json::json2dict [files::read_text $path]} report]} {
        error "plot_data: $path: $report"
    }
    if {![dict exists $report inputs] || [dict size [dict get $report inputs]] == 0} {
        error "plot_data: $path has no inputs"
    }
    return $report
}

# Lower and upper bound of a specification row, from its text in the report
proc plot_data::row_limits {report name} {
    if {![dict exists $report checks spec items]} {
        error "plot_data: the report has no spec check"
    }
    foreach item [dict get $report checks spec items] {
        if {[dict exists $item name] && [dict get $item name] eq $name} {
            if {![dict exists $item text]
                    || ![regexp {\(at least (\S+), at most ([^)\s]+)\)} [dict get $item text] -> low high]} {
                error "plot_data: the report's row $name gives no bounds"
            }
            return [list $low $high]
        }
    }
    error "plot_data: the report has no row $name"
}

# The commit that the run was made from, for a run folder in build/signoff
# of a checkout, as a short form and a sentence. The CI log may name it.
# Failing that, the run's committed inputs are compared with HEAD of the
# checkout.
proc plot_data::commit {run report} {
    set run [file normalize $run]
    set signoff [file dirname $run]
    if {[file tail $signoff] ne "signoff" || [file tail [file dirname $signoff]] ne "build"} {
        return [list "commit unknown" "commit unknown: the run folder lies outside build/signoff of a checkout"]
    }
    set root [file dirname [file dirname $signoff]]
    set log [file join $root build ci.log]
    if {[file readable $log] && [regexp {commit ([0-9a-f]{7,40})} [files::read_text $log] -> commit]} {
        return [list "commit $commit" "commit $commit, as build/ci.log names it"]
    }
    if {[catch {
        set top [exec git -C $root rev-parse --show-toplevel]
        set head [exec git -C $root rev-parse --short HEAD]
        set tracked [split [exec git -C $root ls-tree -r --name-only HEAD] \n]
    }] || [file normalize $top] ne $root} {
        return [list "commit unknown" "commit unknown: build/ci.log names none and $root is no git checkout"]
    }
    set equal 0
    set differ {}
    dict for {path hash} [dict get $report inputs] {
        if {$path ni $tracked} continue
        set channel [open |[list git -C $root show HEAD:$path] rb]
        set blob [read $channel]
        close $channel
        if {[sha2::sha256 -hex -- $blob] eq $hash} {
            incr equal
        } else {
            lappend differ $path
        }
    }
    if {[llength $differ] == 0} {
        return [list "commit $head" "commit $head: all $equal committed inputs in the report equal it"]
    }
    return [list "commit unknown" "commit unknown: [join $differ {, }] in the report differ from $head, which holds the run folder"]
}

proc plot_data::header {run report command what} {
    set hash [sha2::sha256 -hex -filename [file join $run report.json]]
    set hash [string range $hash 0 15]
    set verdict [expr {[dict exists $report verdict] ? [dict get $report verdict] : "none"}]
    set made [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1]
    lassign [commit $run $report] short sentence
    return [list \
        "generated by tcl/plot_data.tcl" \
        "command: $command" \
        "run: $run, report.json sha256 $hash, verdict $verdict, $sentence" \
        "made: $made UTC" \
        "figure: made $made UTC from report.json sha256 $hash, $short" \
        {*}$what]
}

proc plot_data::write_data {path header rows} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    puts "wrote $path"
}

# DATA FILES
proc plot_data::run {run out command} {
    variable signal_bin
    variable sample_rate
    variable records
    variable tolerance
    variable shown
    if {![file isdirectory $run]} {
        error "plot_data: no run folder $run"
    }
    set report [read_report $run]
    set files {}

    # spectrum at tt
    set path [file join $run spec sine tt samples.txt]
    set samples [read_samples $path]
    set rows {}
    foreach bin [spectrum $samples $signal_bin] {
        lassign $bin k level
        lappend rows [format "%-3d %8.4f %9.2f" $k [expr {$k * $sample_rate / $records / 1e6}] $level]
    }
    dict set files sine_spectrum.dat [list [header $run $report $command [list \
        "source: $path" \
        [format "sfdr_dbc: %.2f, bin 0 left out" [measure::sfdr_dbc $samples $signal_bin]] \
        "bin frequency_mhz level_dbc"]] $rows]

    # settling at every corner
    set corners [step_corners $run]
    set rows {}
    set settles {}
    set lines {}
    set steps {}
    foreach corner $corners {
        lassign [settling [file join $run spec step $corner]] start final step settle errors
        lappend steps $step
        lappend settles [format %.3f [expr {$settle * 1e9}]]
        lappend lines [format "%s: hold from %.2f ns, final %.2f mV, step %.2f mV, settles in %.3f ns" \
            $corner [expr {$start * 1e9}] [expr {$final * 1e3}] [expr {$step * 1e3}] [expr {$settle * 1e9}]]
        if {[llength $rows] > 0} {
            lappend rows "" ""
        }
        lappend rows "# $corner"
        foreach point $errors {
            lassign $point time error
            lappend rows [format "%.4f %.6f" [expr {$time * 1e9}] [expr {$error * 1e3}]]
        }
    }
    set first [lindex $corners 0]
    set step [lindex $steps 0]
    dict set files settling_step.dat [list [header $run $report $command [list \
        "source: [file join $run spec step] CORNER hold.txt and window.txt" \
        "corners: [join $corners]" \
        "settle_ns: [join $settles]" \
        [format "band_mv: %.3f, %.1f%% of the %s step" [expr {abs($step) * $tolerance * 1e3}] [expr {$tolerance * 100}] $first] \
        {*}$lines \
        "time_ns error_mv, one block a corner, the first [expr {round($shown * 1e9)}] ns of the hold"]] $rows]

    # offsets of the seeded calibrate runs
    set rows {}
    set counts {}
    foreach entry [calibrate_runs $run] {
        lassign $entry corner sample folder
        lassign [offsets [file join $folder run.log]] before after
        lappend rows [format "%-8s %-3s %10.5f %10.5f" $corner $sample $before $after]
        dict incr counts $corner
    }
    lassign [row_limits $report offset] low high
    set tally {}
    dict for {corner count} $counts {
        lappend tally "$corner $count"
    }
    set tally [join $tally {, }]
    dict set files offset.dat [list [header $run $report $command [list \
        "source: [file join $run spec calibrate] CORNER_sample_N run.log" \
        "runs: [llength $rows] runs ($tally)" \
        "limit_mv: $low $high" \
        "corner sample offset_before_mv offset_mv"]] $rows]

    # written only once every part has been read
    file mkdir $out
    dict for {name content} $files {
        write_data [file join $out $name] {*}$content
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: plot_data.tcl RUN OUT"
        exit 2
    }
    lassign $argv run out
    if {[catch {plot_data::run $run $out [join [list tclsh tcl/plot_data.tcl {*}$argv]]} message]} {
        puts stderr $message
        exit 1
    }
}
