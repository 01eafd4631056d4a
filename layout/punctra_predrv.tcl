# Punctra phase driver: one three-stage inverter chain (make layout)

set top punctra_predrv
source [file join [file dirname [info script]] common.tcl]

load punctra_predrv

# Stages west to east: PMOS and NMOS width, and each device's strip centre
# from its generator origin, which is shifted by the one-sided gate contact
set stages {
    {0.3 0.095 0.15 -0.135}
    {0.2 0.12 0.6 -0.095}
    {1.5 0.095 0.5 -0.095}
}

# No guard rings and no vias on the strips: with vias the strips of the
# narrow devices come within 0.16 um of their gate pads (M1.b). Gate contacts
# face the gap between the rows, taps run under the rails.
set common {l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}

# Rows in um: vss rail at y = 0, NMOS diffusion from 0.75, the crossing
# tracks at gap_y, PMOS diffusion from 2.65, vdd rail on top
set rail 0.4
set nmos_foot 0.75
set gap_y 2.0
set nwell_y 2.25
set pmos_foot 2.65
set height 5.2

proc half {w} { expr {max($w, 0.3) / 2} }
proc strip_x {w} { expr {$w < 0.3 ? 0.285 : 0.255} }

set x 0.9
set previous {}
foreach stage $stages {
    lassign $stage wp offset_p wn offset_n
    set xc $x
    set sp [strip_x $wp]
    set sn [strip_x $wn]
    set riser [expr {$xc + max($sp, $sn) + 0.5}]

    # devices, placed by their strip centres
    set yn [expr {$nmos_foot + [half $wn]}]
    set yp [expr {$pmos_foot + [half $wp]}]
    place [generate sg13_lv_nmos w $wn {*}$common topc 1 botc 0] $xc [expr {$yn - $offset_n}]
    place [generate sg13_lv_pmos w $wp {*}$common topc 0 botc 1] $xc [expr {$yp - $offset_p}]
    set gate_n [expr {$yn + [half $wn] + 0.22}]
    set gate_p [expr {$yp - [half $wp] - 0.22}]

    # sources to the rails
    rect metal1 [expr {$xc - $sn - 0.13}] [expr {$rail / 2}] [expr {$xc - $sn + 0.13}] $yn
    rect metal1 [expr {$xc - $sp - 0.13}] $yp [expr {$xc - $sp + 0.13}] [expr {$height - $rail}]

    # drains out east to the riser
    set hn [expr {[half $wn] - 0.07}]
    set hp [expr {[half $wp] - 0.07}]
    rect metal1 [expr {$xc + $sn}] [expr {$yn - $hn}] [expr {$riser + 0.13}] [expr {$yn + $hn}]
    rect metal1 [expr {$xc + $sp}] [expr {$yp - $hp}] [expr {$riser + 0.13}] [expr {$yp + $hp}]
    rect metal1 [expr {$riser - 0.13}] [expr {$yn - $hn}] [expr {$riser + 0.13}] [expr {$yp + $hp}]

    # gate line between the two gate pads
    rect metal1 [expr {$xc - 0.13}] $gate_n [expr {$xc + 0.13}] $gate_p

    # input from the west: the pin or the last stage's riser
    if {$previous eq ""} {
        rect metal2 0.0 [expr {$gap_y - 0.15}] [expr {$xc + 0.15}] [expr {$gap_y + 0.15}]
        rect via1 [expr {$xc - 0.1}] [expr {$gap_y - 0.1}] [expr {$xc + 0.1}] [expr {$gap_y + 0.1}]
        label_on in metal2 0.0 [expr {$gap_y - 0.15}] 0.3 [expr {$gap_y + 0.15}] 1
    } else {
        rect metal1 [expr {$previous - 0.13}] [expr {$gap_y - 0.13}] [expr {$xc + 0.13}] [expr {$gap_y + 0.13}]
    }
    set previous $riser
    set x [expr {$riser + 0.8 + 0.13}]
}
set width [expr {$previous + 0.6}]

# Output: up from the last riser to Metal3 and east to the edge. in is on Metal2
# at the same height, so chains that abut side by side leave in and out apart.
rect metal2 [expr {$previous - 0.15}] [expr {$gap_y - 0.25}] [expr {$previous + 0.15}] [expr {$gap_y + 0.25}]
stack {via1 via2} [expr {$previous - 0.1}] [expr {$gap_y - 0.1}] [expr {$previous + 0.1}] [expr {$gap_y + 0.1}]
rect metal3 [expr {$previous - 0.15}] [expr {$gap_y - 0.15}] $width [expr {$gap_y + 0.15}]
label_on out metal3 [expr {$width - 0.3}] [expr {$gap_y - 0.15}] $width [expr {$gap_y + 0.15}] 1

# vss rail over a substrate tap
set inner [expr {$width - 0.15}]
rect psubdiff 0.15 0.04 $inner 0.36
rect psubdiffcont 0.25 0.12 [expr {$inner - 0.1}] 0.28
rect metal1 0.0 0.0 $width $rail
label_on vss metal1 0.0 0.0 0.4 $rail 1

# The n-well must enclose its tap by 0.24 um (NW.e), so that tap sits lower
# under a wider vdd rail, over an n-well that spans the PMOS row
set inner [expr {$width - 0.3}]
set tap_y [expr {$height - 0.4}]
rect nwell 0.0 $nwell_y $width $height
rect nsubdiff 0.3 [expr {$tap_y - 0.16}] $inner [expr {$tap_y + 0.16}]
rect nsubdiffcont 0.4 [expr {$tap_y - 0.08}] [expr {$inner - 0.1}] [expr {$tap_y + 0.08}]
rect metal1 0.0 [expr {$height - 2 * $rail}] $width $height
label_on vdd metal1 0.0 [expr {$height - 2 * $rail}] 0.4 $height 1

gds write [file join $out punctra_predrv.gds]
puts "wrote [file join $out punctra_predrv.gds]"
quit -noprompt
