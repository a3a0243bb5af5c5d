package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl results_table.tcl]
set cases [file join $here cases]

test table-rows {each item gives one line, met or not, with the pending reason left out} -body {
    results_table::table [file join $cases report_good.json]
} -result [join {
    {| row | figure, worst corner first | view | met |}
    {|---|---|---|---|}
    {| gain | 0.999 (at least 0.98, at most 1.02) at ss_hot; 4 values from 0.998 to 0.999 | extracted sika_ota, other cells schematic | yes |}
    {| noise | 337 uV rms (at most 250) at tt temp=105 | extracted sika_ota, other cells schematic | no |}
    {| loop | 1 of 4 runs gave no value / see the log | extracted sika_ota, other cells schematic | no figure |}
} \n]

test table-own-views {the model, logic and flow rows name their own view, the others the run's} -body {
    lrange [split [results_table::table [file join $cases report_own_views.json]] \n] 2 end
} -result {{| flow_setup_slack | 18.93 ns (at least 0) at tt | sika_cal routed by the stock OpenROAD flow | yes |} {| agreement | 0.25 mV (at most 2) at ss_hot | the model against extracted sika_ota, other cells schematic | yes |} {| sfdr | 77.7 dBc (at least 60) at ss_hot | extracted sika_ota, other cells schematic | yes |}}

test view-schematic {a run with no drawn cell among its inputs is the schematic} -body {
    results_table::view {spice/sika_ota.spice benches/sine.sp build/rtl/sika_cal}
} -result schematic

test view-drawn {every drawn cell is named, in order} -body {
    results_table::view {build/layout/sika_trimdac.gds spice/sika_ota.spice build/layout/sika_ota.mag}
} -result {extracted sika_ota, sika_trimdac, other cells schematic}

test table-no-inputs {a report without its inputs fails} -body {
    results_table::table [file join $cases report_no_inputs.json]
} -returnCodes error -match glob -result {*has no inputs*}

test table-no-spec {a report without a spec check fails} -body {
    results_table::table [file join $cases report_no_spec.json]
} -returnCodes error -match glob -result {*has no spec check*}

test table-no-status {an item without a status fails} -body {
    results_table::table [file join $cases report_no_status.json]
} -returnCodes error -match glob -result {*has no status*}

test table-missing {a missing report fails} -body {
    results_table::table [file join $cases no_such_report.json]
} -returnCodes error -match glob -result {*cannot read*}

test table-garbled {a file that is not JSON fails} -body {
    results_table::table [file join $cases samples_garbled.txt]
} -returnCodes error -match glob -result {results_table*}

test table-two-drawn {every drawn cell is named, in the agreement row's view too} -body {
    lrange [split [results_table::table [file join $cases report_two_drawn.json]] \n] 2 end
} -result {{| agreement | 0.48 mV (at most 2) at ss_cold | the model against extracted sika_ota, sika_sampler, other cells schematic | yes |} {| sfdr | 77.7 dBc (at least 60) at ss_hot | extracted sika_ota, sika_sampler, other cells schematic | yes |}}

cleanupTests
