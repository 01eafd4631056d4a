# Punctra wake-up: the output tone settling after en rises, from a short
# standby that holds the capacitors and from a long one that has discharged them

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set period [expr {1.0 / $f0}]

# Held: the filter in steady state, en low from 2 us to 12 us.
# Discharged: en low from the start, with the capacitors and vcm at vss.
set wake 12e-6
set stop [expr {$wake + 45e-6}]
set runs [dict create \
    held [list 0 "pwl(0 {vdd} 2e-6 {vdd} 2.0002e-6 0 $wake 0 [expr {$wake + 200e-12}] {vdd})"] \
    discharged [list 1 "pwl(0 0 $wake 0 [expr {$wake + 200e-12}] {vdd})"]]

# Settling band, and the time that the tone must then stay in it (as in powerup)
set tone_band_db 0.1
set tone_periods 4
set hold 15e-6

# Code from the production trim at 27 C and 1.2 V, as in filter_tone
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]

# Both runs at once
set decks {}
set files {}
dict for {name run} $runs {
    lassign $run ::wholefilter::discharged ::wholefilter::enable
    lassign [wholefilter::tone_deck wakeup_$name $here $code [list $::wholefilter::amplitude $f0 0] $wake [expr {$stop - $wake}]] deck file
    file delete $file
    lappend decks $deck
    lappend files $file
}
punctra::ngspice_all $decks 2

puts "trim_code = $code"
set count [expr {int(floor(($stop - $wake) * $f0 + 1e-6)) - $tone_periods + 1}]
foreach name [dict keys $runs] file $files {
    set data [::punctra::read_columns $file]
    set times [dict get $data time]
    set differential [lmap p [dict get $data v(outp)] n [dict get $data v(outn)] {expr {$p - $n}}]

    # Tone in windows of four periods, one period apart, from en rising
    set tone [::punctra::tone_windows $times $differential $f0 $wake $tone_periods $period $count]
    set amplitudes [dict get $tone values]
    set result [::punctra::settle_time [dict get $tone ends] $amplitudes [lrepeat $count [lindex $amplitudes end]] $tone_band_db $hold db]

    # Outputs in standby, just before en rises
    set index [lsearch -sorted -bisect -real $times $wake]
    set standby [expr {max([lindex [dict get $data v(outp)] $index], [lindex [dict get $data v(outn)] $index])}]

    puts [format "%s_standby_out_mv = %.3f" $name [expr {$standby * 1e3}]]
    puts [format "%s_gain_final_db = %.3f" $name [wholefilter::gain_db $data v(outp) v(outn) $f0 [expr {$stop - $tone_periods * $period}] $tone_periods]]
    puts "${name}_settled = [dict get $result settled]"
    if {[dict get $result settled]} {
        puts [format "%s_wake_us = %.3f" $name [expr {([dict get $result time] - $wake) * 1e6}]]
    } elseif {[dict get $result time] eq ""} {
        puts "miss: after the $name standby the tone was not within 0.1 dB of its final amplitude at the end of the run"
    } else {
        puts [format "miss: after the %s standby the tone came within 0.1 dB %.3f us after en rose but held it only %.3f us" \
            $name [expr {([dict get $result time] - $wake) * 1e6}] [expr {([lindex $times end] - [dict get $result time]) * 1e6}]]
    }
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
