# KIT CELLS
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

set mirror_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 8 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set cascode_unit [magic::gencell_makecell sg13g2::sg13_hv_pmos w 10 l 1 nf 2 botc 0 viasrc 0 viadrn 0 viagate 0]
set bias_pmos [magic::gencell_makecell sg13g2::sg13_hv_pmos w 1.25 l 4 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set bias_nmos [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 4 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set resistor_unit [magic::gencell_makecell sg13g2::rsil w 0.5 l 42.035 bar 0 guard 0 vias 0]

cellname create kat_core
load kat_core

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# Cuts are centred on (x, y). The 0.4 um pads meet the minimum metal area
# where two cuts are stacked.
proc via {level x y} {
    set metals [list metal1 metal2 metal3 metal4]
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $metals $level] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Tap strip: diffusion, a contact array 0.12 um inside it and metal1 over it.
proc tap {kind x1 y1 x2 y2} {
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

# BIPOLAR ARRAY
# 11 x 11 units with a ring of dummies. Q1 sits at columns and rows 2, 5 and 8,
# so its centroid is the array's centre. Every unit has base and collector
# joined by metal1 bars beside the emitter, and its emitter on the row's
# metal2 bar to VSS. A live unit lifts base and collector to its row's metal3
# track (VA or E2), a dummy drops them onto the emitter bar.
set npn_x0 10
set npn_y0 5
set npn_dx 7.2
set npn_dy 7.6
set npn_last 10
set vss_trunk_x 4.1
set cascode_x0 135.8
set cascode_dx 3.6
set e2_trunk_x 100.0
set va_offset 2.29
set e2_offset 3.09

for {set row 0} {$row <= $npn_last} {incr row} {
    set y [expr {$npn_y0 + $row * $npn_dy}]
    # the bottom bar runs on to the R2 taps, the top one to the bias NMOS sources
    set bar_end [expr {$row == 0 ? 138.5 : ($row == $npn_last ? 121.0 : $npn_x0 + $npn_last * $npn_dx + 0.925)}]
    rect metal2 [expr {$vss_trunk_x - 0.5}] [expr {$y - 0.785}] $bar_end [expr {$y + 0.77}]
    for {set column 0} {$column <= $npn_last} {incr column} {
        set x [expr {$npn_x0 + $column * $npn_dx}]
        place npn13G2 $x $y
        rect metal1 [expr {$x - 0.915}] [expr {$y - 1.26}] [expr {$x - 0.6}] [expr {$y + 1.25}]
        rect metal1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
        set dummy [expr {$row == 0 || $column == 0 || $row == $npn_last || $column == $npn_last}]
        if {$dummy} {
            via 1 [expr {$x + 0.7625}] $y
            continue
        }
        set q1 [expr {$row % 3 == 2 && $column % 3 == 2}]
        set track [expr {$y + ($q1 ? $va_offset : $e2_offset)}]
        rect metal1 [expr {$x - 0.3}] [expr {$y + 1.01}] [expr {$x + 0.3}] [expr {$y + 2.05}]
        via 1 $x [expr {$y + 1.85}]
        vwire metal2 $x [expr {$y + 1.85}] $track
        via 2 $x $track
    }
    if {$row > 0 && $row < $npn_last} {
        hwire metal3 [expr {$npn_x0 + $npn_dx}] $e2_trunk_x [expr {$y + $e2_offset}]
        via 3 $e2_trunk_x [expr {$y + $e2_offset}]
        if {$row % 3 == 2} {
            hwire metal3 [expr {$npn_x0 + $npn_dx}] $cascode_x0 [expr {$y + $va_offset}]
            via 3 $cascode_x0 [expr {$y + $va_offset}]
        }
    }
}
rect metal2 [expr {$vss_trunk_x - 0.5}] 2.7 [expr {$vss_trunk_x + 0.5}] [expr {$npn_y0 + $npn_last * $npn_dy + 0.77}]

# R2
# Twenty rsil units in series with a dummy at each end, all drawn alike and
# joined in a meander. VB enters at the top of unit 1, E2 leaves at the top of
# unit 20. Tap strips above and below carry VSS to the dummies.
set res_x0 95.0
set res_dx 2.0
set res_y0 26.0
set pad_top 21.22
set vb_link_y [expr {$res_y0 + 24.0}]
set e2_link_y [expr {$res_y0 + 25.0}]
set strip_low [expr {$res_y0 - 23.3}]
set strip_high [expr {$res_y0 + 22.3}]

for {set unit 0} {$unit <= 21} {incr unit} {
    set x [expr {$res_x0 + $unit * $res_dx}]
    place $resistor_unit $x $res_y0
    if {$unit == 0 || $unit == 21} {
        rect metal1 [expr {$x - 0.23}] [expr {$res_y0 + 21.14}] [expr {$x + 0.23}] [expr {$strip_high + 0.5}]
        rect metal1 [expr {$x - 0.23}] [expr {$strip_low + 0.5}] [expr {$x + 0.23}] [expr {$res_y0 - 21.14}]
        continue
    }
    set series [expr {$unit - 1}]
    if {$series < 19} {
        set y [expr {$series % 2 == 0 ? -$pad_top : $pad_top}]
        rect metal1 [expr {$x - 0.23}] [expr {$res_y0 + $y - 0.08}] [expr {$x + $res_dx + 0.23}] [expr {$res_y0 + $y + 0.08}]
    }
}
tap p [expr {$res_x0 - 1.5}] $strip_low [expr {$res_x0 + 21 * $res_dx + 1.0}] [expr {$strip_low + 1.0}]
tap p [expr {$res_x0 - 1.5}] $strip_high [expr {$res_x0 + 21 * $res_dx + 1.0}] [expr {$strip_high + 1.0}]
rect metal1 [expr {$res_x0 - 1.5}] $strip_low [expr {$res_x0 - 1.0}] [expr {$strip_high + 1.0}]
vwire metal2 [expr {$res_x0 - 1.25}] [expr {$strip_low + 0.5}] [expr {$npn_y0 - 0.5}]
via 1 [expr {$res_x0 - 1.25}] [expr {$strip_low + 0.5}]

foreach {unit link_y trunk_x} [list 1 $vb_link_y [expr {$cascode_x0 + $cascode_dx}] 20 $e2_link_y $e2_trunk_x] {
    set x [expr {$res_x0 + $unit * $res_dx}]
    rect metal1 [expr {$x - 0.23}] [expr {$res_y0 + 21.14}] [expr {$x + 0.23}] [expr {$res_y0 + 21.8}]
    via 1 $x [expr {$res_y0 + 21.55}]
    vwire metal2 $x [expr {$res_y0 + 21.55}] $link_y
    via 2 $x $link_y
    hwire metal3 $x $trunk_x $link_y
    via 3 $trunk_x $link_y
}
vwire metal4 $e2_trunk_x [expr {$npn_y0 + $npn_dy + $e2_offset}] [expr {$npn_y0 + 9 * $npn_dy + $e2_offset}]

# MIRROR
# Two rows of 10/8 units in one n-well. Row A holds M11 in the middle and the
# cascodes and MPB at its right end, row B is one slot shorter and offset by
# half a slot, so that every branch has two units in each row about one
# centre. Each row carries twelve metal2 tracks over the devices, and metal3
# joiners at the left tie the tracks of the two rows.
set slot 9.6
set row_a_y 106.1
set row_b_y 92.5
set mirror_x0 14.0
set row_a {D 1 3 5 7 9 11 9 7 5 3 1 D}
set row_b {D 9 7 5 3 1 1 3 5 7 9 D}
set track_of {1 0 3 1 5 2 7 3 9 4 11 5}
set vdd_track 6
set joiner_x {1 8.5 3 7.7 5 6.9 7 6.1 9 5.3 VDD 4.5 VG 3.7}

proc track_y {row_y track} {
    return [expr {$row_y - 4.4 + 0.8 * $track}]
}

foreach row_y [list $row_a_y $row_b_y] sequence [list $row_a $row_b] x0 [list $mirror_x0 [expr {$mirror_x0 + $slot / 2}]] {
    set count [llength $sequence]
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$x0 + $index * $slot}]
        set branch [lindex $sequence $index]
        place $mirror_unit $x $row_y
        via 1 [expr {$x + 4.19}] [track_y $row_y $vdd_track]
        if {$branch eq "D"} {
            via 1 [expr {$x - 4.19}] [track_y $row_y $vdd_track]
            rect metal1 [expr {$x + 3.7}] [expr {$row_y + 4.6}] [expr {$x + 4.32}] [expr {$row_y + 5.205}]
        } else {
            via 1 [expr {$x - 4.19}] [track_y $row_y [dict get $track_of $branch]]
        }
    }
    set first [expr {$x0 + $slot - 3.98}]
    set last [expr {$x0 + ($count - 2) * $slot + 3.98}]
    rect metal1 $first [expr {$row_y + 5.045}] $last [expr {$row_y + 5.205}]
    set gate_x [expr {$x0 + $slot}]
    rect metal1 [expr {$gate_x - 0.3}] [expr {$row_y + 4.99}] [expr {$gate_x + 0.3}] [expr {$row_y + 5.29}]
    via 1 $gate_x [expr {$row_y + 5.14}]
    hwire metal2 [dict get $joiner_x VG] $gate_x [expr {$row_y + 5.14}]
    via 2 [dict get $joiner_x VG] [expr {$row_y + 5.14}]

    set row_end [expr {$row_y == $row_a_y ? 158.2 : $x0 + ($count - 1) * $slot + 4.6}]
    tap hvn 8.8 [expr {$row_y + 6.0}] $row_end [expr {$row_y + 7.0}]
    rect metal1 [dict get $joiner_x VDD] [expr {$row_y + 6.3}] 8.8 [expr {$row_y + 6.7}]
    via 1 [expr {[dict get $joiner_x VDD] + 0.4}] [expr {$row_y + 6.5}]
    hwire metal2 [dict get $joiner_x VDD] [expr {[dict get $joiner_x VDD] + 0.4}] [expr {$row_y + 6.5}]
    via 2 [dict get $joiner_x VDD] [expr {$row_y + 6.5}]

    foreach net {1 3 5 7 9 VDD} {
        set track [expr {$net eq "VDD" ? $vdd_track : [dict get $track_of $net]}]
        set x_left [dict get $joiner_x $net]
        set x_right [expr {$x0 + ($count - 1) * $slot + 4.3}]
        if {$row_y == $row_a_y && $net ne "VDD"} {
            set x_right [expr {$cascode_x0 + $cascode_dx * [dict get $track_of $net]}]
        } elseif {$row_y == $row_a_y} {
            set x_right 157.2
        }
        hwire metal2 $x_left $x_right [track_y $row_y $track]
        via 2 $x_left [track_y $row_y $track]
    }
}
foreach net {1 3 5 7 9 VDD VG} {
    set x [dict get $joiner_x $net]
    vwire metal3 $x [track_y $row_b_y 0] [expr {$row_a_y + 6.5}]
}
rect nwell 8.1 [expr {$row_b_y - 6.0}] 158.9 [expr {$row_a_y + 7.7}]

# CASCODES AND BIAS
# MC1 to MC9 are drawn as two 10/1 fingers each, so that they fit the height
# of row A. Their sources sit on the branch tracks, and each drain pair goes
# down on metal4. VA and VB meet the bipolar array and R2 on these lines.
# Their drains leave in the order VA, VB, IR3, IBA, IBB.
for {set index 0} {$index < 5} {incr index} {
    set x [expr {$cascode_x0 + $cascode_dx * $index}]
    place $cascode_unit $x $row_a_y
    via 1 $x [track_y $row_a_y $index]
    set out_y [track_y $row_a_y 7]
    via 1 [expr {$x - 1.38}] $out_y
    via 1 [expr {$x + 1.38}] $out_y
    rect metal2 [expr {$x - 1.53}] [expr {$out_y - 0.19}] [expr {$x + 1.53}] [expr {$out_y + 0.19}]
    via 2 $x $out_y
    via 3 $x $out_y
    set bottom [expr {$index == 0 ? $npn_y0 + 2 * $npn_dy + $va_offset : ($index == 1 ? $vb_link_y : 1.0)}]
    vwire metal4 $x $bottom $out_y
    rect metal1 [expr {$x - 1.17}] [expr {$row_a_y + 5.045}] [expr {$x + 1.17}] [expr {$row_a_y + 5.205}]
}

set bias_x 154.8
set bias_y [expr {$row_a_y + 4.375}]
place $bias_pmos $bias_x $bias_y
rect metal1 [expr {$cascode_x0 - 1.17}] [expr {$row_a_y + 5.045}] [expr {$bias_x + 1.98}] [expr {$row_a_y + 5.205}]
rect metal1 [expr {$bias_x - 2.39}] [expr {$bias_y - 0.3}] [expr {$bias_x - 1.9}] [expr {$row_a_y + 5.205}]
rect metal1 [expr {$bias_x + 2.06}] [expr {[track_y $row_a_y $vdd_track] - 0.2}] [expr {$bias_x + 2.32}] [expr {$bias_y - 0.6}]
via 1 [expr {$bias_x + 2.19}] [track_y $row_a_y $vdd_track]

set nmos_y 74.0
set nmos_x1 110.0
set nmos_x2 118.0
set vcp_x [expr {$bias_x - 2.19}]
set nb_x 159.0
place $bias_nmos $nmos_x1 $nmos_y
place $bias_nmos $nmos_x2 $nmos_y
rect metal1 [expr {$nmos_x1 - 1.98}] [expr {$nmos_y + 2.045}] [expr {$nmos_x2 + 1.98}] [expr {$nmos_y + 2.205}]
rect metal1 [expr {$nmos_x1 - 2.32}] [expr {$nmos_y + 1.6}] [expr {$nmos_x1 - 1.9}] [expr {$nmos_y + 2.205}]

via 1 $vcp_x [expr {$bias_y - 0.1}]
via 2 $vcp_x [expr {$bias_y - 0.1}]
vwire metal3 $vcp_x [expr {$bias_y - 0.1}] [expr {$nmos_y + 1.0}]
hwire metal3 [expr {$nmos_x2 - 2.19}] $vcp_x [expr {$nmos_y + 1.0}]
via 2 [expr {$nmos_x2 - 2.19}] [expr {$nmos_y + 1.0}]
via 1 [expr {$nmos_x2 - 2.19}] [expr {$nmos_y + 1.0}]

hwire metal2 $mirror_x0 $nb_x [track_y $row_a_y 5]
via 2 $nb_x [track_y $row_a_y 5]
vwire metal3 $nb_x [track_y $row_a_y 5] [expr {$nmos_y - 1.0}]
hwire metal3 [expr {$nmos_x1 - 2.19}] $nb_x [expr {$nmos_y - 1.0}]
via 2 [expr {$nmos_x1 - 2.19}] [expr {$nmos_y - 1.0}]
via 1 [expr {$nmos_x1 - 2.19}] [expr {$nmos_y - 1.0}]

tap p [expr {$nmos_x1 - 2.6}] [expr {$nmos_y + 3.2}] [expr {$nmos_x2 + 2.6}] [expr {$nmos_y + 4.2}]
foreach x [list $nmos_x1 $nmos_x2] {
    via 1 [expr {$x + 2.19}] $nmos_y
    vwire metal2 [expr {$x + 2.19}] $nmos_y [expr {$npn_y0 + $npn_last * $npn_dy}]
    via 1 [expr {$x + 2.19}] [expr {$nmos_y + 3.7}]
}

# PORTS
proc port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
port_label VDD metal3 [dict get $joiner_x VDD] [expr {$row_a_y + 6.5}]
port_label VG metal3 [dict get $joiner_x VG] [expr {$row_a_y + 5.14}]
port_label VSS metal2 $vss_trunk_x 3.0
port_label VA metal4 $cascode_x0 [expr {$npn_y0 + 2 * $npn_dy + $va_offset}]
port_label VB metal4 [expr {$cascode_x0 + $cascode_dx}] $vb_link_y
foreach name {IR3 IBA IBB} index {2 3 4} {
    port_label $name metal4 [expr {$cascode_x0 + $cascode_dx * $index}] 1.0
}

# OUTPUT
file mkdir build/layout
gds write build/layout/kat_core.gds
quit -noprompt
