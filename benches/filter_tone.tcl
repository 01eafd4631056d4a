# Punctra whole filter: gain at f0 and rejection at f0 - 1 MHz and f0 + 1 MHz

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set amplitude $::wholefilter::amplitude

# Code from the production trim at 27 C and 1.2 V
set trimmed [wholefilter::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set result [wholefilter::trim $trimmed]
set code [dict get $result code]

# Block parameters at the corner's own supply and temperature
set here [wholefilter::block_parameters corner]

# One tone per run, each at the full 100 mVpp
set runs [list \
    centre $f0 8e-6 4e-6 \
    low [expr {$f0 - 1e6}] 2e-6 4e-6 \
    high [expr {$f0 + 1e6}] 2e-6 4e-6]
foreach {name freq settle window} $runs {
    set file [wholefilter::tone_run $name $here $code [list $amplitude $freq 0] $settle $window]
    set data [::punctra::read_columns $file]
    set gain($name) [wholefilter::gain_db $data v(outp) v(outn) $freq $settle [wholefilter::periods $freq $window]]
}

puts "trim_code = $code"
puts "trim_in_range = [dict get $result in_range]"
puts [format "bw_expected_khz = %.3f" [expr {[wholefilter::bandwidth $trimmed $code] / 1e3}]]
puts [format "bw_corner_khz = %.3f" [expr {[wholefilter::bandwidth $here $code] / 1e3}]]
puts [format "gain_f0_db = %.4f" $gain(centre)]
puts [format "rejection_low_db = %.4f" [expr {$gain(centre) - $gain(low)}]]
puts [format "rejection_high_db = %.4f" [expr {$gain(centre) - $gain(high)}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
