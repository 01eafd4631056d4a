# Punctra whole filter: gain at f0 and rejection at f0 - 1 MHz and f0 + 1 MHz

source [file join [file dirname [info script]] wholefilter.tcl]

# Code from the production trim at 27 C and 1.2 V
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set result [wholefilter::trim $trimmed]
set code [dict get $result code]

# Block parameters at the corner's own supply and temperature
set here [punctra::block_parameters corner]
set gains [wholefilter::filter_gains $here $code]
set centre [dict get $gains centre]

puts "trim_code = $code"
puts "trim_in_range = [dict get $result in_range]"
puts [format "bw_expected_khz = %.3f" [expr {[wholefilter::bandwidth $trimmed $code] / 1e3}]]
puts [format "bw_corner_khz = %.3f" [expr {[wholefilter::bandwidth $here $code] / 1e3}]]
puts [format "gain_f0_db = %.4f" $centre]
puts [format "rejection_low_db = %.4f" [expr {$centre - [dict get $gains low]}]]
puts [format "rejection_high_db = %.4f" [expr {$centre - [dict get $gains high]}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
