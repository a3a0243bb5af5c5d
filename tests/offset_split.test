package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl offset_split.tcl]
set cases [file join $here cases offset_split]

# SCALED MODELS
test split-models {each variation is multiplied by mmscale, declared on both parameter lines} -body {
    set text [offset_split::scaled_models [files::read_text [file join $cases models.lib]]]
    list [regexp -all {mm_ok=1 mmscale=1} $text] [regexp -all {\*mmscale, \(mm_ok} $text] \
        [string match "*agauss(0, (sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12))*mmscale, (mm_ok != 1 ? 0 : 1))*" $text]
} -result {2 3 1}

test split-models-other {a file without both parameter lines fails} -body {
    offset_split::scaled_models ".subckt sg13_lv_nmos d g s b\n+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1\n.ends"
} -returnCodes error -result {offset_split: found 1 transistor parameter lines to scale, not the two of sg13_lv_nmos and sg13_lv_pmos}

# QUIETING
test split-pair {the input pair keeps its mismatch and every other transistor is quieted} -body {
    lassign [offset_split::quieted [files::read_text [file join $cases cells.spice]] pair] text kept
    list $kept [regexp -all {mmscale=1e-9} $text] [regexp -line {^X26 .*pre_layout=0$} $text] \
        [regexp -line {^X3 .* mmscale=1e-9$} $text] [regexp -line {^X20 VCMI VSS cap_cmim l=36.5u w=36.5u$} $text]
} -result {2 4 1 1 1}

test split-sinks {the folding sinks are the NMOS at IBIAS on TRIMP and TRIMN} -body {
    lassign [offset_split::quieted [files::read_text [file join $cases cells.spice]] sinks] text kept
    list $kept [regexp -line {^X14 .* mmscale=1e-9$} $text] [regexp -line {^X58 .*pre_layout=0$} $text]
} -result {2 1 1}

test split-comment {the scale goes before a comment} -body {
    lassign [offset_split::quieted [files::read_text [file join $cases cells.spice]] {}] text kept
    list $kept [regexp -line {^Xclkbp .* ng=1 mmscale=1e-9  \$ twice the nmos$} $text]
} -result {0 1}

cleanupTests
