# Model against transistors at the same code and corner: ratios of f0 +- 40 kHz to f0, and gain at f0

source [file join [file dirname [info script]] wholefilter.tcl]

set offset $::wholefilter::trim_offset
set settle 8e-6
set window [wholefilter::side_window]
set tones [wholefilter::side_tones]

# Code from the production trim at 27 C and 1.2 V
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]

# Both at the corner's own supply and temperature
set here [punctra::block_parameters corner]
set file [wholefilter::tone_run agree $here $code $tones $settle $window]
set data [::punctra::read_columns $file]
set transistors {}
set nodes {}
foreach {amp freq phase} $tones {
    set periods [wholefilter::periods $freq $window]
    lappend transistors [wholefilter::gain_db $data v(outp) v(outn) $freq $settle $periods]
    lappend nodes [wholefilter::gain_db $data v(xdut.a) v(xdut.b) $freq $settle $periods]
}
set model [wholefilter::model_gains agree [punctra::model_parameters $here $code] $tones $settle $window]

# Ratios to f0 from the output pins on transistors and from a and b on the
# model, since the followers are flat over 80 kHz; the gain at f0 at a and b
proc ratios {gains} {
    lassign $gains low centre high
    return [list [expr {$high - $centre}] [expr {0.5 * ($low + $high) - $centre}]]
}
lassign [ratios $transistors] transistorUpper transistorMean
lassign [ratios $model] modelUpper modelMean

puts "trim_code = $code"
puts [format "ratio_transistors_db = %.4f" $transistorUpper]
puts [format "ratio_model_db = %.4f" $modelUpper]
puts [format "ratio_error_db = %.4f" [expr {abs($modelUpper - $transistorUpper)}]]
puts [format "mean_ratio_transistors_db = %.4f" $transistorMean]
puts [format "mean_ratio_model_db = %.4f" $modelMean]
puts [format "mean_ratio_error_db = %.4f" [expr {abs($modelMean - $transistorMean)}]]
puts [format "gain_f0_transistors_db = %.4f" [lindex $nodes 1]]
puts [format "gain_f0_model_db = %.4f" [lindex $model 1]]
puts [format "gain_error_db = %.4f" [expr {abs([lindex $model 1] - [lindex $nodes 1])}]]
foreach {label gains} [list transistors $transistors model $model] {
    lassign $gains low centre high
    set fit [::punctra::ratio_bandwidth $offset [expr {$low - $centre}] [expr {$high - $centre}]]
    puts [format "bw_%s_khz = %.3f" $label [expr {[dict get $fit bandwidth] / 1e3}]]
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
