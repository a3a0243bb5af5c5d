#!/usr/bin/env tclsh
# usage: corner_table.tcl RUN FILE
# Rewrites the blocks of FILE that lie between "<!-- corner_table: NAME -->"
# and "<!-- end -->" with the tables NAME, from the run folder RUN of
# signoff/sika_track.toml.
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval corner_table {
    variable corners {tt ss_cold ss_hot ff_cold}

    # bench, figure, folder suffix, parameter, unit
    variable characteristics {
        sine      gain               ""           "gain, held over source amplitude"        ""
        sine      sfdr_dbc           ""           "SFDR, 9.0625 MHz, 0.8 Vpp, 64 samples"   dBc
        step      settle_ns          ""           "settling to 0.1% of a 0.4 V step"        ns
        step      drift_mv_per_us    ""           "drift of the stretched hold after settling" mV/us
        calibrate ready_cycles       ""           "READY after the release of reset"        cycles
        calibrate idd_ma             ""           "supply current after calibration"        mA
        droop     droop_mv_per_us    _temp_105    "droop of a held sample at 105 C"         mV/us
        noise     noise_uv           _temp_105    "output noise at 105 C, estimate"         "uV rms"
        noise     hold_uv            _temp_105    "of which hold, from .noise"              "uV rms"
        noise     ktc_uv             _temp_105    "of which sampled kT/C"                   "uV rms"
        noise     switch_uv          _temp_105    "hold share of the feedback switches"     "uV rms"
        noise     dac_uv             _temp_105    "hold share of the trim DAC"              "uV rms"
        noise     rest_uv            _temp_105    "hold share of the OTA and the rest"      "uV rms"
        noise     beta               _temp_105    "feedback factor in hold"                 ""
        loop      hold_pm_deg        ""           "hold-loop phase margin"                  deg
        loop      hold_ugf_mhz       ""           "hold-loop crossover"                     MHz
        loop      cmfb_pm_deg        ""           "CMFB-loop phase margin"                  deg
        loop      gain_db            ""           "OTA DC gain at VCM"                      dB
        loop      gain_swing_db      ""           "OTA DC gain at VCM +-0.2 V"              dB
        startup   cm_error_mv        ""           "output common mode 2 us after power-up"  mV
        stress    ratio              ""           "bootstrapped-switch device stress"       "of VDD"
        model     gbw_mhz            ""           "OTA gain-bandwidth in hold"              MHz
        model     ron_ohm            ""           "input switch Ron at VCM"                 ohm
        model     trim_step_mv       ""           "trim step, output-referred"              mV
        model     trim_above_mv      ""           "trim range, code 0 above code 32"        mV
        model     trim_below_mv      ""           "trim range, code 63 below code 32"       mV
        model     injection_offset_mv ""          "offset at code 32, no mismatch"          mV
        model     sampling_delay_ns  ""           "delay of the sampled input after CLK rises" ns
        model     error_mv           ""           "model against transistors, 16 samples"   mV
    }
}

# The last "name = value" of a run folder's logs
proc corner_table::value {folder name} {
    set found {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file readable $path]} continue
        set text [files::read_text $path]
        foreach {-> value} [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $text] {
            if {![string is double -strict $value] || $value != $value} {
                error "corner_table: $path prints $name = $value"
            }
            set found $value
        }
    }
    if {$found eq ""} {
        if {![file isdirectory $folder]} {
            error "corner_table: no run folder $folder"
        }
        error "corner_table: $folder prints no $name"
    }
    return $found
}

proc corner_table::number {value} {
    if {abs($value) >= 100} {
        return [format %.1f $value]
    }
    return [format %.4g $value]
}

# One row a figure: least and most over the corners, each with its corner,
# and the typical corner's value
proc corner_table::characteristics {run} {
    variable corners
    variable characteristics
    set lines [list "| parameter | min | typ | max | unit | bench |" "|---|---|---|---|---|---|"]
    foreach {bench name suffix label unit} $characteristics {
        set values {}
        foreach corner $corners {
            set folder [file join $run spec $bench $corner$suffix]
            if {$suffix ne "" && $corner eq "ss_cold"} continue
            lappend values [list $corner [value $folder $name]]
        }
        set sorted [lsort -real -index 1 $values]
        lassign [lindex $sorted 0] low_corner low
        lassign [lindex $sorted end] high_corner high
        set typical [lindex [lsearch -inline -index 0 $values tt] 1]
        lappend lines "| $label | [number $low] ($low_corner) | [number $typical] | [number $high] ($high_corner) | $unit | $bench |"
    }
    return [join $lines \n]
}

# The calibration hold at code 32 that starts the search (clock edge 2),
# and the offset after calibration, over each corner's seeds
proc corner_table::offsets {run} {
    variable corners
    set lines [list "| corner | seeds | calibration hold at code 32, min to max | the same, sigma | after calibration, min to max |" "|---|---|---|---|---|"]
    foreach corner $corners {
        set before {}
        set after {}
        foreach folder [glob -nocomplain -directory [file join $run spec calibrate] -type d ${corner}_sample_*] {
            lappend before [value $folder offset_before_mv]
            lappend after [value $folder offset_mv]
        }
        set count [llength $before]
        if {$count < 2} {
            error "corner_table: $corner has $count seeded calibrate runs"
        }
        set mean [expr {[tcl::mathop::+ {*}$before] / $count}]
        set square 0.0
        foreach value $before {
            set square [expr {$square + ($value - $mean) ** 2}]
        }
        set sigma [expr {sqrt($square / ($count - 1))}]
        lappend lines [format "| %s | %d | %.2f to %.2f mV | %.2f mV | %.2f to %.2f mV |" $corner $count \
            [tcl::mathfunc::min {*}$before] [tcl::mathfunc::max {*}$before] $sigma \
            [tcl::mathfunc::min {*}$after] [tcl::mathfunc::max {*}$after]]
    }
    return [join $lines \n]
}

# FILE with each generated block written anew
proc corner_table::rewrite {run path} {
    set text [files::read_text $path]
    set result {}
    set inside ""
    set blocks 0
    foreach line [split $text \n] {
        if {$inside ne ""} {
            if {$line eq "<!-- end -->"} {
                lappend result [corner_table::$inside $run] $line
                set inside ""
            }
            continue
        }
        lappend result $line
        if {[regexp {^<!-- corner_table: (\w+) -->$} $line -> name]} {
            if {$name ni {characteristics offsets}} {
                error "corner_table: $path names an unknown table $name"
            }
            set inside $name
            incr blocks
        }
    }
    if {$inside ne ""} {
        error "corner_table: the block $inside of $path has no end"
    }
    if {$blocks == 0} {
        error "corner_table: $path has no generated block"
    }
    set channel [open $path w]
    puts -nonewline $channel [join $result \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: corner_table.tcl RUN FILE"
        exit 2
    }
    if {[catch {corner_table::rewrite {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
