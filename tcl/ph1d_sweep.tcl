#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval ph1d_sweep {
    variable root $block::root
    # PH1D and PH1C pull-down width and length in um. 0.15 um is the
    # smallest width the kit allows, so the slowest fall takes a longer
    # channel.
    variable points {{0.8 0.13} {0.54 0.13} {0.4 0.13} {0.24 0.13} {0.15 0.13} {0.15 0.2}}
    variable parallel 3
    variable record_start 570e-9            ;# first edge of the held record
    variable polls 3600                     ;# two-second looks for signoff's deck

    variable queue {}
    variable running 0
    variable status
    variable logs
    variable deck_state ""
}

# FALL TIME
# Times from 90% to 10% of the supply on each whole fall of one column whose
# 90% crossing lies from from until before to. A rise, or a return above
# 90%, drops a fall that has not reached 10%.
proc ph1d_sweep::fall_times {rows column supply from to} {
    if {$supply <= 0.0} {
        error "ph1d_sweep: the supply must be positive, got $supply"
    }
    set events {}
    foreach {level fraction} {high 0.9 low 0.1} {
        foreach crossing [measure::crossings $rows $column [expr {$fraction * $supply}]] {
            lappend events [list {*}$crossing $level]
        }
    }
    set falls {}
    set begun {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time rising level
        if {$rising} {
            set begun {}
        } elseif {$level eq "high"} {
            set begun [expr {$time >= $from && $time < $to ? $time : ""}]
        } elseif {$begun ne ""} {
            lappend falls [expr {$time - $begun}]
            set begun {}
        }
    }
    return $falls
}

# Mean, shortest and longest fall of one column in seconds, and their count
proc ph1d_sweep::fall_summary {rows column supply from to least} {
    set falls [fall_times $rows $column $supply $from $to]
    if {[llength $falls] < $least} {
        error "ph1d_sweep: [llength $falls] falls of column $column from $from s to $to s, fewer than $least"
    }
    set sum 0.0
    foreach fall $falls {
        set sum [expr {$sum + $fall}]
    }
    return [list [expr {$sum / [llength $falls]}] [tcl::mathfunc::min {*}$falls] \
        [tcl::mathfunc::max {*}$falls] [llength $falls]]
}

# Rows of time, VDD, PH1D and PH1C as the copied deck writes them
proc ph1d_sweep::read_phases {path} {
    measure::read_columns $path 4
}

# DECK COPY
# signoff's deck with the driver width on the clock generator instance, and
# PH1D and PH1C written out after the run
proc ph1d_sweep::edit_deck {text width} {
    if {![string is double -strict $width] || $width <= 0.0} {
        error "ph1d_sweep: the width must be a positive number of um, got '$width'"
    }
    set lines [split $text \n]
    foreach {name pattern} {
        instance {^xclockgen\s}
        control  {^\.control\s*$}
        end      {^\.endc\s*$}
    } {
        set found [lsearch -all -regexp -nocase $lines $pattern]
        if {[llength $found] != 1} {
            error "ph1d_sweep: the deck has [llength $found] lines for the $name, not one"
        }
        set at($name) [lindex $found 0]
    }

    set instance [lindex $lines $at(instance)]
    if {[regexp -nocase {ph1d_wn\s*=} $instance]} {
        error "ph1d_sweep: the clock generator instance already sets ph1d_wn"
    }
    if {[regexp {^\+} [lindex $lines [expr {$at(instance) + 1}]]]} {
        error "ph1d_sweep: the clock generator instance goes on past one line"
    }
    if {![regexp -nocase {\ssika_clockgen\s*$} $instance]} {
        error "ph1d_sweep: the clock generator instance does not end in sika_clockgen"
    }

    # the last edit first, so that the earlier line numbers hold
    set lines [linsert $lines $at(end) "set wr_singlescale" "wrdata phases.txt v(vdd) v(xdut.ph1d) v(xdut.ph1c)"]
    set lines [linsert $lines [expr {$at(control) + 1}] "save v(xdut.ph1d) v(xdut.ph1c)"]
    lset lines $at(instance) "[string trimright $instance] ph1d_wn=$width"
    return [join $lines \n]
}

# The clock generator's PH1D and PH1C pull-downs given another channel
# length, in a copy of the cells' netlist
proc ph1d_sweep::edit_cells {text length} {
    if {![string is double -strict $length] || $length <= 0.0} {
        error "ph1d_sweep: the length must be a positive number of um, got '$length'"
    }
    set lines [split $text \n]
    set inside 0
    set edited 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\.subckt\s+sika_clockgen\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x(ph1dn|ph1cn)\s} $line]} {
            if {[regsub -nocase {\sl=\S+} $line " l=${length}u" line] != 1} {
                error "ph1d_sweep: [lindex $line 0] has no length"
            }
            lset lines $index $line
            incr edited
        }
    }
    if {$edited != 2} {
        error "ph1d_sweep: the cells hold $edited PH1D and PH1C pull-downs, not two"
    }
    return [join $lines \n]
}

proc ph1d_sweep::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A point's folder: the edited deck, signoff's cells and a link to the logic
proc ph1d_sweep::prepare {deck folder width length} {
    file mkdir $folder
    set source [file dirname $deck]
    set text [edit_deck [files::read_text $deck] $width]
    write_file [file join $folder run.sp] $text
    write_file [file join $folder cells.spice] [edit_cells [files::read_text [file join $source cells.spice]] $length]
    foreach {-> name} [regexp -all -inline {sim_args\s*=\s*\[\s*"\./([^"]+)"} $text] {
        set link [file join $source $name]
        if {[file type $link] eq "link"} {
            file link -symbolic [file join $folder $name] [file readlink $link]
        } else {
            file copy -force $link [file join $folder $name]
        }
    }
}

# POST
# Figures from the output of tcl/post.tcl sine
proc ph1d_sweep::parse_post {text} {
    set figures {}
    foreach name {gain sfdr_dbc} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]
                || [catch {expr {double($value)}} number] || $number != $number || abs($number) > 1e300} {
            error "ph1d_sweep: no $name in the output of post.tcl"
        }
        dict set figures $name $value
    }
    return $figures
}

# The figures of one finished point, or an error that names what failed
proc ph1d_sweep::measure_point {folder} {
    variable root
    variable record_start
    set log [files::read_text [file join $folder run.log]]
    block::check_log $log 27
    block::check_circuit_log $log {}

    if {[catch {exec [info nameofexecutable] [file join $root tcl post.tcl] sine $folder 2>@1} output]} {
        error "ph1d_sweep: post.tcl: [string trim $output]"
    }
    set point [parse_post $output]

    set rows [read_phases [file join $folder phases.txt]]
    set supply [lindex $rows end 1]

    # PH1D switches in normal mode, over the record, and PH1C only in
    # calibration, before READY
    dict set point ph1d [fall_summary $rows 2 $supply $record_start 1.0 32]
    dict set point ph1c [fall_summary $rows 3 $supply 0.0 $record_start 4]
    return $point
}

# RESULTS
proc ph1d_sweep::format_row {point} {
    set width [format %.2f [dict get $point width]]
    set length [format %.2f [dict get $point length]]
    if {[dict get $point status] ne "ok"} {
        set reason [string trim [regsub -all {\s+} [dict get $point reason] " "]]
        return [format "%-8s %-9s %-12s %-12s %-8s %-8s %s" $width $length - - - - "FAILED: $reason"]
    }
    set ph1d [format %.1f [expr {[lindex [dict get $point ph1d] 0] * 1e12}]]
    set ph1c [format %.1f [expr {[lindex [dict get $point ph1c] 0] * 1e12}]]
    return [format "%-8s %-9s %-12s %-12s %-8s %-8s %s" $width $length $ph1d $ph1c \
        [format %.2f [dict get $point sfdr_dbc]] [format %.5f [dict get $point gain]] ok]
}

proc ph1d_sweep::results_text {header points} {
    set lines {}
    foreach line $header {
        lappend lines "# $line"
    }
    lappend lines [format "# %-6s %-9s %-12s %-12s %-8s %-8s %s" width_um length_um ph1d_fall_ps ph1c_fall_ps sfdr_dbc gain status]
    foreach point $points {
        lappend lines [format_row $point]
    }
    return "[join $lines \n]\n"
}

# The commit, and the files of the working tree that differ from it, as a
# short form and a list
proc ph1d_sweep::revision {} {
    variable root
    if {[catch {
        set commit [exec git -C $root rev-parse --short HEAD]
        set changed {}
        set untracked {}
        foreach line [split [exec git -C $root status --porcelain] \n] {
            if {$line eq ""} continue
            if {[string range $line 0 1] eq "??"} {
                lappend untracked [string range $line 3 end]
            } else {
                lappend changed [string range $line 3 end]
            }
        }
    }]} {
        return [list "no git commit" "no git commit"]
    }
    if {[llength $changed] == 0 && [llength $untracked] == 0} {
        return [list "commit $commit" "clean"]
    }
    set detail {}
    if {[llength $changed] > 0} {
        lappend detail "changed [join $changed {, }]"
    }
    if {[llength $untracked] > 0} {
        lappend detail "untracked [join $untracked {, }]"
    }
    return [list "commit $commit with a working tree that differs" [join $detail {; }]]
}

# JOBS
# At most parallel runs at a time. signoff's own run counts as one of them.
proc ph1d_sweep::launch {name directory command log} {
    variable running
    variable status
    variable logs
    set here [pwd]
    cd $directory
    set logs($name) [open $log w]
    set channel [open |[list {*}$command 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ph1d_sweep::finish $channel $name]
    set status($name) running
    incr running
    puts "started $name"
}

proc ph1d_sweep::finish {channel name} {
    variable running
    variable status
    variable logs
    puts -nonewline $logs($name) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set status($name) "exited with [lrange [dict get $options -errorcode] 2 end]"
    } else {
        set status($name) done
    }
    close $logs($name)
    incr running -1
    puts "$name: $status($name)"
    fill
}

proc ph1d_sweep::fill {} {
    variable queue
    variable running
    variable parallel
    while {$running < $parallel && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        launch {*}$job
    }
}

# Looks for signoff's deck every two seconds until its ngspice has started,
# signoff has ended, or the looks run out
proc ph1d_sweep::poll_deck {base count} {
    variable deck_state
    variable status
    variable polls
    foreach folder [list [file join $base spec sine tt] [file join $base sine tt]] {
        if {[file exists [file join $folder run.log]] && [file exists [file join $folder cells.spice]]} {
            set deck_state [file join $folder run.sp]
            return
        }
    }
    if {$status(signoff) ne "running"} {
        set deck_state "signoff ended without a deck: $status(signoff)"
    } elseif {$count >= $polls} {
        set deck_state "no deck from signoff after $polls looks"
    } else {
        after 2000 [list ph1d_sweep::poll_deck $base [incr count]]
    }
}

proc ph1d_sweep::find_spiceinit {base} {
    set found [glob -nocomplain -types f [file join $base .spiceinit] [file join $base * .spiceinit]]
    if {[llength $found] != 1} {
        error "ph1d_sweep: [llength $found] .spiceinit files under $base, not one"
    }
    return [file dirname [lindex $found 0]]
}

# Which view of the OTA the deck's cells hold
proc ph1d_sweep::view {cells} {
    if {[regexp -line {^\*\s*sika_ota, extracted} [files::read_text $cells]]} {
        return "sika_ota extracted, other cells schematic"
    }
    return "every cell schematic"
}

# SWEEP
proc ph1d_sweep::run {folder results command} {
    global env
    variable root
    variable points
    variable queue
    variable running
    variable status
    variable deck_state
    variable record_start
    cd $root
    set started [clock seconds]
    lassign [revision] revision tree
    set signoff [expr {[info exists env(SIGNOFF)] ? $env(SIGNOFF) : "signoff"}]

    file delete -force $folder
    file mkdir $folder
    set folder [file normalize $folder]
    set base [file join $folder signoff]
    launch signoff $root [list $signoff sim signoff/sika_track.toml sine --corner tt --out $base] \
        [file join $folder signoff.log]
    set deck_state ""
    poll_deck $base 0
    if {$deck_state eq ""} {
        vwait ph1d_sweep::deck_state
    }
    if {![string match */run.sp $deck_state]} {
        error "ph1d_sweep: $deck_state"
    }
    set env(SPICE_USERINIT_DIR) [find_spiceinit $base]
    set env(ROOT) $root
    set env(OMP_NUM_THREADS) 1
    set view [view [file join [file dirname $deck_state] cells.spice]]

    set folders {}
    foreach entry $points {
        lassign $entry width length
        set name [format wn_%.2f_l_%.2f $width $length]
        set point [file join $folder $name]
        if {[catch {prepare $deck_state $point $width $length} message]} {
            set status($name) $message
        } else {
            lappend queue [list $name $point [list ngspice -b run.sp] run.log]
        }
        lappend folders [list $width $length $name $point]
    }
    fill
    while {$running > 0} {
        vwait ph1d_sweep::running
    }

    # signoff's own figures at the product's width
    set reference "signoff sim sine at tt, product width 0.8 um:"
    set signoff_failed [catch {
        if {$status(signoff) ne "done"} {
            error "signoff $status(signoff), see [file join $folder signoff.log]"
        }
        set figures [parse_post [files::read_text [file join [file dirname $deck_state] post.log]]]
        append reference [format " gain %.5f, sfdr_dbc %.2f" [dict get $figures gain] [dict get $figures sfdr_dbc]]
    } message]
    if {$signoff_failed} {
        append reference " FAILED: $message"
    }

    set rows {}
    set failed 0
    foreach entry $folders {
        lassign $entry width length name point
        set row [dict create width $width length $length status ok]
        if {$status($name) ne "done"} {
            dict set row status FAILED
            dict set row reason "ngspice $status($name)"
        } elseif {[catch {measure_point $point} figures]} {
            dict set row status FAILED
            dict set row reason $figures
        } else {
            set row [dict merge $row $figures]
            lassign [dict get $row ph1d] mean shortest longest count
            puts [format "%s: ph1d fall %.1f ps (%.1f to %.1f over %d falls), ph1c fall %.1f ps, sfdr %.2f dBc, gain %.5f" \
                $name [expr {$mean * 1e12}] [expr {$shortest * 1e12}] [expr {$longest * 1e12}] $count \
                [expr {[lindex [dict get $row ph1c] 0] * 1e12}] [dict get $row sfdr_dbc] [dict get $row gain]]
        }
        if {[dict get $row status] ne "ok"} {
            incr failed
            puts "$name: FAILED: [dict get $row reason]"
        }
        lappend rows $row
    }

    set header [list \
        "generated by tcl/ph1d_sweep.tcl" \
        "command: $command" \
        "run: [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC, [expr {([clock seconds] - $started + 30) / 60}] min, $revision" \
        "working tree: $tree" \
        "bench: sine at tt, $view, the PH1D and PH1C pull-down width set on xclockgen and its length in the clock generator, in copies of signoff's deck and cells" \
        [format "fall: 90%% to 10%% of VDD, mean over the PH1D falls of the record from %.0f ns and the PH1C falls of calibration before it" [expr {$record_start * 1e9}]] \
        $reference]
    write_file $results [results_text $header $rows]
    puts "[llength $rows] points written to $results"

    if {[catch {exec gnuplot [file join doc plots ph1d_sweep.gp] 2>@1} message]} {
        error "ph1d_sweep: gnuplot: $message"
    }
    if {$failed > 0 || $signoff_failed} {
        error "ph1d_sweep: $failed of [llength $rows] points failed[expr {$signoff_failed ? ", and signoff's own run failed" : ""}]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: ph1d_sweep.tcl \[FOLDER \[RESULTS\]\]"
        exit 2
    }
    lassign $argv folder results
    if {$folder eq ""} {set folder build/ph1d}
    if {$results eq ""} {set results doc/ph1d_sweep.txt}
    if {[catch {ph1d_sweep::run $folder $results [join [list tclsh tcl/ph1d_sweep.tcl {*}$argv]]} message]} {
        puts stderr $message
        exit 1
    }
}
