drc off
units microns
cellname rename (UNNAMED) sika_sampler
load sika_sampler

set gds_file build/layout/sika_sampler.gds
set ports {BOTP BOTN TOPP TOPN OUTP OUTN VCM VCMI PH1 PH1B PH1C VDD VSS}

# GEOMETRY
source layout/geometry.tcl

# vias from M2 up to metal (level + 1), with pads for the minimum areas
proc stack {x y level} {
    for {set n 2} {$n <= $level} {incr n} {via $n $x $y}
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$level >= 3} {rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
}

# TopVia1 from M5 to TopMetal1, with a TopMetal1 pad of the minimum width
proc topvia {x y} {
    box values [snap [expr {$x - 0.31}]]um [snap [expr {$y - 0.31}]]um [snap [expr {$x + 0.31}]]um [snap [expr {$y + 0.31}]]um
    units internal
    sg13g2::via5_draw
    units microns
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# DEVICES
# A row of fingers from the kit's generator, centred on (x, y), with its
# gate contacts on one side (top or bottom) joined by an M1 bar. Returns
# the stripe centres and the y of the active's bottom, its top and the bar.
proc fingers {model w l nf side x y} {
    set top [expr {$side eq "top"}]
    set cell [magic::gencell_makecell sg13g2::sg13_lv_${model}mos w $w l $l nf $nf \
        guard 0 viagate 0 viasrc 0 viadrn 0 topc $top botc [expr {!$top}] doports 0]
    place $cell $x $y
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set shift [expr {$top ? -0.095 : 0.095}]
    set bottom [expr {$y + $shift - $w / 2.0}]
    set upper [expr {$y + $shift + $w / 2.0}]
    set bar [expr {$top ? $upper + 0.22 : $bottom - 0.22}]
    set reach [expr {max($l / 2.0, 0.13)}]
    rect metal1 [expr {[lindex $stripes 0] + $pitch / 2.0 - $reach}] [expr {$bar - 0.08}] \
        [expr {[lindex $stripes end] - $pitch / 2.0 + $reach}] [expr {$bar + 0.08}]
    # a narrow stripe's contact alone is below the M1 minimum area
    if {$w < 0.6} {
        foreach stripe $stripes {
            rect metal1 [expr {$stripe - 0.13}] [expr {$bottom + 0.07}] [expr {$stripe + 0.13}] [expr {$upper - 0.07}]
        }
    }
    return [list $stripes $bottom $upper $bar]
}

proc substrate_ring {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sg13g2::subconn_guard_draw
}

proc well_ring {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    sg13g2::nwell_draw
}

# A ring side reaches a supply rail over an M2 strap
proc strap {x y rail} {
    via 1 $x $y
    wire metal2 0.3 [list $x $y $rail $y]
    stack $rail $y 3
}

# FLOORPLAN
# The two capacitors flank the axis x = 0. The top-plate switches lie
# above them and the bottom-plate (calibration) switches below, each group
# on the axis with the P side to the left.
set cap_w 25.77
set cap_x 14.5
set plate [expr {$cap_w / 2.0 + 0.6}]
set top_plate [expr {$cap_w / 2.0 - 0.2}]
set rail_vss 29.5
set rail_vdd 31.0
set stack_x 4.1

set y_top_stack 14.5
set y_top [expr {$y_top_stack + 5.7}]
set y_vcmi [expr {$y_top + 6.3}]
set y_short [expr {$y_top + 9.0}]
set y_out [expr {$y_short + 4.3}]
set y_short_p [expr {$y_short + 8.6}]

set y_bottom_stack -14.6
set y_cal [expr {$y_bottom_stack - 2.4}]
set y_cal_p [expr {$y_cal - 5.3}]
set y_vcm [expr {$y_cal_p - 2.75}]
set y_inv_p [expr {$y_cal_p - 4.0}]
set y_inv_n [expr {$y_inv_p - 3.1}]

# SAMPLING CAPACITORS
set mim [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_w doports 0]
foreach side {-1 1} {place $mim [expr {$side * $cap_x}] 0}

# TOP-PLATE SWITCHES
# One active strip holds the three PH1 switches: VCMI, TOPP, TOPN, VCMI.
# TOPP and TOPN share their inner stripes with the equalising switch, so
# each top plate sees a single junction. The gates are contacted on the far
# side from the capacitors, which keeps PH1 away from the top-plate wires.
lassign [fingers n 10 0.13 3 top 0 $y_top] stripes bottom upper bar
foreach side {-1 1} vcmi [list [lindex $stripes 0] [lindex $stripes 3]] \
    top [list [lindex $stripes 1] [lindex $stripes 2]] {
    # top plate: M2 out under the strip, then a stack to the TopMetal1 tab
    set stack [expr {$side * $stack_x}]
    via 1 $top [expr {$bottom + 0.3}]
    wire metal2 0.2 [list $top [expr {$bottom + 0.3}] $top $y_top_stack $stack $y_top_stack]
    stack $stack $y_top_stack 4
    topvia $stack $y_top_stack
    rect metal6 [expr {$stack - 0.82}] $top_plate [expr {$stack + 0.82}] [expr {$y_top_stack + 0.82}]

    via 1 $vcmi [expr {$upper - 0.4}]
    wire metal2 0.2 [list $vcmi [expr {$upper - 0.4}] $vcmi $y_vcmi]
    via 2 $vcmi $y_vcmi
}
wire metal3 0.3 [list -1.3 $y_vcmi 1.3 $y_vcmi]
set label(VCMI) [list metal3 -1.1 $y_vcmi]

# OUTPUT SHORT
lassign [fingers n 4 0.5 1 bottom 0 $y_short] outputs short_bottom short_upper short_bar
via 1 0 $bar
via 1 0 $short_bar
wire metal2 0.2 [list 0 $bar 0 $short_bar]
set label(PH1) [list metal2 0 [expr {$bar + 0.7}]]
lassign [fingers p 8 0.5 1 top 0 $y_short_p] - short_p_bottom short_p_upper short_p_bar
via 1 0 $short_p_bar
wire metal2 0.2 [list 0 $short_p_bar 0 [expr {$short_p_bar + 3.3}]]
set label(PH1B) [list metal2 0 [expr {$short_p_bar + 3.1}]]
foreach side {-1 1} x $outputs port {OUTP OUTN} {
    via 1 $x [expr {$short_upper - 0.3}]
    via 1 $x [expr {$short_p_bottom + 0.3}]
    wire metal2 0.2 [list $x [expr {$short_upper - 0.3}] $x [expr {$short_p_bottom + 0.3}]]
    via 2 $x $y_out
    wire metal3 0.3 [list $x $y_out [expr {$side * 5.0}] $y_out]
    set label($port) [list metal3 [expr {$side * 4.8}] $y_out]
}

# north wells and ties
set north_well [list -1.6 [expr {$short_p_bottom - 1.0}] 1.6 [expr {$short_p_bar + 1.0}]]
well_ring {*}$north_well
set north_ring [list -3.0 [expr {$y_top_stack - 0.8}] 3.0 [expr {[lindex $north_well 3] + 1.5}]]
substrate_ring {*}$north_ring
foreach side {-1 1} {
    strap [expr {$side * 3.0}] $y_short [expr {$side * $rail_vss}]
    strap [expr {$side * 1.6}] $y_short_p [expr {$side * $rail_vdd}]
}

# CALIBRATION SHORT
# Both strips read VCM, BOTP, BOTN, VCM. The NMOS gates are contacted
# below their strip and the PMOS gates below theirs, where the local
# inverter's output joins them in M1.
lassign [fingers n 2 0.5 3 bottom 0 $y_cal] cal cal_bottom cal_upper cal_bar
lassign [fingers p 4 0.5 3 bottom 0 $y_cal_p] - cal_p_bottom cal_p_upper cal_p_bar
foreach side {-1 1} vcm [list [lindex $cal 0] [lindex $cal 3]] \
    plate_x [list [lindex $cal 1] [lindex $cal 2]] port {BOTP BOTN} {
    # bottom plate: an M5 tab below the capacitor, down to M2
    set stack [expr {$side * $stack_x}]
    rect metal5 [expr {$stack - 0.5}] [expr {$y_bottom_stack - 0.31}] [expr {$stack + 0.5}] [expr {-$plate + 0.01}]
    stack $stack $y_bottom_stack 4
    via 1 $plate_x [expr {$y_cal + 0.1}]
    via 1 $plate_x [expr {$y_cal_p + 0.1}]
    wire metal2 0.2 [list $stack $y_bottom_stack $plate_x $y_bottom_stack $plate_x [expr {$y_cal_p + 0.1}]]
    set label($port) [list metal5 $stack [expr {$y_bottom_stack + 0.4}]]

    via 1 $vcm [expr {$y_cal + 0.1}]
    via 1 $vcm [expr {$y_cal_p + 0.1}]
    wire metal2 0.2 [list $vcm [expr {$y_cal + 0.1}] $vcm $y_vcm]
    via 2 $vcm $y_vcm
}
wire metal3 0.3 [list -1.62 $y_vcm 1.62 $y_vcm]
set label(VCM) [list metal3 1.0 $y_vcm]

# PH1C INVERTER
lassign [fingers p 1 0.13 1 bottom 0 $y_inv_p] inv_p inv_p_bottom inv_p_upper inv_p_bar
lassign [fingers n 0.5 0.13 1 top 0 $y_inv_n] inv_n inv_n_bottom inv_n_upper inv_n_bar
set inverter_out [lindex $inv_p 0]
rect metal1 [expr {$inverter_out - 0.13}] [expr {$inv_p_upper - 0.1}] [expr {$inverter_out + 0.13}] $cal_p_bar
via 1 $inverter_out [expr {$y_inv_p + 0.1}]
via 1 $inverter_out [expr {$inv_n_bottom + 0.2}]
wire metal2 0.2 [list $inverter_out [expr {$y_inv_p + 0.1}] $inverter_out [expr {$inv_n_bottom + 0.2}]]

# PH1C reaches the NMOS bar between the strips and both inverter gates,
# round the west side of the PMOS well
set input 0.85
foreach bar [list $inv_p_bar $inv_n_bar] {
    rect metal1 -0.13 [expr {$bar - 0.08}] [expr {$input + 0.15}] [expr {$bar + 0.08}]
    via 1 $input $bar
}
wire metal2 0.2 [list $input $inv_p_bar $input $inv_n_bar]
via 1 0 $cal_bar
via 2 0 $cal_bar
rect metal2 -0.1 [expr {$cal_bar - 0.4}] 0.1 [expr {$cal_bar + 0.35}]
via 2 $input $inv_p_bar
# the stub east crosses BOTN and VCM as the line west crosses BOTP and VCM
wire metal3 0.3 [list 1.8 $cal_bar -3.0 $cal_bar -3.0 $inv_p_bar $input $inv_p_bar]
set label(PH1C) [list metal3 -3.0 [expr {($cal_bar + $inv_p_bar) / 2.0}]]

# south wells and ties
set south_well [list -2.3 [expr {$inv_p_bar - 0.8}] 2.3 [expr {$cal_p_upper + 0.8}]]
well_ring {*}$south_well
set south_ring [list -3.7 [expr {$inv_n_bottom - 0.75}] 3.7 [expr {$cal_upper + 0.75}]]
substrate_ring {*}$south_ring
rect metal1 [lindex $inv_p 1] [expr {$y_inv_p - 0.08}] [lindex $south_well 2] [expr {$y_inv_p + 0.08}]
rect metal1 [lindex $inv_n 1] [expr {$y_inv_n - 0.18}] [lindex $south_ring 2] [expr {$y_inv_n - 0.02}]
foreach side {-1 1} {
    strap [expr {$side * 3.7}] $y_cal [expr {$side * $rail_vss}]
    strap [expr {$side * 2.3}] $y_cal_p [expr {$side * $rail_vdd}]
}

# SUPPLY RAILS
# One pair on each side, so the two halves see the same metal
foreach side {-1 1} {
    foreach rail [list $rail_vss $rail_vdd] {
        rect metal4 [expr {$side * $rail - 0.4}] [expr {$y_cal_p - 0.6}] [expr {$side * $rail + 0.4}] [expr {$y_short_p + 0.6}]
    }
}
set label(VDD) [list metal4 [expr {-$rail_vdd}] 0]
set label(VSS) [list metal4 [expr {-$rail_vss}] 0]
set label(TOPP) [list metal6 [expr {-$stack_x}] [expr {$y_top_stack + 0.4}]]
set label(TOPN) [list metal6 $stack_x [expr {$y_top_stack + 0.4}]]

# PORTS
set index 0
foreach port $ports {
    lassign $label($port) layer x y
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $port c $layer
    select area label
    port make [incr index]
    select clear
}

# OUTPUT
gds write $gds_file
quit -noprompt
