package require Tcl 8.6
package require math::linearalgebra

namespace eval measure {
    namespace export read_columns sine_fit bin_powers sfdr_dbc sndr_db settle_time step_settling line_fit droop_slope worst
}

# READING
# A file of whitespace-separated numbers, one record a line, after skip
# header lines. Every line must carry at least the columns asked for, so a
# truncated or garbled file fails.
proc measure::read_columns {path count {skip 0}} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$number <= $skip} continue
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] < $count} {
            error "measure: $path line $number has fewer than $count columns"
        }
        set row {}
        foreach word [lrange $line 0 [expr {$count - 1}]] {
            if {![string is double -strict $word] || [catch {expr {double($word)}} value]
                    || $value != $value || abs($value) > 1e300} {
                error "measure: $path line $number has '$word' where a number stands"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no records"
    }
    return $rows
}

# SINE FIT
# Least-squares fit of offset + a cos + b sin at a known frequency, given as
# cycles per sample. Returns amplitude, phase in radians and offset.
proc measure::sine_fit {samples cycles_per_sample} {
    set count [llength $samples]
    if {$count < 4} {
        error "measure: a sine fit needs at least 4 samples, got $count"
    }
    set normal [math::linearalgebra::mkMatrix 3 3 0.0]
    set right [math::linearalgebra::mkVector 3 0.0]
    set omega [expr {2.0 * acos(-1) * $cycles_per_sample}]
    for {set n 0} {$n < $count} {incr n} {
        set value [lindex $samples $n]
        set basis [list 1.0 [expr {cos($omega * $n)}] [expr {sin($omega * $n)}]]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [math::linearalgebra::solveGauss $normal $right] offset a b
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a)}] $offset]
}

# SPECTRUM
# Power of bins 0 to N/2 of a coherent record, no window, as |X(k)|^2. The
# length must be a power of two of 8 or more.
proc measure::bin_powers {samples} {
    set count [llength $samples]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "measure: a coherent record needs a power-of-two length of 8 or more, got $count"
    }
    set pi2 [expr {2.0 * acos(-1)}]
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set real 0.0
        set imaginary 0.0
        for {set n 0} {$n < $count} {incr n} {
            set angle [expr {$pi2 * (($k * $n) % $count) / $count}]
            set value [lindex $samples $n]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
        }
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $powers
}

proc measure::signal_power {powers signal_bin} {
    set half [expr {[llength $powers] - 1}]
    if {$signal_bin < 1 || $signal_bin >= $half} {
        error "measure: signal bin $signal_bin lies outside 1 to [expr {$half - 1}]"
    }
    set signal [lindex $powers $signal_bin]
    if {$signal <= 0.0 || $signal <= 1e-20 * [tcl::mathop::+ {*}$powers]} {
        error "measure: no signal in bin $signal_bin"
    }
    return $signal
}

# SPURIOUS-FREE DYNAMIC RANGE
# Bin 0 is left out because the residual offset after calibration stands
# there. Returns the fundamental's power over the largest other bin's up to
# Nyquist, in dB. The Nyquist bin holds one side of the spectrum, the others
# two, so its |X|^2 counts half.
proc measure::sfdr_dbc {samples signal_bin} {
    set powers [bin_powers $samples]
    set signal [signal_power $powers $signal_bin]
    set half [expr {[llength $powers] - 1}]
    set spur 0.0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k != $signal_bin} {
            set spur [expr {max($spur, [lindex $powers $k] * ($k == $half ? 0.5 : 1.0))}]
        }
    }
    if {$spur <= 0.0} {
        set spur [expr {$signal * 1e-30}]
    }
    return [expr {10.0 * log10($signal / $spur)}]
}

# SIGNAL TO NOISE AND DISTORTION
# The fundamental over every other bin from 1 to Nyquist, in dB. The
# Nyquist bin holds one side of the spectrum, the others two.
proc measure::sndr_db {samples signal_bin} {
    set powers [bin_powers $samples]
    set signal [signal_power $powers $signal_bin]
    set rest 0.0
    set half [expr {[llength $powers] - 1}]
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $signal_bin} continue
        set rest [expr {$rest + [lindex $powers $k] * ($k == $half ? 0.5 : 1.0)}]
    }
    if {$rest <= 0.0} {
        set rest [expr {$signal * 1e-30}]
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

# SETTLING
# Time from start until the waveform last leaves the band of tolerance times
# the step around its final value. The step is the final value less the
# value at start. The final value is the last point, or, where a reference
# line {slope intercept} is given, that line at each time, so a slow drift
# of the held value is not read as settling.
proc measure::settle_time {points start tolerance {reference {}}} {
    if {[llength $points] < 3} {
        error "measure: settling needs at least 3 points"
    }
    set inside {}
    foreach point $points {
        lassign $point time value
        if {$time >= $start} {lappend inside $point}
    }
    if {[llength $inside] < 3} {
        error "measure: fewer than 3 points after the start at $start"
    }
    if {[llength $reference] == 0} {
        set reference [list 0.0 [lindex $inside end 1]]
    }
    lassign $reference slope intercept
    set initial [lindex $inside 0 1]
    set band [expr {abs($tolerance * ($intercept + $slope * [lindex $inside end 0] - $initial))}]
    if {$band == 0.0} {
        error "measure: the waveform makes no step"
    }
    set settled [lindex $inside 0 0]
    set previous [lindex $inside 0]
    foreach point [lrange $inside 1 end] {
        lassign $previous time_before value_before
        lassign $point time value
        set error_before [expr {$value_before - $intercept - $slope * $time_before}]
        set error [expr {$value - $intercept - $slope * $time}]
        if {abs($error_before) > $band} {
            # crossing into the band, found by linear interpolation
            set target [expr {$error_before < 0 ? -$band : $band}]
            if {$error != $error_before && abs($error) <= $band} {
                set settled [expr {$time_before + ($target - $error_before) * ($time - $time_before) / ($error - $error_before)}]
            } else {
                set settled $time
            }
        }
        set previous $point
    }
    # The last tenth of the window must stay within half the band, so a
    # waveform still moving at its end is not taken as settled.
    set tail_start [expr {[lindex $inside end 0] - 0.1 * ([lindex $inside end 0] - [lindex $inside 0 0])}]
    foreach point $inside {
        lassign $point time value
        if {$time >= $tail_start && abs($value - $intercept - $slope * $time) > 0.5 * $band} {
            error "measure: the waveform has not settled by the end of its window"
        }
    }
    return [expr {$settled - $start}]
}

# STEP SETTLING
# Settling of a stretched hold that starts at start, judged against a line
# through 40 to 100 ns of the hold, so that a slow drift of the held value
# is not read as settling. Returns the settling time and the line as
# {slope intercept}.
proc measure::step_settling {points start tolerance} {
    set line [line_fit $points [expr {$start + 40e-9}] [expr {$start + 100e-9}]]
    set early {}
    foreach point $points {
        if {[lindex $point 0] <= $start + 100e-9} {lappend early $point}
    }
    return [list [settle_time $early $start $tolerance $line] $line]
}

# STRAIGHT LINE
# Least-squares line through the waveform between two times, as {slope
# intercept} in volts a second and volts.
proc measure::line_fit {points from to} {
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    set count 0
    foreach point $points {
        lassign $point time value
        if {$time < $from || $time > $to} continue
        set sum_t [expr {$sum_t + $time}]
        set sum_v [expr {$sum_v + $value}]
        set sum_tt [expr {$sum_tt + $time * $time}]
        set sum_tv [expr {$sum_tv + $time * $value}]
        incr count
    }
    if {$count < 3} {
        error "measure: fewer than 3 points between $from and $to"
    }
    set spread [expr {$count * $sum_tt - $sum_t * $sum_t}]
    if {$spread <= 0.0} {
        error "measure: the points between $from and $to share one time"
    }
    set slope [expr {($count * $sum_tv - $sum_t * $sum_v) / $spread}]
    return [list $slope [expr {($sum_v - $slope * $sum_t) / $count}]]
}

# DROOP
# Least-squares slope of the waveform between two times, in volts a second.
proc measure::droop_slope {points from to} {
    return [lindex [line_fit $points $from $to] 0]
}

# LOGIC LEVELS
# Times at which one column crosses the threshold, as {time rising} pairs,
# found by linear interpolation between records.
proc measure::crossings {rows column threshold} {
    set result {}
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne ""} {
            lassign $previous time_before value_before
            set above_before [expr {$value_before > $threshold}]
            set above [expr {$value > $threshold}]
            if {$above != $above_before} {
                set at [expr {$time_before + ($threshold - $value_before) * ($time - $time_before) / ($value - $value_before)}]
                lappend result [list $at $above]
            }
        }
        set previous [list $time $value]
    }
    return $result
}

# Widths of the whole high pulses of one column, rise to fall
proc measure::high_pulses {rows column threshold} {
    set widths {}
    set risen {}
    foreach crossing [crossings $rows $column $threshold] {
        lassign $crossing time rising
        if {$rising} {
            set risen $time
        } elseif {$risen ne ""} {
            lappend widths [expr {$time - $risen}]
            set risen {}
        }
    }
    return $widths
}

# The shortest of a list of pulse widths as a share of the longest, so that
# a pulse cut short shows against the whole ones whatever the corner
proc measure::shortest_share {widths} {
    if {[llength $widths] < 2} {
        error "measure: a share needs at least two pulses, got [llength $widths]"
    }
    set longest [tcl::mathfunc::max {*}$widths]
    if {$longest <= 0} {
        error "measure: no pulse has a width"
    }
    return [expr {[tcl::mathfunc::min {*}$widths] / double($longest)}]
}

# The most crossings that any one of the columns makes between two rising
# edges of the clock column, counting from the first rising edge
proc measure::most_edges_per_cycle {rows clock_column columns threshold} {
    set rises {}
    foreach crossing [crossings $rows $clock_column $threshold] {
        lassign $crossing time rising
        if {$rising} {lappend rises $time}
    }
    if {[llength $rises] < 2} {
        error "measure: fewer than two clock rises to bound a cycle"
    }
    set most 0
    foreach column $columns {
        set times {}
        foreach crossing [crossings $rows $column $threshold] {
            lappend times [lindex $crossing 0]
        }
        for {set cycle 0} {$cycle < [llength $rises] - 1} {incr cycle} {
            set from [lindex $rises $cycle]
            set to [lindex $rises [expr {$cycle + 1}]]
            set count 0
            foreach time $times {
                if {$time >= $from && $time < $to} {incr count}
            }
            if {$count > $most} {set most $count}
        }
    }
    return $most
}

# DEVICE STRESS
# Largest |Vgs|, |Vgd| or |Vds| over the supply. columns maps each node to
# its column in rows, and a node named 0 is ground. devices is a list of
# {name drain gate source}. Returns the ratio, the device, the pair and the
# time of the worst record.
proc measure::terminal_stress {rows columns devices supply} {
    if {$supply <= 0.0} {
        error "measure: the supply must be positive, got $supply"
    }
    foreach device $devices {
        foreach node [lrange $device 1 3] {
            if {$node ne "0" && ![dict exists $columns $node]} {
                error "measure: node $node of [lindex $device 0] was not recorded"
            }
        }
    }
    set worst [list 0.0 {} {} {}]
    foreach row $rows {
        foreach device $devices {
            lassign $device name drain gate source
            foreach node [list $drain $gate $source] key {drain gate source} {
                set volt($key) [expr {$node eq "0" ? 0.0 : [lindex $row [dict get $columns $node]]}]
            }
            foreach {pair a b} {gs gate source gd gate drain ds drain source} {
                set ratio [expr {abs($volt($a) - $volt($b)) / $supply}]
                if {$ratio > [lindex $worst 0]} {
                    set worst [list $ratio $name $pair [lindex $row 0]]
                }
            }
        }
    }
    return $worst
}

# NETLISTS
# Kit devices of one subcircuit in a SPICE file, or of the top level when
# cell is empty, each as a dict: name, nodes and model (the subcircuit it
# places, the last word before the parameters). Continuation lines are
# joined and trailing ; or $ comments dropped.
proc measure::spice_devices {path {cell ""}} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set inside [expr {$cell eq ""}]
    set seen $inside
    set devices {}
    foreach line [split $text \n] {
        regsub {\s[;$].*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {$cell ne "" && [string equal -nocase [lindex $words 1] $cell]}]
            if {$inside} {set seen 1}
        } elseif {$first eq ".ends"} {
            set inside [expr {$cell eq ""}]
        } elseif {$inside && [string match x* $first]} {
            set plain [lsearch -all -inline -not [lrange $words 1 end] *=*]
            if {[llength $plain] < 2} {
                error "measure: cannot read the device line '$line' of $path"
            }
            lappend devices [dict create name [lindex $words 0] \
                nodes [lrange $plain 0 end-1] model [lindex $plain end]]
        }
    }
    if {!$seen} {
        error "measure: no subcircuit $cell in $path"
    }
    return $devices
}

# MOS devices of one subcircuit in a SPICE file, as {name drain gate source}
proc measure::subcircuit_mos {path cell} {
    set devices {}
    foreach device [spice_devices $path $cell] {
        if {[regexp -nocase {^sg13_lv_[np]mos$} [dict get $device model]]
            && [llength [dict get $device nodes]] == 4} {
            lappend devices [list [dict get $device name] {*}[lrange [dict get $device nodes] 0 2]]
        }
    }
    if {[llength $devices] == 0} {
        error "measure: no MOS device in $cell of $path"
    }
    return $devices
}

# WORST CASE
# The value farthest from zero, sign kept.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {set worst $value}
    }
    return $worst
}

package provide sika::measure 1.0
