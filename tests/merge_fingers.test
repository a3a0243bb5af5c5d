package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tcl merge_fingers.tcl]
source $script
set cases [file join $here cases merge]

proc lines_of {name} {
    set channel [open [file join $::cases $name] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# MERGING
test merge-fingers {parallel fingers become one device, a turned finger with its junctions swapped, the rest kept} -body {
    join [merge_fingers::merge [lines_of fingers.spice]] \n
} -result [join {
    {* three fingers of one device, one turned round, and a device of its own}
    {.subckt cell A B G VSS}
    {X0 A G B VSS sg13_lv_nmos w=6u l=0.5u ng=3 as=7p ad=6p ps=20u pd=18u pre_layout=0}
    {X3 A G B VSS sg13_lv_nmos w=2u l=1u ng=1 as=2p ad=1p ps=6u pd=4u pre_layout=0}
    {Cw0 A B 1e-15}
    {.ends cell}
} \n]

test merge-length {fingers of another length stay apart} -body {
    llength [lsearch -all [merge_fingers::merge [lines_of fingers.spice]] *sg13_lv_nmos*]
} -result 2

# REFUSALS
test merge-garbled {a value that cannot be read fails} -body {
    merge_fingers::merge [lines_of garbled.spice]
} -returnCodes error -match glob -result {*cannot read the value 2x*}

test merge-multiplier {a device with a multiplier fails rather than lose it} -body {
    merge_fingers::merge [lines_of multiplier.spice]
} -returnCodes error -match glob -result {*a multiplier*}

test merge-missing {a missing netlist fails} -body {
    exec tclsh $script [file join $cases no_such.spice] [file join [temporaryDirectory] merged.spice]
} -returnCodes error -match glob -result {*no_such.spice*}

test merge-no-mos {a netlist with no MOS fails} -body {
    exec tclsh $script [file join $cases no_mos.spice] [file join [temporaryDirectory] merged.spice]
} -returnCodes error -match glob -result {*holds no MOS*}

cleanupTests
