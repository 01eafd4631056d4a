# Punctra output follower: PMOS follower and its current source (make layout)

set top punctra_outbuf
source [file join [file dirname [info script]] common.tcl]

load punctra_outbuf

# Geometry in um: both devices on one centre line, the follower low, the
# current source high, their n-wells 2 um apart (different nets)
set xc 4.0
set width 8.0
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

gds write [file join $out punctra_outbuf.gds]
puts "wrote [file join $out punctra_outbuf.gds]"
quit -noprompt
