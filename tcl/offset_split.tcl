#!/usr/bin/env tclsh
# Splits the temperature dependence of the offset among its sources, on the
# draws of an offset_drift sweep, outside CI. Each draw's drift run folder
# is copied once for each group of transistors, with the mismatch of every
# other transistor scaled to nothing, and once with no transistor mismatch
# (the passives' share). The offset is the normal-mode hold at code 32 at
# -40 C and at 105 C, and a source's share of it is its copy less the copy
# without transistor mismatch.
#
#   tclsh tcl/offset_split.tcl SWEEP RESULTS ?-process ss? ?-samples N? ?-parallel P? ?-read?
#
# ngspice's agauss draws nothing where a device's variation is zero, which
# would hand the following devices other draws. The copies therefore use
# the kit's transistor models with each variation multiplied by a new
# instance parameter mmscale (1 by default), written into build from
# $PDK_ROOT at run time, and a quiet device gets mmscale=1e-9: it still
# draws its numbers, so every other device keeps its own.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] offset_drift.tcl]

namespace eval offset_split {
    variable root $block::root
    variable parallel 4
    variable quiet 1e-9
    # Each group: the cell and a test on the instance's model and its
    # drain, gate and source nets
    variable groups {
        pair    {sika_ota     {$gate in {INP INN}}}
        sinks   {sika_ota     {$model eq "sg13_lv_nmos" && $gate eq "IBIAS" && ($drain in {TRIMP TRIMN} || $source in {TRIMP TRIMN})}}
        ph1     {sika_sampler {$gate eq "PH1" && ($drain in {TOPP TOPN} || $source in {TOPP TOPN})}}
        trimdac {sika_trimdac {1}}
    }
}

# KIT MODELS WITH A MISMATCH SCALE
# The kit's transistor mismatch file with mmscale on each subcircuit's
# parameter line and on each variation
proc offset_split::scaled_models {text} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+\s*w=\S+\s+l=\S+\s+ng=1\s+m=1\s+mm_ok=1\y} $line]} {
            set line [regsub {mm_ok=1} $line {mm_ok=1 mmscale=1}]
            incr count
        }
        set line [regsub -all {agauss\(([^,()]+),\s*([^,]+),\s*(\(mm_ok != 1 \? 0 : 1\))\)} $line {agauss(\1, (\2)*mmscale, \3)}]
        lappend lines $line
    }
    if {$count != 2} {
        error "offset_split: found $count transistor parameter lines to scale, not the two of sg13_lv_nmos and sg13_lv_pmos"
    }
    set result [join $lines \n]
    set calls [regexp -all {agauss\([^']*mm_ok != 1} $result]
    set scaled [regexp -all {agauss\([^']*\*mmscale, \(mm_ok != 1} $result]
    if {$calls == 0 || $scaled != $calls} {
        error "offset_split: $scaled of $calls agauss calls with mm_ok were scaled"
    }
    return $result
}

# The kit's corner file and mismatch models, with the scaled models in
# place of the kit's, in folder
proc offset_split::write_models {folder} {
    global env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file mkdir $folder
    set scaled [scaled_models [files::read_text [file join $kit sg13g2_moslv_mod_mismatch.lib]]]
    set channel [open [file join $folder sg13g2_moslv_mod_mismatch.lib] w]
    puts -nonewline $channel $scaled
    close $channel
    set corner [files::read_text [file join $kit cornerMOSlv.lib]]
    set corner [regsub -all -line {^(\s*\.include\s+)(sg13g2_moslv_mod_mismatch\.lib)\s*$} $corner "\\1[file join $folder sg13g2_moslv_mod_mismatch.lib]"]
    set corner [regsub -all -line {^(\s*\.include\s+)(sg13g2_\S+\.lib)\s*$} $corner "\\1$kit/\\2"]
    set channel [open [file join $folder cornerMOSlv.lib] w]
    puts -nonewline $channel $corner
    close $channel
    return [file join $folder cornerMOSlv.lib]
}

# QUIETING
# The netlist with mmscale=quiet on every transistor outside the group; a
# group of {} quiets them all
proc offset_split::quieted {text group} {
    variable groups
    variable quiet
    set cell ""
    set test 0
    if {$group ne ""} {
        lassign [dict get $groups $group] cell test
    }
    set current ""
    set lines {}
    set kept 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set current ""
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $fields 0]] && [lindex $fields 5] in {sg13_lv_nmos sg13_lv_pmos}} {
            lassign $fields -> drain gate source bulk model
            if {$current eq $cell && [expr $test]} {
                incr kept
            } elseif {[regexp {^(.*?\S)(\s+[$;].*)$} $line -> device comment]} {
                set line "$device mmscale=$quiet$comment"
            } else {
                append line " mmscale=$quiet"
            }
        }
        lappend lines $line
    }
    return [list [join $lines \n] $kept]
}

# One copy of a draw's run folder for one group ("none" quiets every
# transistor), with the scaled models
proc offset_split::prepare {source target group models} {
    file delete -force $target
    file mkdir $target
    set run [files::read_text [file join $source run.sp]]
    set run [regsub -line {^\.lib\s+\S+/cornerMOSlv\.lib\s+(\S+)\s*$} $run ".lib $models \\1"]
    if {![string match "*.lib $models *" $run]} {
        error "offset_split: [file join $source run.sp] loads no cornerMOSlv.lib"
    }
    set name [expr {$group eq "none" ? "" : $group}]
    lassign [quieted $run $name] run kept_top
    lassign [quieted [files::read_text [file join $source cells.spice]] $name] cells kept
    if {$name ne "" && $kept + $kept_top == 0} {
        error "offset_split: the group $group holds no transistor in [file join $source cells.spice]"
    }
    foreach {file text} [list run.sp $run cells.spice $cells] {
        set channel [open [file join $target $file] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# RUNS
# Each folder's run.sp through ngspice, parallel at a time, with signoff's
# start-up file of the sweep
proc offset_split::run_all {jobs init parallel} {
    global env
    set env(SPICE_USERINIT_DIR) $init
    set list [join $jobs \n]
    if {[catch {exec xargs -P $parallel -I FOLDER sh -c {cd "FOLDER" && ngspice -b run.sp > run.log 2>&1} << $list} message]} {
        puts "a run ended with an error ($message); every log is read all the same"
    }
}

# {change at -40 C, at 105 C} of the normal-mode hold at code 32
proc offset_split::offsets {log} {
    set sample [offset_drift::read_sample $log]
    list [dict get $sample cold normal32_mv] [dict get $sample hot normal32_mv]
}

proc offset_split::results_text {header rows names nominal} {
    set lines $header
    lappend lines "" \
        "The offset in normal mode at code 32 (mV) at -40 C and at 105 C, and its change from -40 to 105 C, for the whole draw and for each source alone. A source's change is that of its copy less that of the copy with no transistor mismatch; passives is the latter less the change of the draw without any mismatch ([format %.3f $nominal] mV), and rest is what the whole change leaves after all of these." \
        ""
    set head "| seed | whole, -40 C | whole, 105 C | whole, change |"
    set rule "|---|---|---|---|"
    foreach name $names {
        append head " $name, change |"
        append rule "---|"
    }
    lappend lines $head $rule
    set squares [dict create]
    foreach row $rows {
        set line [format "| %d | %.3f | %.3f | %.3f |" [dict get $row seed] {*}[dict get $row whole]]
        foreach name $names {
            set change [dict get $row $name]
            append line [format " %.3f |" $change]
            if {![dict exists $squares $name]} {dict set squares $name 0.0}
            dict set squares $name [expr {[dict get $squares $name] + $change ** 2}]
        }
        if {![dict exists $squares whole]} {dict set squares whole 0.0}
        dict set squares whole [expr {[dict get $squares whole] + [lindex [dict get $row whole] 2] ** 2}]
        lappend lines $line
    }
    set count [llength $rows]
    set line [format "| rms | | | %.3f |" [expr {sqrt([dict get $squares whole] / $count)}]]
    foreach name $names {
        append line [format " %.3f |" [expr {sqrt([dict get $squares $name] / $count)}]]
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc offset_split::main {arguments} {
    variable root
    variable groups
    variable parallel
    if {[llength $arguments] < 2} {
        error "usage: tclsh tcl/offset_split.tcl SWEEP RESULTS ?-process ss? ?-samples N? ?-parallel P? ?-read?"
    }
    set options [lassign $arguments sweep results]
    set process ss
    set samples 10
    set simulate 1
    while {[llength $options] > 0} {
        set options [lassign $options option]
        switch -- $option {
            -process {set options [lassign $options process]}
            -samples {set options [lassign $options samples]}
            -parallel {set options [lassign $options parallel]}
            -read {set simulate 0}
            default {error "offset_split: unknown option $option"}
        }
    }
    set command "tclsh tcl/offset_split.tcl [join $arguments { }]"
    cd $root
    set sweep [file normalize $sweep]
    set corner [dict get $offset_drift::corners $process]
    set spec [file join $sweep $process spec $offset_drift::bench]
    set nominal [file join $sweep nominal_$process spec $offset_drift::bench $corner run.log]
    set split [file join $sweep split_$process]
    set names [concat [dict keys $groups] none]
    if {$simulate} {
        set models [write_models [file join $split models]]
        set jobs {}
        for {set seed 1} {$seed <= $samples} {incr seed} {
            foreach group $names {
                set target [file join $split $group seed_$seed]
                prepare [file join $spec ${corner}_sample_$seed] $target $group $models
                lappend jobs $target
            }
        }
        run_all $jobs [file join $sweep $process spice] $parallel
    }
    lassign [offsets $nominal] nominal_cold nominal_hot
    set rows {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lassign [offsets [file join $spec ${corner}_sample_$seed run.log]] cold hot
        set row [dict create seed $seed whole [list $cold $hot [expr {$hot - $cold}]]]
        lassign [offsets [file join $split none seed_$seed run.log]] none_cold none_hot
        set rest [expr {($hot - $cold) - ($none_hot - $none_cold)}]
        foreach group [dict keys $groups] {
            lassign [offsets [file join $split $group seed_$seed run.log]] group_cold group_hot
            set change [expr {($group_hot - $group_cold) - ($none_hot - $none_cold)}]
            dict set row $group $change
            set rest [expr {$rest - $change}]
        }
        dict set row passives [expr {($none_hot - $none_cold) - ($nominal_hot - $nominal_cold)}]
        dict set row rest $rest
        lappend rows $row
    }
    set header [provenance::header tcl/offset_split.tcl $command]
    lappend header "draws: $spec" "draw without mismatch: $nominal"
    set channel [open $results w]
    puts -nonewline $channel [results_text $header $rows [concat [dict keys $groups] passives rest] [expr {$nominal_hot - $nominal_cold}]]
    close $channel
    puts "wrote $results"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset_split::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
