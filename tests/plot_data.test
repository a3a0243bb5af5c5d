package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl plot_data.tcl]
set cases [file join $here cases plot_data]

# Run folders are built in a scratch folder of their own
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plot_data_test_[pid]]
file mkdir $scratch

proc tone {count bin amplitude phase offset} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude * cos(2.0 * acos(-1) * $bin * $n / $count + $phase)}]
    }
    return $samples
}

proc add_tone {samples bin amplitude} {
    set count [llength $samples]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {[lindex $samples $n] + $amplitude * cos(2.0 * acos(-1) * $bin * $n / $count + 0.7)}]
    }
    return $result
}

proc level {spectrum bin} {
    format %.2f [lindex $spectrum $bin 1]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder with a 64-sample sine, two step corners, four seeded
# calibrate runs and one unseeded, in the layout of a sign-off run
proc make_run {name} {
    global cases
    set run [file join $::scratch $name]
    file delete -force $run
    file mkdir $run
    file copy [file join $cases report.json] [file join $run report.json]

    set samples [add_tone [tone 64 29 0.4 0.3 0.001] 23 [expr {0.4 * pow(10, -80 / 20.0)}]]
    set lines {}
    set k 0
    foreach value $samples {
        lappend lines "$k $value"
        incr k
    }
    write [file join $run spec sine tt samples.txt] "[join $lines \n]\n"

    foreach {corner tau} {ss_hot 2e-9 tt 1e-9} {
        set lines {}
        for {set step 0} {$step <= 3200} {incr step} {
            set time [expr {$step * 0.25e-9}]
            set value [expr {$time < 575e-9 ? 0.0 : 0.4 * (1.0 - exp(-($time - 575e-9) / $tau))}]
            lappend lines [format "%.6e %.9e" $time $value]
        }
        write [file join $run spec step $corner hold.txt] "[join $lines \n]\n"
        write [file join $run spec step $corner window.txt] "575e-9 775e-9\n"
    }

    foreach {folder before after} {tt_sample_10 2.0 0.2 ss_hot_sample_1 -1.0 -0.1 tt_sample_2 1.0 0.1 tt_sample_1 -3.9204 -0.241944} {
        write [file join $run spec calibrate $folder run.log] "offset_before_mv = $before\noffset_mv = $after\n"
    }
    write [file join $run spec calibrate tt run.log] "no offsets in the unseeded run\n"
    return $run
}

proc data_lines {path pattern} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# SPECTRUM
test spectrum-known-spur {a spur 70 dB below the signal reads -70 dBc in its own bin} -body {
    set spectrum [plot_data::spectrum [add_tone [tone 64 29 0.4 0.0 0.0] 5 [expr {0.4 * pow(10, -70 / 20.0)}]] 29]
    list [llength $spectrum] [level $spectrum 29] [level $spectrum 5] [expr {[lindex $spectrum 4 1] < -200}] \
        [expr {[lindex $spectrum 6 1] < -200}]
} -result {33 0.00 -70.00 1 1}

test spectrum-factor-two {a spur twice as large reads 6.02 dB more} -body {
    set low [plot_data::spectrum [add_tone [tone 64 29 0.4 0.0 0.0] 11 0.0004] 29]
    set high [plot_data::spectrum [add_tone [tone 64 29 0.4 0.0 0.0] 11 0.0008] 29]
    list [level $low 11] [level $high 11]
} -result {-60.00 -53.98}

test spectrum-offset {an offset of 1% of the amplitude reads -40 dBc in bin 0} -body {
    level [plot_data::spectrum [tone 64 29 0.4 0.0 0.004] 29] 0
} -result -40.00

test spectrum-nyquist {a Nyquist tone of 1% of the amplitude reads -40 dBc} -body {
    set samples [tone 64 29 0.4 0.0 0.0]
    set result {}
    for {set n 0} {$n < 64} {incr n} {
        lappend result [expr {[lindex $samples $n] + ($n % 2 ? -0.004 : 0.004)}]
    }
    level [plot_data::spectrum $result 29] 32
} -result -40.00

test spectrum-scale-free {the levels are relative to the signal whatever its size} -body {
    set small [plot_data::spectrum [add_tone [tone 64 29 0.1 0.0 0.0] 3 0.0001] 29]
    list [level $small 29] [level $small 3]
} -result {0.00 -60.00}

test spectrum-wrong-bin {a signal in bin 28 is not found in bin 29} -body {
    plot_data::spectrum [tone 64 28 0.4 0.0 0.0] 29
} -returnCodes error -match glob -result {*no signal in bin 29*}

test spectrum-length {a record of 63 samples fails} -body {
    plot_data::spectrum [lrange [tone 64 29 0.4 0.0 0.0] 0 62] 29
} -returnCodes error -match glob -result {*power-of-two*}

# SAMPLES FILE
test samples-missing {a missing samples file fails} -body {
    plot_data::read_samples [file join $cases no_such_samples.txt]
} -returnCodes error -match glob -result {*cannot read*no_such_samples.txt}

test samples-garbled {a value that is no number fails with its file and line} -body {
    plot_data::read_samples [file join $cases samples_garbled.txt]
} -returnCodes error -match glob -result {*samples_garbled.txt line 3*}

test samples-short {a record shorter than 64 samples fails} -body {
    plot_data::read_samples [file join $cases samples_short.txt]
} -returnCodes error -match glob -result {*samples_short.txt holds 3 samples, not 64}

test samples-order {samples out of order fail} -body {
    plot_data::read_samples [file join $cases samples_order.txt]
} -returnCodes error -match glob -result {*samples_order.txt has sample 2 where sample 1 stands}

# SETTLING
test settling-known {a 1 ns time constant settles to 0.1% in 6.91 ns, from -400 mV} -body {
    set run [make_run settling]
    lassign [plot_data::settling [file join $run spec step tt]] start final step settle errors
    list [format %.3g $start] [format %.4f $final] [format %.4f $step] [format %.2f [expr {$settle * 1e9}]] \
        [lindex $errors 0 0] [format %.4f [lindex $errors 0 1]] [format %.2f [expr {[lindex $errors end 0] * 1e9}]]
} -result {5.75e-07 0.4000 0.4000 6.91 0.0 -0.4000 25.00}

test settling-twice-tau {twice the time constant settles in twice the time} -body {
    set run [make_run settling_slow]
    set fast [lindex [plot_data::settling [file join $run spec step tt]] 3]
    set slow [lindex [plot_data::settling [file join $run spec step ss_hot]] 3]
    format %.2f [expr {$slow / $fast}]
} -result 2.00

test settling-missing {a step corner without its hold fails with the file} -body {
    set run [make_run settling_missing]
    file delete [file join $run spec step tt hold.txt]
    plot_data::settling [file join $run spec step tt]
} -returnCodes error -match glob -result {*cannot read*tt/hold.txt}

# OFFSETS
test offsets-good {the offset before and after calibration are read} -body {
    plot_data::offsets [file join $cases calibrate_good.log]
} -result {-3.9204 -0.241944}

test offsets-missing-line {a log without the offset after calibration fails} -body {
    plot_data::offsets [file join $cases calibrate_no_after.log]
} -returnCodes error -match glob -result {*calibrate_no_after.log has 0 lines 'offset_mv = X'*}

test offsets-twice {a log with two offsets after calibration fails} -body {
    plot_data::offsets [file join $cases calibrate_twice.log]
} -returnCodes error -match glob -result {*calibrate_twice.log has 2 lines 'offset_mv = X'*}

test offsets-garbled {an offset that is no number fails} -body {
    plot_data::offsets [file join $cases calibrate_garbled.log]
} -returnCodes error -match glob -result {*calibrate_garbled.log has 'nan' where offset_mv stands}

# WHOLE RUN
test run-files {a run folder gives the three data files, corners and seeds in order} -body {
    set run [make_run whole]
    set out [file join $::scratch whole_out]
    file delete -force $out
    plot_data::run $run $out "tclsh tcl/plot_data.tcl RUN OUT"
    set spectrum [file join $out sine_spectrum.dat]
    set settling [file join $out settling_step.dat]
    set offset [file join $out offset.dat]
    list [lindex [data_lines $spectrum {^# generated}] 0] \
        [regexp {^# run: .*whole, report.json sha256 [0-9a-f]{16}, verdict OPEN, commit unknown} [lindex [data_lines $spectrum {^# run:}] 0]] \
        [data_lines $spectrum {^# sfdr_dbc}] \
        [data_lines $spectrum {^(0|23|29|32) }] \
        [data_lines $settling {^# (corners|settle_ns|band_mv)}] \
        [data_lines $settling {^# (tt|ss_hot)$}] \
        [data_lines $offset {^(# runs|# limit|[a-z])}]
} -result [list {# generated by tcl/plot_data.tcl} 1 {{# sfdr_dbc: 80.00, bin 0 left out}} \
    [list {0     0.0000    -52.04} {23    7.1875    -80.00} {29    9.0625      0.00} {32   10.0000   -240.00}] \
    [list {# corners: tt ss_hot} {# settle_ns: 6.915 13.819} {# band_mv: 0.400, 0.1% of the tt step}] \
    [list {# tt} {# ss_hot}] \
    [list {# runs: 4 runs (tt 3, ss_hot 1)} {# limit_mv: -4 4} \
        {tt       1     -3.92040   -0.24194} {tt       2      1.00000    0.10000} \
        {tt       10     2.00000    0.20000} {ss_hot   1     -1.00000   -0.10000}]]

test run-missing-samples {a run without the sine samples fails with the file} -body {
    set run [make_run no_samples]
    file delete [file join $run spec sine tt samples.txt]
    plot_data::run $run [file join $::scratch no_samples_out] command
} -returnCodes error -match glob -result {*cannot read*spec/sine/tt/samples.txt}

test run-missing-window {a step corner without its window fails with the file} -body {
    set run [make_run no_window]
    file delete [file join $run spec step ss_hot window.txt]
    plot_data::run $run [file join $::scratch no_window_out] command
} -returnCodes error -match glob -result {*cannot read*ss_hot/window.txt}

test run-missing-log {a seeded calibrate run without its log fails with the file and writes nothing} -body {
    set run [make_run no_log]
    set out [file join $::scratch no_log_out]
    file delete [file join $run spec calibrate tt_sample_2 run.log]
    list [catch {plot_data::run $run $out command} message] \
        [string match {*cannot read*tt_sample_2/run.log} $message] [file exists $out]
} -result {1 1 0}

test run-no-offset-row {a report without the offset row fails} -body {
    set run [make_run no_row]
    file copy -force [file join $cases report_no_offset.json] [file join $run report.json]
    plot_data::run $run [file join $::scratch no_row_out] command
} -returnCodes error -match glob -result {*no row offset*}

test run-no-inputs {a report without inputs fails} -body {
    set run [make_run no_inputs]
    file copy -force [file join $cases report_no_inputs.json] [file join $run report.json]
    plot_data::run $run [file join $::scratch no_inputs_out] command
} -returnCodes error -match glob -result {*report.json has no inputs}

test run-no-folder {a run folder that does not exist fails} -body {
    plot_data::run [file join $::scratch no_such_run] [file join $::scratch none_out] command
} -returnCodes error -match glob -result {*no run folder*}

cleanupTests
file delete -force $scratch
