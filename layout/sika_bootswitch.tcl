drc off
units microns
cellname rename (UNNAMED) sika_bootswitch
load sika_bootswitch

set output build/layout/sika_bootswitch.gds
set ports {VIN VOUT EN VDD VSS}

# GEOMETRY
source layout/geometry.tcl

# A stub joins a terminal at (x, y) to the track of its net: M2 from the
# device row below the channel, M4 from the capacitors.
proc stub {net x y layer} {
    lappend ::stubs [list $net [snap $x] [snap $y] $layer]
}

# DEVICE ROW
# Every device hangs from the row's top edge at y = 0 and is wired upwards
# into the channel. x is the cursor along the row.
set row_top 0.0
set stubs {}
set extblock {}
set x 0.0

# A transistor {n|p w l nf even odd gate}: even and odd are the nets of the
# even and odd diffusion stripes. The gate contacts sit on top, joined by an
# M1 bar that ends in the gate's via right of the last stripe.
proc mos {model w l nf even odd gate} {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${model}mos w $w l $l nf $nf \
        guard 0 viagate 0 viasrc 0 viadrn 0 topc 1 botc 0 doports 0]
    set step [expr {$l + 0.38}]
    set first [expr {$::x + ($model eq "p" ? 0.31 : 0) + 0.15}]
    set last [expr {$first + $nf * $step}]
    set upper $::row_top
    set cy [expr {$upper - $w / 2.0 + 0.095}]
    place $cell [expr {($first + $last) / 2.0}] $cy

    set bar [expr {$upper + 0.22}]
    set gate_x [expr {$last + 0.6}]
    rect metal1 [expr {$first + $step / 2.0 - 0.13}] [expr {$bar - 0.08}] [expr {$gate_x + 0.15}] [expr {$bar + 0.08}]
    via 1 $gate_x $bar
    stub $gate $gate_x $bar m2

    set top [expr {$upper - 0.22}]
    for {set j 0} {$j <= $nf} {incr j} {
        set stripe [expr {$first + $j * $step}]
        via 1 $stripe $top
        stub [expr {$j % 2 ? $odd : $even}] $stripe $top m2
    }
    set bottom [expr {$upper - $w - 0.2 - ($model eq "p" ? 0.31 : 0)}]
    set ::x [expr {$gate_x + 0.15 + ($model eq "p" ? 0.31 : 0) + 0.45}]
    return $bottom
}

# A poly resistor {w l count first last}: count upright rppd segments in
# series, joined at alternate ends, so an even count brings both ends to
# the top. A single segment's lower end comes up in M2 beside its body.
# Each joint adds two heads (140 ohm) to the drawn value, 2.6% on XRB and
# 3.3% on XRM.
proc res {w l count first last} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0 doports 0]
    set head [expr {$l / 2.0 + 0.24}]
    set cy [expr {$::row_top - $head - 0.19}]
    set pitch 1.4
    for {set k 0} {$k < $count} {incr k} {
        set cx [expr {$::x + 0.45 + $k * $pitch}]
        place $cell $cx $cy
        # Magic writes no EXTBlock for rppd, so it goes in as a mask hint.
        lappend ::extblock [expr {$cx - $w / 2.0 - 0.18}] [expr {$cy - $l / 2.0 - 0.61}] \
            [expr {$cx + $w / 2.0 + 0.18}] [expr {$cy + $l / 2.0 + 0.61}]
        if {$k > 0} {
            set y [expr {$cy + ($k % 2 ? -$head : $head)}]
            rect metal2 [expr {$cx - $pitch}] [expr {$y - 0.18}] $cx [expr {$y + 0.18}]
        }
    }
    stub $first [expr {$::x + 0.45}] [expr {$cy + $head}] m2
    set end [expr {$::x + 0.45 + ($count - 1) * $pitch}]
    if {$count % 2} {
        rect metal2 [expr {$end - 0.1}] [expr {$cy - $head - 0.18}] [expr {$end + 0.8}] [expr {$cy - $head + 0.18}]
        stub $last [expr {$end + 0.7}] [expr {$cy - $head}] m2
        set end [expr {$end + 0.7}]
    } else {
        stub $last $end [expr {$cy + $head}] m2
    }
    set ::x [expr {$end + 1.05}]
    return [expr {$cy - $l / 2.0 - 0.61}]
}

# A block of devices in a tie ring: substrate (VSS) or an n-well tied to
# net. The ring's pin is an M2 stub at its top left corner.
proc block {kind net devices} {
    set x1 $::x
    set ::x [expr {$::x + 0.8}]
    set bottom 0
    foreach device $devices {
        set bottom [expr {min($bottom, [{*}$device])}]
    }
    set ring [list $x1 [expr {$bottom - 0.7}] [expr {$::x + 0.25}] [expr {$::row_top + 1.05}]]
    lassign $ring rx1 ry1 rx2 ry2
    box values [snap $rx1]um [snap $ry1]um [snap $rx2]um [snap $ry2]um
    if {$kind eq "well"} {sg13g2::nwell_draw} else {sg13g2::subconn_guard_draw}
    set pin [expr {$rx1 + 0.3}]
    via 1 $pin $ry2
    rect metal1 [expr {$rx1 - 0.08}] [expr {$ry2 - 0.105}] $pin [expr {$ry2 + 0.105}]
    stub $net $pin $ry2 m2
    set ::x [expr {$rx2 + 2.0}]
    return $ring
}

# CAPACITORS
# A MiM {w top bottom top_pin bottom_pin} centred at (cx, cy). Both plates
# come out on the side that faces the channel (side 1 above it, -1 below)
# at the pin offsets given from the centre. The bottom plate leaves in
# Metal5, the top plate in TopMetal1 down to Metal5, and both drop in
# Metal4 to their tracks.
proc cap {cx cy w top bottom top_pin bottom_pin side} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w doports 0]
    place $cell $cx $cy
    set edge [expr {$cy - $side * ($w / 2.0 + 0.6)}]
    set pin [expr {$edge - $side * 1.6}]
    set xb [snap [expr {$cx + $bottom_pin}]]
    set xt [snap [expr {$cx + $top_pin}]]
    rect metal5 [expr {$xb - 0.5}] [expr {$pin - $side * 0.3}] [expr {$xb + 0.5}] [expr {$edge + $side * 0.3}]
    rect metal6 [expr {$xt - 0.82}] [expr {$pin - $side * 0.82}] [expr {$xt + 0.82}] [expr {$cy - $side * ($w / 2.0 - 1.0)}]
    rect metal5 [expr {$xt - 0.5}] [expr {$pin - 0.5}] [expr {$xt + 0.5}] [expr {$pin + 0.5}]
    box values [snap [expr {$xt - 0.31}]]um [snap [expr {$pin - 0.31}]]um [snap [expr {$xt + 0.31}]]um [snap [expr {$pin + 0.31}]]um
    units internal
    sg13g2::via5_draw
    units microns
    foreach x [list $xb $xt] net [list $bottom $top] {
        via 4 $x $pin
        rect metal4 [expr {$x - 0.2}] [expr {$pin - 0.2}] [expr {$x + 0.2}] [expr {$pin + 0.2}]
        stub $net $x $pin m4
    }
}

# ROW
# The switch, the boost devices on g and bt, and the plate reset sit at the
# left under the boost capacitor, so g and bt stay short. The delay chain
# and the resistors follow to the right.
set blocks {}
lappend blocks [block sub VSS {
    {mos n 7 0.13 6 VIN VOUT g}
    {res 0.5 5.5 1 VIN bi}
    {mos n 2 0.13 1 bb bi g}
    {mos n 1 0.13 1 bb x g}
    {mos n 1 0.13 1 bb x enbuf}
    {mos n 4 0.13 2 enbuf g vh}
    {mos n 5 0.13 2 VSS bb rst}
}]
set boost_well [block well bt {
    {mos p 7 0.13 2 bt g x}
    {mos p 2 0.13 1 bt vh g}
}]
lappend blocks $boost_well
lappend blocks [block well vh {
    {mos p 3 0.13 2 vh x enbuf}
    {mos p 2 0.13 2 vh enbuf enb_late}
    {mos p 3 0.13 1 vh enb_late en_early}
    {mos p 2 0.13 1 vh en_early enb}
    {mos p 2 0.13 1 vh enb EN}
    {mos p 3 0.13 1 vh rst EN}
}]
lappend blocks [block sub VSS {
    {mos n 3 0.13 2 VSS enbuf enb_late}
    {mos n 2 0.13 1 VSS enb_late en_early}
    {mos n 1 0.13 1 VSS en_early enb}
    {mos n 1 0.13 1 vl enb EN}
    {mos n 1 0.13 1 vl reset_tail EN}
    {res 0.5 7.5 4 rst reset_tail}
    {res 0.5 6 1 VDD vh}
    {res 0.5 7.25 8 vh vl}
    {res 0.5 6 1 vl VSS}
}]
set row_bottom [tcl::mathfunc::min {*}[lmap ring $blocks {lindex $ring 1}]]

# CHANNEL
# One M3 track a net, rows listed from the device row upwards, with the
# nets of a row side by side. EN and the delay stages keep a row of ground,
# vh or nothing between neighbours in the chain. Side by side, a stage's
# edge coupled onto the next one and kicked MNS1 over the supply. g lies
# beside bt, whose coupling moves with the boost and takes nothing from it.
set rows {
    {VOUT bi bt en_early VDD}
    {g reset_tail}
    {VIN bb enb_late vl}
    {VSS}
    {x EN}
    {vh}
    {enbuf}
    {}
    {enb}
    {rst}
}
set track_pitch 0.9
set channel_bottom [expr {$row_top + 1.05 + 0.8}]
set level $channel_bottom
foreach nets $rows {
    foreach net $nets {dict set track $net [snap $level]}
    set level [expr {$level + $track_pitch}]
}
set channel_top [expr {$level - $track_pitch + 0.8}]

# CAPACITORS ABOVE AND BELOW
# CB's top-plate pin lands over the boost well, its bottom-plate pin over
# the plate reset. The rail capacitors follow it above the channel, and the
# small ones hang below the row.
lassign $boost_well well_x1 - well_x2
set cb_w 30.0
set cap_x [expr {($well_x1 + $well_x2) / 2.0 - 8.0 - $cb_w / 2.0 - 0.6}]
foreach {w top top_pin bottom_pin} [list $cb_w bt 8.0 3.5 26 vh 6.5 -6.5 18 vl 4.5 -4.5] {
    set cx [expr {$cap_x + $w / 2.0 + 0.6}]
    cap $cx [expr {$channel_top + 2.8 + $w / 2.0 + 0.2}] $w $top [expr {$top eq "bt" ? "bb" : "VSS"}] $top_pin $bottom_pin 1
    set cap_x [expr {$cx + $w / 2.0 + 0.6 + 2.0}]
}

# A small MiM's top plate is narrower than twice the TopMetal1 tab, so its
# tab comes down from the middle.
foreach {w top top_pin bottom_pin place} [list 8 bb 2.0 -2.0 [lindex $blocks 0 0] \
        3.6 x 0 -1.3 [lindex $blocks 2 0] 2.6 enb 0 -1.3 [lindex $blocks 3 0]] {
    set cx [expr {$place + 1.0 + $w / 2.0 + 0.6}]
    cap $cx [expr {$row_bottom - 2.8 - $w / 2.0 - 0.2}] $w $top VSS $top_pin $bottom_pin -1
}

# WIRING
# Two M4 stubs that would meet stop the script, since nothing else keeps
# the capacitor pins apart.
foreach item $stubs {
    lassign $item net x y layer
    if {$layer ne "m4"} continue
    set level [dict get $track $net]
    foreach other $stubs {
        lassign $other other_net other_x other_y other_layer
        if {$other eq $item || $other_layer ne "m4" || abs($other_x - $x) >= 0.6} continue
        set other_level [dict get $track $other_net]
        if {min($y, $level) < max($other_y, $other_level) && min($other_y, $other_level) < max($y, $level)} {
            error "sika_bootswitch: the M4 stubs of $net and $other_net meet at x = $x"
        }
    }
}

# stubs, with a via onto the track
foreach item $stubs {
    lassign $item net x y layer
    set level [dict get $track $net]
    if {$layer eq "m2"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$level + 0.15}]
        via 2 $x $level
    } else {
        rect metal4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $level
        via 3 $x $level
    }
    dict lappend reach $net $x
}

# tracks, a port's with a bare stretch at its left end for the label
dict for {net level} $track {
    set xs [dict get $reach $net]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - ($net in $ports ? 1.25 : 0.25)}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect metal3 $x1 [expr {$level - 0.15}] $x2 [expr {$level + 0.15}]
}

# PORTS
set index 0
foreach port $ports {
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach $port]] - 0.8}]
    set y [dict get $track $port]
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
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
