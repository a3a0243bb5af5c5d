package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl flow.tcl]
set cases [file join $here cases flow]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc violations {log report} {
    flow_reports::route_violations [case_text $log] [case_text $report]
}

proc worst_of {log} {
    set slacks [flow_reports::slacks [case_text $log]]
    list [flow_reports::worst $slacks setup] [flow_reports::worst $slacks hold]
}

# ROUTING VIOLATIONS
test route-good {the last pass and the antenna nets after it count, not pins or earlier passes} -body {
    violations route_good.log drc_three.rpt
} -result {3 1}

test route-clean {a clean route with an empty report gives zeros} -body {
    violations route_clean.log drc_empty.rpt
} -result {0 0}

test route-no-result {a route log without a pass result fails} -body {
    violations route_no_result.log drc_three.rpt
} -returnCodes error -match glob -result {*no detailed-routing result*}

test route-garbled {a garbled count fails} -body {
    violations route_garbled.log drc_three.rpt
} -returnCodes error -match glob -result {*cannot parse the routing violations "3o"*}

test route-no-antenna {an antenna check only before the last pass fails} -body {
    violations route_no_antenna.log drc_three.rpt
} -returnCodes error -match glob -result {*no antenna check after detailed routing*}

test route-report-mismatch {a DRC report that lists fewer violations than the log fails} -body {
    violations route_good.log drc_two.rpt
} -returnCodes error -match glob -result {*counts 3 violations, the DRC report lists 2*}

# SLACK
test slack-good {each corner's worst group, setup worst at slow and hold worst at fast} -body {
    flow_reports::slacks [case_text sta_good.log]
} -result {slow {setup 18.9308 hold 0.3503} fast {setup 19.4680 hold 0.1152}}

test slack-good-worst {the worst over the corners} -body {
    worst_of sta_good.log
} -result {18.9308 0.1152}

test slack-swapped {setup worst at fast and hold worst at slow, groups in the other order} -body {
    worst_of sta_swapped.log
} -result {17.2500 0.0871}

test slack-negative {a negative slack is the worst} -body {
    worst_of sta_negative.log
} -result {-0.4210 0.0871}

test slack-missing {a log without the fast corner's hold section fails} -body {
    worst_of sta_missing.log
} -returnCodes error -match glob -result {*no "fast min" section*}

test slack-garbled {a garbled slack fails} -body {
    worst_of sta_garbled.log
} -returnCodes error -match glob -result {*cannot parse "clk *0.35O3" in section "slow min"*}

test slack-unconstrained {unconstrained endpoints fail} -body {
    worst_of sta_unconstrained.log
} -returnCodes error -match glob -result {*check_setup reports "Warning: There are 2 unconstrained endpoints."*}

test slack-unannotated {a driver without parasitics other than a dummy load fails} -body {
    worst_of sta_unannotated.log
} -returnCodes error -match glob -result {*"input2/X" has no parasitics*}

test slack-no-end {a timing run that stopped early fails} -body {
    worst_of sta_no_end.log
} -returnCodes error -match glob -result {*no "end" section*}

cleanupTests
