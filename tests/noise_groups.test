package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl noise_groups.tcl]
set cases [file join $here cases noise]
set post [file join $here .. tcl post.tcl]

proc groups_of {bench} {
    noise_groups::groups [file join $::cases $bench] $::cases
}

# GROUPS
test groups-drawn-cells {the drawn OTA and switch get no quiet command and stay in the remainder} -body {
    set groups [groups_of hold.inc]
    list [lsort [dict keys $groups]] \
        [llength [lsearch -all -regexp [concat [dict get $groups switches] [dict get $groups dac]] {xota\.|xsw\.}]] \
        [join [lsort -unique [lmap command [dict get $groups rest] {lindex $command 1}]] " "]
} -result {{dac rest switches} 0 {@n.xota.xrref.nr1[sw_noise]=0 xota.xmin1:sg13g2_lv_pmos_psp xota.xmin2:sg13g2_lv_pmos_psp xota.xmsw:sg13g2_lv_nmos_psp xsw.xmain:sg13g2_lv_nmos_psp}}

test groups-nmos-model {an NMOS is quieted on the NMOS card, not the PMOS one} -body {
    lsort -unique [lmap command [dict get [groups_of hold.inc] dac] {lindex $command 1}]
} -result {xdac.xsrc:sg13g2_lv_pmos_psp}

test groups-switches {only the bench's own stand-in is a switch once the switch cell is drawn} -body {
    lsort -unique [lmap command [dict get [groups_of hold.inc] switches] {lindex $command 1}]
} -result {xstand:sg13g2_lv_nmos_psp}

test groups-one-parameter-a-command {every altermod sets one parameter} -body {
    set counts {}
    dict for {group commands} [groups_of hold.inc] {
        foreach command $commands {
            if {[lindex $command 0] eq "altermod"} {lappend counts [llength $command]}
        }
    }
    lsort -unique $counts
} -result 3

test groups-unknown-cell {a cell with no group fails} -body {
    groups_of unknown.inc
} -returnCodes error -match glob -result {*sika_newcell, which has no group*}

test groups-empty {a group with no device fails} -body {
    groups_of no_dac.inc
} -returnCodes error -match glob -result {*group dac has no noisy device*}

test groups-missing-cell {a cell whose file is missing fails} -body {
    groups_of missing_cell.inc
} -returnCodes error -match glob -result {*cannot read*sika_comparator.spice*}

# POST
test post-refused {a quiet command that ngspice refused fails the noise post} -body {
    exec tclsh $post noise [file join $here cases noise_refused]
} -returnCodes error -match glob -result {*refused 1 lines*no such device*}

test post-clean {a log with no refusal passes and says so} -body {
    exec tclsh $post noise [file join $here cases noise_clean]
} -result {quiet_refused = 0}

test post-no-log {a missing log fails} -body {
    exec tclsh $post noise [file join $here cases noise]
} -returnCodes error -match glob -result {*cannot read*run.log*}

cleanupTests
