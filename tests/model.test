package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl model.tcl]
set cases [file join $here cases model]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Held samples of 0.4 sin(2 pi f t + 17 deg), taken at 575.05 ns plus
# delay and every 50 ns after
proc held_sine {delay count} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {575.05e-9 + $n * 50e-9 + $delay}]
        lappend samples [expr {0.4 * sin(2 * $pi * 9.0625e6 * $time + 17 * $pi / 180) + 1e-3}]
    }
    return $samples
}

# SAMPLING DELAY
test delay-late {a sample taken 0.7 ns after the edge gives 0.7 ns} -body {
    set delay [model::sampling_delay [held_sine 0.7e-9 16] 9.0625e6 17 575.05e-9 50e-9]
    near $delay 0.7e-9 1e-13
} -result 1

test delay-early {a sample taken 0.3 ns before the edge gives -0.3 ns} -body {
    set delay [model::sampling_delay [held_sine -0.3e-9 16] 9.0625e6 17 575.05e-9 50e-9]
    near $delay -0.3e-9 1e-13
} -result 1

test delay-short {three samples are too few for a fit} -body {
    model::sampling_delay [held_sine 0 3] 9.0625e6 17 575.05e-9 50e-9
} -returnCodes error -match glob -result {*at least 4 samples*}

# SAMPLED CHARGE
# Rows of a network whose bottom plate follows 0.4 sin(2 pi f t) and whose
# top plate floats from edge + sample with k = 0.9, read every 0.1 ns
proc network_rows {sample k edges} {
    set pi [expr {acos(-1)}]
    set rows {}
    foreach edge $edges {
        set held [expr {0.4 * sin(2 * $pi * 5.3125e6 * ($edge + $sample))}]
        for {set n 0} {$n <= 100} {incr n} {
            set time [expr {$edge + $n * 0.1e-9}]
            set bottom [expr {0.4 * sin(2 * $pi * 5.3125e6 * $time)}]
            set top [expr {$time < $edge + $sample ? 0.0 : $k * ($bottom - $held)}]
            lappend rows [list $time $bottom $top]
        }
    }
    return $rows
}

proc network_edges {} {
    set edges {}
    for {set n 0} {$n < 16} {incr n} {
        lappend edges [expr {125.05e-9 + $n * 50e-9}]
    }
    return $edges
}

test network-delay {a top plate that floats 0.2 ns after each edge gives a delay of 0.2 ns} -body {
    set edges [network_edges]
    set samples [model::network_samples [network_rows 0.2e-9 0.9 $edges] $edges 1e-9 8e-9]
    near [model::sampling_delay $samples 5.3125e6 0.0 [lindex $edges 0] 50e-9] 0.2e-9 1e-13
} -result 1

test network-later {floating 0.5 ns after each edge reads later than 0.2 ns, by 0.3 ns} -body {
    set edges [network_edges]
    set early [model::network_samples [network_rows 0.2e-9 0.9 $edges] $edges 1e-9 8e-9]
    set late [model::network_samples [network_rows 0.5e-9 0.5 $edges] $edges 1e-9 8e-9]
    near [expr {[model::sampling_delay $late 5.3125e6 0.0 [lindex $edges 0] 50e-9] \
        - [model::sampling_delay $early 5.3125e6 0.0 [lindex $edges 0] 50e-9]}] 0.3e-9 1e-13
} -result 1

test network-no-follow {top plates that stay still fail} -body {
    set edges [network_edges]
    model::network_samples [network_rows 0.2e-9 0.0 $edges] $edges 1e-9 8e-9
} -returnCodes error -match glob -result {*do not follow*}

test network-empty {an edge with no points in its window fails} -body {
    model::network_samples [network_rows 0.2e-9 0.9 [network_edges]] [list 2e-6] 1e-9 8e-9
} -returnCodes error -match glob -result {*fewer than 3 points*}

# GAIN CURVE
proc curve_rows {offset gain k3 k5} {
    set rows {}
    for {set n -60} {$n <= 60} {incr n} {
        set vout [expr {$n * 0.01}]
        lappend rows [list 0 $vout [expr {$offset + $vout / $gain + $k3 * $vout ** 3 + $k5 * $vout ** 5}]]
    }
    return $rows
}

test curve-known {gain, cubic and fifth-order terms come back, offset aside} -body {
    lassign [model::gain_curve [curve_rows 2e-4 800.0 -0.002 0.03] 0.45] gain k3 k5
    list [near $gain 800.0 1e-6] [near $k3 -0.002 1e-9] [near $k5 0.03 1e-8]
} -result {1 1 1}

test curve-span {points beyond the span are left out of the fit} -body {
    set rows [curve_rows 0 500.0 0 0]
    lappend rows {0 0.9 1.0} {0 -0.9 -1.0}
    near [lindex [model::gain_curve $rows 0.45] 0] 500.0 1e-6
} -result 1

test curve-few {fewer than eight points within the span fail} -body {
    model::gain_curve {{0 0.1 0.0001} {0 0.2 0.0002} {0 0.9 0.1}} 0.45
} -returnCodes error -match glob -result {*fewer than 8*}

test curve-inverted {an input that falls as the output rises fails} -body {
    model::gain_curve [curve_rows 0 -800.0 0 0] 0.45
} -returnCodes error -match glob -result {*no positive slope*}

# TRIM STEP
proc trim_rows {start step count} {
    set rows {}
    for {set code 0} {$code < $count} {incr code} {
        lappend rows [list $code [expr {$start - $step * $code}]]
    }
    return $rows
}

test trim-known {a fixture step of 1 mV with beta 0.5 is 1 mV, code 0 lies 32 steps above code 32} -body {
    lassign [model::trim_step [trim_rows 0.02 1e-3 64] 0.5] step above below
    list [near $step 1e-3 1e-12] [near $above 32e-3 1e-12] [near $below 31e-3 1e-12]
} -result {1 1 1}

test trim-beta {the fixture's feedback factor of 1/2 is scaled to the hold's} -body {
    near [lindex [model::trim_step [trim_rows 0 1e-3 64] 0.95] 0] [expr {0.5e-3 / 0.95}] 1e-12
} -result 1

test trim-short {a sweep that lost code 63 fails} -body {
    model::trim_step [trim_rows 0 1e-3 63] 0.95
} -returnCodes error -match glob -result {*lacks code 63*}

test trim-every-eighth {codes 0, 8 ... 56 and 63 give the same step} -body {
    set rows {}
    foreach code {0 8 16 24 32 40 48 56 63} {
        lappend rows [list $code [expr {0.02 - 1e-3 * $code}]]
    }
    near [lindex [model::trim_step $rows 0.5] 0] 1e-3 1e-12
} -result 1

# DECKS
test deck-includes {header and cells follow the title, a leaf cell's own file goes} -body {
    set deck [model::deck [file join $cases bench.sp] /h/header.spice /h/cells.spice]
    lrange [split $deck \n] 0 4
} -result {{model test: a bench with a leaf cell} {.include /h/header.spice} {.include /h/cells.spice} {.include /work/x/sika_track.spice} {vdd vdd 0 1.2}}

test deck-inline {a project file that the deck includes is written in} -body {
    lrange [split [model::deck [file join $cases outer.sp] h n] \n] 3 4
} -result {{* PART} {rpart a 0 1k}}

test deck-edit {an edit that matches once is made} -body {
    set deck [model::deck [file join $cases bench.sp] h n {{\.csparam records=64} {.csparam records=16}}]
    regexp -line {^\.csparam records=16$} $deck
} -result 1

test deck-edit-missing {an edit that matches nothing fails} -body {
    model::deck [file join $cases bench.sp] h n {{\.csparam samples=64} {.csparam samples=16}}
} -returnCodes error -match glob -result {*0 matches*}

test deck-edit-twice {an edit that matches twice fails} -body {
    model::deck [file join $cases bench.sp] h n {{vdd} {vcc}}
} -returnCodes error -match glob -result {*matches of*}

test deck-missing {a missing deck fails} -body {
    model::deck [file join $cases no_such.sp] h n
} -returnCodes error -match glob -result {*cannot read*}

# FIGURES
test figures-last {numbers are read, the last of a name wins, words are not numbers} -body {
    model::figures "beta = 0.9\nbeta = 0.95\nnote = none\nron_054 = 36.0\n"
} -result {beta 0.95 ron_054 36.0}

test figure-missing {a figure that was not printed fails} -body {
    model::figure {beta 0.95} noise_uv noise
} -returnCodes error -match glob -result {*printed no noise_uv*}

# DIFFERENCE
test difference-both-orders {the largest difference is found wherever it stands} -body {
    list [near [model::largest_difference {0.1 0.2 0.3} {0.1 0.25 0.29}] 0.05 1e-12] \
         [near [model::largest_difference {0.1 0.25 0.29} {0.1 0.2 0.3}] 0.05 1e-12] \
         [near [model::largest_difference {0.3 0.2 0.1} {0.29 0.2 0.13}] 0.03 1e-12]
} -result {1 1 1}

test difference-lengths {records of unequal length are not compared} -body {
    model::largest_difference {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*can't be compared*}

cleanupTests
