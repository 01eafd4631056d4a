# Punctra power-up: supply ramp, capacitors discharged, reset released after the ramp

source [file join [file dirname [info script]] wholefilter.tcl]
wholefilter::use_macro

set f0 $::wholefilter::f0
set period [expr {1.0 / $f0}]
set clock_period [expr {1.0 / (4.0 * $f0)}]

# Timing of the run. The ramp is 160 clock periods, so ph0 rises on the
# same clock edge after the release as in the other benches.
set ramp 10e-6
set release [expr {$ramp + $::wholefilter::reset_release}]
set stop 60e-6

# Settling bands
set vcm_band 0.01
set cm_band 0.01
set tone_band_db 0.1
set tone_periods 4

# A figure counts as settled only once it has stayed in its band for the last
# 15 us of the run, so a drift still under way at the end is not taken for settling.
set hold 15e-6

# Code from the production trim at 27 C and 1.2 V, as in filter_tone
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]

# Trim pins and en strapped to the rails, so they ramp with the supply
set pins {}
for {set bit 4} {$bit >= 0} {incr bit -1} {
    lappend pins [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
}

# Deck
set dir [punctra::rundir]
set root $::wholefilter::root
set out [file join $dir powerup.txt]
set deck "* Punctra power-up
.include [punctra::env HEADER]
.include [punctra::env NETLIST]
[wholefilter::views].include $root/benches/coil.inc

vdd vdd 0 pwl(0 0 $ramp {vdd})
vclk clksrc 0 pulse(0 {vdd} [expr {$::wholefilter::first_edge - 100e-12}] 200p 200p [expr {$clock_period / 2 - 200e-12}] $clock_period)
rclk clksrc clk4 50
vrst rstsrc 0 pwl(0 0 $release 0 [expr {$release + 200e-12}] {vdd})
rrst rstsrc rst_n 50
ibias ibias 0 10u
xcoil inp inn vcm punctra_coil a1=$::wholefilter::amplitude f1=$f0
xdut inp inn outp outn vcm clk4 rst_n vdd [join $pins] ibias vdd 0 punctra
cloadp outp 0 1p
cloadn outn 0 1p

.control
save v(vdd) v(vcm) v(inp) v(inn) v(outp) v(outn)
tran 0.5n $stop 0 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata $out v(vdd) v(vcm) v(inp) v(inn) v(outp) v(outn)
.endc
.end
"
set data [punctra::run_deck [file join $dir powerup.sp] $deck $out]
set times [dict get $data time]
set outp [dict get $data v(outp)]
set outn [dict get $data v(outn)]
set common [lmap p $outp n $outn {expr {0.5 * ($p + $n)}}]
set differential [lmap p $outp n $outn {expr {$p - $n}}]
set input [lmap p [dict get $data v(inp)] n [dict get $data v(inn)] {expr {$p - $n}}]

# Means over whole f0 periods from time zero
set count [expr {int(floor($stop * $f0 + 1e-6))}]
set supply [::punctra::window_means $times [dict get $data v(vdd)] 0.0 $period $count]
set vcm [::punctra::window_means $times [dict get $data v(vcm)] 0.0 $period $count]
set cm [::punctra::window_means $times $common 0.0 $period $count]
set ends [dict get $vcm ends]
set quarter [lmap value [dict get $supply values] {expr {$value / 4.0}}]

# Tone in windows of four periods, one period apart
set tone [::punctra::tone_windows $times $differential $f0 0.0 $tone_periods $period [expr {$count - $tone_periods + 1}]]
set tone_ends [dict get $tone ends]
set amplitudes [dict get $tone values]
set tone_final [lindex $amplitudes end]
set input_final [dict get [::punctra::tone $times $input $f0 [expr {$stop - $tone_periods * $period}] $tone_periods] amplitude]

# Settling, each against its own reference
set vcm_final [lindex [dict get $vcm values] end]
set cm_final [lindex [dict get $cm values] end]
set results [dict create \
    vcm [::punctra::settle_time $ends [dict get $vcm values] $quarter $vcm_band $hold] \
    vcm_steady [::punctra::settle_time $ends [dict get $vcm values] [lrepeat $count $vcm_final] $vcm_band $hold] \
    cm [::punctra::settle_time $ends [dict get $cm values] [lrepeat $count $cm_final] $cm_band $hold] \
    tone [::punctra::settle_time $tone_ends $amplitudes [lrepeat [llength $amplitudes] $tone_final] $tone_band_db $hold db]]
# vcm sags while the discharged capacitors draw their charge
set after_release {}
foreach end $ends value [dict get $vcm values] {
    if {$end > $release} {
        lappend after_release $value
    }
}

set bands {
    vcm "within 1% of VDD/4"
    vcm_steady "within 1% of its final value"
    cm "within 1% of its final value"
    tone "within 0.1 dB of its final amplitude"
}

puts "trim_code = $code"
puts [format "ramp_us = %.3f" [expr {$ramp * 1e6}]]
puts [format "stop_us = %.3f" [expr {$stop * 1e6}]]
puts [format "vcm_final_v = %.5f" $vcm_final]
puts [format "vcm_offset_mv = %.3f" [expr {1e3 * ($vcm_final - [lindex $quarter end])}]]
puts [format "vcm_lowest_v = %.5f" [::punctra::lowest $after_release]]
puts [format "cm_final_v = %.5f" $cm_final]
puts [format "tone_final_mv = %.3f" [expr {1e3 * $tone_final}]]
puts [format "gain_final_db = %.3f" [::punctra::db [expr {$tone_final / $input_final}]]]

# Times after the ramp; a miss prints its flag and a sentence, never a time
foreach name {vcm vcm_steady cm tone} {
    set result [dict get $results $name]
    set time [dict get $result time]
    puts "${name}_settled = [dict get $result settled]"
    if {[dict get $result settled]} {
        puts [format "%s_settle_us = %.3f" $name [expr {($time - $ramp) * 1e6}]]
    } elseif {$time eq ""} {
        puts "miss: $name was not [dict get $bands $name] at the end of the run"
    } else {
        puts [format "miss: %s came %s %.3f us after the ramp but held it only %.3f us" \
            $name [dict get $bands $name] [expr {($time - $ramp) * 1e6}] [expr {([lindex $times end] - $time) * 1e6}]]
    }
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
