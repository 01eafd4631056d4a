# Punctra output follower: PMOS follower, its current source and the standby pull-down (make layout)

set top punctra_outbuf
source [file join [file dirname [info script]] common.tcl]

load punctra_outbuf

# Geometry in um: both devices on one centre line, the follower low, the
# current source high, their n-wells 2 um apart (different nets). The
# enable strip stands east of them from strip_x.
set xc 4.0
set strip_x 8.0
set width [expr {$strip_x + 3.94}]
set follower_y 4.3
set source_y 12.9
set height 16.3
set out_x [expr {$xc + 3.6}]

# One current source device of four fingers stands for MPS0 and MPS1 in parallel.
# Gate contacts at both ends, as in the core. The strips get no vias from the
# generator: its Metal2 strips end 0.105 um from the gate bars (M2.b), so each
# strip gets its own short via stack under the strap instead.
set common {guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0}
set source [generate sg13_lv_pmos w 4 l 1 nf 4 {*}$common]

# The follower's contact strips cover 70% of each finger. Its drain strips are
# on vss beside the gate, and the full length added 0.3 fF to the switch node.
set follower [generate sg13_lv_pmos w 5 l 0.5 nf 4 diffcov 70 {*}$common]
place $source $xc $source_y
place $follower $xc $follower_y

# Strips of a device: the outer and centre ones go to its ring's net, the
# other two are the drain
proc strap {y strips} {
    foreach s $strips {
        set x [expr {$::xc + $s}]
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        stack {via1 via2} [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
proc ends_to_ring {y outer ring} {
    rect metal1 [expr {$::xc - $ring - 0.02}] [expr {$y - 0.5}] [expr {$::xc - $outer}] [expr {$y + 0.5}]
    rect metal1 [expr {$::xc + $outer}] [expr {$y - 0.5}] [expr {$::xc + $ring + 0.02}] [expr {$y + 0.5}]
}

# Current source: sources and ring on vdd, drains to out, gates to pbias
ends_to_ring $source_y 2.76 3.19
set y [expr {$source_y + 1.0}]
rect metal3 [expr {$xc - 2.96}] [expr {$y - 0.2}] [expr {$xc + 2.96}] [expr {$y + 0.2}]
strap $y {-2.76 0 2.76}
set out_top [expr {$source_y - 1.0}]
rect metal3 [expr {$xc - 1.58}] [expr {$out_top - 0.2}] [expr {$out_x + 0.2}] [expr {$out_top + 0.2}]
strap $out_top {-1.38 1.38}
set y [expr {$source_y - 2.22}]
rect metal2 0.0 [expr {$y - 0.1}] [expr {$xc - 2.7}] [expr {$y + 0.1}]
label_on pbias metal2 0.0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}] 1

# Follower: sources and ring on out, drains to vss, gates to in
ends_to_ring $follower_y 1.76 2.19
set out_bottom [expr {$follower_y + 1.2}]
rect metal3 [expr {$xc - 1.96}] [expr {$out_bottom - 0.2}] $width [expr {$out_bottom + 0.2}]
strap $out_bottom {-1.76 0 1.76}
set y [expr {$follower_y - 1.2}]
rect metal3 [expr {$xc - 1.08}] [expr {$y - 0.2}] [expr {$xc + 1.08}] [expr {$y + 0.2}]
strap $y {-0.88 0.88}
rect metal3 [expr {$xc - 0.2}] 0.0 [expr {$xc + 0.2}] [expr {$y + 0.2}]
set y [expr {$follower_y + 2.72}]
rect metal2 0.0 [expr {$y - 0.1}] [expr {$xc - 1.7}] [expr {$y + 0.1}]
label_on in metal2 0.0 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}] 1

# out riser joins the two straps on the east side
rect metal3 [expr {$out_x - 0.2}] [expr {$out_bottom - 0.2}] [expr {$out_x + 0.2}] [expr {$out_top + 0.2}]
label_on out metal3 [expr {$width - 0.3}] [expr {$out_bottom - 0.2}] $width [expr {$out_bottom + 0.2}] 1

# vss rail over a substrate tap, with the drain strap dropping onto it
set inner [expr {$width - 0.15}]
rect psubdiff 0.15 0.04 $inner 0.36
rect psubdiffcont 0.25 0.12 [expr {$inner - 0.1}] 0.28
rect metal1 0.0 0.0 $width 0.4
rect metal2 [expr {$xc - 0.2}] 0.0 [expr {$xc + 0.2}] 0.4
stack {via1 via2} [expr {$xc - 0.1}] 0.1 [expr {$xc + 0.1}] 0.3
label_on vss metal1 0.0 0.0 0.4 0.4 1

# vdd rail above the current source's ring, joined by narrow straps: a wide
# rail on the ring itself would sit 0.185 um from the gate bar (M1.e)
set rail [expr {$height - 0.4}]
rect metal1 0.0 $rail $width $height
foreach x {-2.0 0.0 2.0} {
    rect metal1 [expr {$xc + $x - 0.13}] [expr {$source_y + 2.59}] [expr {$xc + $x + 0.13}] $rail
}
label_on vdd metal1 0.0 [expr {$height - 0.4}] 0.4 $height 1

# Enable strip, drawn as the driver's rows: vss rail, NMOS row, gap,
# PMOS row in an n-well, local vdd rail. The inverter's output crosses the
# gap to MNPD's gate, en comes in on Metal3 and MNPD's drain rises on Metal2
# to the out strap.
set small {w 0.3 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
set yn 0.9
set yp 2.8
set gap_y 2.0
set gate_n [expr {$yn + 0.37}]
set gate_p [expr {$yp - 0.37}]
set inv_x [expr {$strip_x + 0.9}]
set inv_riser [expr {$inv_x + 0.755}]
set down_x [expr {$inv_riser + 0.93}]
set down_riser [expr {$down_x + 0.755}]
set small_n [generate sg13_lv_nmos {*}$small topc 1 botc 0]
place $small_n $inv_x [expr {$yn + 0.095}]
place [generate sg13_lv_pmos {*}$small topc 0 botc 1] $inv_x [expr {$yp - 0.095}]
place $small_n $down_x [expr {$yn + 0.095}]

# sources to the rails, drains east to the risers
foreach x [list $inv_x $down_x] {
    rect metal1 [expr {$x - 0.385}] 0.2 [expr {$x - 0.125}] $yn
}
rect metal1 [expr {$inv_x - 0.385}] $yp [expr {$inv_x - 0.125}] 4.8
inverter_straps $inv_x $yn $yp $inv_riser $gate_n $gate_p
rect metal1 [expr {$down_x + 0.255}] [expr {$yn - 0.08}] [expr {$down_riser + 0.13}] [expr {$yn + 0.08}]
rect metal1 [expr {$down_riser - 0.13}] [expr {$yn - 0.25}] [expr {$down_riser + 0.13}] [expr {$yn + 0.25}]

# gate lines: en to the inverter, en_b across the gap to MNPD
rect metal1 [expr {$inv_riser - 0.13}] [expr {$gap_y - 0.13}] [expr {$down_x + 0.13}] [expr {$gap_y + 0.13}]
rect metal1 [expr {$down_x - 0.13}] $gate_n [expr {$down_x + 0.13}] [expr {$gap_y + 0.13}]
label_on en_b metal1 [expr {$down_x - 0.13}] [expr {$gap_y - 0.13}] [expr {$down_x + 0.13}] [expr {$gap_y + 0.13}]
rect metal2 [expr {$inv_x - 0.15}] [expr {$gap_y - 0.25}] [expr {$inv_x + 0.15}] [expr {$gap_y + 0.25}]
via via1 $inv_x $gap_y
via via2 $inv_x $gap_y
rect metal3 [expr {$inv_x - 0.15}] [expr {$gap_y - 0.15}] $width [expr {$gap_y + 0.15}]
label_on en metal3 [expr {$width - 0.3}] [expr {$gap_y - 0.15}] $width [expr {$gap_y + 0.15}] 1

# MNPD's drain up to the out strap
rect metal2 [expr {$down_riser - 0.15}] [expr {$yn - 0.25}] [expr {$down_riser + 0.15}] [expr {$out_bottom + 0.15}]
via via1 $down_riser $yn
via via2 $down_riser $out_bottom

# n-well with its tap under a local vdd rail, which rises to the top rail
set inner [expr {$width - 0.3}]
rect nwell $strip_x 2.25 $width 5.2
rect nsubdiff [expr {$strip_x + 0.3}] 4.64 $inner 4.96
rect nsubdiffcont [expr {$strip_x + 0.4}] 4.72 [expr {$inner - 0.1}] 4.88
rect metal1 $strip_x 4.4 $width 5.2
rect metal1 [expr {$width - 0.4}] 5.2 $width $height

gds write [file join $out punctra_outbuf.gds]
puts "wrote [file join $out punctra_outbuf.gds]"
quit -noprompt
