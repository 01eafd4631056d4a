# Punctra trim array: interdigitated rppd legs, bypass switches and bit inverters (make layout)

set top punctra_rtrim
source [file join [file dirname [info script]] common.tcl]

load punctra_rtrim

# Floorplan in um: the switch row on y = 0, the unit array above its tracks, the fixed array east of both
set west -50.0
set east 68.95
set south -6.4
set track0 2.6
set track_pitch 0.64
set unit_y 16.5
set column_pitch 1.48
set fixed_x 59.0
set fixed_y 7.64
set inverter_y -4.2
set pmos_drop 0.25

proc unit_x {column} { expr {-46.62 + $column * $::column_pitch} }
proc fixed_column_x {column} { expr {$::fixed_x - 8.14 + $column * $::column_pitch} }

# Track levels: each leg's tracks are kept together, and the two groups meet
# only at tracks that sit near AC ground at mid codes (inp and inn, bit 0, bit 2).
# The legs swing in antiphase, so a p track beside an n track loads a and b
# four times as much as the same capacitance to vss would.
proc node_y {leg k} { expr {$::track0 + $::track_pitch * ($leg eq "p" ? 6 + $k : 5 - $k)} }
proc jumper_y {leg k} { expr {$::track0 + $::track_pitch * ($leg eq "p" ? 16 - $k : 13 + $k)} }
proc top_y {leg k} { expr {$::unit_y + 2.9 + $::track_pitch * ($leg eq "p" ? 4 - $k : 5 + $k)} }
proc fixed_top_y {index} { expr {$::fixed_y + 11.76 + $::track_pitch * $index} }
proc fixed_bottom_y {index} { expr {$::fixed_y - 11.74 - $::track_pitch * $index} }
proc pair_x {k} { expr {-38.0 + 19.0 * $k} }
proc switch_x {leg k} { expr {[pair_x $k] + ($leg eq "p" ? -4.0 : 4.0)} }

# Device cells
set unit_array [generate rppd w 1 l 2.25 nx 64 bar 0 guard 1 vias 0]
set fixed_array [generate rppd w 1 l 20 nx 12 bar 0 guard 1 vias 0]
set switch [generate sg13_lv_nmos w 2 l 0.13 nf 12 guard 1 conn_gates 1 topc 1 botc 1]
set inverter_n [generate sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]
set inverter_p [generate sg13_lv_pmos w 1 l 0.13 nf 1 guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0]

place $unit_array 0.0 $unit_y
place $fixed_array $fixed_x $fixed_y

# Slots of the unit array: slot s holds leg p in column 2s-1 and leg n in column 2s.
# Bit 4 - (trailing zeros of s) owns slot s, so every bit is spread symmetrically about slot 16.
proc slot_bit {s} {
    set bit 4
    while {$s % 2 == 0} { set s [expr {$s / 2}]; incr bit -1 }
    return $bit
}
for {set s 1} {$s < 32} {incr s} { lappend slots([slot_bit $s]) $s }

# Each bit runs as a serpentine from node k to node k+1, in the order that keeps its node tracks short
set chain(0) $slots(0)
set chain(1) [lreverse $slots(1)]
set chain(2) $slots(2)
set chain(3) [lreverse $slots(3)]
set chain(4) $slots(4)

# Points on each node track, filled in as the stubs and risers are drawn
foreach leg {p n} { for {set k 0} {$k < 6} {incr k} { set points($leg$k) {} } }

# The arrays are drawn without the generator's Metal2 pads on the heads, which
# coupled neighbouring segments of the two legs. Each head gets one via under its stub.
proc head {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.145}] [expr {$x + 0.2}] [expr {$y + 0.145}]
    via via1 $x $y
}
proc bottom_stub {x y_track} {
    rect metal2 [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] [expr {$::unit_y - 1.215}]
    head $x [expr {$::unit_y - 1.365}]
    via via2 $x $y_track
}
proc top_stub {x y_track} {
    rect metal2 [expr {$x - 0.15}] [expr {$::unit_y + 1.215}] [expr {$x + 0.15}] [expr {$y_track + 0.15}]
    head $x [expr {$::unit_y + 1.365}]
    via via2 $x $y_track
}
proc track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.3}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.3}] [expr {$y + 0.15}]
}

# Unit segments: jumpers on their bit's tracks above and below, chain ends down to the node tracks
foreach leg {p n} {
    set offset [expr {$leg eq "p" ? -1 : 0}]
    for {set k 0} {$k < 5} {incr k} {
        set columns [lmap s $chain($k) {expr {2 * $s + $offset}}]
        set count [llength $columns]
        if {$count == 1} {
            set x [unit_x [lindex $columns 0]]
            top_stub $x [top_y $leg 0]
            bottom_stub $x [node_y $leg 1]
            lappend points(${leg}1) $x
            continue
        }
        for {set i 0} {$i < $count - 1} {incr i} {
            set x1 [unit_x [lindex $columns $i]]
            set x2 [unit_x [lindex $columns [expr {$i + 1}]]]
            if {$i % 2 == 0} {
                set y [top_y $leg $k]
                top_stub $x1 $y
                top_stub $x2 $y
            } else {
                set y [jumper_y $leg $k]
                bottom_stub $x1 $y
                bottom_stub $x2 $y
            }
            track $y $x1 $x2
        }
        set first [unit_x [lindex $columns 0]]
        set last [unit_x [lindex $columns end]]
        bottom_stub $first [node_y $leg $k]
        bottom_stub $last [node_y $leg [expr {$k + 1}]]
        lappend points($leg$k) $first
        lappend points($leg[expr {$k + 1}]) $last
    }
}

# Bit 0's top end reaches its input track by a lane west of the array
foreach leg {p n} lane {-48.6 -49.3} {
    set x [unit_x [expr {$leg eq "p" ? 31 : 32}]]
    track [top_y $leg 0] $x $lane
    rect metal2 [expr {$lane - 0.15}] [expr {[node_y $leg 0] - 0.15}] [expr {$lane + 0.15}] [expr {[top_y $leg 0] + 0.15}]
    via via2 $lane [top_y $leg 0]
    via via2 $lane [node_y $leg 0]
    lappend points(${leg}0) $lane
}

# Fixed segments: node 5 comes up a lane between the arrays to the top end,
# and the serpentine ends at the bottom, where a and b leave for the east edge
proc fixed_stub {x y_track} {
    if {$y_track > $::fixed_y} {
        rect metal2 [expr {$x - 0.15}] [expr {$::fixed_y + 10.09}] [expr {$x + 0.15}] [expr {$y_track + 0.15}]
        head $x [expr {$::fixed_y + 10.24}]
    } else {
        rect metal2 [expr {$x - 0.15}] [expr {$y_track - 0.15}] [expr {$x + 0.15}] [expr {$::fixed_y - 10.09}]
        head $x [expr {$::fixed_y - 10.24}]
    }
    via via2 $x $y_track
}
# The two legs' straps run 1.9 um apart, and so do a and b where they leave.
# Node 5 comes up on Metal2 for p and on Metal4 for n, because the two lanes
# run side by side for 10 um.
foreach leg {p n} end {a b} lane {48.5 49.2} lane_layer {metal2 metal4} lane_via {via2 via3} \
        strap {0 3} feed {1 3} exit {3 0} {
    set columns [expr {$leg eq "p" ? {1 3 5 7 9} : {2 4 6 8 10}}]
    for {set i 0} {$i < 4} {incr i} {
        set x1 [fixed_column_x [lindex $columns $i]]
        set x2 [fixed_column_x [lindex $columns [expr {$i + 1}]]]
        if {$i % 2 == 0} {
            set y [fixed_bottom_y $strap]
        } else {
            set y [fixed_top_y $strap]
        }
        fixed_stub $x1 $y
        fixed_stub $x2 $y
        track $y $x1 $x2
    }

    set x [fixed_column_x [lindex $columns 0]]
    set y [fixed_top_y $feed]
    fixed_stub $x $y
    track $y $lane $x
    rect $lane_layer [expr {$lane - 0.15}] [expr {[node_y $leg 5] - 0.15}] [expr {$lane + 0.15}] [expr {$y + 0.15}]
    via $lane_via $lane $y
    via $lane_via $lane [node_y $leg 5]
    lappend points(${leg}5) $lane

    set x [fixed_column_x [lindex $columns end]]
    set y [fixed_bottom_y $exit]
    fixed_stub $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.15}] $east [expr {$y + 0.15}]
    label_on $end metal3 [expr {$east - 0.4}] [expr {$y - 0.15}] $east [expr {$y + 0.15}] 1
}

# Dummies at both ends of both arrays, heads tied to their guard rings
foreach x [list [unit_x 0] [unit_x 63]] side {-1 1} {
    foreach y [list [expr {$unit_y - 1.51}] [expr {$unit_y + 1.22}]] {
        rect metal1 [expr {min($x, $side * 47.7)}] $y [expr {max($x, $side * 47.7)}] [expr {$y + 0.29}]
    }
}
foreach x [list [fixed_column_x 0] [fixed_column_x 11]] side {-1 1} {
    set ring [expr {$fixed_x + $side * 9.2}]
    foreach y [list [expr {$fixed_y - 10.385}] [expr {$fixed_y + 10.095}]] {
        rect metal1 [expr {min($x, $ring)}] $y [expr {max($x, $ring)}] [expr {$y + 0.29}]
    }
}

# Bypass switches: the two legs of one bit side by side on one gate line.
# Bit k's switches bridge its own group, from node k to node k+1.
set spans {{0 1} {1 2} {2 3} {3 4} {4 5}}
proc strip_x {centre i} { expr {$centre - 3.06 + 0.51 * $i} }
for {set k 0} {$k < 5} {incr k} {
    lassign [lindex $spans $k] from to
    foreach leg {p n} {
        set x [switch_x $leg $k]
        place $switch $x 0.0

        # even strips face the lower node, odd strips the upper
        for {set i 0} {$i < 13} {incr i} {
            set s [strip_x $x $i]
            if {$i % 2} {
                rect via2 [expr {$s - 0.1}] 0.45 [expr {$s + 0.1}] 0.65
            } else {
                rect via2 [expr {$s - 0.1}] -0.45 [expr {$s + 0.1}] -0.25
            }
        }
        rect metal3 [expr {$x - 3.21}] -0.55 [expr {$x + 3.21}] -0.15
        rect metal3 [expr {$x - 3.21}] 0.35 [expr {$x + 3.21}] 0.75

        # risers to the node tracks
        foreach riser [list [expr {$x - 1.8}] [expr {$x + 1.8}]] strap {-0.35 0.55} node [list $from $to] {
            set y [node_y $leg $node]
            rect metal4 [expr {$riser - 0.15}] [expr {$strap - 0.15}] [expr {$riser + 0.15}] [expr {$y + 0.15}]
            via via3 $riser $strap
            via via3 $riser $y
            lappend points($leg$node) $riser
        }
    }

    # gate line along both bottom gate buses
    set x [pair_x $k]
    rect metal2 [expr {$x - 7.06}] -1.365 [expr {$x + 7.06}] -1.075
    label_on bypass$k metal2 [expr {$x - 0.9}] -1.365 [expr {$x - 0.6}] -1.075
}

# Node tracks, with the inner nodes labelled for the bench's probes
foreach leg {p n} {
    for {set k 0} {$k < 6} {incr k} {
        set y [node_y $leg $k]
        set xs [lsort -real $points($leg$k)]
        track $y [lindex $xs 0] [lindex $xs end]
        if {$k > 0} {
            set x [expr {[lindex $xs 0] + 0.1}]
            label_on $leg$k metal3 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
        }
    }
}
rect metal3 $west [expr {[node_y p 0] - 0.15}] -48.0 [expr {[node_y p 0] + 0.15}]
rect metal3 $west [expr {[node_y n 0] - 0.15}] -48.0 [expr {[node_y n 0] + 0.15}]
label_on inp metal3 $west [expr {[node_y p 0] - 0.15}] [expr {$west + 0.4}] [expr {[node_y p 0] + 0.15}] 1
label_on inn metal3 $west [expr {[node_y n 0] - 0.15}] [expr {$west + 0.4}] [expr {[node_y n 0] + 0.15}] 1

# Bit inverters under their switch pairs
set pmos_y [expr {$inverter_y - $pmos_drop}]
for {set k 0} {$k < 5} {incr k} {
    set x [pair_x $k]
    set xn [expr {$x - 1.6}]
    set xp [expr {$x + 1.4}]
    place $inverter_n $xn $inverter_y
    place $inverter_p $xp $pmos_y

    # sources to their rings
    rect metal1 [expr {$xn - 0.8}] [expr {$inverter_y - 0.15}] [expr {$xn - 0.3}] [expr {$inverter_y + 0.15}]
    rect metal1 [expr {$xp - 0.8}] [expr {$pmos_y - 0.15}] [expr {$xp - 0.3}] [expr {$pmos_y + 0.15}]

    # drains joined on Metal3, up to the gate line on Metal4
    foreach x_drain [list $xn $xp] y_drain [list [expr {$inverter_y - 0.03}] [expr {$inverter_y - 0.2}]] {
        via via1 [expr {$x_drain + 0.255}] $y_drain
        rect metal2 [expr {$x_drain + 0.105}] [expr {$y_drain - 0.1}] [expr {$x_drain + 0.85}] [expr {$y_drain + 0.1}]
        via via2 [expr {$x_drain + 0.6}] $y_drain
    }
    rect metal3 [expr {$xn + 0.105}] [expr {$inverter_y - 0.35}] [expr {$xp + 0.85}] [expr {$inverter_y + 0.1}]
    via via3 $x [expr {$inverter_y - 0.1}]
    rect metal4 [expr {$x - 0.15}] [expr {$inverter_y - 0.25}] [expr {$x + 0.15}] -1.07
    via via2 $x -1.22
    via via3 $x -1.22
    rect metal3 [expr {$x - 0.2}] -1.42 [expr {$x + 0.2}] -1.02

    # both gates from the trim input at the south edge. The generator's gate
    # pads on Metal2 sit too close to the strips (M2.b) and its Metal1 pads are
    # under the minimum area (M1.d), so the pads at both ends are widened here.
    set y [expr {$inverter_y + 0.47}]
    foreach x_gate [list $xn $xp] far [list [expr {$inverter_y - 0.47}] [expr {$pmos_y - 0.72}]] {
        foreach pad [list $y $far] {
            rect metal1 [expr {$x_gate - 0.255}] [expr {$pad - 0.11}] [expr {$x_gate + 0.255}] [expr {$pad + 0.11}]
        }
        via via1 $x_gate $y
        rect metal2 [expr {$x_gate - 0.4}] [expr {$y - 0.1}] [expr {$x_gate + 0.4}] [expr {$y + 0.1}]
        via via2 $x_gate $y
    }
    rect metal3 [expr {$xn - 0.55}] [expr {$y - 0.1}] [expr {$xp + 0.4}] [expr {$y + 0.1}]
    set trim_x [expr {$xn - 0.35}]
    via via3 $trim_x $y
    rect metal4 [expr {$trim_x - 0.15}] $south [expr {$trim_x + 0.15}] [expr {$y + 0.15}]
    label_on trim$k metal4 [expr {$trim_x - 0.15}] $south [expr {$trim_x + 0.15}] [expr {$south + 0.4}] 1

    # NMOS ring up to the switch row's vss rail
    rect metal1 [expr {$xn - 0.13}] [expr {$inverter_y + 0.8}] [expr {$xn + 0.13}] -1.6
}

# vss: switch rings on one rail, up the west side to the unit array, across to the fixed array
rect metal1 $west -1.78 45.65 -1.51
rect metal1 -47.76 -1.78 -47.5 [expr {$unit_y - 2.1}]
rect metal1 47.6 [expr {$unit_y - 0.15}] [expr {$fixed_x - 9.2}] [expr {$unit_y + 0.15}]
label_on vss metal1 $west -1.78 [expr {$west + 0.4}] -1.51 1

# vdd along the bottoms of the PMOS rings
rect metal1 $west [expr {$pmos_y - 1.28}] [expr {[pair_x 4] + 1.4 + 0.845}] [expr {$pmos_y - 1.01}]
label_on vdd metal1 $west [expr {$pmos_y - 1.28}] [expr {$west + 0.4}] [expr {$pmos_y - 1.01}] 1

set gds [file join $out punctra_rtrim.gds]
gds write $gds

# EXTBlock over each rppd array, inside the array's own cell so that a
# hierarchical GDS read still finds the resistors: every poly edge plus 0.18 um (Rppd.d)
gds_add_boxes $gds $unit_array 111 0 {{-47.30 -1.735 47.30 1.735}}
gds_add_boxes $gds $fixed_array 111 0 {{-8.82 -10.61 8.82 10.61}}
puts "wrote $gds"
quit -noprompt
