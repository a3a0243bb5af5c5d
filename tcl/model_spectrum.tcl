#!/usr/bin/env tclsh
# usage: model_spectrum.tcl RUN OUT
# RUN is a sign-off run folder whose model bench left model_params.txt at
# each corner; OUT is the results file.
source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] provenance.tcl]

namespace eval spectrum {
    variable records 1024
    variable bin 463
}

# Name value lines of a model bench's parameters
proc spectrum::parameters {path} {
    set rows {}
    foreach line [split [files::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "spectrum: $path has '$line' where a name and a number stand"
        }
        dict set rows {*}$line
    }
    foreach name {VDD RON T_PH1 T_FIT GAIN K3 K5 GBW BETA OFFSET TRIM_STEP NOISE} {
        if {![dict exists $rows $name]} {
            error "spectrum: $path lacks $name"
        }
    }
    return $rows
}

proc spectrum::main {run out} {
    variable records
    variable bin
    set root $model::root
    set folders [lsort [glob -nocomplain -directory [file join $run spec model] -type d *]]
    if {[llength $folders] == 0} {
        error "spectrum: $run holds no model runs"
    }
    set lines [provenance::header tcl/model_spectrum.tcl "tclsh tcl/model_spectrum.tcl $run $out"]
    lappend lines "" \
        "The model over $records coherent samples at bin $bin of 20 MS/s ([format %.6f [expr {$bin * 20.0 / $records}]] MHz), 0.8 Vpp differential," \
        "after its own calibration, with each held sample's noise drawn from the noise bench's estimate at the corner. Its" \
        "parameters are those that the model bench of the run folder $run fitted at each corner." \
        "" "| corner | SFDR, dBc | SNDR, dB | noise, uV rms | final code |" "|---|---|---|---|---|"
    foreach folder $folders {
        set corner [file tail $folder]
        set parameters [parameters [file join $folder model_params.txt]]
        dict set parameters FREQUENCY [expr {$bin * 20.0e6 / $records}]
        set place [file join $root build model_spectrum $corner]
        file mkdir $place
        lassign [model::run_model $place $parameters $records] held code
        set sfdr [measure::sfdr_dbc $held $bin]
        set sndr [measure::sndr_db $held $bin]
        lappend lines [format "| %s | %.2f | %.2f | %.1f | %d |" $corner $sfdr $sndr [expr {[dict get $parameters NOISE] * 1e6}] $code]
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: model_spectrum.tcl RUN OUT"
        exit 2
    }
    if {[catch {spectrum::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
