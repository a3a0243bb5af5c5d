#!/usr/bin/env tclsh

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] provenance.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval supply_split {
    # Budget lines at tt, in mA (sika-track architecture, Budgets)
    variable budget_lines {
        sika_ota        {{OTA with bias} 0.7}
        ibias           {IBIAS 0.02}
        sika_trimdac    {DAC 0.03}
        sika_clockgen   {{drivers and clocks} 0.3}
        sika_bootswitch {{drivers and clocks} 0.3}
        sika_sampler    {{drivers and clocks} 0.3}
        sika_comparator {{drivers and clocks} 0.3}
        sika_cal_cosim  {{drivers and clocks} 0.3}
    }
    variable budget_total 1.05
    variable row_limit 1.7

    variable dut sika_track
    variable sum_tolerance_ua 3.0
    variable offset_tolerance_mv 0.001
    variable idd_tolerance_ma 0.0001
}

# NETLIST
# Logical lines, with + continuations joined
proc supply_split::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc supply_split::words {line} {
    regsub {(^|\s)[;$].*$} $line "" line
    return [regexp -all -inline {(?:[^\s\{]|\{[^\}]*\})+} $line]
}

# Ports of every subcircuit in the lines, name -> port list
proc supply_split::subcircuit_ports {lines} {
    set ports [dict create]
    foreach line $lines {
        set words [words $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            dict set ports [string tolower [lindex $words 1]] \
                [lsearch -all -inline -not [lrange $words 2 end] *=*]
        }
    }
    return $ports
}

# An instance line as {name nodes model}
proc supply_split::instance {words} {
    set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
    return [list [lindex $words 0] [lrange $plain 0 end-1] [string tolower [lindex $plain end]]]
}

proc supply_split::port_index {ports name} {
    set index 0
    foreach port $ports {
        if {[string equal -nocase $port $name]} {
            return $index
        }
        incr index
    }
    return -1
}

# The instance line with its VDD node on a net of its own, and the 0 V
# source that feeds that net from the supply
proc supply_split::split_instance {words ports supply} {
    lassign [instance $words] name nodes model
    if {![dict exists $ports $model]} {
        error "supply_split: $name places $model, whose ports are unknown"
    }
    set index [port_index [dict get $ports $model] VDD]
    if {$index < 0} {
        error "supply_split: $name places $model, which has no VDD port"
    }
    if {[llength $nodes] != [llength [dict get $ports $model]]} {
        error "supply_split: $name gives [llength $nodes] nodes to the [llength [dict get $ports $model]] ports of $model"
    }
    if {![string equal -nocase [lindex $nodes $index] $supply]} {
        error "supply_split: the VDD port of $name is on [lindex $nodes $index], not on $supply"
    }
    set own vdd_[string tolower $name]
    set source vsup_[string tolower $name]
    lset words [expr {$index + 1}] $own
    return [list [join $words] "$source $supply $own 0" $source $model]
}

# The deck with every instance inside the DUT subcircuit, every other
# instance on the supply and every current source from the supply fed
# through a 0 V source of its own, each averaged as the deck averages the
# total. included holds the lines of the deck's own included files, where
# the cells' ports are read. Returns {lines parts}, parts as {label model
# vector} in order.
proc supply_split::rewrite {lines dut {included {}}} {
    set lines [logical_lines [join $lines \n]]
    set ports [subcircuit_ports [concat [logical_lines [join $included \n]] $lines]]
    set dut [string tolower $dut]
    if {![dict exists $ports $dut]} {
        error "supply_split: no subcircuit $dut in the deck"
    }
    set dut_vdd [port_index [dict get $ports $dut] VDD]
    if {$dut_vdd < 0} {
        error "supply_split: $dut has no VDD port"
    }
    set dut_supply [lindex [dict get $ports $dut] $dut_vdd]

    # the instance of the DUT, and the supply net above it
    set dut_instance {}
    set depth 0
    foreach line $lines {
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {incr depth}
        if {$first eq ".ends"} {incr depth -1}
        if {$depth == 0 && [string match x* $first] && [lindex [instance $words] 2] eq $dut} {
            if {$dut_instance ne ""} {
                error "supply_split: $dut is placed more than once"
            }
            lassign [instance $words] dut_instance nodes
            set supply [lindex $nodes $dut_vdd]
        }
    }
    if {$dut_instance eq ""} {
        error "supply_split: the deck does not place $dut"
    }
    set dut_instance [string tolower $dut_instance]

    set result {}
    set parts {}
    set inside {}
    set in_control 0
    set window {}
    set saved 0
    foreach line $lines {
        set words [words $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".control"} {
            set in_control 1
        } elseif {$first eq ".endc"} {
            set in_control 0
        }

        if {$in_control} {
            if {$first eq "tran" && !$saved} {
                set vectors {}
                foreach part $parts {
                    lappend vectors "i([lindex $part 2])"
                }
                lappend result "save [join $vectors]"
                set saved 1
            }
            lappend result $line
            if {$first eq "meas" && [regexp -nocase {^\s*meas\s+tran\s+\S+\s+avg\s+i\(([^)]+)\)\s+(from=\S+\s+to=\S+)\s*$} $line -> total window]} {
                foreach part $parts {
                    lassign $part label model vector
                    lappend result "meas tran isplit_$label avg i($vector) $window"
                }
            }
            continue
        }

        if {$first eq ".subckt"} {
            set inside [string tolower [lindex $words 1]]
        } elseif {$first eq ".ends"} {
            set inside {}
        }

        if {$inside eq $dut && $first ne ".subckt"} {
            if {[string match x* $first]} {
                lassign [split_instance $words $ports $dut_supply] instance_line source_line source model
                lappend result $instance_line $source_line
                lappend parts [list [string tolower [lindex $words 0]] $model v.$dut_instance.$source]
                continue
            }
            if {![string match .* $first] && [lsearch -nocase -exact [lrange $words 1 end] $dut_supply] >= 0} {
                error "supply_split: [lindex $words 0] in $dut ties to $dut_supply outside any instance"
            }
        } elseif {$inside eq "" && $first ne "" && ![string match .* $first] && ![string match {\**} $first]} {
            if {[string match x* $first] && [lindex [instance $words] 2] ne $dut
                    && [dict exists $ports [lindex [instance $words] 2]]} {
                lassign [instance $words] name nodes model
                set index [port_index [dict get $ports $model] VDD]
                if {$index >= 0 && [string equal -nocase [lindex $nodes $index] $supply]} {
                    lassign [split_instance $words $ports $supply] instance_line source_line source model
                    lappend result $instance_line $source_line
                    lappend parts [list [string tolower $name] $model $source]
                    continue
                }
            }
            if {[string match i* $first] && [llength $words] >= 3} {
                set index [lsearch -nocase -exact [lrange $words 1 2] $supply]
                if {$index >= 0} {
                    set name [string tolower [lindex $words 0]]
                    lset words [expr {$index + 1}] vdd_$name
                    lappend result [join $words] "vsup_$name $supply vdd_$name 0"
                    lappend parts [list $name ibias vsup_$name]
                    continue
                }
            }
        }
        lappend result $line
    }

    if {[llength $parts] == 0} {
        error "supply_split: no part of the deck draws from $supply"
    }
    if {!$saved} {
        error "supply_split: the deck has no tran in its control section"
    }
    if {$window eq ""} {
        error "supply_split: the deck averages no supply current"
    }
    set labels {}
    foreach part $parts {
        lappend labels [lindex $part 0]
    }
    if {[llength [lsort -unique $labels]] != [llength $labels]} {
        error "supply_split: two parts share a name: $labels"
    }
    return [list $result $parts]
}

# LOG
# name = value lines of an ngspice log, as a dict of the names asked for.
# A name that is missing, repeated or not a number fails.
proc supply_split::figures {text names} {
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text]
        if {[llength $found] == 0} {
            error "supply_split: the log gives no $name"
        }
        if {[llength $found] > 2} {
            error "supply_split: the log gives $name more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || $value != $value} {
            error "supply_split: the log gives $name as '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# CHECKS
# The parts against the total in uA, and the split run's own figures
# against the unsplit run's. Returns the difference of the sum in uA.
proc supply_split::compare {parts_ua total_ua base split} {
    variable sum_tolerance_ua
    variable offset_tolerance_mv
    variable idd_tolerance_ma
    set sum 0.0
    foreach value $parts_ua {
        set sum [expr {$sum + $value}]
    }
    set difference [expr {$sum - $total_ua}]
    if {abs($difference) > $sum_tolerance_ua} {
        error [format "supply_split: the parts add up to %.2f uA against %.2f uA in total" $sum $total_ua]
    }
    if {[dict get $base code] != [dict get $split code]} {
        error "supply_split: code [dict get $split code] split against [dict get $base code] unsplit"
    }
    foreach {name tolerance} [list offset_mv $offset_tolerance_mv idd_ma $idd_tolerance_ma] {
        if {abs([dict get $base $name] - [dict get $split $name]) > $tolerance} {
            error "supply_split: $name [dict get $split $name] split against [dict get $base $name] unsplit"
        }
    }
    return $difference
}

# RUNS
proc supply_split::one {folder name} {
    set found [files::find $folder $name 6]
    if {[llength $found] != 1} {
        error "supply_split: [llength $found] files named $name under $folder"
    }
    return [lindex $found 0]
}


proc supply_split::table {parts currents total_ua difference runs} {
    variable budget_lines
    variable budget_total
    variable row_limit
    set lines {}
    lappend lines "Supply current of each sika-track block at tt (1.2 V, 27 C), averaged from [dict get $runs window] as the calibrate bench averages i(vdd), after calibration." ""
    lappend lines "| block | average current, uA | share of the total | budget line at tt (sika-track architecture, Budgets) |"
    lappend lines "|---|---|---|---|"
    set sums [dict create]
    foreach part $parts current $currents {
        lassign $part label model
        if {![dict exists $budget_lines $model]} {
            error "supply_split: no budget line for $model"
        }
        lassign [dict get $budget_lines $model] line budget
        set block "$model ($label)"
        if {$model eq "ibias"} {
            set block "IBIAS source ($label)"
        } elseif {$model eq "sika_cal_cosim"} {
            set block "sika_cal output buffers ($label)"
        }
        lappend lines [format "| %s | %.3f | %.2f%% | %s, %g mA |" $block $current \
            [expr {100.0 * $current / $total_ua}] $line $budget]
        dict set sums $line [expr {([dict exists $sums $line] ? [dict get $sums $line] : 0.0) + $current}]
    }
    lappend lines [format "| sum of the blocks | %.3f | %.2f%% | |" [expr {$total_ua + $difference}] \
        [expr {100.0 * ($total_ua + $difference) / $total_ua}]]
    lappend lines [format "| total, i(vdd) | %.3f | 100%% | total %g mA, supply_current row at most %g mA |" \
        $total_ua $budget_total $row_limit]

    # BY BUDGET LINE
    lappend lines "" "| budget line | budget, mA | measured, mA |" "|---|---|---|"
    set over {}
    foreach line {{OTA with bias} IBIAS DAC {drivers and clocks}} {
        set budget {}
        dict for {model entry} $budget_lines {
            if {[lindex $entry 0] eq $line} {
                set budget [lindex $entry 1]
            }
        }
        set measured [expr {[dict exists $sums $line] ? [dict get $sums $line] / 1000.0 : 0.0}]
        lappend lines [format "| %s | %g | %.4f |" $line $budget $measured]
        if {$measured > $budget + 0.0005} {
            lappend over [format "%s by %.3f mA" $line [expr {$measured - $budget}]]
        }
    }
    lappend lines [format "| total | %g | %.4f |" $budget_total [expr {$total_ua / 1000.0}]]
    if {$total_ua / 1000.0 > $budget_total} {
        lappend over [format "the total by %.3f mA" [expr {$total_ua / 1000.0 - $budget_total}]]
    }
    lappend lines ""
    if {[llength $over] > 0} {
        lappend lines "Over their budget lines: [join $over {, }]. The supply_current row ([format %.4f [expr {$total_ua / 1000.0}]] mA against at most $row_limit mA) is [expr {$total_ua / 1000.0 <= $row_limit ? {met} : {not met}}]." ""
    }
    variable sum_tolerance_ua
    variable offset_tolerance_mv
    variable idd_tolerance_ma
    lappend lines [format "The blocks add up to the total within %.1f nA, where %g uA is allowed. The split run gives offset_mv %s, code %s and idd_ma %s, and the unsplit run %s, %s and %s, which must agree within %g uV, exactly and within %g uA." \
        [expr {abs($difference) * 1000.0}] $sum_tolerance_ua \
        [dict get $runs split offset_mv] [dict get $runs split code] [dict get $runs split idd_ma] \
        [dict get $runs base offset_mv] [dict get $runs base code] [dict get $runs base idd_ma] \
        [expr {$offset_tolerance_mv * 1000.0}] [expr {$idd_tolerance_ma * 1000.0}]]
    lappend lines "" "Runs: `[dict get $runs base_command]` for the unsplit deck ([dict get $runs base_seconds] s), then ngspice on its copy with the split supply in [dict get $runs split_folder] ([dict get $runs split_seconds] s)."
    return $lines
}

proc supply_split::run {out} {
    variable dut
    set base [file join $out base]
    set split [file join $out split]
    file delete -force $base $split
    file mkdir $split

    # UNSPLIT RUN
    set command [list signoff sim signoff/sika_track.toml calibrate --corner tt --samples 0 -j 1 --out $base]
    set started [clock milliseconds]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "supply_split: `[join $command]` failed: $output"
    }
    set base_seconds [expr {([clock milliseconds] - $started) / 1000}]
    set deck [one $base run.sp]
    set init [one $base .spiceinit]
    set base_figures [figures [files::read_text [file join [file dirname $deck] run.log]] {offset_mv code idd_ma}]

    # SPLIT RUN
    foreach file [glob -directory [file dirname $deck] -type f *] {
        if {![regexp {^(run\.|post\.|digital\.txt)} [file tail $file]]} {
            file copy -force $file $split
        }
    }
    set deck_lines [split [files::read_text $deck] \n]
    set included {}
    foreach line $deck_lines {
        if {[regexp -nocase {^\.include\s+([^/\s]\S*)\s*$} $line -> name]} {
            lappend included {*}[split [files::read_text [file join [file dirname $deck] $name]] \n]
        }
    }
    lassign [rewrite $deck_lines $dut $included] lines parts
    set channel [open [file join $split run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set started [clock milliseconds]
    set log [file join $split run.log]
    set ::env(SPICE_USERINIT_DIR) [file normalize [file dirname $init]]
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b run.sp} sh $split > $log 2>@1} output]} {
        error "supply_split: ngspice failed on the split deck: $output (see $log)"
    }
    set split_seconds [expr {([clock milliseconds] - $started) / 1000}]
    set text [files::read_text $log]
    set names {}
    foreach part $parts {
        lappend names isplit_[lindex $part 0]
    }
    set split_figures [figures $text [concat {offset_mv code idd_ma idd} $names]]

    # SUMS
    set total_ua [expr {abs([dict get $split_figures idd]) * 1e6}]
    set currents {}
    foreach name $names {
        lappend currents [expr {[dict get $split_figures $name] * 1e6}]
    }
    set difference [compare $currents $total_ua $base_figures $split_figures]
    regexp {from=(\S+)\s+to=(\S+)} [lsearch -inline -regexp $lines {^meas tran isplit_}] -> from to
    set runs [dict create base $base_figures split $split_figures base_command [join $command] \
        base_seconds $base_seconds split_seconds $split_seconds split_folder $split window "$from to $to"]
    return [list $parts $currents $total_ua $difference $runs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: supply_split.tcl OUT_DIR RESULTS_FILE"
        exit 2
    }
    lassign $argv out doc
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set lines [provenance::header tcl/supply_split.tcl "tclsh tcl/supply_split.tcl $argv"]
    set failed [catch {
        lassign [supply_split::run $out] parts currents total_ua difference runs
        lappend lines "" {*}[supply_split::table $parts $currents $total_ua $difference $runs]
    } message]
    if {$failed} {
        lappend lines "" "FAILED: $message"
    }
    set channel [open $doc w]
    puts $channel [join $lines \n]
    close $channel
    if {$failed} {
        puts stderr $message
        exit 1
    }
    puts [join [lrange $lines 5 end] \n]
}
