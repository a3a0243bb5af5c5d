#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]
source [file join [file dirname [file normalize [info script]]] provenance.tcl]

namespace eval trim_coverage {
    variable root $block::root
    variable corners {tt ff_cold}
    variable samples 100
    variable parallel 3
    variable trimdac spice/sika_trimdac.spice
    variable bench offset32
    variable figures {offset32_mv held0_mv held63_mv above_mv below_mv drift_mv ph1c_share ph1d_share}

    # A printed range may differ from the difference of the printed holds
    # only by ngspice's six significant digits
    variable rounding 1e-5
}

# CONFIGURATION
# The project's configuration with the bench and a stretch row, which gates
# nothing and only makes signoff run mismatch samples. The figures are read
# from each run's log. A trim DAC other than the project's is given as a
# cell of its own.
proc trim_coverage::configuration {trimdac} {
    variable bench
    set lines [list \
        {include = "signoff/sika_track.toml"} \
        {name = "trim_coverage"} \
        {} \
        {[[bench]]} \
        "name = \"$bench\"" \
        "deck = \"benches/$bench.sp\"" \
        {} \
        {[[spec]]} \
        {name = "offset32_spread"} \
        "figure = \"$bench.offset32_mv\"" \
        {statistic = "sigma"} \
        {max = 5} \
        {unit = "mV"} \
        {stretch = true} \
        {samples = 100} \
        {corners = ["tt", "ff_cold"]} \
        {reason = "the spread of the offset before calibration where it is widest and at the typical corner"}]
    if {$trimdac ne "spice/sika_trimdac.spice"} {
        lappend lines {} {[[cell]]} {name = "sika_trimdac"} "schematic = \"$trimdac\""
    }
    return "[join $lines \n]\n"
}

# ONE SAMPLE
# The figures of one run's log as a dict. A stopped analysis, an ngspice
# error, a failed measure, a missing or non-numeric figure, a hold that is
# not of the calibration path, or a range that does not follow from the
# printed holds fails.
proc trim_coverage::read_sample {log temp} {
    variable figures
    variable rounding
    set text [files::read_text $log]
    if {[catch {
        block::check_log $text $temp
        block::check_circuit_log $text {}
        set printed [block::figures $text]
    } message]} {
        error "trim_coverage: $log: $message"
    }
    set first {}
    foreach {name value} $printed {
        if {![dict exists $first $name]} {
            dict set first $name $value
        }
    }
    set sample {}
    foreach name $figures {
        if {![dict exists $first $name] || ![block::number [set value [dict get $first $name]]]} {
            error "trim_coverage: $log gives no $name"
        }
        dict set sample $name [expr {double($value)}]
    }
    dict with sample {
        if {$ph1c_share < 0.9 || $ph1d_share > 0.1} {
            error "trim_coverage: $log: PH1C reached $ph1c_share and PH1D $ph1d_share of the supply, so the holds are not in calibration"
        }
        set tolerance [expr {$rounding * (abs($held0_mv) + abs($held63_mv) + abs($offset32_mv)) + 1e-4}]
        if {abs($held0_mv - $offset32_mv - $above_mv) > $tolerance
                || abs($offset32_mv - $held63_mv - $below_mv) > $tolerance} {
            error "trim_coverage: $log: the range does not follow from the holds"
        }
    }
    return $sample
}

# Every sample of one corner's run, 1 to count
proc trim_coverage::read_corner {folder corner count temp} {
    variable bench
    set result {}
    for {set index 1} {$index <= $count} {incr index} {
        set log [file join $folder spec $bench ${corner}_sample_$index run.log]
        if {![file exists $log]} {
            error "trim_coverage: sample $index of $corner has no log ($log)"
        }
        lappend result [read_sample $log $temp]
    }
    return $result
}

# The cells that a run simulated from their layout, as signoff's cells
# file names them
proc trim_coverage::extracted {folder corner} {
    variable bench
    set cells [file join $folder spec $bench ${corner}_sample_1 cells.spice]
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\*\s*(\S+), extracted by the project} [files::read_text $cells]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    return [lsort $names]
}

# STATISTICS
# Mean and sigma of the offset at code 32 with n - 1 in the sigma, the mean
# and least range on each side, the smaller side over sigma, the distance
# from the mean offset to the nearer end of the range over sigma, the draws
# whose offset lies outside their own range, and the largest start-up drift
# where the samples carry one (the drift bench's holds have none).
proc trim_coverage::summary {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "trim_coverage: $count samples give no sigma"
    }
    foreach name {offset32_mv above_mv below_mv} {
        set sum($name) 0.0
    }
    set outside 0
    set drift 0.0
    set drifted 0
    set above_least Inf
    set below_least Inf
    foreach sample $samples {
        dict with sample {
            foreach name {offset32_mv above_mv below_mv} {
                set sum($name) [expr {$sum($name) + [set $name]}]
            }
            if {$held0_mv <= 0.0 || $held63_mv >= 0.0} {
                incr outside
            }
            set above_least [expr {min($above_least, $above_mv)}]
            set below_least [expr {min($below_least, $below_mv)}]
            if {[dict exists $sample drift_mv]} {
                set drifted 1
                set drift [expr {max($drift, [dict get $sample drift_mv])}]
            }
        }
    }
    set mean [expr {$sum(offset32_mv) / $count}]
    set squares 0.0
    foreach sample $samples {
        set squares [expr {$squares + ([dict get $sample offset32_mv] - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {$sigma <= 0.0} {
        error "trim_coverage: the offset at code 32 is the same in every sample, so mismatch was not applied"
    }
    set above [expr {$sum(above_mv) / $count}]
    set below [expr {$sum(below_mv) / $count}]
    if {$above <= 0.0 || $below <= 0.0} {
        error "trim_coverage: code 0 is not above code 32 or code 63 not below it (above $above mV, below $below mV)"
    }
    set smaller [expr {min($above, $below)}]
    set result [dict create samples $count mean_mv $mean sigma_mv $sigma \
        above_mv $above below_mv $below above_least_mv $above_least below_least_mv $below_least \
        ratio [expr {$smaller / $sigma}] \
        nearer_ratio [expr {min($above + $mean, $below - $mean) / $sigma}] \
        outside $outside]
    if {$drifted} {
        dict set result drift_mv $drift
    }
    return $result
}

# RESULTS
proc trim_coverage::results_text {header rows} {
    set lines $header
    lappend lines "" \
        "Offset before calibration (offset32_mv, the held OUTP-OUTN at code 32 in calibration with a zero input) and the trim range of the same draws, from the offset32 bench through signoff with mismatch. The range is the mean of the draws. Outside counts the draws whose offset lies beyond their own range." \
        "" \
        "| corner | samples | mean, mV | sigma, mV | code 0 above code 32, mV (least) | code 63 below code 32, mV (least) | smaller side over sigma | nearer end from the mean over sigma | outside | largest start-up drift, mV |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach {corner figures} $rows {
        dict with figures {
            lappend lines [format "| %s | %d | %.3f | %.3f | %.2f (%.2f) | %.2f (%.2f) | %.2f | %.2f | %d | %.3f |" \
                $corner $samples $mean_mv $sigma_mv $above_mv $above_least_mv $below_mv $below_least_mv \
                $ratio $nearer_ratio $outside $drift_mv]
        }
    }
    return "[join $lines \n]\n"
}

# SWEEP
# One signoff run a corner, each with at most parallel simulations, one
# corner after another
proc trim_coverage::simulate {folder corner count} {
    global env
    variable bench
    variable parallel
    set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]
    set command [list $signoff sim [file join $folder trim.toml] $bench --corner $corner \
        --samples $count -j $parallel --out [file join $folder $corner]]
    puts "running: $command"
    set status [catch {exec {*}$command > [file join $folder $corner.log] 2>@1} message]
    if {$status} {
        puts "signoff ended with an error at $corner ($message); the samples' logs are read all the same"
    }
}

proc trim_coverage::usage {} {
    return "usage: tclsh tcl/trim_coverage.tcl FOLDER RESULTS ?-corners LIST? ?-samples N? ?-trimdac FILE? ?-read?"
}

proc trim_coverage::main {arguments} {
    variable root
    variable corners
    variable samples
    variable trimdac
    if {[llength $arguments] < 2} {
        error [usage]
    }
    lassign $arguments folder results
    set simulate 1
    set options [lrange $arguments 2 end]
    while {[llength $options] > 0} {
        set options [lassign $options option]
        if {$option eq "-read"} {
            set simulate 0
            continue
        }
        if {[llength $options] == 0} {
            error [usage]
        }
        set options [lassign $options value]
        switch -- $option {
            -corners {set corners $value}
            -samples {
                if {![string is integer -strict $value] || $value < 2} {
                    error "trim_coverage: -samples needs a whole number of at least 2"
                }
                set samples $value
            }
            -trimdac {set trimdac $value}
            default {error [usage]}
        }
    }
    set command "tclsh tcl/trim_coverage.tcl [join $arguments { }]"
    cd $root
    set folder [file normalize $folder]
    set temperatures [block::read_corners $block::limits]
    foreach corner $corners {
        if {![dict exists $temperatures $corner]} {
            error "trim_coverage: $corner is not a corner of $block::limits"
        }
    }
    if {![file exists [file join $root build extracted sika_ota_merged.spice]]} {
        error "trim_coverage: the extracted OTA is missing (make extract)"
    }

    if {$simulate} {
        file mkdir $folder
        provenance::write_runs $folder $command
        set channel [open [file join $folder trim.toml] w]
        puts -nonewline $channel [configuration $trimdac]
        close $channel
        foreach corner $corners {
            simulate $folder $corner $samples
        }
    }

    set rows {}
    set views {}
    foreach corner $corners {
        set runs [read_corner [file join $folder $corner] $corner $samples \
            [dict get $temperatures $corner temp]]
        lappend rows $corner [summary $runs]
        lappend views "$corner: [join [extracted [file join $folder $corner] $corner] {, }]"
    }
    set header [provenance::header tcl/trim_coverage.tcl $command]
    lappend header {*}[provenance::runs $folder]
    lappend header "trim DAC: $trimdac" "cells simulated from their layout: [join $views {; }]"
    set channel [open $results w]
    puts -nonewline $channel [results_text $header $rows]
    close $channel
    puts "wrote $results"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim_coverage::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
