#!/usr/bin/env tclsh
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff sika_track.limits.toml]
    variable config [file join $root signoff sika_track.toml]
    variable minutes 60  ;# time-out of one ngspice run

    # CROSSING CORNERS
    # ff_hot_low keeps typical passives, so that what it shows comes from
    # transistors, supply and temperature. The passive extremes are left to
    # ss_hot_bcs and ff_cold_wcs. ss_hot_bcs runs at 1.08 V and 105 C, where
    # the slow transistors have the least headroom and gm.
    variable crossings {
        ff_hot_low   {process ff vdd 1.08 temp 105 res typ cap typ}
        ss_cold_high {process ss vdd 1.32 temp -40 res wcs cap wcs}
        ss_hot_bcs   {process ss vdd 1.08 temp 105 res bcs cap bcs}
        ff_cold_wcs  {process ff vdd 1.32 temp -40 res wcs cap wcs}
    }
}

# TOML SUBSET
# Tables, arrays of tables and one-line keys whose values are strings,
# decimal numbers, booleans, or arrays and inline tables of these. Returns
# one {name array line keys} a table, the top level first, with each value
# as a {type value} pair. Anything else fails with its line number.
proc block::read_toml {path} {
    if {![file readable $path]} {
        error "block: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set sections [list [list "" 0 0 {}]]
    set plain {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue

        if {[regexp {^\[\[\s*([A-Za-z0-9_-]+)\s*\]\]\s*(#.*)?$} $text -> name]} {
            if {$name in $plain} {
                error "block: $path:$number: $name is already a plain table"
            }
            lappend sections [list $name 1 $number {}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_-]+)\s*\]\s*(#.*)?$} $text -> name]} {
            foreach section $sections {
                if {[lindex $section 0] eq $name} {
                    error "block: $path:$number: table $name is given twice"
                }
            }
            lappend plain $name
            lappend sections [list $name 0 $number {}]
            continue
        }

        if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key rest]} {
            error "block: $path:$number: cannot read '$text'"
        }
        if {[catch {value $rest} result]} {
            error "block: $path:$number: $key: $result"
        }
        lassign $result value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            error "block: $path:$number: $key: text after the value"
        }
        set keys [lindex $sections end 3]
        if {[dict exists $keys $key]} {
            error "block: $path:$number: $key is given twice"
        }
        dict set keys $key $value
        lset sections end 3 $keys
    }
    return $sections
}

# The comma-separated elements after an opening bracket at the start of
# text, each read by parse, up to the closing bracket close, as {items rest}
proc block::elements {text close what parse} {
    set items {}
    set text [string trimleft [string range $text 1 end]]
    while {[string index $text 0] ne $close} {
        if {$text eq ""} {
            error "$what that does not close on its line"
        }
        lassign [{*}$parse $text] item text
        lappend items $item
        set text [string trimleft $text]
        if {[string index $text 0] eq ","} {
            set text [string trimleft [string range $text 1 end]]
        } elseif {[string index $text 0] ne $close} {
            error "$what that does not close on its line"
        }
    }
    return [list $items [string range $text 1 end]]
}

# One key = value of an inline table, as {{key value} rest}
proc block::pair {text} {
    if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $text -> key text]} {
        error "an inline table that does not close on its line"
    }
    lassign [value $text] item rest
    return [list [list $key $item] $rest]
}

# One value from the start of text, as {{type value} rest}
proc block::value {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            if {![regexp {^"((?:[^"\\]|\\["\\nt])*)"(.*)$} $text -> inner rest]} {
                error "a string that does not close on its line, or an unknown escape"
            }
            return [list [list string [subst -nocommands -novariables $inner]] $rest]
        }
        ' {
            if {![regexp {^'([^']*)'(.*)$} $text -> inner rest]} {
                error "a string that does not close on its line"
            }
            return [list [list string $inner] $rest]
        }
        \[ {
            lassign [elements $text "\]" "an array" value] items rest
            return [list [list array $items] $rest]
        }
        \{ {
            lassign [elements $text "\}" "an inline table" pair] pairs rest
            set table {}
            foreach {key item} [concat {*}$pairs] {
                if {[dict exists $table $key]} {
                    error "$key is given twice"
                }
                dict set table $key $item
            }
            return [list [list table $table] $rest]
        }
    }
    if {[regexp {^(true|false)(?![A-Za-z0-9_.:+-])(.*)$} $text -> word rest]} {
        return [list [list boolean $word] $rest]
    }
    if {[regexp {^([-+]?(?:0|[1-9][0-9]*)(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?![A-Za-z0-9_.:+-])(.*)$} $text -> number rest]} {
        return [list [list number $number] $rest]
    }
    error "cannot read the value '[string trim $text]'"
}

# The keys of every [[name]] table, with the line of its header
proc block::tables {sections name} {
    set result {}
    foreach section $sections {
        lassign $section table array line keys
        if {$table ne $name} continue
        if {!$array} {
            error "block: $name is a plain table, not \[\[$name\]\]"
        }
        lappend result $line $keys
    }
    return $result
}

# CORNERS
# The [[corner]] tables of a limits file, as name -> {process vdd temp res
# cap}. hbt is checked and dropped, because no cell holds a bipolar. A key
# that a block run cannot apply, such as params, fails rather than being
# left out.
proc block::read_corners {path} {
    set corners {}
    foreach {line keys} [tables [read_toml $path] corner] {
        set where "block: $path:$line: corner"
        set found {res typ cap typ hbt typ}
        dict for {key typed} $keys {
            lassign $typed type value
            switch -- $key {
                name - process - res - cap - hbt {set wanted string}
                vdd - temp {set wanted number}
                default {
                    error "$where: $key is not a key that block.tcl can apply"
                }
            }
            if {$type ne $wanted} {
                error "$where: $key is a $type, not a $wanted"
            }
            dict set found $key $value
        }
        foreach key {name process vdd temp} {
            if {![dict exists $found $key]} {
                error "$where: no $key"
            }
        }
        set name [dict get $found name]
        if {![regexp {^\w[\w.+-]*$} $name]} {
            error "$where: '$name' cannot name a corner"
        }
        if {[dict exists $corners $name]} {
            error "$where: $name is given twice"
        }
        if {[dict get $found process] ni {tt ss ff sf fs}} {
            error "$where $name: process is one of tt ss ff sf fs"
        }
        foreach part {res cap hbt} {
            if {[dict get $found $part] ni {typ bcs wcs}} {
                error "$where $name: $part is one of typ bcs wcs"
            }
        }
        dict set corners $name [dict create \
            process [dict get $found process] vdd [dict get $found vdd] temp [dict get $found temp] \
            res [dict get $found res] cap [dict get $found cap]]
    }
    if {[dict size $corners] == 0} {
        error "block: $path has no \[\[corner\]\] table"
    }
    return $corners
}

# The locked corners and the crossings, each name once
proc block::corner_table {path crossings} {
    set corners [read_corners $path]
    dict for {name corner} $crossings {
        if {[dict exists $corners $name]} {
            error "block: crossing $name is also a corner of $path"
        }
        dict set corners $name $corner
    }
    return $corners
}

# FIGURES
proc block::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Every "name = value" line of a log, as a list of name value. A device path
# such as xp.xmps2, which a bench prints beside its worst figure, is kept as
# a label. An empty value, nan or any other word fails.
proc block::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)\s*$} $line -> name value]} continue
        if {![number $value] && ![regexp {^[A-Za-z]\w*(\.\w+)+$} $value]} {
            error "block: $name has no value"
        }
        lappend result $name $value
    }
    if {[llength $result] == 0} {
        error "block: no figures"
    }
    return $result
}

# A log whose analysis stopped, or ran at another temperature, fails. A
# bench may search with measures that are allowed to miss, so ngspice's
# measure errors are left to the bench, which prints its figures only once
# they are sound.
proc block::check_log {text temp} {
    if {[regexp -line -nocase {^.*(timestep too small|simulation\(s\) aborted|interrupted due to error).*$} $text line]} {
        error "block: ngspice stopped: [string trim $line]"
    }
    set temperatures [lmap {-> value} [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text] {set value}]
    if {[llength $temperatures] == 0} {
        error "block: the deck ran no analysis"
    }
    foreach value $temperatures {
        if {abs($value - $temp) > 0.01} {
            error "block: an analysis ran at $value C, not $temp C"
        }
    }
}

# The stricter check of a full-circuit bench, as signoff judges it: any
# ngspice error, and any failed measure that the bench does not list in
# may_fail
proc block::check_circuit_log {text may_fail} {
    set failed {}
    foreach {-> first second} [regexp -all -inline -line -nocase {^\s*(?:error: measure\s+(\S+)|\.?meas\S*\s+\w+\s+(\S+).*failed!)} $text] {
        set name [string tolower "$first$second"]
        if {$name ni $may_fail && $name ni $failed} {
            lappend failed $name
        }
    }
    if {[llength $failed] > 0} {
        error "block: the measures [join $failed {, }] failed"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error: measure} $line]} continue
        if {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\y(?!\s*=)|no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|IC on non-existent node} $line]} {
            error "block: ngspice: [string trim $line]"
        }
    }
}

# TRIM STEP
# Fits the held OUTP-OUTN of the search against its trial code. The search
# holds are those of clock edges 2 to 7 after reset, each read 0.5 ns before
# CLK falls. digital holds time, VDD, CLK, PH1D, PH1C and TRIM0 to TRIM5, and
# held holds time, OUTP and OUTN. Returns the output-referred step, positive
# when a higher code lowers the output, and the largest distance of a hold
# from the fitted line, both in volts.
proc block::trim_step {digital held} {
    set threshold [expr {[lindex $digital end 1] / 2.0}]
    set rises {}
    set falls {}
    foreach crossing [measure::crossings $digital 2 $threshold] {
        lassign $crossing time rising
        if {$rising} {lappend rises $time} else {lappend falls $time}
    }
    if {[llength $rises] < 7} {
        error "block: the search needs 7 clock edges, the record has [llength $rises]"
    }

    set points {}
    foreach edge {2 3 4 5 6 7} {
        set rise [lindex $rises [expr {$edge - 1}]]
        set fall {}
        foreach time $falls {
            if {$time > $rise} {
                set fall $time
                break
            }
        }
        if {$fall eq ""} {
            error "block: the hold of edge $edge does not end in the record"
        }
        set time [expr {$fall - 0.5e-9}]
        set code 0
        foreach bit {0 1 2 3 4 5} {
            if {[interpolate $digital [expr {5 + $bit}] $time] > $threshold} {
                incr code [expr {1 << $bit}]
            }
        }
        set difference [expr {[interpolate $held 1 $time] - [interpolate $held 2 $time]}]
        lappend points [list $code $difference]
    }

    set count [llength $points]
    set sum_code 0.0
    set sum_value 0.0
    foreach point $points {
        lassign $point code value
        set sum_code [expr {$sum_code + $code}]
        set sum_value [expr {$sum_value + $value}]
    }
    set mean_code [expr {$sum_code / $count}]
    set mean_value [expr {$sum_value / $count}]
    set spread 0.0
    set product 0.0
    foreach point $points {
        lassign $point code value
        set spread [expr {$spread + ($code - $mean_code) ** 2}]
        set product [expr {$product + ($code - $mean_code) * ($value - $mean_value)}]
    }
    if {$spread == 0} {
        error "block: every search hold has the same code"
    }
    set slope [expr {$product / $spread}]
    set worst 0.0
    foreach point $points {
        lassign $point code value
        set distance [expr {abs($value - $mean_value - $slope * ($code - $mean_code))}]
        if {$distance > $worst} {set worst $distance}
    }
    return [list [expr {-$slope}] $worst]
}

# Value of one column at a time, linear between records
proc block::interpolate {rows column time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error "block: [format %.4g $time] s lies outside the record"
    }
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set value_before [lindex $previous $column]
            set value [lindex $row $column]
            set span [expr {[lindex $row 0] - [lindex $previous 0]}]
            if {$span <= 0} {
                return $value
            }
            return [expr {$value_before + ($value - $value_before) * ($time - [lindex $previous 0]) / $span}]
        }
        set previous $row
    }
}

# The trim figures of a calibrate run folder, as name value
proc block::trim_figures {folder} {
    set digital [measure::read_columns [file join $folder digital.txt] 11]
    set held [measure::read_columns [file join $folder held.txt] 3]
    lassign [trim_step $digital $held] step error
    return [list \
        trim_step_mv [format %.4f [expr {$step * 1e3}]] \
        trim_range_mv [format %.3f [expr {32 * $step * 1e3}]] \
        trim_fit_error_mv [format %.4f [expr {$error * 1e3}]]]
}

# DECKS
# A project file's lines with $ROOT filled in and every .include of a
# project file written out in place
proc block::inline {path} {
    variable root
    if {![file readable $path]} {
        error "block: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]
                && [string first $root/ $file] == 0} {
            lappend result {*}[inline $file]
        } else {
            lappend result $line
        }
    }
    return $result
}

proc block::header {name corner} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "block: PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corner {}
    return [list \
        "* run at $name: $process, $vdd V, $temp C, res $res, cap $cap" \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerCAP.lib cap_$cap" \
        ".lib $models/cornerRES.lib res_$res" \
        ".option seed=1" \
        ".temp $temp" \
        ".param vdd=$vdd"]
}

# ngspice lowers the case of a path in d_cosim's sim_args, and Icarus then
# finds no file, so the compiled logic is linked into the run folder.
proc block::link_logic {lines folder} {
    set count 0
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^(\.model\s.*ivlng.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head path tail]} {
            if {![file readable $path]} {
                error "block: no compiled logic $path (make rtl builds it)"
            }
            set link logic$count
            file link -symbolic [file join $folder $link] $path
            set line "$head./$link$tail"
            incr count
        }
        lappend result $line
    }
    return $result
}

# Runs run.sp in folder and returns the log
proc block::simulate {folder} {
    global env
    variable minutes
    set osdi [lsort [glob -nocomplain -directory [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi] *.osdi]]
    if {[llength $osdi] == 0} {
        error "block: no OSDI models under PDK_ROOT"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach path $osdi {
        puts $channel "osdi '$path'"
    }
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec timeout [expr {$minutes * 60}] ngspice -b run.sp >& run.log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "block: ngspice timed out after $minutes min, see [file join $folder run.log]"
        }
        error "block: ngspice failed ($message), see [file join $folder run.log]"
    }
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    return $log
}

# BLOCK BENCH
proc block::run_block {cell name corner folder} {
    variable root
    set lines [inline [file join $root benches block $cell.sp]]
    set deck [list [lindex $lines 0] {*}[header $name $corner] {*}[lrange $lines 1 end]]
    write [file join $folder run.sp] $deck
    set log [simulate $folder]
    if {[catch {
        check_log $log [dict get $corner temp]
        set result [figures $log]
    } message]} {
        error "$message, see [file join $folder run.log]"
    }
    return $result
}

# The netlist of each leaf cell: the extracted one of a drawn cell, which a
# [[cell]] table names, and the schematic of any other
proc block::cell_files {sections cells pattern} {
    variable root
    set drawn {}
    foreach {line keys} [tables $sections cell] {
        if {[dict exists $keys name] && [dict exists $keys extracted]} {
            dict set drawn [lindex [dict get $keys name] 1] [lindex [dict get $keys extracted] 1]
        }
    }
    set result {}
    foreach cell $cells {
        if {[dict exists $drawn $cell]} {
            set path [file join $root [dict get $drawn $cell]]
            if {![file readable $path]} {
                error "block: $cell is drawn, and its extracted netlist $path is not built (make extract)"
            }
        } else {
            set path [file join $root [string map [list \{cell\} $cell] $pattern]]
            if {![file readable $path]} {
                error "block: cannot read $path"
            }
        }
        lappend result $path
    }
    return $result
}

# FULL-CIRCUIT BENCH
# The deck as `signoff sim` builds it: models, the extracted netlist of
# every drawn cell that the configuration names and that is built, the
# schematic of every other leaf cell, and the bench with its project
# includes written out. Calibrate also writes OUTP and OUTN for the trim
# step.
proc block::run_circuit {bench name corner folder} {
    global env
    variable root
    variable config
    set sections [read_toml $config]
    set cells {}
    set pattern {}
    foreach section $sections {
        lassign $section table array line keys
        if {$table eq "library" && [dict exists $keys cells] && [dict exists $keys schematic]} {
            set cells [lmap typed [lindex [dict get $keys cells] 1] {lindex $typed 1}]
            set pattern [lindex [dict get $keys schematic] 1]
        }
    }
    if {[llength $cells] == 0} {
        error "block: $config lists no \[library\] cells with a schematic"
    }
    set settings {}
    foreach {line keys} [tables $sections bench] {
        if {[lindex [dict get $keys name] 1] eq $bench} {
            set settings $keys
        }
    }
    if {![dict exists $settings deck]} {
        error "block: $bench has no block bench and is no deck bench of $config"
    }

    set lines [inline [file join $root [lindex [dict get $settings deck] 1]]]
    set deck [list [lindex $lines 0] {*}[header $name $corner]]
    foreach path [cell_files $sections $cells $pattern] {
        lappend deck ".include $path"
    }
    set body [link_logic [lrange $lines 1 end] $folder]
    if {$bench eq "calibrate"} {
        set end [lsearch -regexp -nocase $body {^\s*\.endc}]
        if {$end < 0} {
            error "block: $bench has no .endc to write its outputs before"
        }
        set body [linsert $body $end "wrdata held.txt v(outp) v(outn)"]
    }
    lappend deck {*}$body
    write [file join $folder run.sp] $deck

    set log [simulate $folder]
    set may_fail {}
    if {[dict exists $settings may_fail]} {
        set may_fail [lmap typed [lindex [dict get $settings may_fail] 1] {string tolower [lindex $typed 1]}]
    }
    # A bench whose post script gives every figure, as step's does, prints
    # none of its own
    if {[catch {
        check_log $log [dict get $corner temp]
        check_circuit_log $log $may_fail
        set result {}
        if {![dict exists $settings post] || [regexp -line {^\s*[A-Za-z_]\w*\s*=\s*\S} $log]} {
            set result [figures $log]
        }
    } message]} {
        error "$message, see [file join $folder run.log]"
    }

    if {[dict exists $settings post]} {
        set env(SIGNOFF_DIR) $folder
        set here [pwd]
        cd $root
        set status [catch {exec {*}[lindex [dict get $settings post] 1] 2>@1} output]
        cd $here
        if {$status} {
            error "block: the post of $bench failed: $output"
        }
        lappend result {*}[figures $output]
    }
    if {$bench eq "calibrate"} {
        lappend result {*}[trim_figures $folder]
    }
    return $result
}

proc block::write {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# One bench at one corner, printed as "NAME CORNER: figure = value"
proc block::run {name corner_name} {
    variable root
    variable limits
    variable crossings
    set corners [corner_table $limits $crossings]
    if {![dict exists $corners $corner_name]} {
        error "block: no corner $corner_name, only [join [dict keys $corners] {, }]"
    }
    set corner [dict get $corners $corner_name]

    set folder [file join $root build block $name $corner_name]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $root benches block $name.sp]]} {
        set result [run_block $name $corner_name $corner $folder]
    } else {
        set result [run_circuit $name $corner_name $corner $folder]
    }
    foreach {figure value} $result {
        puts "$name $corner_name: $figure = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: block.tcl CELL|BENCH CORNER"
        exit 2
    }
    if {[catch {block::run {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
