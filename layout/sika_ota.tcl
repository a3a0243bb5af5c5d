drc off
units microns
cellname rename (UNNAMED) sika_ota
load sika_ota

set output build/layout/sika_ota.gds
set trunk_step 0.6
set track_widths {VDD 0.8 VSS 0.8}
set trunk_widths {VDD 1.6 VSS 1.6}
set ports {INP INN OUTP OUTN VCM VCMI IBIAS ITRIM TRIMP TRIMN PH1 PH1B PH2 PH2B VDD VSS CMFB CMCTL}

# GEOMETRY
proc snap {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    if {$::pass ne "draw"} return
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc via {level x y} {
    if {$::pass ne "draw"} return
    set x [snap $x]
    set y [snap $y]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    # the kit's via procedures read the box in internal units
    units internal
    if {$level == 1} {sg13g2::via1_draw horz} else {sg13g2::via${level}_draw}
    units microns
}

proc place {cell x y} {
    if {$::pass ne "draw"} return
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
}

# An M2 stub runs from (x, y) to the track of its net in the channel above
# (u) or below (d) the band row.
proc stub {dir net x y} {
    set channel $::band.$dir
    dict incr ::channels($channel) $net
    lappend ::stubs [list $channel $net [snap $x] [snap $y]]
}

proc extent {x1 y1 x2 y2} {
    upvar 1 box area
    lassign $area ax1 ay1 ax2 ay2
    set area [list [expr {min($ax1, $x1)}] [expr {min($ay1, $y1)}] [expr {max($ax2, $x2)}] [expr {max($ay2, $y2)}]]
}

# DEVICES
# A transistor unit: {n|p w l nf even odd gate sides}. even and odd are the
# nets of the generator's even and odd diffusion stripes, and sides holds the
# stub directions of the even stripes, the odd stripes and the gate.
proc mos {x0 cy spec} {
    lassign $spec model w l nf even odd gate sides
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${model}mos w $w l $l nf $nf \
        guard 0 viagate 0 topc 1 botc 1 doports 0]
    set step [expr {$l + 0.38}]
    set first [expr {$x0 + 0.15}]
    set last [expr {$first + $nf * $step}]
    place $cell [expr {($first + $last) / 2.0}] $cy

    # gate bars, via on the side of the gate stub
    set gate_x [expr {$last + 0.6}]
    foreach side {1 -1} {
        set y [expr {$cy + $side * ($w / 2.0 + 0.22)}]
        rect metal1 [expr {$first + $step / 2.0 - 0.13}] [expr {$y - 0.08}] [expr {$gate_x + 0.15}] [expr {$y + 0.08}]
    }
    set gate_side [string index $sides 2]
    set y [expr {$cy + ($gate_side eq "u" ? 1 : -1) * ($w / 2.0 + 0.22)}]
    via 1 $gate_x $y
    stub $gate_side $gate $gate_x $y

    # stripes
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$first + $j * $step}]
        set dir [string index $sides [expr {$j % 2}]]
        set net [expr {$j % 2 ? $odd : $even}]
        stub $dir $net $x [expr {$cy + ($dir eq "u" ? 1 : -1) * ($w / 2.0 - 0.25)}]
        # a narrow stripe's contact alone is below the M1 minimum area
        if {$w < 0.5} {rect metal1 [expr {$x - 0.22}] [expr {$cy - 0.105}] [expr {$x + 0.22}] [expr {$cy + 0.105}]}
    }
    set well [expr {$model eq "p" ? 0.31 : 0}]
    return [list [expr {$x0 - $well}] [expr {$cy - $w / 2.0 - 0.37}] [expr {$gate_x + 0.15}] [expr {$cy + $w / 2.0 + 0.37}]]
}

# A MiM unit: {cap w top bottom ?flip?}. Both plates reach M2 through via
# stacks below the capacitor, the top plate's on the right unless flipped.
# The top plate comes down in TopMetal1 beside the bottom plate.
proc cap {x0 cy spec} {
    lassign $spec kind w top bottom flip
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w doports 0]
    set cx [expr {$x0 + 1.0 + $w / 2.0}]
    place $cell $cx $cy
    set plate [expr {$cy - $w / 2.0 - 0.6}]
    set pin [expr {$plate - 1.6}]
    set side [expr {$flip eq "flip" ? -1 : 1}]
    set xb [snap [expr {$cx - $side * $w / 4.0}]]
    set xt [snap [expr {$cx + $side * $w / 4.0}]]
    rect metal5 [expr {$xb - 0.5}] [expr {$pin - 0.3}] [expr {$xb + 0.5}] [expr {$plate + 0.3}]
    rect metal6 [expr {$xt - 0.82}] [expr {$pin - 0.82}] [expr {$xt + 0.82}] [expr {$cy - $w / 2.0 + 1.0}]
    if {$::pass eq "draw"} {
        box values [snap [expr {$xt - 0.31}]]um [snap [expr {$pin - 0.31}]]um [snap [expr {$xt + 0.31}]]um [snap [expr {$pin + 0.31}]]um
        units internal
        sg13g2::via5_draw
        units microns
    }
    foreach x [list $xb $xt] net [list $bottom $top] {
        stack $x $pin 4
        stub d $net $x $pin
    }
    return [list $x0 [expr {$pin - 0.82}] [expr {$x0 + $w + 2.0}] [expr {$cy + $w / 2.0 + 0.6}]]
}

# vias from metal (level + 1) down to M2, with pads for the minimum areas
proc stack {x y level} {
    for {set n $level} {$n >= 2} {incr n -1} {via $n $x $y}
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$level >= 3} {rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    lappend ::obstacles [list $x $y]
}

# An rppd unit: {res w l top bottom}, drawn upright. The top terminal jogs
# right in M2 and comes down beside the body.
proc res {x0 cy spec} {
    lassign $spec kind w l top bottom
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    set cx [expr {$x0 + $w / 2.0 + 0.3}]
    place $cell $cx $cy
    set head [expr {$l / 2.0 + 0.24}]
    set jog [expr {$cx + 1.2}]
    rect metal2 [expr {$cx - 0.1}] [expr {$cy + $head - 0.1}] [expr {$jog + 0.1}] [expr {$cy + $head + 0.1}]
    stub d $top $jog [expr {$cy + $head}]
    stub d $bottom $cx [expr {$cy - $head}]

    # Magic writes no EXTBlock for rppd, so it goes in as a mask hint.
    lappend ::extblock [expr {$cx - $w / 2.0 - 0.18}] [expr {$cy - $l / 2.0 - 0.61}] \
        [expr {$cx + $w / 2.0 + 0.18}] [expr {$cy + $l / 2.0 + 0.61}]
    return [list $x0 [expr {$cy - $l / 2.0 - 0.61}] [expr {$jog + 0.2}] [expr {$cy + $l / 2.0 + 0.61}]]
}

# BLOCKS
# A block is a row of units in a guard ring: {kind net dir units}. Kind n is
# a substrate ring, p an n-well with its ring, iso an isolated p-well (ring
# net) in a deep n-well tied to VDD, cap and res as their units. A p2 block
# holds two rows, the upper one wired up and the lower one down. dir is the
# side of the ring's stub.
proc block {x0 cy spec} {
    lassign $spec kind net dir units
    set rows [list $units]
    if {$kind eq "p2"} {
        set rows $units
        set kind p
    }
    set box [list 1e9 1e9 -1e9 -1e9]
    set height 0
    if {[llength $rows] == 2} {
        set height [expr {[lindex $rows 0 0 1] / 2.0 + [lindex $rows 1 0 1] / 2.0 + 1.6}]
    }
    foreach row $rows offset [list [expr {$height / 2.0}] [expr {-$height / 2.0}]] {
        set x [expr {$x0 + 1.0}]
        foreach unit $row {
            set shape [[expr {$kind in {cap res} ? $kind : "mos"}] $x [expr {$cy + $offset}] $unit]
            extent {*}$shape
            set x [expr {[lindex $shape 2] + ($kind in {cap res} ? 1.6 : 0.45)}]
        }
    }
    lassign $box x1 y1 x2 y2
    if {$kind eq "cap"} {return $box}

    set ring [list [expr {$x1 - 0.8}] [expr {$y1 - 0.7}] [expr {$x2 + 0.7}] [expr {$y2 + 0.7}]]
    ring_pin $ring $dir $net
    if {$::pass eq "draw"} {
        box values {*}[lmap value $ring {string cat [snap $value] um}]
        if {$kind eq "p"} {sg13g2::nwell_draw} else {sg13g2::subconn_guard_draw}
    }
    set margin 0.5
    if {$kind eq "iso"} {
        set deep [lmap value $ring sign {-1 -1 1 1} {expr {$value + $sign * 1.5}}]
        if {$::pass eq "draw"} {
            box values {*}[lmap value $deep {string cat [snap $value] um}]
            sg13g2::deep_nwell_draw
            # The kit's ring overlaps nBuLay by less than nmosi.d asks.
            box values {*}[lmap value $deep sign {-1 -1 1 1} {string cat [snap [expr {$value + $sign * 0.425}]] um}]
            paint dnwell
        }
        set outer [lmap value $deep sign {-1 -1 1 1} {expr {$value + $sign * 0.03}}]
        ring_pin $outer u VDD
        set ring $outer
        set margin 1.0
    }
    return [lmap value $ring sign {-1 -1 1 1} {expr {$value + $sign * $margin}}]
}

proc ring_pin {ring dir net} {
    lassign $ring x1 y1 x2 y2
    set x [expr {$x1 + 0.3}]
    set y [expr {$dir eq "u" ? $y2 : $y1}]
    via 1 $x $y
    rect metal1 [expr {$x1 - 0.08}] [expr {$y - 0.105}] $x [expr {$y + 0.105}]
    stub $dir $net $x $y
}

# BANDS
# Each band is a row of blocks, packed from the left, with a routing channel
# below and above. The block named by its index lies on the axis x = 0.
# Bands are listed from the bottom.
proc band {axis args} {lappend ::bands [list $axis $args]}
proc mirror {units} {lreverse $units}
proc repeat {pattern args} {lmap letter [split $pattern ""] {dict get $args $letter}}
set bands {}

# sinks and bias mirrors
set sink_p {n 9.75 1 2 VSS TRIMP IBIAS dud}
set sink_n {n 9.75 1 2 VSS TRIMN IBIAS dud}
set bias_p [list {n 0.3 10 1 vlk VSS IBIAS udd} {n 3 1 1 vcpr VSS IBIAS udd} \
    {n 6 1 4 VSS pbtp IBIAS dud} {n 6 1 2 VSS nbtp IBIAS dud} {n 6 1 1 IBIAS VSS IBIAS ddd}]
set bias_n [list {n 6 1 1 vbp VSS IBIAS udd} {n 6 1 2 VSS nbtn IBIAS dud} \
    {n 6 1 4 VSS pbtn IBIAS dud} {n 3.85 1 1 vbref VSS IBIAS udd} \
    {n 1.8 1 1 ITRIM VSS IBIAS udd} {n 6 1 1 VCMI VSS IBIAS udd}]
band 1 [list n VSS d $bias_p] [list n VSS d [repeat ABBAABBA A $sink_p B $sink_n]] [list n VSS d $bias_n]

# NMOS cascodes and booster input pairs
set pair_p [repeat ABBA A {n 6 1 2 nbtp gnp nlsp duu} B {n 6 1 2 nbtp nbmp nlrp duu}]
set pair_n [repeat ABBA A {n 6 1 2 nbtn gnn nlsn duu} B {n 6 1 2 nbtn nbmn nlrn duu}]
set cascode [repeat ABBA A {n 6.5 0.5 2 OUTP TRIMP gnp udu} B {n 6.5 0.5 2 OUTN TRIMN gnn udu}]
band 2 \
    {iso pbtp d {{n 1.3 0.13 1 gpp pbtp topp udu} {n 1.3 0.13 1 pbmp pbtp vrp udu}}} \
    [list n VSS d $pair_p] [list n VSS d $cascode] [list n VSS d [mirror $pair_n]] \
    {iso pbtn d {{n 1.3 0.13 1 pbmn pbtn vrp udu} {n 1.3 0.13 1 gpn pbtn topn udu}}}

# input pair, level shifters, booster loads and booster capacitors
set load_p [concat \
    [repeat ABBA A {p 8 1 1 nbmp VDD nbmp ddd} B {p 8 1 1 gnp VDD nbmp ddd}] \
    [repeat CDDC C {p 7 0.5 2 VDD pbmp pbmp udd} D {p 7 0.5 2 VDD gpp pbmp udd}]]
set load_n [concat \
    [repeat ABBA A {p 8 1 1 nbmn VDD nbmn ddd} B {p 8 1 1 gnn VDD nbmn ddd}] \
    [repeat CDDC C {p 7 0.5 2 VDD pbmn pbmn udd} D {p 7 0.5 2 VDD gpn pbmn udd}]]
set dummy {p 7 0.13 1 tail tail tail}
set in_p {p 7 0.13 2 tail TRIMN INP}
set in_n {p 7 0.13 2 tail TRIMP INN}
set upper [repeat DABBAD D "$dummy uuu" A "$in_p uuu" B "$in_n uuu"]
set lower [repeat DBAABD D "$dummy ddd" A "$in_p ddd" B "$in_n ddd"]
band 4 \
    {cap - - {{cap 12 gpp VDD} {cap 12 gnp VSS}}} \
    [list p VDD u $load_p] \
    {p nlsp d {{p 8 0.5 6 nlsp VSS TRIMP udd}}} \
    {p nlrp d {{p 8 0.5 6 nlrp VSS vrn udd}}} \
    [list p2 tail u [list $upper $lower]] \
    {p nlrn d {{p 8 0.5 6 nlrn VSS vrn udd}}} \
    {p nlsn d {{p 8 0.5 6 nlsn VSS TRIMN udd}}} \
    [list p VDD u [mirror $load_n]] \
    {cap - - {{cap 12 gnn VSS flip} {cap 12 gpn VDD flip}}}

# PMOS cascodes, each half in its own wells, and level-shifter sources
set source_p [concat [repeat ABBA A {p 7 0.5 1 nlsp VDD vbp duu} B {p 7 0.5 1 nlrp VDD vbp duu}] \
    [list {p 7 0.5 1 vrn VDD vbp duu}]]
set source_n [concat [list {p 14 0.5 1 vbp VDD vbp duu}] \
    [repeat ABBA A {p 7 0.5 1 nlsn VDD vbp duu} B {p 7 0.5 1 nlrn VDD vbp duu}]]
set pcascode_p {p 9.75 0.25 2 topp OUTP gpp udd}
set pcascode_n {p 9.75 0.25 2 topn OUTN gpn udd}
band 2 \
    [list p VDD u $source_p] \
    [list p topp u [list $pcascode_p $pcascode_p]] \
    [list p topn u [repeat BBBB B $pcascode_n]] \
    [list p topp u [list $pcascode_p $pcascode_p]] \
    [list p VDD u $source_n]

# PMOS top devices
band 0 [list p VDD u [repeat ABBAABBAABBA A {p 7 0.5 2 VDD topp CMCTL udd} B {p 7 0.5 2 VDD topn CMCTL udd}]]

# CMFB switches, references and tail
set switch_p [list {n 0.5 0.5 1 OUTP crpo PH1 uuu} {n 0.5 0.5 1 crpc CMFB PH1 uuu} \
    {n 0.5 0.5 1 VCM crpo PH2 uuu} {n 0.5 0.5 1 crpc vbref PH2 uuu}]
set switch_n [list {n 0.5 0.5 1 OUTN crno PH1 uuu} {n 0.5 0.5 1 crnc CMFB PH1 uuu} \
    {n 0.5 0.5 1 VCM crno PH2 uuu} {n 0.5 0.5 1 crnc vbref PH2 uuu}]
set pswitch_p [list {p 1 0.5 1 OUTP crpo PH1B uuu} {p 1 0.5 1 crpc CMFB PH1B uuu} \
    {p 1 0.5 1 VCM crpo PH2B uuu} {p 1 0.5 1 crpc vbref PH2B uuu}]
set pswitch_n [list {p 1 0.5 1 OUTN crno PH1B uuu} {p 1 0.5 1 crnc CMFB PH1B uuu} \
    {p 1 0.5 1 VCM crno PH2B uuu} {p 1 0.5 1 crnc vbref PH2B uuu}]
set reference [list {p 10 0.5 1 vbref vlk vlk uuu} {p 6 0.25 1 vcpr vrp vcpr uuu} \
    {p 7 0.5 1 xref VDD vbref uuu} {p 6 0.25 1 vbref xref vcpr uuu}]
band 3 \
    [list n VSS d $switch_p] [list p VDD d $pswitch_p] \
    {p VDD d {{p 0.3 15 1 OUTP CMFB vlk uuu}}} \
    {p VDD d {{p 14 0.5 12 VDD tail vbp dud}}} \
    {p VDD d {{p 0.3 15 1 OUTN CMFB vlk uuu}}} \
    [list p VDD d $reference] \
    {p cmis d {{p 4.45 0.13 2 cmis VCMI VCMI ddd}}} \
    [list p VDD d [mirror $pswitch_n]] [list n VSS d [mirror $switch_n]]

# capacitors and resistors
band 1 \
    {cap - - {{cap 36.5 VCMI VSS}}} \
    {cap - - {{cap 8.16 crpo crpc} {cap 5.77 OUTP CMFB} {cap 16 OUTP OUTN flip} \
        {cap 5.77 OUTN CMFB flip} {cap 8.16 crno crnc flip}}} \
    {res VSS d {{res 0.5 40 vrn VSS} {res 0.5 34.6 VDD vrp} {res 1 53.8 VDD cmis}}} \
    {cap - - {{cap 10 vbref VSS}}}

# Blocks are drawn twice: a dry pass finds their sizes and the nets of each
# channel, and the second pass paints.
set pass measure
array set channels {}
set stubs {}
set obstacles {}
set extblock {}
set origins {}
set sizes {}
set shifts {}
foreach entry $bands {
    lassign $entry axis blocks
    set band [llength $sizes]
    set x 0
    set area [list 1e9 1e9 -1e9 -1e9]
    set starts {}
    foreach spec $blocks index [lsearch -all $blocks *] {
        lassign [block 0 0 $spec] x1 y1 x2 y2
        lappend starts [expr {$x - $x1}]
        if {$index == $axis} {lappend shifts [snap [expr {-$x - ($x2 - $x1) / 2.0}]]}
        lassign $area ax1 ay1 ax2 ay2
        set area [list 0 [expr {min($ay1, $y1)}] [expr {$x + $x2 - $x1}] [expr {max($ay2, $y2)}]]
        set x [expr {$x + $x2 - $x1 + 1.5}]
    }
    lappend origins $starts
    lappend sizes $area
}

# TRACKS
# Nets with the most stubs lie nearest the row.
proc track_width {net} {expr {[dict exists $::track_widths $net] ? [dict get $::track_widths $net] : 0.2}}
# The clock tracks keep to the far side of a channel, 2 um from the rest,
# because their coupling onto the held CMFB nodes moved the output common
# mode by 70 mV in hold.
set clocks {PH1 PH1B PH2 PH2B}
set clock_gap 2.0
proc clock_last {order} {
    set rest {}
    set clocked {}
    foreach {net count} $order {
        if {$net in $::clocks} {lappend clocked $net $count} else {lappend rest $net $count}
    }
    concat $rest $clocked
}

proc channel_height {channel} {
    set height 0.8
    if {[info exists ::channels($channel)]} {
        foreach net [dict keys $::channels($channel)] {
            set height [expr {$height + [track_width $net] + 0.4}]
            if {$net in $::clocks} {set gap $::clock_gap}
        }
    }
    if {[info exists gap]} {set height [expr {$height + $gap}]}
    return $height
}

set y 0
set centres {}
set track {}
foreach size $sizes band [lsearch -all $sizes *] {
    lassign $size x1 y1 x2 y2
    set bottom [expr {$y + [channel_height $band.d]}]
    set centre [snap [expr {$bottom - $y1}]]
    set top [expr {$centre + $y2}]
    lappend centres $centre
    foreach dir {d u} edge [list $bottom $top] sign {-1 1} {
        set channel $band.$dir
        set level [expr {$edge + $sign * 0.6}]
        set order {}
        if {[info exists channels($channel)]} {
            set order [clock_last [lsort -stride 2 -index 1 -integer -decreasing $channels($channel)]]
        }
        set apart 0
        foreach {net count} $order {
            if {$net in $clocks && !$apart} {
                set level [expr {$level + $sign * $clock_gap}]
                set apart 1
            }
            set half [expr {[track_width $net] / 2.0}]
            set level [expr {$level + $sign * ($half + 0.2)}]
            dict set track $channel $net [snap $level]
            set level [expr {$level + $sign * ($half + 0.2)}]
        }
    }
    set y [expr {$top + [channel_height $band.u] + 1.0}]
}

# DRAWING
set pass draw
set stubs {}
set obstacles {}
set extblock {}
foreach entry $bands starts $origins centre $centres shift $shifts band [lsearch -all $bands *] {
    set blocks [lindex $entry 1]
    foreach spec $blocks start $starts {
        block [expr {$start + $shift}] $centre $spec
    }
}

# TRUNKS
# A net in more than one channel gets an M4 trunk through its tracks, near
# the middle of its stubs and clear of the other trunks and via stacks.
set placed {}
foreach item $obstacles {
    lassign $item x y
    lappend placed [list $x 0.4 [expr {$y - 0.2}] [expr {$y + 0.2}]]
}
proc clear {x width y1 y2} {
    foreach item $::placed {
        lassign $item other_x other_width other_y1 other_y2
        if {abs($x - $other_x) < ($width + $other_width) / 2.0 + 0.4 && $y1 < $other_y2 + 0.4 && $other_y1 < $y2 + 0.4} {
            return 0
        }
    }
    return 1
}

set reach {}
foreach item $stubs {
    lassign $item channel net x
    dict lappend reach $net $channel
    dict lappend spread $net $x
}
proc span {net} {
    set found [lsort -unique [dict get $::reach $net]]
    set levels [lmap channel $found {dict get $::track $channel $net}]
    set xs [lsort -real [dict get $::spread $net]]
    set width [expr {[dict exists $::trunk_widths $net] ? [dict get $::trunk_widths $net] : 0.2}]
    list $found [tcl::mathfunc::min {*}$levels] [tcl::mathfunc::max {*}$levels] \
        [lindex $xs [expr {[llength $xs] / 2}]] $width
}

# The two halves' nets take mirrored trunks, the folding and booster nets
# first.
set pairs {TRIMP TRIMN gnp gnn gpp gpn OUTP OUTN INP INN topp topn nlsp nlsn nlrp nlrn
    nbtp nbtn pbtp pbtn nbmp nbmn pbmp pbmn crpo crno crpc crnc}
set trunks {}
foreach {left right} $pairs {
    lassign [span $left] found y1 y2 middle width
    if {[llength $found] < 2} continue
    lassign [span $right] other other_y1 other_y2 other_middle
    set middle [expr {($middle - $other_middle) / 2.0}]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_step}]
        if {$x < -0.3 && [clear $x $width $y1 $y2] && [clear [expr {-$x}] $width $other_y1 $other_y2]} break
    }
    lappend placed [list $x $width $y1 $y2] [list [expr {-$x}] $width $other_y1 $other_y2]
    dict set trunks $left [list $x $width $y1 $y2 $found]
    dict set trunks $right [list [expr {-$x}] $width $other_y1 $other_y2 $other]
}
foreach net [lsort [dict keys $reach]] {
    lassign [span $net] found y1 y2 middle width
    if {[llength $found] < 2 || [dict exists $trunks $net]} continue
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_step}]
        if {[clear $x $width $y1 $y2]} break
    }
    lappend placed [list $x $width $y1 $y2]
    dict set trunks $net [list $x $width $y1 $y2 $found]
}

dict for {net trunk} $trunks {
    lassign $trunk x width y1 y2 found
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$y1 - 0.25}] [expr {$x + $half}] [expr {$y2 + 0.25}]
    foreach channel $found {
        set level [dict get $track $channel $net]
        set thickness [track_width $net]
        for {set column [expr {$x - $half + 0.25}]} {$column <= $x + $half - 0.25 + 1e-6} {set column [expr {$column + 0.5}]} {
            for {set row [expr {$level - $thickness / 2.0 + 0.25}]} {$row <= $level + $thickness / 2.0 - 0.25 + 1e-6} {set row [expr {$row + 0.5}]} {
                via 3 $column $row
            }
        }
        if {$width < 0.5 || $thickness < 0.5} {via 3 $x $level}
        dict lappend spread_at $channel.$net [expr {$x - $half + 0.25}] [expr {$x + $half - 0.25}]
    }
}

# stubs and their vias
foreach item $stubs {
    lassign $item channel net x y
    set level [dict get $track $channel $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $level
    via 2 $x $level
    dict lappend spread_at $channel.$net $x
}

# tracks
dict for {channel nets} $track {
    dict for {net level} $nets {
        set xs [dict get $spread_at $channel.$net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {$x2 - $x1 < 1.0} {set x2 [expr {$x1 + 1.0}]}
        set half [expr {[track_width $net] / 2.0}]
        rect metal3 $x1 [expr {$level - $half}] $x2 [expr {$level + $half}]
    }
}

# PORTS
set index 0
foreach port $ports {
    set channel [lindex [dict get $reach $port] 0]
    set level [dict get $track $channel $port]
    set x [lindex [dict get $spread_at $channel.$port] 0]
    box values [snap $x]um [snap $level]um [snap $x]um [snap $level]um
    label $port c metal3
    select area label
    port make [incr index]
    select clear
}

# OUTPUT
# mask hints are read in internal units of 5 nm
box values 0 0 0 0
units internal
property MASKHINTS_EXTBLOCK [join [lmap value $extblock {expr {round($value * 200)}}]]
units microns
gds write $output
quit -noprompt
