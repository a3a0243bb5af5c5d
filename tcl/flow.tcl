#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] flow_reports.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build flow]
    variable cores 2
}

# STOCK FLOW
# make runs in build/flow, so that the files which the flow writes into its
# working folder stay out of $FLOW_HOME
proc flow::run_flow {} {
    variable root
    variable build
    variable cores
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        error "flow: FLOW_HOME does not name the stock OpenROAD flow"
    }

    file delete -force $build
    file mkdir $build
    set log [file join $build flow.log]
    set start [clock milliseconds]
    if {[catch {
        exec make -C $build -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$build \
            NUM_CORES=$cores finish >& $log
    }]} {
        error "flow: the stock flow failed, log in $log"
    }
    return [expr {([clock milliseconds] - $start) / 1000}]
}

# FINAL TIMING
proc flow::run_timing {results} {
    variable root
    variable build
    variable cores
    set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]
    set ::env(SIKA_CAL_RESULTS) $results
    set ::env(SIKA_CAL_PATHS) [file join $build final_paths.rpt]
    set ::env(SIKA_CAL_SDC) [file join $root flow sika_cal.sdc]
    set ::env(SIKA_CAL_SLOW_LIB) [file join $platform sg13g2_stdcell_slow_1p08V_125C.lib]
    set ::env(SIKA_CAL_FAST_LIB) [file join $platform sg13g2_stdcell_fast_1p32V_m40C.lib]

    set log [file join $build final_sta.log]
    if {[catch {
        exec openroad -no_init -exit -threads $cores [file join $root flow final_sta.tcl] >& $log
    }]} {
        error "flow: the final timing run failed, log in $log"
    }
    return [files::read_text $log]
}

proc flow::main {} {
    variable build
    set seconds [run_flow]
    puts "flow: synthesis to the filled layout took $seconds s, log in [file join $build flow.log]"

    set design [file join ihp-sg13g2 sika_cal base]
    set results [file join $build results $design]
    set log [files::read_text [file join $build logs $design 5_2_route.log]]
    set drc [files::read_text [file join $build reports $design 5_route_drc.rpt]]
    lassign [flow_reports::route_violations $log $drc] routing antenna
    puts "flow: $routing routing and $antenna antenna violations after detailed routing"

    set slacks [flow_reports::slacks [run_timing $results]]
    dict for {corner checks} $slacks {
        puts "flow: $corner corner, setup slack [dict get $checks setup] ns, hold slack [dict get $checks hold] ns"
    }

    puts "violations = [expr {$routing + $antenna}]"
    puts "setup_slack_ns = [flow_reports::worst $slacks setup]"
    puts "hold_slack_ns = [flow_reports::worst $slacks hold]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
