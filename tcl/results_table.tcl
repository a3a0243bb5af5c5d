#!/usr/bin/env tclsh
# Prints the README's table of results from the report.json of a whole
# `signoff run`: one line a row of the specification, with what signoff
# wrote of it, the view it was simulated on and whether it is met.
#
#   tclsh tcl/results_table.tcl build/signoff/sika_track/report.json
#
# A report without a spec check or a list of inputs, or an item without a
# name, status or text, fails.

package require Tcl 8.6
package require json

namespace eval results_table {
    # Rows whose figure comes from no transistor run alone. {view} stands
    # for the view of the run's transistor benches.
    variable own_views {
        agreement       "the model against {view}"
        logic_bench     "sika_cal RTL and the model in Icarus"
        logic_reset     "sika_cal RTL in Icarus"
        flow_violations "sika_cal routed by the stock OpenROAD flow"
        flow_setup_slack "sika_cal routed by the stock OpenROAD flow"
        flow_hold_slack "sika_cal routed by the stock OpenROAD flow"
    }
}

proc results_table::table {path} {
    if {![file readable $path]} {
        error "results_table: cannot read $path"
    }
    set channel [open $path r]
    set report [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report checks spec items]} {
        error "results_table: $path has no spec check"
    }
    if {![dict exists $report inputs]} {
        error "results_table: $path has no inputs"
    }
    set view [view [dict keys [dict get $report inputs]]]
    set lines [list "| row | figure, worst corner first | view | met |" "|---|---|---|---|"]
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "results_table: an item of $path has no $key"
            }
        }
        switch -- [dict get $item status] {
            pass    {set met yes}
            fail    {set met no}
            error   {set met "no figure"}
            default {error "results_table: unknown status [dict get $item status]"}
        }
        # the pending reason is the project's own, and the README says it elsewhere
        regsub {\s*\[open: .*\]$} [dict get $item text] "" text
        set name [dict get $item name]
        set shown $view
        if {[dict exists $results_table::own_views $name]} {
            set shown [string map [list "{view}" $view] [dict get $results_table::own_views $name]]
        }
        lappend lines "| $name | [string map {| /} $text] | $shown | $met |"
    }
    return [join $lines \n]
}

# The view that a run simulated: a drawn cell's layout among the inputs
# means that its extracted netlist stood in for its schematic
proc results_table::view {inputs} {
    set drawn {}
    foreach input $inputs {
        if {[regexp {^build/layout/([A-Za-z0-9_]+)\.(gds|mag)$} $input -> cell]} {
            lappend drawn $cell
        }
    }
    if {[llength $drawn] == 0} {
        return schematic
    }
    return "extracted [join [lsort $drawn] {, }], other cells schematic"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: results_table.tcl REPORT.json"
        exit 2
    }
    if {[catch {puts [results_table::table [lindex $argv 0]]} message]} {
        puts stderr $message
        exit 1
    }
}
