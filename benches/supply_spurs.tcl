# Supply rejection at f0 and the clock spurs at the outputs of the whole filter

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set amplitude $::wholefilter::amplitude

# Peak of the tone on vdd
set ripple 10e-3

# The response to the supply tone and the spur at f0 start from zero and
# build up with the envelope time constant of about 4 us, so they are read
# after six of them. The small outputs are read from ngspice's own time
# points at a largest step of 0.2 ns.
set settle 24e-6
set window 8e-6
set small_step 0.2e-9

set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]

# The input run is that of filter_tone. The other two have no input, one
# with the tone on vdd and one quiet.
set silent [list 0 $f0 0]
set specs [list \
    [list input $here $code [list $amplitude $f0 0] 8e-6 4e-6] \
    [list supply $here $code $silent $settle $window "" [list supply [list $ripple $f0] step $small_step]] \
    [list quiet $here $code $silent $settle $window "" [list step $small_step]]]
lassign [wholefilter::tone_runs $specs [llength $specs]] inputFile supplyFile quietFile

set data [::punctra::read_columns $inputFile]
set gain [wholefilter::gain_db $data v(outp) v(outn) $f0 8e-6 [wholefilter::periods $f0 4e-6]]

# Phasors of outp - outn and (outp + outn)/2
proc phasors {data freq} {
    global settle window
    set times [dict get $data time]
    set difference [lmap p [dict get $data v(outp)] n [dict get $data v(outn)] {expr {$p - $n}}]
    set common [lmap p [dict get $data v(outp)] n [dict get $data v(outn)] {expr {0.5 * ($p + $n)}}]
    set periods [wholefilter::periods $freq $window]
    set result {}
    foreach {key values} [list diff $difference cm $common] {
        set tone [::punctra::tone $times $values $freq $settle $periods]
        set angle [expr {[dict get $tone phase] * $::punctra::pi / 180.0}]
        dict set result $key [list \
            [expr {[dict get $tone amplitude] * cos($angle)}] \
            [expr {[dict get $tone amplitude] * sin($angle)}]]
    }
    return $result
}

proc magnitude {phasor} {
    return [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
}

# Both runs share every other source, so the quiet run's output at f0 is
# taken from the supply run's as a phasor
set quietData [::punctra::read_columns $quietFile]
set quiet [phasors $quietData $f0]
set supply [phasors [::punctra::read_columns $supplyFile] $f0]
foreach key {diff cm} {
    set response($key) [magnitude [lmap s [dict get $supply $key] q [dict get $quiet $key] {expr {$s - $q}}]]
}

puts "trim_code = $code"
puts [format "gain_f0_db = %.4f" $gain]
puts [format "supply_diff_uv = %.3f" [expr {$response(diff) * 1e6}]]
puts [format "supply_diff_gain_db = %.2f" [::punctra::db [expr {$response(diff) / $ripple}]]]
puts [format "psrr_db = %.2f" [expr {$gain - [::punctra::db [expr {$response(diff) / $ripple}]]}]]
puts [format "supply_cm_uv = %.3f" [expr {$response(cm) * 1e6}]]
puts [format "supply_cm_gain_db = %.2f" [::punctra::db [expr {$response(cm) / $ripple}]]]

# Spurs of the quiet run, as peak amplitudes and in dBV (rms). The one at
# f0 lies in the band, so it is also given at the input.
foreach {label multiple} {f0 1 2f0 2 4f0 4} {
    set spurs [phasors $quietData [expr {$multiple * $f0}]]
    foreach key {diff cm} {
        set value [magnitude [dict get $spurs $key]]
        puts [format "spur_%s_%s_uv = %.3f" $label $key [expr {$value * 1e6}]]
        puts [format "spur_%s_%s_dbv = %.1f" $label $key [::punctra::db [expr {$value / sqrt(2.0)}]]]
    }
}
set spur [magnitude [dict get $quiet diff]]
puts [format "spur_f0_input_uv = %.3f" [expr {$spur / 10.0 ** ($gain / 20.0) * 1e6}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
