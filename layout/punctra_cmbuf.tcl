# Punctra common-mode buffer: rppd divider, PMOS input quad, mirror and bias row (make layout)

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

# Dummies at both ends and the foot of R4 straight onto the vss ring. The kit's
# end pads alone are under the Metal2 minimum area (M2.d), so these unused pads grow.
foreach {i side} {0 1 9 1 0 -1 9 -1 4 -1} {
    set x [divider_x $i]
    rect metal1 [expr {$x - 0.15}] [expr {min(36.8 * $side, 37.45 * $side)}] [expr {$x + 0.15}] [expr {max(36.8 * $side, 37.45 * $side)}]
    rect metal2 [expr {$x - 0.18}] [expr {min(36.555 * $side, 36.975 * $side)}] [expr {$x + 0.18}] [expr {max(36.555 * $side, 36.975 * $side)}]
}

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

# MPB's drain up to the gate bar, and the bar east to the ibias port
rect metal1 [expr {$column - 0.15}] [expr {$bias_y + 1.9}] [expr {$column + 0.15}] [expr {$bias_y + 2.13}]
rect metal2 [expr {$column + 4.0}] [expr {$bias_y + 2.12}] $east [expr {$bias_y + 2.32}]
label_on ibias metal2 [expr {$east - 0.4}] [expr {$bias_y + 2.12}] $east [expr {$bias_y + 2.32}] 1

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

set gds [file join $out punctra_cmbuf.gds]
gds write $gds

# EXTBlock over the divider, inside its own cell so that a hierarchical GDS
# read still finds the resistors: every poly edge plus 0.18 um (Rppd.d)
gds_add_boxes $gds $divider 111 0 {{-4.84 -37.11 4.84 37.11}}
puts "wrote $gds"
quit -noprompt
