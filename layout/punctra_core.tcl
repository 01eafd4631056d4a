# Punctra core: common-centroid MIM array, switches and final drivers (make layout)

set top punctra_core
source [file join [file dirname [info script]] common.tcl]

# Mirror of a rectangle about y = 0, for row B
proc mirrored {layer x1 y1 x2 y2} { rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}] }

load punctra_core

# Array and channel geometry in um: x runs east from the port edge, y = 0 is the channel's centre line
set pitch 52.5
set half 25.6
set column0 65.6
set channel 12.0
set east [expr {$column0 + 7 * $pitch + $half}]

proc column_x {column} { expr {$::column0 + $column * $::pitch} }
proc row_y {row} {
    set middle [expr {$::channel + $::half}]
    if {$row < 4} { return [expr {$middle + (3 - $row) * $::pitch}] }
    return [expr {-$middle - ($row - 4) * $::pitch}]
}

# One quadrant of the array, mirrored about both centre lines
set quadrant {
    {0 1 2 3}
    {2 3 0 1}
    {1 0 3 2}
    {3 2 1 0}
}
proc plate_of {row column} {
    set r [expr {$row < 4 ? $row : 7 - $row}]
    set c [expr {$column < 4 ? $column : 7 - $column}]
    lindex $::quadrant $r $c
}

# Plate track of net k sits at this offset from its unit row's centre
proc track_offset {net} { expr {($net - 1.5) * 12.0} }

# Switch slices, dummies and drivers
set slice0 12.0
set slice_pitch 8.0
set dummies {4.0 44.0}
set row_a 3.2
set driver0 52.0
set driver_pitch 4.5
proc slice_x {k} { expr {$::slice0 + $k * $::slice_pitch} }
proc driver_x {k} { expr {$::driver0 + $k * $::driver_pitch} }
proc gate_line_y {k} { expr {1.05 - 0.7 * $k} }
proc phd_y {k} { expr {-6.2 - 0.8 * $k} }
set vdd_y -9.4

# Device cells
set unit [generate cap_cmim w 50 l 50 lmax 75 wmax 75]
# Gate contacts at both ends: with one end open the generator's guard ring comes
# too close to the gate ends for the pSD rules of the kit's full deck.
set switch [generate sg13_lv_nmos w 2 l 0.13 nf 8 guard 1 conn_gates 1 topc 1 botc 1]
set pull_down [generate sg13_lv_nmos w 2 l 0.13 nf 2 guard 1 conn_gates 1 topc 1 botc 1]
set pull_up [generate sg13_lv_pmos w 1.5 l 0.13 nf 1 guard 1 conn_gates 1 topc 1 botc 1]

# Capacitor array
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        place $unit [column_x $column] [row_y $row]
    }
}

# Bottom plates: one vss plane over both halves, joined across the east part of the channel
rect metal5 [expr {$column0 - $half}] $channel $east [expr {[row_y 0] + $half}]
rect metal5 [expr {$column0 - $half}] [expr {[row_y 7] - $half}] $east -$channel
rect metal5 70.0 -$channel $east $channel

# Plate tracks over every unit row, one per net, and the drop of each unit onto its own track
set west_track [expr {[slice_x 0] - 2.0}]
for {set row 0} {$row < 8} {incr row} {
    for {set net 0} {$net < 4} {incr net} {
        set y [expr {[row_y $row] + [track_offset $net]}]
        rect metal7 $west_track [expr {$y - 1.25}] $east [expr {$y + 1.25}]
    }
    for {set column 0} {$column < 8} {incr column} {
        set x [column_x $column]
        set y [expr {[row_y $row] + [track_offset [plate_of $row $column]]}]
        rect via6 [expr {$x - 1.93}] [expr {$y - 0.95}] [expr {$x + 1.93}] [expr {$y + 0.95}]
    }
}

# Plate trunks west of the array, one above each slice, joined to every track of their net
for {set net 0} {$net < 4} {incr net} {
    set x [slice_x $net]
    set offset [track_offset $net]
    rect metal6 [expr {$x - 2.0}] [expr {[row_y 7] + $offset - 1.25}] [expr {$x + 2.0}] [expr {[row_y 0] + $offset + 1.25}]
    for {set row 0} {$row < 8} {incr row} {
        set y [expr {[row_y $row] + $offset}]
        rect via6 [expr {$x - 1.93}] [expr {$y - 0.95}] [expr {$x + 1.93}] [expr {$y + 0.95}]
    }
    label_on top$net metal6 [expr {$x - 1.0}] 9.0 [expr {$x + 1.0}] 10.0
}

# Switch rows: row B is the mirror image of row A about the channel's centre line
foreach x [concat $dummies [lmap k {0 1 2 3} {slice_x $k}]] {
    place $switch $x $row_a
    place $switch $x -$row_a
}

# Strips of a switch: even ones face the plate, odd ones the switch node
proc strip_x {centre i} { expr {$centre - 2.04 + 0.51 * $i} }
proc row_a_y {offset} { expr {$::row_a + $offset} }

for {set k 0} {$k < 4} {incr k} {
    set x [slice_x $k]
    foreach draw {rect mirrored} {
        # switch node and plate straps over the strips
        for {set i 0} {$i < 9} {incr i} {
            set s [strip_x $x $i]
            if {$i % 2} {
                $draw via2 [expr {$s - 0.1}] [row_a_y 0.45] [expr {$s + 0.1}] [row_a_y 0.65]
            } else {
                $draw via2 [expr {$s - 0.1}] [row_a_y -0.45] [expr {$s + 0.1}] [row_a_y -0.25]
            }
        }
        $draw metal3 [expr {$x - 2.19}] [row_a_y -0.55] [expr {$x + 2.19}] [row_a_y -0.15]

        # plate up to its trunk
        $draw via3 [expr {$x - 1.0}] [row_a_y -0.55] [expr {$x + 1.0}] [row_a_y -0.15]
        $draw via4 [expr {$x - 1.0}] [row_a_y -0.55] [expr {$x + 1.0}] [row_a_y -0.15]
        $draw via5 [expr {$x - 1.15}] [row_a_y -0.66] [expr {$x + 1.15}] [row_a_y -0.04]
    }

    # gate stubs down (row A) and up (row B) to the gate lines
    set stub [expr {$x - 1.275}]
    set y [gate_line_y $k]
    rect metal2 [expr {$stub - 0.1}] [expr {$y - 0.15}] [expr {$stub + 0.1}] [row_a_y -1.25]
    rect via2 [expr {$stub - 0.1}] [expr {$y - 0.1}] [expr {$stub + 0.1}] [expr {$y + 0.1}]
    set stub [expr {$x + 1.275}]
    set y [gate_line_y [expr {($k + 2) % 4}]]
    rect metal2 [expr {$stub - 0.1}] [expr {-[row_a_y -1.25]}] [expr {$stub + 0.1}] [expr {$y + 0.15}]
    rect via2 [expr {$stub - 0.1}] [expr {$y - 0.1}] [expr {$stub + 0.1}] [expr {$y + 0.1}]
}

# Switch nodes run west to the port edge over the west dummies
set node_end [expr {[slice_x 3] + 2.19}]
rect metal3 0.0 [row_a_y 0.35] $node_end [row_a_y 0.75]
mirrored metal3 0.0 [row_a_y 0.35] $node_end [row_a_y 0.75]
label_on a metal3 0.0 [row_a_y 0.35] 0.4 [row_a_y 0.75] 1
label_on b metal3 0.0 [expr {-[row_a_y 0.75]}] 0.4 [expr {-[row_a_y 0.35]}] 1

# Dummies: strips to the gate bus, gate bus to the ring, all on vss
foreach x $dummies {
    foreach draw {rect mirrored} {
        for {set i 0} {$i < 9} {incr i} {
            set s [strip_x $x $i]
            $draw metal1 [expr {$s - 0.13}] [row_a_y 0.85] [expr {$s + 0.13}] [row_a_y 1.325]
        }
        $draw metal1 [expr {$x - 0.15}] [row_a_y 1.3] [expr {$x + 0.15}] [row_a_y 1.53]
    }
}

# Guard rings of both switch rows and the pull-downs joined, and tied up to the vss strip in Metal5.
# The straps stay under 0.3 um wide, where the gate buses next to them need only the plain M1 space.
rect metal1 1.2 [row_a_y 1.51] 46.8 [row_a_y 1.8]
mirrored metal1 1.2 [row_a_y 1.51] [expr {[driver_x 3] + 1.3}] [row_a_y 1.8]
rect metal1 1.2 [expr {-[row_a_y 1.8]}] 1.53 [row_a_y 1.8]
rect metal1 46.47 [expr {-[row_a_y 1.8]}] 46.8 [row_a_y 1.8]
foreach x {8.0 16.0 24.0 32.0 40.0} {
    rect metal1 [expr {$x - 0.3}] [row_a_y 1.51] [expr {$x + 0.3}] [row_a_y 1.91]
    stack {via1 via2 via3 via4} [expr {$x - 0.25}] [row_a_y 1.56] [expr {$x + 0.25}] [row_a_y 1.86]
}
rect metal5 0.0 [row_a_y 1.56] 70.0 8.0
label_on vss metal5 0.0 [row_a_y 1.56] 0.4 8.0 1

# Gate lines between the switch rows, each from slice 0 to its driver
for {set k 0} {$k < 4} {incr k} {
    set y [gate_line_y $k]
    rect metal3 10.3 [expr {$y - 0.15}] [expr {[driver_x $k] + 0.3}] [expr {$y + 0.15}]
    label_on ph$k metal3 10.3 [expr {$y - 0.15}] 10.6 [expr {$y + 0.15}]
}

# Final drivers: pull-up in line with row A, pull-down in line with row B
for {set k 0} {$k < 4} {incr k} {
    set x [driver_x $k]
    place $pull_up $x $row_a
    place $pull_down $x -$row_a

    # sources to their rings
    rect metal1 [expr {$x + 0.35}] [row_a_y -0.2] [expr {$x + 0.72}] [row_a_y 0.2]
    mirrored metal1 [expr {$x - 0.98}] [row_a_y -0.2] [expr {$x - 0.6}] [row_a_y 0.2]
    mirrored metal1 [expr {$x + 0.6}] [row_a_y -0.2] [expr {$x + 0.98}] [row_a_y 0.2]

    # drains to the gate line
    stack {via2 via3} [expr {$x - 0.355}] [row_a_y 0.2] [expr {$x - 0.155}] [row_a_y 0.4]
    rect metal3 [expr {$x - 0.405}] [row_a_y 0.05] [expr {$x - 0.105}] [row_a_y 0.55]
    mirrored via2 [expr {$x - 0.1}] [row_a_y 0.2] [expr {$x + 0.1}] [row_a_y 0.4]
    mirrored via3 [expr {$x - 0.1}] [row_a_y 0.2] [expr {$x + 0.1}] [row_a_y 0.4]
    mirrored metal3 [expr {$x - 0.15}] [row_a_y 0.05] [expr {$x + 0.15}] [row_a_y 0.55]
    rect metal4 [expr {$x - 0.405}] [expr {-[row_a_y 0.55]}] [expr {$x + 0.15}] [row_a_y 0.55]
    set y [gate_line_y $k]
    rect via3 [expr {$x - 0.2}] [expr {$y - 0.1}] $x [expr {$y + 0.1}]

    # input from its bus line up the west side to both gates
    set y [phd_y $k]
    rect metal4 0.0 [expr {$y - 0.2}] [expr {$x - 1.45}] [expr {$y + 0.2}]
    stack {via2 via3} [expr {$x - 1.7}] [expr {$y - 0.1}] [expr {$x - 1.5}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 1.75}] [expr {$y - 0.25}] [expr {$x - 1.45}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 1.7}] [expr {$y - 0.15}] [expr {$x - 1.5}] [row_a_y -0.825]
    rect metal2 [expr {$x - 1.7}] [row_a_y -1.115] [expr {$x + 0.255}] [row_a_y -0.825]
    mirrored metal2 [expr {$x - 1.7}] [row_a_y -1.365] [expr {$x + 0.355}] [row_a_y -1.075]

    # the pull-up's far gate contact alone is under the Metal2 minimum area
    rect metal2 [expr {$x - 0.255}] [row_a_y 0.825] [expr {$x + 0.255}] [row_a_y 1.115]
    label_on phd$k metal4 0.0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}] 1
}

# vdd along the bus to the pull-up rings
set x [expr {[driver_x 3] + 2.5}]
rect metal4 0.0 [expr {$vdd_y - 0.2}] [expr {$x + 0.2}] [expr {$vdd_y + 0.2}]
rect metal4 [expr {$x - 0.2}] [expr {$vdd_y - 0.2}] [expr {$x + 0.2}] [row_a_y 1.66]
stack {via3 via2 via1} [expr {$x - 0.25}] [row_a_y 1.31] [expr {$x + 0.25}] [row_a_y 1.61]
rect metal1 [expr {$x - 0.3}] [row_a_y 1.26] [expr {$x + 0.3}] [row_a_y 1.66]
rect metal1 [expr {[driver_x 0] - 0.85}] [row_a_y 1.26] [expr {$x + 0.3}] [row_a_y 1.55]
label_on vdd metal4 0.0 [expr {$vdd_y - 0.2}] 0.4 [expr {$vdd_y + 0.2}] 1

gds write [file join $out punctra_core.gds]
puts "wrote [file join $out punctra_core.gds]"
quit -noprompt
