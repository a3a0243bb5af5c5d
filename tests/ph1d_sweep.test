package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl ph1d_sweep.tcl]
set cases [file join $here cases ph1d_sweep]

# Rows of time, VDD, PH1D and PH1C on a 25 ps grid. Each column is high
# from the start of each 50 ns period, falls linearly over its fall time
# from 10 ns and rises over its rise time from 30 ns. A fall in falls
# stands for one period, the last one for every period after.
proc clock_rows {periods supply ph1d_falls ph1d_rise ph1c_fall} {
    set rows {}
    set steps [expr {$periods * 2000}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * 25e-12}]
        set period [expr {$step / 2000}]
        set into [expr {($step % 2000) * 25e-12}]
        set index [expr {min($period, [llength $ph1d_falls] - 1)}]
        set row [list $time $supply]
        foreach fall [list [lindex $ph1d_falls $index] $ph1c_fall] rise [list $ph1d_rise $ph1d_rise] {
            lappend row [level $into $supply $fall $rise]
        }
        lappend rows $row
    }
    return $rows
}

proc level {into supply fall rise} {
    if {$into < 10e-9} {
        return $supply
    } elseif {$into < 10e-9 + $fall} {
        return [expr {$supply * (1.0 - ($into - 10e-9) / $fall)}]
    } elseif {$into < 30e-9} {
        return 0.0
    } elseif {$into < 30e-9 + $rise} {
        return [expr {$supply * ($into - 30e-9) / $rise}]
    }
    return $supply
}

proc in_ps {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

# FALL TIME
test fall-known {a linear fall over 400 ps reads 320 ps from 90% to 10%} -body {
    set rows [clock_rows 4 1.2 {400e-12} 1000e-12 400e-12]
    lmap fall [ph1d_sweep::fall_times $rows 2 1.2 0.0 1.0] {in_ps $fall}
} -result {320.0 320.0 320.0 320.0}

test fall-not-rise {the rise of 1 ns does not count, a fall of 1 ns does} -body {
    set slow_rise [ph1d_sweep::fall_summary [clock_rows 4 1.2 {400e-12} 1000e-12 400e-12] 2 1.2 0.0 1.0 4]
    set slow_fall [ph1d_sweep::fall_summary [clock_rows 4 1.2 {1000e-12} 400e-12 400e-12] 2 1.2 0.0 1.0 4]
    list [in_ps [lindex $slow_rise 0]] [in_ps [lindex $slow_fall 0]]
} -result {320.0 800.0}

test fall-factor-two {twice the fall reads twice the time} -body {
    in_ps [lindex [ph1d_sweep::fall_summary [clock_rows 4 1.2 {800e-12} 1000e-12 400e-12] 2 1.2 0.0 1.0 4] 0]
} -result 640.0

test fall-columns {PH1D and PH1C are read from their own columns} -body {
    set rows [clock_rows 4 1.2 {400e-12} 1000e-12 800e-12]
    list [in_ps [lindex [ph1d_sweep::fall_summary $rows 2 1.2 0.0 1.0 4] 0]] \
        [in_ps [lindex [ph1d_sweep::fall_summary $rows 3 1.2 0.0 1.0 4] 0]]
} -result {320.0 640.0}

test fall-low-supply {thresholds follow the supply given} -body {
    set rows [clock_rows 4 1.08 {400e-12} 1000e-12 400e-12]
    in_ps [lindex [ph1d_sweep::fall_summary $rows 2 1.08 0.0 1.0 4] 0]
} -result 320.0

test fall-from {falls before the start are left out} -body {
    set rows [clock_rows 4 1.2 {2000e-12 400e-12} 1000e-12 400e-12]
    list [lmap value [ph1d_sweep::fall_summary $rows 2 1.2 50e-9 1.0 3] {
        expr {$value < 1e-6 ? [in_ps $value] : $value}
    }] [in_ps [lindex [ph1d_sweep::fall_summary $rows 2 1.2 0.0 1.0 4] 0]]
} -result {{320.0 320.0 320.0 3} 640.0}

test fall-until {falls from the end on are left out, PH1C's calibration window} -body {
    set rows [clock_rows 4 1.2 {400e-12 400e-12 2000e-12} 1000e-12 400e-12]
    lmap value [ph1d_sweep::fall_summary $rows 2 1.2 0.0 100e-9 2] {
        expr {$value < 1e-6 ? [in_ps $value] : $value}
    }
} -result {320.0 320.0 320.0 2}

test fall-spread-both-orders {the shortest and longest fall are found in either order} -body {
    set early [ph1d_sweep::fall_summary [clock_rows 3 1.2 {400e-12 800e-12} 1000e-12 400e-12] 2 1.2 0.0 1.0 3]
    set late [ph1d_sweep::fall_summary [clock_rows 3 1.2 {800e-12 400e-12} 1000e-12 400e-12] 2 1.2 0.0 1.0 3]
    list [in_ps [lindex $early 1]] [in_ps [lindex $early 2]] [in_ps [lindex $late 1]] [in_ps [lindex $late 2]]
} -result {320.0 640.0 320.0 640.0}

test fall-dip {a dip that turns back above 90% is no fall} -body {
    set rows {{0 1.2 1.2 1.2} {1e-9 1.2 1.2 1.2} {1.5e-9 1.2 0.6 1.2} {2e-9 1.2 1.2 1.2}
              {3e-9 1.2 1.2 1.2} {3.5e-9 1.2 0.0 1.2} {5e-9 1.2 0.0 1.2}}
    lmap fall [ph1d_sweep::fall_times $rows 2 1.2 0.0 1.0] {in_ps $fall}
} -result 400.0

test fall-too-few {fewer falls than asked for fails} -body {
    ph1d_sweep::fall_summary [clock_rows 4 1.2 {400e-12} 1000e-12 400e-12] 2 1.2 0.0 1.0 5
} -returnCodes error -match glob -result {*4 falls*fewer than 5*}

test fall-no-supply {a supply of zero fails} -body {
    ph1d_sweep::fall_times {{0 0 0 0} {1e-9 0 0 0}} 2 0.0 0.0 1.0
} -returnCodes error -match glob -result {*supply must be positive*}

test phases-garbled {a phases file with a nan fails} -body {
    ph1d_sweep::read_phases [file join $cases phases_garbled.txt]
} -returnCodes error -match glob -result {*line 2*nan*}

test phases-short {a phases file with a short line fails} -body {
    ph1d_sweep::read_phases [file join $cases phases_short.txt]
} -returnCodes error -match glob -result {*line 2 has fewer than 4 columns*}

test phases-missing {a missing phases file fails} -body {
    ph1d_sweep::read_phases [file join $cases no_such_phases.txt]
} -returnCodes error -match glob -result {*cannot read*}

# DECK COPY
test deck-edit {the width goes on the instance, PH1D and PH1C are saved and written} -body {
    ph1d_sweep::edit_deck [files::read_text [file join $cases deck.sp]] 0.32
} -result [join {
    {* run at tt, 1.2 V, 27 C}
    {.include cells.spice}
    {.subckt sika_track CLK CAL VDD VSS}
    {xclockgen CLK CAL ph1 ph1b ph1d ph1c ph2 ph2b strobe VDD VSS sika_clockgen ph1d_wn=0.32}
    {xinswitchp INP botp ph1d VDD VSS sika_bootswitch}
    {.ends}
    {xdut clk cal vdd 0 sika_track}
    {.control}
    {save v(xdut.ph1d) v(xdut.ph1c)}
    {save v(outp) v(outn)}
    {tran 100p 1u}
    {set wr_singlescale}
    {wrdata phases.txt v(vdd) v(xdut.ph1d) v(xdut.ph1c)}
    {.endc}
    {.end}
    {}
} \n]

test deck-no-instance {a deck without the clock generator fails} -body {
    ph1d_sweep::edit_deck [files::read_text [file join $cases deck_none.sp]] 0.8
} -returnCodes error -match glob -result {*0 lines for the instance*}

test deck-two-instances {a deck with two clock generators fails} -body {
    ph1d_sweep::edit_deck [files::read_text [file join $cases deck_twice.sp]] 0.8
} -returnCodes error -match glob -result {*2 lines for the instance*}

test deck-continued {an instance that goes on over a second line fails} -body {
    ph1d_sweep::edit_deck [files::read_text [file join $cases deck_continued.sp]] 0.8
} -returnCodes error -match glob -result {*past one line*}

test deck-set-twice {an instance that already sets the width fails} -body {
    set text [ph1d_sweep::edit_deck [files::read_text [file join $cases deck.sp]] 0.8]
    ph1d_sweep::edit_deck $text 0.4
} -returnCodes error -match glob -result {*already sets ph1d_wn*}

test deck-bad-width {a width that is no positive number fails} -body {
    ph1d_sweep::edit_deck [files::read_text [file join $cases deck.sp]] -0.4
} -returnCodes error -match glob -result {*positive number*}

test cells-length {both pull-downs of the clock generator take the length, nothing else does} -body {
    set lines [split [ph1d_sweep::edit_cells [files::read_text [file join $cases cells.spice]] 0.2] \n]
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 7]
} -result {{Xph1dp PH1D ph1dp VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1} {Xph1dn PH1D ph1dp VSS VSS sg13_lv_nmos w={ph1d_wn*1e-6} l=0.2u ng=1} {Xph1cn PH1C ph1cp VSS VSS sg13_lv_nmos w={ph1d_wn*1e-6} l=0.2u ng=1} {Xph1dn A B 0 0 sg13_lv_nmos w=1u l=0.13u}}

test cells-one-driver {cells with only the PH1D pull-down fail} -body {
    ph1d_sweep::edit_cells [files::read_text [file join $cases cells_one.spice]] 0.2
} -returnCodes error -match glob -result {*1 PH1D and PH1C pull-downs, not two*}

test cells-bad-length {a length that is no positive number fails} -body {
    ph1d_sweep::edit_cells [files::read_text [file join $cases cells.spice]] 0
} -returnCodes error -match glob -result {*positive number*}

# POST AND RESULTS
test post-figures {gain and SFDR are read from post.tcl's output} -body {
    ph1d_sweep::parse_post [files::read_text [file join $cases post_good.txt]]
} -result {gain 0.99920 sfdr_dbc 95.01}

test post-missing {an SFDR that is no number fails} -body {
    ph1d_sweep::parse_post [files::read_text [file join $cases post_no_sfdr.txt]]
} -returnCodes error -match glob -result {*no sfdr_dbc*}

test results-failed-kept {a failed point stays in its place with its reason} -body {
    set points [list \
        [dict create width 1.2 length 0.13 status ok ph1d {205.04e-12 204e-12 206e-12 64} ph1c {180.0e-12 179e-12 181e-12 64} sfdr_dbc 95.013 gain 0.99921] \
        [dict create width 0.32 length 0.13 status FAILED reason "ngspice exited\nwith 1"] \
        [dict create width 0.15 length 0.2 status ok ph1d {812.36e-12 800e-12 820e-12 64} ph1c {700e-12 690e-12 710e-12 64} sfdr_dbc 61.5 gain 0.998]]
    ph1d_sweep::results_text {{generated by tcl/ph1d_sweep.tcl} {command: tclsh tcl/ph1d_sweep.tcl}} $points
} -result [join {
    {# generated by tcl/ph1d_sweep.tcl}
    {# command: tclsh tcl/ph1d_sweep.tcl}
    {# width_um length_um ph1d_fall_ps ph1c_fall_ps sfdr_dbc gain     status}
    {1.20     0.13      205.0        180.0        95.01    0.99921  ok}
    {0.32     0.13      -            -            -        -        FAILED: ngspice exited with 1}
    {0.15     0.20      812.4        700.0        61.50    0.99800  ok}
    {}
} \n]

cleanupTests
