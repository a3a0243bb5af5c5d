#!/usr/bin/env tclsh
# Runs one block bench at one corner: tclsh tcl/block.tcl CELL CORNER

set corners {
    tt      {process tt vdd 1.2  temp 27  passives typ}
    ss_hot  {process ss vdd 1.08 temp 105 passives wcs}
    ss_cold {process ss vdd 1.08 temp -40 passives wcs}
    ff_cold {process ff vdd 1.32 temp -40 passives bcs}
}

if {[llength $argv] != 2 || ![dict exists $corners [lindex $argv 1]]} {
    puts stderr "usage: block.tcl CELL [join [dict keys $corners] |]"
    exit 2
}
lassign $argv cell corner
set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches block $cell.sp]
if {![file readable $bench]} {
    puts stderr "block.tcl: no bench $bench"
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "block.tcl: PDK_ROOT is not set"
    exit 2
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# DECK
set channel [open $bench r]
set lines [split [read $channel] \n]
close $channel
dict with corners $corner {}
set header [list \
    [lindex $lines 0] \
    "* run at $corner: $process, $vdd V, $temp C, passives $passives" \
    ".lib $models/models/cornerMOSlv.lib mos_$process" \
    ".lib $models/models/cornerCAP.lib cap_$passives" \
    ".lib $models/models/cornerRES.lib res_$passives" \
    ".temp $temp" \
    ".param vdd=$vdd"]
set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]

set folder [file join $root build block $cell $corner]
file mkdir $folder
set channel [open [file join $folder run.sp] w]
puts $channel [join $header \n]
puts $channel $body
close $channel
set channel [open [file join $folder .spiceinit] w]
puts $channel "set num_threads=1"
puts $channel "osdi '$models/osdi/psp103.osdi'"
puts $channel "osdi '$models/osdi/r3_cmc.osdi'"
close $channel

# RUN
cd $folder
if {[catch {exec ngspice -b run.sp >& run.log} message]} {
    # ngspice writes warnings to stderr; only its exit status and the log count
    if {[lindex $::errorCode 0] eq "CHILDSTATUS"} {
        puts stderr "block.tcl: ngspice failed, see [file join $folder run.log]"
        exit 1
    }
}
set channel [open run.log r]
set log [read $channel]
close $channel
set figures 0
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
        if {![string is double -strict $value]} {
            puts stderr "block.tcl: $name has no value in [file join $folder run.log]"
            exit 1
        }
        puts "$cell $corner: $name = $value"
        incr figures
    }
}
# A bench may search with measures that are allowed to miss, so ngspice's
# own error lines are left to the bench, which prints its figures only once
# they are sound
if {$figures == 0} {
    puts stderr "block.tcl: no figures, see [file join $folder run.log]"
    exit 1
}
