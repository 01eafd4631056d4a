# Punctra common-mode buffer: rppd divider, PMOS input quad, mirror, bias row and enable devices (make layout)

set top punctra_cmbuf
source [file join [file dirname [info script]] common.tcl]

# Via stack from metal FROM up to metal TO, with 0.44 um pads
proc drop {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
        via via$level $x $y
    }
}

# Strip of a device without its own Metal2 up to Metal3, on a pad of the Metal2 minimum area
proc strip_tap {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
}

load punctra_cmbuf

# Floorplan in um: the divider centred on the origin, the transistor column east of it
set column 16.0
set bias_y -12.0
set pair_y -22.0
set mirror_y -31.0

# Vertical lanes in Metal4
set lane_ref 8.0
set lane_vdd 9.0
set lane_tail 22.5
set lane_mir 23.5
set lane_vcm 24.5
set east 27.0

# Strip centres of each device, from the generators' own pitch
proc divider_x {i} { expr {-4.41 + 0.98 * $i} }
proc bias_x {j} { expr {$::column - 4.14 + 1.38 * $j} }
proc pair_x {j} { expr {$::column - 3.52 + 0.88 * $j} }
proc pair_gate_x {k} { expr {$::column - 3.08 + 0.88 * $k} }
proc mirror_x {j} { expr {$::column - 2.76 + 1.38 * $j} }

# Device cells
set divider [generate rppd w 0.5 l 73 nx 10 bar 0 guard 1]
# Gate contacts at both ends, as in the core, against the pSD rules at open gate ends.
# The long-channel devices with joined gates get no Metal2 on their strips, because the
# generator ends those strips 0.15 um from its Metal2 gate bar (M2.b).
set bias_row [generate sg13_lv_pmos w 4 l 1 nf 6 guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0]
set quad [generate sg13_lv_pmos w 5 l 0.5 nf 8 guard 1 conn_gates 0 topc 1 botc 1]
set mirror [generate sg13_lv_nmos w 2 l 1 nf 4 guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0]

place $divider 0 0
place $bias_row $column $bias_y
place $quad $column $pair_y
place $mirror $column $mirror_y

# Divider: strips 1 to 8 hold R1 R2 R3 R4 R4 R3 R2 R1, strips 0 and 9 are dummies.
# The two units of each resistor meet at the top through nested Metal2 arcs.
foreach {a b level} {4 5 0 3 6 1 2 7 2 1 8 3} {
    set y [expr {38.2 + 0.6 * $level}]
    foreach i [list $a $b] {
        set x [divider_x $i]
        rect metal2 [expr {$x - 0.15}] 36.6 [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    rect metal2 [expr {[divider_x $a] - 0.15}] [expr {$y - 0.15}] [expr {[divider_x $b] + 0.15}] [expr {$y + 0.15}]
}

# Dummies at both ends straight onto the vss ring. The kit's end pads alone
# are under the Metal2 minimum area (M2.d), so these unused pads grow, and so
# does the pad at the foot of R4, which goes to MNFOOT.
foreach {i side} {0 1 9 1 0 -1 9 -1} {
    set x [divider_x $i]
    rect metal1 [expr {$x - 0.15}] [expr {min(36.8 * $side, 37.45 * $side)}] [expr {$x + 0.15}] [expr {max(36.8 * $side, 37.45 * $side)}]
    rect metal2 [expr {$x - 0.18}] [expr {min(36.555 * $side, 36.975 * $side)}] [expr {$x + 0.18}] [expr {max(36.555 * $side, 36.975 * $side)}]
}
rect metal2 [expr {[divider_x 4] - 0.18}] -36.975 [expr {[divider_x 4] + 0.18}] -36.555

# feet of adjacent units that share a node: r2 (2, 3), ref (5, 6), r1 (7, 8)
foreach {a b} {2 3 5 6 7 8} {
    rect metal2 [expr {[divider_x $a] - 0.18}] -36.925 [expr {[divider_x $b] + 0.18}] -36.555
}

# vdd from the foot of R1, ref from between R3 and R4, both east under the divider
set x [divider_x 1]
rect metal2 [expr {$x - 0.15}] -38.9 [expr {$x + 0.15}] -36.6
via via2 $x -38.65
rect metal3 [expr {$x - 0.2}] -38.85 [expr {$lane_vdd + 0.2}] -38.45
via via3 $lane_vdd -38.65

set x [expr {([divider_x 5] + [divider_x 6]) / 2.0}]
rect metal2 [expr {$x - 0.15}] -39.9 [expr {$x + 0.15}] -36.6
via via2 $x -39.65
rect metal3 [expr {$x - 0.2}] -39.85 [expr {$lane_ref + 0.2}] -39.45
via via3 $lane_ref -39.65
label_on ref metal3 [expr {$x - 0.2}] -39.85 [expr {$x + 0.2}] -39.45

# Bias row: MPT0 on strip 1, MPB on strip 3, MPT1 on strip 5, sources on the even strips
set y [expr {$bias_y - 1.3}]
rect metal3 [expr {$lane_vdd - 0.2}] [expr {$y - 0.4}] [expr {[bias_x 6] + 0.1}] [expr {$y + 0.4}]
foreach j {0 2 4 6} { strip_tap [bias_x $j] $y }
via via3 $lane_vdd $y
rect metal4 [expr {$lane_vdd - 0.2}] -38.85 [expr {$lane_vdd + 0.2}] [expr {$y + 0.2}]
label_on vdd metal4 [expr {$lane_vdd - 0.2}] [expr {$y - 0.2}] [expr {$lane_vdd + 0.2}] [expr {$y + 0.2}] 1

# ring to the outer sources
rect metal1 [expr {$column - 4.6}] [expr {$bias_y - 0.4}] [expr {$column - 4.2}] [expr {$bias_y + 0.4}]
rect metal1 [expr {$column + 4.2}] [expr {$bias_y - 0.4}] [expr {$column + 4.6}] [expr {$bias_y + 0.4}]

# tail drains east to their lane
set tail_y [expr {$bias_y + 0.4}]
rect metal3 [expr {[bias_x 1] - 0.1}] [expr {$tail_y - 0.4}] [expr {$lane_tail + 0.2}] [expr {$tail_y + 0.4}]
foreach j {1 5} { strip_tap [bias_x $j] $tail_y }
via via3 $lane_tail $tail_y

# MPB's drain up to the gate bar, and the bar east to the bias port
rect metal1 [expr {$column - 0.15}] [expr {$bias_y + 1.9}] [expr {$column + 0.15}] [expr {$bias_y + 2.13}]
rect metal2 [expr {$column + 4.0}] [expr {$bias_y + 2.12}] $east [expr {$bias_y + 2.32}]
label_on bias metal2 [expr {$east - 0.4}] [expr {$bias_y + 2.12}] $east [expr {$bias_y + 2.32}] 1

# Input quad: fingers A A B B B B A A, tail on the even strips, MP1's drains on 1 and 7, MP2's on 3 and 5
rect metal1 [expr {$column - 3.98}] [expr {$pair_y - 0.4}] [expr {$column - 3.6}] [expr {$pair_y + 0.4}]
rect metal1 [expr {$column + 3.6}] [expr {$pair_y - 0.4}] [expr {$column + 3.98}] [expr {$pair_y + 0.4}]

foreach {net offset strips lane} [list \
        tail -1.9 {0 2 4 6 8} $lane_tail \
        mir -0.6 {1 7} $lane_mir \
        vcm 0.7 {3 5} $lane_vcm] {
    set y [expr {$pair_y + $offset}]
    rect metal3 [expr {[pair_x [lindex $strips 0]] - 0.1}] [expr {$y - 0.35}] [expr {$lane + 0.2}] [expr {$y + 0.35}]
    foreach j $strips { via via2 [pair_x $j] $y }
    via via3 $lane $y
    set ${net}_pair_y $y
}
rect metal4 [expr {$lane_tail - 0.2}] [expr {$tail_pair_y - 0.2}] [expr {$lane_tail + 0.2}] [expr {$tail_y + 0.2}]
label_on tail metal4 [expr {$lane_tail - 0.2}] [expr {$tail_pair_y - 0.2}] [expr {$lane_tail + 0.2}] [expr {$tail_pair_y + 0.2}]

# every gate pad stretched away from the strips to the Metal2 minimum area
for {set k 0} {$k < 8} {incr k} {
    set x [pair_gate_x $k]
    rect metal2 [expr {$x - 0.14}] [expr {$pair_y + 2.575}] [expr {$x + 0.14}] [expr {$pair_y + 3.1}]
    rect metal2 [expr {$x - 0.14}] [expr {$pair_y - 3.1}] [expr {$x + 0.14}] [expr {$pair_y - 2.575}]
}

# ref on the top gate contacts of the A fingers, west to its lane
set y [expr {$pair_y + 2.72}]
rect metal3 [expr {$lane_ref - 0.2}] [expr {$y - 0.145}] [expr {[pair_gate_x 7] + 0.14}] [expr {$y + 0.145}]
foreach k {0 1 6 7} { via via2 [pair_gate_x $k] $y }
via via3 $lane_ref $y
rect metal4 [expr {$lane_ref - 0.2}] -39.85 [expr {$lane_ref + 0.2}] [expr {$y + 0.15}]

# fb on the bottom gate contacts of the B fingers, east to its port
set y [expr {$pair_y - 2.72}]
rect metal3 [expr {[pair_gate_x 2] - 0.14}] [expr {$y - 0.145}] $east [expr {$y + 0.145}]
foreach k {2 3 4 5} { via via2 [pair_gate_x $k] $y }
label_on fb metal3 [expr {$east - 0.4}] [expr {$y - 0.145}] $east [expr {$y + 0.145}] 1

# Mirror: MN3 on strip 1 (diode), MN4 on strip 3, sources on the even strips
rect metal1 [expr {$column - 3.22}] [expr {$mirror_y - 0.3}] [expr {$column - 2.8}] [expr {$mirror_y + 0.3}]
rect metal1 [expr {$column + 2.8}] [expr {$mirror_y - 0.3}] [expr {$column + 3.22}] [expr {$mirror_y + 0.3}]
set y [expr {$mirror_y - 0.6}]
rect metal3 [expr {[mirror_x 0] - 0.1}] [expr {$y - 0.25}] [expr {[mirror_x 4] + 0.1}] [expr {$y + 0.25}]
foreach j {0 2 4} { strip_tap [mirror_x $j] $y }

# MN3's drain up to the gate bar, and the bar east to the mir lane
rect metal1 [expr {[mirror_x 1] - 0.15}] [expr {$mirror_y + 0.9}] [expr {[mirror_x 1] + 0.15}] [expr {$mirror_y + 1.13}]
set y [expr {$mirror_y + 1.22}]
rect metal2 [expr {$column + 2.7}] [expr {$y - 0.1}] [expr {$lane_mir + 0.22}] [expr {$y + 0.1}]
drop $lane_mir $y 2 4
rect metal4 [expr {$lane_mir - 0.2}] [expr {$y - 0.2}] [expr {$lane_mir + 0.2}] [expr {$mir_pair_y + 0.2}]
label_on mir metal4 [expr {$lane_mir - 0.2}] [expr {$y - 0.2}] [expr {$lane_mir + 0.2}] [expr {$y + 0.2}]

# MN4's drain east to the vcm lane, which carries the port
set y [expr {$mirror_y + 0.4}]
rect metal3 [expr {[mirror_x 3] - 0.1}] [expr {$y - 0.25}] [expr {$lane_vcm + 0.2}] [expr {$y + 0.25}]
strip_tap [mirror_x 3] $y
via via3 $lane_vcm $y
rect metal4 [expr {$lane_vcm - 0.2}] [expr {$y - 0.2}] [expr {$lane_vcm + 0.2}] [expr {$vcm_pair_y + 0.2}]
label_on vcm metal4 [expr {$lane_vcm - 0.2}] [expr {$y - 0.2}] [expr {$lane_vcm + 0.2}] [expr {$y + 0.2}] 1

# vss: the mirror's ring west to the divider's ring
rect metal1 5.14 [expr {$mirror_y - 0.25}] [expr {$column - 3.19}] [expr {$mirror_y + 0.25}]
label_on vss metal1 6.0 [expr {$mirror_y - 0.25}] 6.4 [expr {$mirror_y + 0.25}] 1

# Enable row above the bias row: the inverter and MPUP drawn as in the
# driver (no rings, taps under the rails), then the two halves of the bias
# switch in their own rings
set row_x 6.0
set row_y -7.6
set gap_y [expr {$row_y + 2.0}]
set row_top [expr {$row_y + 5.2}]
set switch_y -5.0
set lane_en 10.0
set en_y -0.6
set en_b_y -1.4
set ibias_y -4.4
set bias_line_y -5.6
set bias_drop_x 21.0

set small {w 0.3 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
set small_n [generate sg13_lv_nmos {*}$small topc 1 botc 0]
set small_p [generate sg13_lv_pmos {*}$small topc 0 botc 1]
set switch_n [generate sg13_lv_nmos w 2 l 0.13 nf 4 guard 1 conn_gates 1 topc 1 botc 1]
set switch_p [generate sg13_lv_pmos w 2 l 0.3 nf 2 guard 1 conn_gates 1 topc 1 botc 1]

# inverter at inv_x, MPUP at up_x; strips 0.255 um from the gate
set yn [expr {$row_y + 0.9}]
set yp [expr {$row_y + 2.8}]
set gate_n [expr {$yn + 0.37}]
set gate_p [expr {$yp - 0.37}]
set inv_x [expr {$row_x + 0.9}]
set inv_riser [expr {$inv_x + 0.755}]
set up_x [expr {$inv_riser + 0.93}]
set up_riser [expr {$up_x + 0.755}]
set row_east [expr {$up_riser + 0.6}]
place $small_n $inv_x [expr {$yn + 0.095}]
place $small_p $inv_x [expr {$yp - 0.095}]
place $small_p $up_x [expr {$yp - 0.095}]

# sources to the rails, drains east to the risers
rect metal1 [expr {$inv_x - 0.385}] [expr {$row_y + 0.2}] [expr {$inv_x - 0.125}] $yn
foreach x [list $inv_x $up_x] {
    rect metal1 [expr {$x - 0.385}] $yp [expr {$x - 0.125}] [expr {$row_top - 0.4}]
}
inverter_straps $inv_x $yn $yp $inv_riser $gate_n $gate_p
rect metal1 [expr {$up_x + 0.255}] [expr {$yp - 0.08}] [expr {$up_riser + 0.13}] [expr {$yp + 0.08}]
rect metal1 [expr {$up_riser - 0.13}] [expr {$gap_y - 0.25}] [expr {$up_riser + 0.13}] [expr {$yp + 0.08}]

# en on Metal2 along the gap to both gate lines
rect metal1 [expr {$up_x - 0.13}] [expr {$gap_y - 0.16}] [expr {$up_x + 0.13}] $gate_p
rect metal2 [expr {$inv_x - 0.15}] [expr {$gap_y - 0.15}] [expr {$up_x + 0.15}] [expr {$gap_y + 0.15}]
via via1 $inv_x $gap_y
via via1 $up_x $gap_y

# rails: vss over a substrate tap, joined to the divider's ring and the
# switch's ring, and vdd over an n-well tap, fed from the vdd lane
rect psubdiff [expr {$row_x + 0.15}] [expr {$row_y + 0.04}] [expr {$row_east - 0.15}] [expr {$row_y + 0.36}]
rect psubdiffcont [expr {$row_x + 0.25}] [expr {$row_y + 0.12}] [expr {$row_east - 0.25}] [expr {$row_y + 0.28}]
rect metal1 5.14 $row_y [expr {$row_east + 1.2}] [expr {$row_y + 0.4}]
set tap_y [expr {$row_top - 0.4}]
rect nwell $row_x [expr {$row_y + 2.25}] $row_east $row_top
rect nsubdiff [expr {$row_x + 0.3}] [expr {$tap_y - 0.16}] [expr {$row_east - 0.3}] [expr {$tap_y + 0.16}]
rect nsubdiffcont [expr {$row_x + 0.4}] [expr {$tap_y - 0.08}] [expr {$row_east - 0.4}] [expr {$tap_y + 0.08}]
rect metal1 $row_x [expr {$row_top - 0.8}] $row_east $row_top
rect metal4 [expr {$lane_vdd - 0.2}] [expr {$bias_y - 1.5}] [expr {$lane_vdd + 0.2}] [expr {$tap_y + 0.22}]
drop $lane_vdd $tap_y 1 4

# Bias switch: MNSW and MPSW side by side, ibias on the outer and centre
# strips, bias on the others
set switch_n_x [expr {$row_east + 0.8 + 1.71}]
set switch_p_x [expr {$switch_n_x + 1.71 + 0.8 + 1.65}]
place $switch_n $switch_n_x $switch_y
place $switch_p $switch_p_x $switch_y
rect metal1 [expr {$switch_n_x - 1.61}] $row_y [expr {$switch_n_x - 0.6}] [expr {$switch_y - 1.51}]
rect metal1 [expr {$switch_p_x - 0.13}] [expr {$bias_y + 2.55}] [expr {$switch_p_x + 0.13}] [expr {$switch_y - 1.51}]

rect metal3 [expr {$switch_n_x - 1.22}] [expr {$ibias_y - 0.2}] $east [expr {$ibias_y + 0.2}]
foreach j {0 2 4} { via via2 [expr {$switch_n_x + 0.51 * ($j - 2)}] $ibias_y }
foreach j {0 2} { via via2 [expr {$switch_p_x + 0.68 * ($j - 1)}] $ibias_y }
label_on ibias metal3 [expr {$east - 0.4}] [expr {$ibias_y - 0.2}] $east [expr {$ibias_y + 0.2}] 1

rect metal3 [expr {$up_riser - 0.2}] [expr {$bias_line_y - 0.2}] [expr {$bias_drop_x + 0.2}] [expr {$bias_line_y + 0.2}]
foreach j {1 3} { via via2 [expr {$switch_n_x + 0.51 * ($j - 2)}] $bias_line_y }
via via2 $switch_p_x $bias_line_y
rect metal2 [expr {$up_riser - 0.15}] [expr {$bias_line_y - 0.25}] [expr {$up_riser + 0.15}] [expr {$bias_line_y + 0.25}]
via via1 $up_riser $bias_line_y
via via2 $up_riser $bias_line_y
rect metal2 [expr {$bias_drop_x - 0.15}] [expr {$bias_y + 2.12}] [expr {$bias_drop_x + 0.15}] [expr {$bias_line_y + 0.15}]
via via2 $bias_drop_x $bias_line_y

# en along the top to MNSW's gate bar, the row and its lane; en_b from the
# inverter's riser to MPSW's gate bar. Each gate bar is widened up over the
# generator's via stubs, against M2.b notches beside the riser.
rect metal3 [expr {$up_x - 0.45}] [expr {$en_y - 0.2}] $east [expr {$en_y + 0.2}]
label_on en metal3 [expr {$east - 0.4}] [expr {$en_y - 0.2}] $east [expr {$en_y + 0.2}] 1
rect metal2 [expr {$up_x - 0.45}] [expr {$gap_y + 0.1}] [expr {$up_x - 0.15}] [expr {$en_y + 0.15}]
via via2 [expr {$up_x - 0.3}] $en_y
rect metal2 [expr {$switch_n_x - 1.02}] [expr {$switch_y + 1.12}] [expr {$switch_n_x + 1.02}] [expr {$switch_y + 1.6}]
rect metal2 [expr {$switch_n_x - 0.15}] [expr {$switch_y + 1.22}] [expr {$switch_n_x + 0.15}] [expr {$en_y + 0.15}]
via via2 $switch_n_x $en_y
via via3 $lane_en $en_y

rect metal2 [expr {$inv_riser - 0.15}] [expr {$yp - 0.3}] [expr {$inv_riser + 0.15}] [expr {$en_b_y + 0.15}]
via via1 $inv_riser [expr {$yp - 0.15}]
via via2 $inv_riser $en_b_y
rect metal3 [expr {$inv_riser - 0.2}] [expr {$en_b_y - 0.2}] [expr {$switch_p_x + 0.2}] [expr {$en_b_y + 0.2}]
rect metal2 [expr {$switch_p_x - 0.68}] [expr {$switch_y + 1.12}] [expr {$switch_p_x + 0.68}] [expr {$switch_y + 1.6}]
rect metal2 [expr {$switch_p_x - 0.15}] [expr {$switch_y + 1.22}] [expr {$switch_p_x + 0.15}] [expr {$en_b_y + 0.15}]
via via2 $switch_p_x $en_b_y
label_on en_b metal3 [expr {$inv_riser - 0.2}] [expr {$en_b_y - 0.2}] [expr {$inv_riser + 0.2}] [expr {$en_b_y + 0.2}]

# MNFOOT east of the divider's foot: drains to R4, sources to vss, gate
# from the en lane
set foot_x 7.8
set foot_y -36.0
place $switch_n $foot_x $foot_y
rect metal1 5.14 [expr {$foot_y - 0.25}] [expr {$foot_x - 1.45}] [expr {$foot_y + 0.25}]
rect metal1 [expr {$foot_x - 1.5}] [expr {$foot_y - 0.5}] [expr {$foot_x - 1.0}] [expr {$foot_y + 0.5}]
rect metal1 [expr {$foot_x + 1.0}] [expr {$foot_y - 0.5}] [expr {$foot_x + 1.5}] [expr {$foot_y + 0.5}]
set y [expr {$foot_y + 0.5}]
rect metal3 [expr {$foot_x - 1.22}] [expr {$y - 0.2}] [expr {$foot_x + 1.22}] [expr {$y + 0.2}]
foreach j {0 2 4} { via via2 [expr {$foot_x + 0.51 * ($j - 2)}] $y }

set y [expr {$foot_y - 0.5}]
set x [divider_x 4]
rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$foot_x + 0.71}] [expr {$y + 0.2}]
rect metal3 [expr {$x - 0.2}] -36.965 [expr {$x + 0.2}] [expr {$y + 0.2}]
via via2 $x -36.765
foreach j {1 3} { via via2 [expr {$foot_x + 0.51 * ($j - 2)}] $y }
label_on foot metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]

set y [expr {$foot_y + 1.22}]
rect metal2 [expr {$foot_x + 0.9}] [expr {$y - 0.1}] [expr {$lane_en + 0.22}] [expr {$y + 0.1}]
drop $lane_en $y 2 4
rect metal4 [expr {$lane_en - 0.2}] [expr {$y - 0.22}] [expr {$lane_en + 0.2}] [expr {$en_y + 0.2}]

set gds [file join $out punctra_cmbuf.gds]
gds write $gds

# EXTBlock over the divider, inside its own cell so that a hierarchical GDS
# read still finds the resistors: every poly edge plus 0.18 um (Rppd.d)
gds_add_boxes $gds $divider 111 0 {{-4.84 -37.11 4.84 37.11}}
puts "wrote $gds"
quit -noprompt
