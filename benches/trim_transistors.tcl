# Production trim on the transistor filter, then its -3 dB points at the chosen code

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set amplitude $::wholefilter::amplitude
set offset $::wholefilter::trim_offset
set settle 8e-6
set window 4e-6

# Block parameters and the model's code, for comparison
set trimmed [wholefilter::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set modelTrim [wholefilter::trim $trimmed]

# Gain at the output pins for a set of tones at one code, two runs at a time
proc gains {code offsets} {
    global trimmed amplitude f0 settle window
    set specs {}
    foreach offset $offsets {
        set freq [expr {$f0 + $offset}]
        set name [format "code%02d_%+.0fhz" $code $offset]
        lappend specs [list [string map {+ p - m} $name] $trimmed $code [list $amplitude $freq 0] $settle $window]
    }
    set result {}
    foreach offset $offsets file [wholefilter::tone_runs $specs 2] {
        set freq [expr {$f0 + $offset}]
        set data [::punctra::read_columns $file]
        lappend result [wholefilter::gain_db $data v(outp) v(outn) $freq $settle [wholefilter::periods $freq $window]]
    }
    return $result
}

# The same search and target as the model's trim, measured on transistors
proc transistor_ratio {code} {
    global offset measured
    lassign [gains $code [list 0 $offset]] centre edge
    dict set measured $code [list 0 $centre $offset $edge]
    return [expr {$edge - $centre}]
}

set measured {}
set search [::punctra::trim_search transistor_ratio [dict get $modelTrim target]]
set code [dict get $search code]

# Response at the chosen code: fit the peak, then tone runs on both edges
set offsets {-60e3 -40e3 -20e3 20e3}
set freqs {}
set levels {}
foreach {tone level} [dict get $measured $code] {
    lappend freqs [expr {$f0 + $tone}]
    lappend levels $level
}
foreach tone $offsets level [gains $code $offsets] {
    lappend freqs [expr {$f0 + $tone}]
    lappend levels $level
}
set fit [::punctra::resonance_fit $freqs $levels]
set centre [dict get $fit centre]
set width [dict get $fit bandwidth]
set edges [gains $code [list [expr {$centre - $f0 - $width / 2}] [expr {$centre - $f0 + $width / 2}]]]

puts "trim_code_model = [dict get $modelTrim code]"
puts "trim_code = $code"
puts [format "trim_ratio_db = %.4f" [dict get $search ratio_db]]
puts [format "trim_target_db = %.4f" [dict get $modelTrim target]]
puts [format "centre_shift_khz = %.3f" [expr {($centre - $f0) / 1e3}]]
puts [format "peak_db = %.4f" [dict get $fit peak_db]]
puts [format "bw_khz = %.3f" [expr {$width / 1e3}]]
puts [format "bw_error_pct = %.2f" [expr {100.0 * ($width / $::wholefilter::target_bandwidth - 1.0)}]]
puts [format "lower_edge_db = %.4f" [expr {[lindex $edges 0] - [dict get $fit peak_db]}]]
puts [format "upper_edge_db = %.4f" [expr {[lindex $edges 1] - [dict get $fit peak_db]}]]
puts [format "cpu_s = %.1f" $::wholefilter::cpu]
