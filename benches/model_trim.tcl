# Production trim on the model at 27 C and 1.2 V, then the bandwidth with the code held

source [file join [file dirname [info script]] wholefilter.tcl]

set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set result [wholefilter::trim $trimmed]
set code [dict get $result code]

# Both -3 dB points at the run's own supply and temperature
set here [punctra::block_parameters corner]
set held [wholefilter::model_bandwidth held [punctra::model_parameters $here $code]]

# Range of the trim at 27 C and 1.2 V from both -3 dB points at the end codes
set widest [dict get [wholefilter::model_bandwidth code0 [punctra::model_parameters $trimmed 0]] bandwidth]
set narrowest [dict get [wholefilter::model_bandwidth code31 [punctra::model_parameters $trimmed 31]] bandwidth]

# Steps between all 32 codes from a fit to three tones 40 kHz apart, one
# run each, which costs a tenth of the -3 dB search and gives a step within
# 0.05% of it
set offset $::wholefilter::trim_offset
set tones [wholefilter::side_tones]
set widths {}
for {set each 0} {$each < 32} {incr each} {
    lassign [wholefilter::model_gains step$each [punctra::model_parameters $trimmed $each] $tones 10e-6 [wholefilter::side_window]] low centre high
    lappend widths [dict get [::punctra::ratio_bandwidth $offset [expr {$low - $centre}] [expr {$high - $centre}]] bandwidth]
}
set stepMax 0.0
foreach wider [lrange $widths 0 end-1] narrower [lrange $widths 1 end] {
    if {$narrower >= $wider} {
        error "the bandwidth does not fall with the code: [format %.1f $wider] Hz, then [format %.1f $narrower] Hz"
    }
    set stepMax [expr {max($stepMax, 100.0 * ($wider - $narrower) / $narrower)}]
}

# The wiring outside the core is an estimate, so the trim also runs with Cp
# 25 fF off on both nodes and the target unchanged
foreach {label delta} {low -25e-15 high 25e-15} {
    set shifted $trimmed
    foreach key {cp cp_a cp_b cp_node_a cp_node_b} {
        dict set shifted $key [expr {[dict get $trimmed $key] + $delta}]
    }
    set shiftedCode [dict get [wholefilter::trim $shifted] code]
    set shiftedWidth [dict get [wholefilter::model_bandwidth cp_$label [punctra::model_parameters $shifted $shiftedCode]] bandwidth]
    puts "trim_code_cp_$label = $shiftedCode"
    puts [format "bw_cp_%s_khz = %.3f" $label [expr {$shiftedWidth / 1e3}]]
}

puts "trim_code = $code"
puts "trim_in_range = [dict get $result in_range]"
puts [format "trim_ratio_db = %.4f" [dict get $result ratio_db]]
puts [format "centre_shift_khz = %.3f" [expr {([dict get $held centre] - $::wholefilter::f0) / 1e3}]]
puts [format "bw_khz = %.3f" [expr {[dict get $held bandwidth] / 1e3}]]
puts [format "bw_widest_khz = %.3f" [expr {$widest / 1e3}]]
puts [format "bw_narrowest_khz = %.3f" [expr {$narrowest / 1e3}]]
puts [format "step_max_pct = %.3f" $stepMax]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
