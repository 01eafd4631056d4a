# Punctra macro: the drawn leaves and the routed phase generator, wired (make layout)

set top punctra
source [file join [file dirname [info script]] common.tcl]

# Leaves and the phase generator's block keep the GDS they were written with,
# because Magic drops layers it does not read, such as the rppd EXTBlock
crashbackups stop
drc off
gds readonly true
gds noduplicates true
foreach cell {punctra_core punctra_rtrim punctra_predrv punctra_cmbuf punctra_outbuf punctra_phasegen} {
    gds read [file join $out $cell.gds]
}
load punctra

proc instance {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

proc hwire {layer y x1 x2 {width 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2}] [expr {max($x1, $x2)}] [expr {$y + $width / 2}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] [expr {min($y1, $y2)}] [expr {$x + $width / 2}] [expr {max($y1, $y2)}]
}

# Vias from one metal up to another over one rectangle
set cuts {{} via1 via2 via3 via4 via5 via6}
proc vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $::cuts $level] $x1 $y1 $x2 $y2
    }
}
proc pad {from to x y {w 0.5} {h 0.5}} {
    vias $from $to [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Port on the macro's west edge
proc west_pin {name layer y {height 0.3}} {
    set x $::west
    rect $layer $x [expr {$y - $height / 2}] [expr {$x + 0.5}] [expr {$y + $height / 2}]
    label_on $name $layer $x [expr {$y - $height / 2}] [expr {$x + 0.5}] [expr {$y + $height / 2}] 1
}

# Floorplan in um. The core sits as drawn, its port mouth on x = 0 and its
# channel on the macro's axis y = 0. Everything else stands in a column
# west of it. The ring is vss inside, vdd outside, on TopMetal1 up the sides
# and TopMetal2 across.
set ring_width 5.0
set vss_west -157.0
set vdd_west -165.0
set vss_east 462.0
set vdd_east 470.0
set vss_north 224.0
set vdd_north 232.0
set west $vdd_west

# RTRIM upside down, so that a lies above b, with a and b astride the axis
set rtrim_east -24.0
set rtrim_x [expr {$rtrim_east - 68.95}]
set rtrim_y -5.06
proc rtrim_at {x y} { list [expr {$::rtrim_x + $x}] [expr {$::rtrim_y - $y}] }

# Followers mirrored about the axis, between RTRIM and the core, with the
# bias line and the a and b taps in the gap west of them
set outbuf_x -22.0
set outbuf_y 3.0
set outbuf_width 11.94
set tap_x -22.7
set bias_x -23.4

# Drivers in a staircase, so that every phd line has the same length
set predrv_x0 -34.0
set predrv_y0 -48.0
set predrv_dx 8.0
set predrv_dy -8.8
proc predrv_x {k} { expr {$::predrv_x0 + $k * $::predrv_dx} }
proc predrv_y {k} { expr {$::predrv_y0 + $k * $::predrv_dy} }
proc phd_core_y {k} { expr {-6.2 - 0.8 * $k} }
proc phd_riser_x {k} { expr {-3.9 + 0.8 * $k} }

# Phase generator below the drivers, its phase pins on its north edge
set phasegen_x -130.0
set phasegen_y -208.0
set phase_pin_x {95.04 103.2 110.88 119.04}
set clock_pin_y 70.14
set reset_pin_y 60.06
set enable_pin_y 49.98

set cmbuf_x -60.0
set cmbuf_y 74.0

# Power buses in Metal5 from the west ring side, above and below RTRIM
set upper_vdd 21.0
set upper_vss 24.0
set lower_vss -34.0
set lower_vdd -37.0

# Instances
instance punctra_core xcore 0 0
instance punctra_rtrim xrtrim $rtrim_x $rtrim_y v
instance punctra_outbuf xoutp $outbuf_x $outbuf_y
instance punctra_outbuf xoutn $outbuf_x -$outbuf_y v
for {set k 0} {$k < 4} {incr k} {
    instance punctra_predrv xpredrv$k [predrv_x $k] [predrv_y $k]
}
instance punctra_cmbuf xcmbuf $cmbuf_x $cmbuf_y
instance punctra_phasegen xphasegen $phasegen_x $phasegen_y

# a and b: RTRIM to the core, each tapped by its follower. Everything below
# the axis mirrors what lies above it.
foreach {net side} {a 1 b -1} {
    set y_leg [expr {$side * 0.96}]
    set y_core [expr {$side * 3.75}]
    hwire metal3 $y_leg $rtrim_east -8.0
    vwire metal3 -8.0 $y_leg $y_core
    hwire metal3 $y_core -8.15 0.0
    set y_in [expr {$side * ($outbuf_y + 7.02)}]
    pad 2 3 $tap_x $y_leg 0.3 0.3
    vwire metal2 $tap_x $y_leg $y_in
    hwire metal2 $y_in [expr {$tap_x - 0.15}] [expr {$outbuf_x + 0.5}]
    label_on $net metal3 -12.0 [expr {$y_leg - 0.15}] -11.6 [expr {$y_leg + 0.15}]
}

# Outputs: follower east, up or down past the follower, and west to the edge
foreach {net side y_edge} {outp 1 26.5 outn -1 -40.0} {
    set y_out [expr {$side * ($outbuf_y + 5.5)}]
    hwire metal3 $y_out [expr {$outbuf_x + $outbuf_width - 0.1}] -7.5 0.4
    pad 2 3 -7.65 $y_out 0.3 0.4
    if {$side > 0} {
        vwire metal2 -7.65 $y_out $y_edge
        pad 2 3 -7.65 $y_edge 0.3 0.3
        hwire metal3 $y_edge -7.5 $west
    } else {
        vwire metal2 -7.65 $y_out -22.0
        pad 2 3 -7.65 -22.0 0.3 0.3
        hwire metal3 -22.0 -7.5 -37.0
        pad 2 3 -37.0 -22.0 0.3 0.3
        vwire metal2 -37.0 -22.0 $y_edge
        pad 2 3 -37.0 $y_edge 0.3 0.3
        hwire metal3 $y_edge -37.0 $west
    }
    west_pin $net metal3 $y_edge
}

# Coil legs and trim code on the west edge
foreach {net y} {inp 6.44 inn 5.80} {
    lassign [rtrim_at -50.0 $y] x y
    hwire metal3 $y $x $west
    west_pin $net metal3 $y
}
set trim_x {-39.95 -20.95 -1.95 17.05 36.05}
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [rtrim_at [lindex $trim_x $bit] -6.4] x y
    set y_edge [expr {8.0 + 2.5 * $bit}]
    vwire metal4 $x [expr {$y - 0.1}] $y_edge
    pad 3 4 $x $y_edge 0.3 0.3
    hwire metal3 $y_edge $x $west
    west_pin trim$bit metal3 $y_edge
}

# Phases: generator to the drivers, and drivers to the core. The risers sit
# closer to the core the lower their driver, which evens the line lengths.
for {set k 0} {$k < 4} {incr k} {
    set x [predrv_x $k]
    set y [predrv_y $k]
    set pin_x [expr {$phasegen_x + [lindex $phase_pin_x $k]}]
    set pin_y [expr {$phasegen_y + 130.0}]
    vwire metal2 $pin_x [expr {$pin_y - 0.5}] [expr {$y + 2.15}]
    hwire metal2 [expr {$y + 2.0}] [expr {$pin_x - 0.15}] [expr {$x + 0.5}]
    label_on ph$k metal2 [expr {$pin_x - 0.15}] [expr {$y + 1.85}] [expr {$pin_x + 0.15}] [expr {$y + 2.15}]

    set riser [phd_riser_x $k]
    set y_core [phd_core_y $k]
    hwire metal3 [expr {$y + 2.0}] [expr {$x + 5.6}] [expr {$riser + 0.15}]
    pad 2 3 $riser [expr {$y + 2.0}] 0.3 0.3
    vwire metal2 $riser [expr {$y + 2.0}] $y_core
    pad 2 4 $riser $y_core 0.4 0.4
    hwire metal4 $y_core [expr {$riser - 0.15}] 0.0 0.4
    label_on phd$k metal4 [expr {$riser - 0.15}] [expr {$y_core - 0.2}] [expr {$riser + 0.15}] [expr {$y_core + 0.2}]
}

# Clock, reset and enable, generator west edge to the macro's
foreach {net y} [list clk4 $clock_pin_y rst_n $reset_pin_y en $enable_pin_y] {
    hwire metal3 [expr {$phasegen_y + $y}] [expr {$phasegen_x + 0.5}] $west
    west_pin $net metal3 [expr {$phasegen_y + $y}]
}

# en on to CMBUF and the followers: up a Metal4 riser west of the blocks,
# east above CMBUF, and down a Metal4 riser east of the followers
set enable_west -145.0
set enable_north 116.0
set enable_east -10.2
set y [expr {$phasegen_y + $enable_pin_y}]
pad 3 4 $enable_west $y 0.3 0.3
vwire metal4 $enable_west $y $enable_north
pad 3 4 $enable_west $enable_north 0.3 0.3
hwire metal3 $enable_north $enable_west $enable_east
pad 3 4 $enable_east $enable_north 0.3 0.3
vwire metal4 $enable_east -[expr {$outbuf_y + 2.0}] $enable_north
foreach side {1 -1} {
    pad 3 4 $enable_east [expr {$side * ($outbuf_y + 2.0)}] 0.3 0.3
    hwire metal3 [expr {$side * ($outbuf_y + 2.0)}] [expr {$outbuf_x + $outbuf_width - 0.3}] $enable_east
}
set y [expr {$cmbuf_y - 0.6}]
hwire metal3 $y [expr {$cmbuf_x + 26.8}] $enable_east
pad 3 4 $enable_east $y 0.3 0.3

# Common-mode buffer: vcm forced and fb sensed, joined only at the pin
lassign [list [expr {$cmbuf_x + 24.5}] [expr {$cmbuf_y - 30.8}]] x y
vwire metal4 $x [expr {$y + 0.2}] 30.5 0.4
pad 3 4 $x 30.5 0.4 0.4
hwire metal3 30.5 $x $west
lassign [list [expr {$cmbuf_x + 27.0}] [expr {$cmbuf_y - 24.72}]] x y
hwire metal3 $y [expr {$x - 0.2}] -31.0
pad 2 3 -31.0 $y 0.3 0.3
vwire metal2 -31.0 $y 28.5
pad 2 3 -31.0 28.5 0.3 0.3
hwire metal3 28.5 -31.0 $west
rect metal3 $west 28.35 [expr {$west + 0.5}] 30.65
label_on vcm metal3 $west 28.35 [expr {$west + 0.5}] 30.65 1

# Bias: CMBUF's switched bias line to both followers
set y [expr {$cmbuf_y - 9.78}]
hwire metal2 $y [expr {$cmbuf_x + 26.8}] [expr {$bias_x + 0.15}]
vwire metal2 $bias_x [expr {-($outbuf_y + 10.68) - 0.15}] [expr {$y + 0.15}]
foreach side {1 -1} {
    hwire metal2 [expr {$side * ($outbuf_y + 10.68)}] [expr {$bias_x - 0.15}] [expr {$outbuf_x + 0.5}]
}

# ibias pin to CMBUF's bias switch
set ibias_x -30.0
set y [expr {$cmbuf_y - 4.4}]
hwire metal3 $y [expr {$cmbuf_x + 26.8}] [expr {$ibias_x + 0.15}]
pad 2 3 $ibias_x $y 0.3 0.3
vwire metal2 $ibias_x $y 118.0
pad 2 3 $ibias_x 118.0 0.3 0.3
hwire metal3 118.0 $ibias_x $west
west_pin ibias metal3 118.0

# Ring
foreach {net inner outer north} [list vss $vss_west $vss_east $vss_north vdd $vdd_west $vdd_east $vdd_north] {
    set w $ring_width
    rect metal6 $inner -[expr {$north + $w}] [expr {$inner + $w}] [expr {$north + $w}]
    rect metal6 $outer -[expr {$north + $w}] [expr {$outer + $w}] [expr {$north + $w}]
    rect metal7 $inner $north [expr {$outer + $w}] [expr {$north + $w}]
    rect metal7 $inner -[expr {$north + $w}] [expr {$outer + $w}] -$north
    foreach x [list $inner $outer] {
        foreach y [list $north -[expr {$north + $w}]] {
            vias 6 7 [expr {$x + 0.5}] [expr {$y + 0.5}] [expr {$x + $w - 0.5}] [expr {$y + $w - 0.5}]
        }
    }
}
label_on vdd metal6 $vdd_west -10.0 [expr {$vdd_west + $ring_width}] 10.0 1
set y 150.0
rect metal7 $vdd_west $y [expr {$vss_west + $ring_width}] [expr {$y + $ring_width}]
vias 6 7 [expr {$vss_west + 0.5}] [expr {$y + 0.5}] [expr {$vss_west + $ring_width - 0.5}] [expr {$y + $ring_width - 0.5}]
label_on vss metal7 $vdd_west $y [expr {$vdd_west + 0.5}] [expr {$y + $ring_width}] 1

# Metal5 bus from the ring's west side to X, at height Y
proc bus {net y x {width 2.0}} {
    set ring [expr {$net eq "vss" ? $::vss_west : $::vdd_west}]
    rect metal5 [expr {$ring + 0.5}] [expr {$y - $width / 2}] $x [expr {$y + $width / 2}]
    vias 5 6 [expr {$ring + 0.5}] [expr {$y - $width / 2 + 0.2}] [expr {$ring + $::ring_width - 0.5}] [expr {$y + $width / 2 - 0.2}]
}
bus vdd $upper_vdd -9.0
bus vss $upper_vss -2.0
bus vss $lower_vss -2.8
bus vdd $lower_vdd -1.8

# Core: vss plane to the east ring side and at the mouth, vdd at the mouth
rect metal5 455.0 -5.0 [expr {$vss_east + $ring_width - 0.5}] 5.0
vias 5 6 [expr {$vss_east + 0.5}] -4.5 [expr {$vss_east + $ring_width - 0.5}] 4.5
rect metal5 -9.5 4.2 0.2 8.0
rect metal5 -6.0 4.2 -4.0 $upper_vss
hwire metal4 -9.4 -5.2 0.2 0.4
vwire metal4 -5.0 -9.6 $lower_vdd 0.4
pad 4 5 -5.0 $lower_vdd 0.4 0.6

# Followers: vss rails east to stacks, vdd from the buses
foreach side {1 -1} {
    set y_vss [expr {$side * ($outbuf_y + 0.2)}]
    hwire metal1 $y_vss [expr {$outbuf_x + $outbuf_width - 0.1}] -9.0 0.4
    pad 1 5 -9.25 $y_vss 0.5 0.4
}
rect metal5 -9.5 [expr {$outbuf_y}] -9.0 4.76
rect metal5 -9.5 [expr {$lower_vss}] -9.0 -[expr {$outbuf_y}]
set y [expr {$outbuf_y + 16.1}]
hwire metal1 $y [expr {$outbuf_x + $outbuf_width - 0.1}] -9.0 0.4
pad 1 5 -9.25 $y 0.5 0.4
rect metal5 -9.5 $y -9.0 $upper_vdd
set y [expr {-($outbuf_y + 16.1)}]
set x [expr {$outbuf_x + 4.0}]
pad 1 4 $x $y 0.5 0.4
vwire metal4 $x $y $lower_vdd 0.4
pad 4 5 $x $lower_vdd 0.4 0.6

# Drivers: rails east to stacks, risers to the lower buses
for {set k 0} {$k < 4} {incr k} {
    set x [predrv_x $k]
    set y [predrv_y $k]
    hwire metal1 [expr {$y + 0.2}] [expr {$x + 5.6}] [expr {$x + 7.0}] 0.4
    pad 1 4 [expr {$x + 6.75}] [expr {$y + 0.2}] 0.5 0.4
    vwire metal4 [expr {$x + 6.75}] [expr {$y + 0.2}] $lower_vss 0.4
    pad 4 5 [expr {$x + 6.75}] $lower_vss 0.4 0.6
    hwire metal1 [expr {$y + 4.8}] [expr {$x + 5.6}] [expr {$x + 8.0}] 0.8
    pad 1 4 [expr {$x + 7.75}] [expr {$y + 4.8}] 0.5 0.8
    vwire metal4 [expr {$x + 7.75}] [expr {$y + 4.8}] $lower_vdd 0.4
    pad 4 5 [expr {$x + 7.75}] $lower_vdd 0.4 0.6
}

# RTRIM: rails at its west edge straight to the ring
foreach {net y width} {vdd -5.595 0.27 vss -1.645 0.27} {
    lassign [rtrim_at -50.0 $y] x y
    hwire metal1 $y $x [expr {$x - 3.0}] $width
    pad 1 5 [expr {$x - 2.75}] $y 0.5 0.5
    bus $net $y [expr {$x - 2.5}] 1.8
}

# CMBUF: vdd lane down to the upper bus, the divider's ring to the vss bus
set x [expr {$cmbuf_x + 9.0}]
vwire metal4 $x [expr {$cmbuf_y - 38.85}] $upper_vdd 0.4
pad 4 5 $x $upper_vdd 0.4 0.6
set x [expr {$cmbuf_x - 4.95}]
set y [expr {$cmbuf_y - 30.0}]
pad 1 4 $x $y 0.5 0.5
vwire metal4 $x $y $upper_vss 0.4
pad 4 5 $x $upper_vss 0.4 0.6

# Phase generator: TopMetal1 straps from the south ring to its own ring
foreach {net x ring_y block_y} [list vdd 17.0 -$vdd_north 2.4 vss 40.0 -$vss_north 9.4] {
    set x1 [expr {$phasegen_x + $x}]
    set x2 [expr {$x1 + 5.0}]
    set y_block [expr {$phasegen_y + $block_y}]
    rect metal6 $x1 [expr {$ring_y - $ring_width}] $x2 [expr {$y_block + 5.0}]
    vias 6 7 [expr {$x1 + 0.5}] [expr {$ring_y - $ring_width + 0.5}] [expr {$x2 - 0.5}] [expr {$ring_y - 0.5}]
    vias 6 7 [expr {$x1 + 0.5}] [expr {$y_block + 0.5}] [expr {$x2 - 0.5}] [expr {$y_block + 4.5}]
}

# Origin on the lower-left corner of the ring
select top cell
set bounds [box values]
box values {*}$bounds
select area
move e [um [expr {-$west}]]
move n [um [expr {$vdd_north + $ring_width}]]
select clear

gds write [file join $out punctra.gds]
lef write [file join $out punctra.lef] -hide
puts "wrote [file join $out punctra.gds]"
quit -noprompt
