#!/usr/bin/env tclsh

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] provenance.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval area {
    # Outline of one device as the kit's generators draw it, in um. The MOS
    # and resistor margins were read off the single-finger devices and the
    # rppd units in the drawn OTA, the MIM margin off its capacitors.
    variable mos_length_margin 0.7
    variable mos_width_margin 0.75
    variable cap_margin 1.2
    variable res_width_margin 0.4
    variable res_length_margin 1.2
    variable deepest 20

    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable cap_models {cap_cmim}
    variable res_models {rppd rhigh rsil}
}

# VALUES
# A SPICE number with its scale letter, or a braced expression of numbers
# and the parameters in scope
proc area::value {text scope} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp {^\{(.*)\}$} $text -> body]} {
        if {![regexp {^[-+*/().0-9eE_A-Za-z\s]+$} $body]} {
            error "area: cannot read the value $text"
        }
        set names [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z_0-9]*} \
            [regsub -all {[0-9.]+[eE][-+]?[0-9]+} $body ""]]]
        foreach name $names {
            set key [string tolower $name]
            if {![dict exists $scope $key]} {
                error "area: unknown parameter $name in $text"
            }
            set body [regsub -all "\\m$name\\M" $body "([value [dict get $scope $key] $scope])"]
        }
        if {[catch {expr "double($body)"} result] || $result != $result} {
            error "area: cannot read the value $text"
        }
        return $result
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> number unit]} {
        error "area: cannot read the value $text"
    }
    set unit [string tolower $unit]
    if {$unit eq ""} {
        return [expr {double($number)}]
    }
    foreach {letters factor} $scale {
        if {[string match $letters* $unit]} {
            return [expr {$number * $factor}]
        }
    }
    error "area: cannot read the value $text"
}

# READING
# Every subcircuit of the files as name -> {ports params elements}, the top
# level under the empty name. An element is {name nodes model params}.
# Continuation lines are joined and * ; and $ comments dropped.
proc area::read_netlists {paths} {
    set cells [dict create {} [dict create ports {} params {} elements {}]]
    foreach path $paths {
        set text [files::read_text $path]
        regsub -all {\n\+} $text " " text

        set current {}
        set number 0
        foreach line [split $text \n] {
            incr number
            regsub {(^|\s)[;$].*$} $line "" line
            if {[string match {\**} [string trimleft $line]]} continue
            set words [regexp -all -inline {(?:[^\s\{]|\{[^\}]*\})+} $line]
            if {[llength $words] == 0} continue
            set first [string tolower [lindex $words 0]]

            if {$first eq ".subckt"} {
                if {$current ne ""} {
                    error "area: $path line $number opens a subcircuit inside $current"
                }
                set current [string tolower [lindex $words 1]]
                set ports {}
                set params {}
                foreach word [lrange $words 2 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
                        dict set params [string tolower $key] $text
                    } else {
                        lappend ports $word
                    }
                }
                dict set cells $current [dict create ports $ports params $params elements {}]
            } elseif {$first eq ".ends"} {
                set current {}
            } elseif {![string match .* $first]} {
                set nodes {}
                set params {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key text]} {
                        dict set params [string tolower $key] $text
                    } else {
                        lappend nodes $word
                    }
                }
                set element [dict create name [lindex $words 0] nodes $nodes model {} params $params \
                    where "$path line $number"]
                if {[string match x* $first]} {
                    if {[llength $nodes] < 2} {
                        error "area: cannot read the instance at $path line $number"
                    }
                    dict set element model [string tolower [lindex $nodes end]]
                    dict set element nodes [lrange $nodes 0 end-1]
                }
                dict with cells $current {
                    lappend elements $element
                }
            }
        }
        if {$current ne ""} {
            error "area: subcircuit $current of $path has no .ends"
        }
    }
    return $cells
}

# DEVICES
# Area in um2 of one kit device, or an error for a device the rules do not
# cover or a size that is missing or unreadable
proc area::device_area {element scope} {
    variable mos_models
    variable cap_models
    variable res_models
    variable mos_length_margin
    variable mos_width_margin
    variable cap_margin
    variable res_width_margin
    variable res_length_margin

    set model [dict get $element model]
    set params [dict get $element params]
    set where [dict get $element where]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "area: [dict get $element name] at $where has no $key"
        }
        set $key [expr {[value [dict get $params $key] $scope] * 1e6}]
        if {[set $key] <= 0} {
            error "area: [dict get $element name] at $where has $key [set $key] um"
        }
    }
    set copies 1
    if {[dict exists $params m]} {
        set copies [value [dict get $params m] $scope]
    }

    if {$model in $mos_models} {
        set fingers 1
        if {[dict exists $params ng]} {
            set fingers [value [dict get $params ng] $scope]
        }
        if {$fingers < 1 || $fingers != round($fingers)} {
            error "area: [dict get $element name] at $where has $fingers fingers"
        }
        return [expr {$copies * $fingers * ($l + $mos_length_margin) * ($w / $fingers + $mos_width_margin)}]
    }
    if {$model in $cap_models} {
        return [expr {$copies * ($w + $cap_margin) * ($l + $cap_margin)}]
    }
    if {$model in $res_models} {
        return [expr {$copies * ($w + $res_width_margin) * ($l + $res_length_margin)}]
    }
    error "area: no area rule for $model at $where"
}

# Kit devices and their area in one cell, through its subcircuits. Ideal
# capacitors are wiring estimates and XSPICE code models are logic that is
# estimated apart, so neither counts. Returns {devices area}.
proc area::cell_area {cells name {overrides {}} {depth 0}} {
    variable deepest
    variable mos_models
    variable cap_models
    variable res_models

    set name [string tolower $name]
    if {![dict exists $cells $name]} {
        error "area: no subcircuit $name"
    }
    if {$depth > $deepest} {
        error "area: subcircuits nest deeper than $deepest levels below $name"
    }
    set cell [dict get $cells $name]
    set scope [dict merge [dict get $cell params] $overrides]

    set devices 0
    set total 0.0
    foreach element [dict get $cell elements] {
        set kind [string tolower [string index [dict get $element name] 0]]
        set model [dict get $element model]
        if {$kind eq "c" || $kind eq "a"} continue
        if {$kind ne "x"} {
            error "area: no area rule for the ideal element [dict get $element name] at [dict get $element where]"
        }
        if {$model in [concat $mos_models $cap_models $res_models]} {
            set total [expr {$total + [device_area $element $scope]}]
            incr devices
            continue
        }
        if {![dict exists $cells $model]} {
            error "area: [dict get $element name] at [dict get $element where] places $model, which is neither a subcircuit nor a kit device"
        }
        set passed {}
        dict for {key text} [dict get $element params] {
            dict set passed $key [value $text $scope]
        }
        lassign [cell_area $cells $model $passed [expr {$depth + 1}]] inner_devices inner_area
        incr devices $inner_devices
        set total [expr {$total + $inner_area}]
    }
    return [list $devices $total]
}

# Instances of one cell grouped by the subcircuit they place, in order of
# first use, as model -> {copies devices area}
proc area::blocks {cells name} {
    set name [string tolower $name]
    if {![dict exists $cells $name]} {
        error "area: no subcircuit $name"
    }
    set result [dict create]
    foreach element [dict get $cells $name elements] {
        if {![string match -nocase x* [dict get $element name]]} continue
        set model [dict get $element model]
        if {![dict exists $cells $model]} continue
        lassign [cell_area $cells $model] devices total
        if {[dict exists $result $model]} {
            lassign [dict get $result $model] copies before_devices before_area
            dict set result $model [list [expr {$copies + 1}] [expr {$before_devices + $devices}] \
                [expr {$before_area + $total}]]
        } else {
            dict set result $model [list 1 $devices $total]
        }
    }
    return $result
}

# LOGIC
# Cell area from a Yosys statistics report, as {cells flip-flops area}
proc area::logic_area {path} {
    set text [files::read_text $path]
    if {![regexp {Chip area for module '[^']*':\s+(\S+)} $text -> total]
            || ![string is double -strict $total] || $total <= 0} {
        error "area: $path gives no chip area"
    }
    set cells 0
    set flops 0
    foreach line [split $text \n] {
        if {[regexp {^\s*(\d+)\s+(?:\S+\s+)?(sg13g2_\S+)\s*$} $line -> count cell]
                || [regexp {^\s*(sg13g2_\S+)\s+(\d+)\s*$} $line -> cell count]} {
            incr cells $count
            if {[regexp {^sg13g2_(s?df|dl)} $cell]} {
                incr flops $count
            }
        }
    }
    if {$cells == 0} {
        error "area: $path lists no kit cells"
    }
    return [list $cells $flops $total]
}

# Standard cells, flip-flops and their area, fillers left out, from the
# metrics that the stock flow writes at its final report
proc area::flow_area {path} {
    package require json
    set text [files::read_text $path]
    if {[catch {json::json2dict $text} metrics]} {
        error "area: cannot read $path as JSON"
    }
    set result {}
    foreach key {finish__design__instance__count__stdcell finish__design__instance__count__class:sequential_cell
            finish__design__instance__area__stdcell} {
        if {![dict exists $metrics $key]} {
            error "area: $path gives no $key"
        }
        set value [dict get $metrics $key]
        if {![string is double -strict $value] || $value < 0} {
            error "area: $path gives $key as '$value'"
        }
        lappend result $value
    }
    if {[lindex $result 2] <= 0} {
        error "area: $path gives no cell area"
    }
    return $result
}

# DRAWN LAYOUT
# Bounding box of the single top cell of a GDS, in um, read with KLayout
proc area::drawn_box {gds} {
    if {![file readable $gds]} {
        error "area: cannot read $gds"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("area: %d top cells in %s" % (len(tops), sys.argv[1]))
box = tops[0].dbbox()
print(tops[0].name, box.width(), box.height())
}
    if {[catch {exec $python -c $script $gds 2>@1} output]} {
        error "area: KLayout could not read $gds: $output"
    }
    set words [regexp -all -inline {\S+} [lindex [split [string trim $output] \n] end]]
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]
            || ![string is double -strict [lindex $words 2]]} {
        error "area: unexpected answer from KLayout: $output"
    }
    return $words
}

# RESULTS FILE
proc area::format_row {cells} {
    return "| [join $cells { | }] |"
}

proc area::report {root logic_report} {
    set analog_factor 2.5
    set digital_factor 2.0
    set cells [read_netlists [concat [lsort [glob -directory [file join $root spice] *.spice]] \
        [list [file join $root rtl sika_cal_cosim.spice]]]]

    set rows {}
    set total 0.0
    dict for {model figures} [blocks $cells sika_track] {
        if {$model eq "sika_ota"} continue
        lassign $figures copies devices device_area
        set estimate [expr {$device_area * $analog_factor}]
        set label [expr {$copies > 1 ? "$model ($copies copies)" : $model}]
        lappend rows [list $label $devices [format %.0f $device_area] $analog_factor [format %.0f $estimate]]
        set total [expr {$total + $estimate}]
    }
    if {![dict exists [blocks $cells sika_track] sika_ota]} {
        error "area: sika_track places no sika_ota"
    }

    lassign [dict get [blocks $cells sika_cal_cosim] sika_cal_buffer] copies devices device_area
    set estimate [expr {$device_area * $digital_factor}]
    lappend rows [list "sika_cal output buffers ($copies copies)" $devices [format %.0f $device_area] \
        $digital_factor [format %.0f $estimate]]
    set total [expr {$total + $estimate}]

    lassign [dict get $logic_report figures] logic_cells flops logic_cell_area
    set estimate [expr {$logic_cell_area * $digital_factor}]
    lappend rows [list "sika_cal logic" "$logic_cells standard cells, $flops flip-flops" \
        [format %.0f $logic_cell_area] $digital_factor [format %.0f $estimate]]
    set total [expr {$total + $estimate}]

    lassign [drawn_box [file join $root build layout sika_ota.gds]] top width height
    set drawn [expr {$width * $height}]
    lassign [cell_area $cells sika_ota] ota_devices ota_device_area
    lappend rows [list "sika_ota (drawn, $top bounding box [format %.2f $width] x [format %.2f $height] um)" \
        $ota_devices [format %.0f $ota_device_area] "measured" [format %.0f $drawn]]
    set total [expr {$total + $drawn}]

    return [dict create rows $rows total $total drawn $drawn ota_device_area $ota_device_area \
        analog_factor $analog_factor digital_factor $digital_factor logic $logic_report]
}

# The cell area of sika_cal: the stock flow's final report when one exists
# under build/flow, else a Yosys run on the kit's typical Liberty
proc area::logic_source {root out} {
    set found [files::find [file join $root build flow] 6_report.json 6]
    if {[llength $found] > 1} {
        error "area: more than one flow report: $found"
    }
    if {[llength $found] == 1} {
        set path [lindex $found 0]
        set shown [string range $path [string length $root/] end]
        return [dict create figures [flow_area $path] \
            source "the standard-cell area of the routed block, fillers left out, from the stock OpenROAD flow's final report ($shown)"]
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "area: PDK_ROOT is not set"
    }
    set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    if {![file readable $liberty]} {
        error "area: cannot read $liberty"
    }
    file mkdir $out
    set stat [file join $out sika_cal_stat.txt]
    file delete $stat
    set commands [join [list "read_verilog -sv [file join $root rtl sika_cal.sv]" "synth -top sika_cal" \
        "dfflibmap -liberty $liberty" "abc -liberty $liberty" "opt_clean" \
        "tee -o $stat stat -liberty $liberty"] "; "]
    if {[catch {exec yosys -q -l [file join $out yosys.log] -p $commands 2>@1} output]} {
        error "area: Yosys failed on sika_cal: $output"
    }
    return [dict create figures [logic_area $stat] \
        source "no flow report under build/flow, so Yosys mapped rtl/sika_cal.sv onto the kit's standard cells and took each cell's area from the typical Liberty (sg13g2_stdcell_typ_1p20V_25C)"]
}

proc area::write {root out doc argv} {
    set logic [logic_source $root $out]
    set result [report $root $logic]
    variable mos_length_margin
    variable mos_width_margin
    variable cap_margin
    variable res_width_margin
    variable res_length_margin

    set lines [provenance::header tcl/area_estimate.tcl "tclsh tcl/area_estimate.tcl $argv"]
    lappend lines "" "Area of the sika-track blocks. Every figure but the drawn OTA's is an estimate from the schematic's devices, not a layout." ""
    lappend lines [format_row {block {devices counted} {device area um2} factor {estimated area um2}}]
    lappend lines "|---|---|---|---|---|"
    foreach row [dict get $result rows] {
        lappend lines [format_row $row]
    }
    lappend lines [format_row [list total "" "" "" [format %.0f [dict get $result total]]]]
    lappend lines "" "Rules:" ""
    lappend lines "- MOS: ng x (L + $mos_length_margin um) x (W/ng + $mos_width_margin um), W the total width. The margins are those of the single-finger devices that the kit's generator draws in the OTA."
    lappend lines "- cap_cmim: (w + $cap_margin um) x (l + $cap_margin um), as the generator draws the OTA's capacitors."
    lappend lines "- rppd: (w + $res_width_margin um) x (l + $res_length_margin um), the body with its contact heads, as drawn in the OTA."
    lappend lines "- Subcircuits are counted through, ideal wiring capacitors and the d_cosim code models count nothing."
    lappend lines "- The analog blocks are multiplied by [dict get $result analog_factor] for wiring, guard rings and spacing, the buffers and the logic by [dict get $result digital_factor] for rows, rails and a placement of about half the core."
    lappend lines "- sika_cal logic: [dict get $logic source]."
    lappend lines "- sika_ota: bounding box of the top cell of build/layout/sika_ota.gds, read with KLayout. Its schematic's devices give [format %.0f [dict get $result ota_device_area]] um2 by the same rules, so the drawn OTA is [format %.1f [expr {[dict get $result drawn] / [dict get $result ota_device_area]}]] times its device area. Analog blocks drawn in its style would take about [format %.1f [expr {[dict get $result drawn] / [dict get $result ota_device_area] / [dict get $result analog_factor]}]] times the estimates above."

    set channel [open $doc w]
    puts $channel [join $lines \n]
    close $channel
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: area_estimate.tcl OUT_DIR RESULTS_FILE"
        exit 2
    }
    lassign $argv out doc
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {area::write $root $out $doc $argv} result]} {
        puts stderr $result
        exit 1
    }
    puts [format "total %.0f um2, drawn sika_ota %.0f um2" [dict get $result total] [dict get $result drawn]]
}
