#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {sika_bootswitch sika_sampler sika_ota sika_clockgen sika_comparator sika_trimdac}

    # Held samples compared after READY, edges 10 to 25
    variable records 16
    variable source_ohm 50.0
    variable cs_farad 1.0e-12

    # Sampling network alone: 16 clock edges from 125 ns at 17/64 of the
    # clock, the top plates read from 1 to 8 ns after each edge
    variable network_frequency 5.3125e6
    variable network_first_ns 125.05
    variable network_window_ns {1.0 8.0}
}

# DECKS
# A bench deck for one corner, with the corner's header and cells after the
# title. The project's own files that it includes are written in, with
# their paths made absolute, and the leaf cells' files are left out. Each
# edit {old new} must match the deck's own text exactly once.
proc model::deck {path header netlist {edits {}}} {
    set text [read_deck $path]
    foreach {old new} $edits {
        if {[set count [regsub -all -- $old $text $new text]] != 1} {
            error "model: [file tail $path] has $count matches of '$old', not one"
        }
    }
    set lines [split [included $text] \n]
    return [join [list [lindex $lines 0] ".include $header" ".include $netlist" {*}[lrange $lines 1 end]] \n]
}

proc model::read_deck {path} {
    variable root
    return [string map [list {$ROOT} $root] [files::read_text $path]]
}

proc model::included {text {depth 0}} {
    variable root
    variable cells
    if {$depth > 8} {
        error "model: includes nest deeper than 8"
    }
    set kept {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [string first "$root/" $path] == 0} {
            if {[file tail [file dirname $path]] eq "spice" && [file rootname [file tail $path]] in $cells} {
                continue
            }
            lappend kept [included [read_deck $path] [expr {$depth + 1}]]
        } else {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# Starts a deck in a folder of its own and returns the channel that
# finish reads. The logic's compiled file is linked into the folder,
# because ngspice lowers the case of a path in sim_args.
proc model::start {folder name text} {
    variable root
    set place [file join $folder $name]
    file mkdir $place
    if {[string match {*sim_args=*} $text]} {
        set compiled [file join $root build rtl sika_cal]
        if {![file exists $compiled]} {
            error "model: $compiled is missing (make rtl)"
        }
        file delete [file join $place sika_cal]
        file link -symbolic [file join $place sika_cal] $compiled
        set text [string map [list "\"[file join $root build rtl sika_cal]\"" {"./sika_cal"}] $text]
    }
    set channel [open [file join $place run.sp] w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $place
    set run [open [list | ngspice -b run.sp > run.log 2>@1] w]
    cd $here
    return [list $run $name [file join $place run.log]]
}

# Waits for a deck and returns its printed figures as a dict
proc model::finish {started} {
    lassign $started run name log
    set status [catch {close $run} message]
    set output [files::read_text $log]
    if {$status} {
        error "model: ngspice stopped on $name ($message); see $log"
    }
    if {[regexp -line -nocase {^(error|.*failed!|.*no such vector|.*unable to open|.*mismatched).*$} $output line]} {
        error "model: $name: $line; see $log"
    }
    return [figures $output]
}

proc model::simulate {folder name text} {
    return [finish [start $folder $name $text]]
}

# "name = number" lines, the last one of each name
proc model::figures {text} {
    set values {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc model::figure {values name deck} {
    if {![dict exists $values $name]} {
        error "model: $deck printed no $name"
    }
    set value [dict get $values $name]
    if {$value != $value || abs($value) > 1e30} {
        error "model: $deck printed $name = $value"
    }
    return $value
}

# GAIN CURVE
# The OTA's differential input against its output in hold, over |vout| up to
# span, fitted as e0 + vout/gain + k3 vout^3 + k5 vout^5. rows are {scale
# vout vin}. Returns gain, k3 and k5.
proc model::gain_curve {rows span} {
    set normal [math::linearalgebra::mkMatrix 4 4 0.0]
    set right [math::linearalgebra::mkVector 4 0.0]
    set count 0
    foreach row $rows {
        lassign $row -> vout vin
        if {abs($vout) > $span} continue
        set x [expr {$vout / $span}]
        set basis [list 1.0 $x [expr {$x ** 3}] [expr {$x ** 5}]]
        for {set i 0} {$i < 4} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $vin}]
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
        incr count
    }
    if {$count < 8} {
        error "model: the gain curve has $count points within $span V, fewer than 8"
    }
    lassign [math::linearalgebra::solveGauss $normal $right] e0 a1 a3 a5
    if {$a1 <= 0.0} {
        error "model: the gain curve has no positive slope at zero"
    }
    return [list [expr {$span / $a1}] [expr {$a3 / $span ** 3}] [expr {$a5 / $span ** 5}]]
}

# SAMPLING DELAY
# Held samples of amplitude sin(2 pi f t + phase) taken every period from
# first (s), fitted for the delay from each clock edge to the instant that
# they show, within half the sine's period either way.
proc model::sampling_delay {samples frequency phase_deg first period} {
    set pi [expr {acos(-1)}]
    set fit [measure::sine_fit $samples [expr {$frequency * $period}]]
    set measured [lindex $fit 1]
    # sin(x + phase) = cos(x + phase - pi/2)
    set expected [expr {2 * $pi * $frequency * $first + $phase_deg * $pi / 180.0 - $pi / 2}]
    set shift [expr {$measured - $expected}]
    set shift [expr {$shift - 2 * $pi * round($shift / (2 * $pi))}]
    return [expr {$shift / (2 * $pi * $frequency)}]
}

# SAMPLED CHARGE
# Rows {time vd_bot vd_top} of the sampling network, whose top plates float
# from PH1's fall while the bottom plates follow the input. Then vd_top =
# k (vd_bot - s) within each cycle, with k = Cs / (Cs + Cp) the same in
# every cycle and s the bottom-plate difference at the sampling instant.
# k comes from every cycle at once, so a cycle near a peak of the sine,
# where the bottom plate hardly moves, still gives its s. Returns one s for
# each edge.
proc model::network_samples {rows edges from to} {
    set cycles {}
    foreach edge $edges {
        set bottom {}
        set top {}
        foreach row $rows {
            lassign $row time vd_bot vd_top
            if {$time >= $edge + $from && $time <= $edge + $to} {
                lappend bottom $vd_bot
                lappend top $vd_top
            }
        }
        if {[llength $bottom] < 3} {
            error "model: fewer than 3 points of the sampling network after the edge at $edge"
        }
        set mean_bottom [expr {[tcl::mathop::+ {*}$bottom] / [llength $bottom]}]
        set mean_top [expr {[tcl::mathop::+ {*}$top] / [llength $top]}]
        lappend cycles [list $bottom $top $mean_bottom $mean_top]
    }
    set sum_bt 0.0
    set sum_bb 0.0
    foreach cycle $cycles {
        lassign $cycle bottom top mean_bottom mean_top
        foreach b $bottom t $top {
            set sum_bt [expr {$sum_bt + ($b - $mean_bottom) * ($t - $mean_top)}]
            set sum_bb [expr {$sum_bb + ($b - $mean_bottom) ** 2}]
        }
    }
    if {$sum_bb <= 0.0 || $sum_bt <= 0.0} {
        error "model: the floating top plates do not follow the bottom plates"
    }
    set k [expr {$sum_bt / $sum_bb}]
    if {$k > 1.0} {
        error "model: the top plates follow the bottom plates by [format %.3f $k], more than the capacitors allow"
    }
    set samples {}
    foreach cycle $cycles {
        lassign $cycle bottom top mean_bottom mean_top
        lappend samples [expr {$mean_bottom - $mean_top / $k}]
    }
    return $samples
}

# TRIM STEP
# Held OUTP-OUTN at codes from 0 to 63, rows {code vd}, from the hold
# fixture, whose DC paths close the loop with a feedback factor of exactly
# 1/2. The trim acts at the OTA's input, so in hold its output is that of
# the fixture times 1/2 over beta. Returns the step per code from a line
# through every code (positive when a code lowers the output), and the
# output-referred distance of codes 0 and 63 from code 32, all in V.
proc model::trim_step {rows beta} {
    set scale [expr {0.5 / $beta}]
    set count [llength $rows]
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach row $rows {
        lassign $row code vd
        set sum_x [expr {$sum_x + $code}]
        set sum_y [expr {$sum_y + $vd}]
        set sum_xx [expr {$sum_xx + $code * $code}]
        set sum_xy [expr {$sum_xy + $code * $vd}]
        set held([expr {int($code)}]) $vd
    }
    foreach code {0 32 63} {
        if {![info exists held($code)]} {
            error "model: the trim sweep lacks code $code"
        }
    }
    if {$count < 4} {
        error "model: the trim sweep has $count codes, fewer than 4"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    return [list [expr {-$slope * $scale}] [expr {($held(0) - $held(32)) * $scale}] [expr {($held(32) - $held(63)) * $scale}]]
}

# MODEL RUN
# Compiles the model's bench with these parameters and returns its held
# samples and its final code.
proc model::run_model {folder parameters records} {
    variable root
    set place [file join $folder model]
    file mkdir $place
    set arguments {}
    dict for {name value} $parameters {
        lappend arguments -Psika_track_tb.$name=$value
    }
    set program [file join $place sika_track_tb]
    exec iverilog -g2012 {*}$arguments -o $program \
        [file join $root model sika_track_tb.sv] [file join $root model sika_track.sv] \
        [file join $root rtl sika_cal.sv] 2>@1
    set samples [file join $place samples.txt]
    set output [exec vvp -n $program +records=$records +samples=$samples 2>@1]
    set values [figures $output]
    set held {}
    foreach row [measure::read_columns $samples 2] {
        lappend held [lindex $row 1]
    }
    return [list $held [figure $values model_code "the model"]]
}

proc model::largest_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "model: records of [llength $first] and [llength $second] samples can't be compared"
    }
    set largest 0.0
    foreach a $first b $second {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

proc model::main {} {
    variable root
    variable records
    variable source_ohm
    variable cs_farad
    variable network_frequency
    variable network_first_ns
    variable network_window_ns
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "model: $name is not set; the sign-off run sets it"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)

    # TRANSISTORS
    # The sine bench with a shorter record, calibration and then the
    # samples, runs while the blocks are simulated one after another
    set record_run [start $folder record [deck [file join $root benches sine.sp] $header $netlist \
        [list {\.csparam records=64} ".csparam records=$records"]]]

    # OTA IN HOLD
    # Gain curve and crossover from the loop bench, beta and the noise from
    # the noise bench, at this corner
    set loop [simulate $folder loop [deck [file join $root benches loop.sp] $header $netlist]]
    set rows [concat [measure::read_columns [file join $folder loop swing_up.txt] 3] \
                  [measure::read_columns [file join $folder loop swing_down.txt] 3]]
    lassign [gain_curve $rows 0.45] gain k3 k5
    set crossover [expr {[figure $loop hold_ugf_mhz loop] * 1e6}]

    set noise [simulate $folder noise [deck [file join $root benches noise.sp] $header $netlist]]
    set beta [figure $noise beta noise]
    set noise_v [expr {[figure $noise noise_uv noise] * 1e-6}]

    # INPUT SWITCH
    # The Ron part of the switch's own block bench, at VCM
    set ron_deck [deck [file join $root benches block sika_bootswitch.sp] $header $netlist \
        [list {\* STEPS AND SINE.*$} ".endc\n.end\n"]]
    set ron [simulate $folder ron $ron_deck]
    set ron_ohm [figure $ron ron_054 "the switch bench"]

    # TRIM DAC
    set trim [simulate $folder trim [deck [file join $root benches model trim.sp] $header $netlist]]
    lassign [trim_step [measure::read_columns [file join $folder trim trim.txt] 2] $beta] step above below

    # INJECTION OFFSET
    # A hold of a zero input in calibration at code 32, where the half unit
    # raises the output by half a step
    set hold32 [simulate $folder offset32 [deck [file join $root benches offset32.sp] $header $netlist]]
    set offset [expr {[figure $hold32 offset32_mv offset32] * 1e-3 - $step / 2}]

    # SAMPLING INSTANT
    # The source, input switch and sampler alone, with a sine of another
    # frequency
    set vcmi [figure $noise vcmi noise]
    set network [simulate $folder sampling [deck [file join $root benches model sampling.sp] $header $netlist \
        [list {vcmi vcmi 0 0\.35} "vcmi vcmi 0 $vcmi"]]]
    set ph1_delay [figure $network ph1_delay_ns sampling]
    set edges {}
    for {set edge 0} {$edge < $records} {incr edge} {
        lappend edges [expr {($network_first_ns + 50.0 * $edge) * 1e-9}]
    }
    lassign $network_window_ns from to
    set samples [network_samples [measure::read_columns [file join $folder sampling plates.txt] 3] \
        $edges [expr {$from * 1e-9}] [expr {$to * 1e-9}]]
    set delay [sampling_delay $samples $network_frequency 0.0 [lindex $edges 0] 50e-9]

    set record [finish $record_run]
    set held {}
    foreach row [measure::read_columns [file join $folder record samples.txt] 2] {
        lappend held [lindex $row 1]
    }
    if {[llength $held] != $records} {
        error "model: the transistor record has [llength $held] samples, not $records"
    }
    set code [figure $record code record]

    # PARAMETERS
    # The track network lags the input by (source + Ron) Cs, which the model
    # draws itself, so the rest is the network's delay less PH1 plus the
    # lag. Nothing is fitted on the record that the model is compared with.
    set lag [expr {($source_ohm + $ron_ohm) * $cs_farad}]
    set parameters [dict create \
        VDD $env(SIGNOFF_VDD) RON $ron_ohm T_PH1 $ph1_delay \
        T_FIT [expr {($delay + $lag) * 1e9 - $ph1_delay}] \
        GAIN $gain K3 $k3 K5 $k5 GBW [expr {$crossover / $beta}] BETA $beta \
        OFFSET $offset TRIM_STEP $step]
    set channel [open [file join $folder model_params.txt] w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    puts $channel "NOISE $noise_v"
    close $channel

    lassign [run_model $folder $parameters $records] model_held model_code
    set error_v [largest_difference $held $model_held]

    puts [format "samples = %d" $records]
    puts [format "gain_db = %.2f" [expr {20 * log10($gain)}]]
    puts [format "k3 = %.4g" $k3]
    puts [format "k5 = %.4g" $k5]
    puts [format "gbw_mhz = %.1f" [expr {$crossover / $beta / 1e6}]]
    puts [format "beta = %.4f" $beta]
    puts [format "ron_ohm = %.2f" $ron_ohm]
    puts [format "vcmi_v = %.4f" $vcmi]
    puts [format "ph1_delay_ns = %.4f" $ph1_delay]
    puts [format "sampling_delay_ns = %.4f" [expr {$delay * 1e9}]]
    puts [format "injection_offset_mv = %.4f" [expr {$offset * 1e3}]]
    puts [format "trim_step_mv = %.4f" [expr {$step * 1e3}]]
    puts [format "trim_above_mv = %.3f" [expr {$above * 1e3}]]
    puts [format "trim_below_mv = %.3f" [expr {$below * 1e3}]]
    puts [format "noise_uv = %.1f" [expr {$noise_v * 1e6}]]
    puts [format "code = %d" [expr {int($code)}]]
    puts [format "model_code = %d" $model_code]
    puts [format "error_mv = %.4f" [expr {$error_v * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
