# Punctra tuning range: gain and bandwidth at f0 = 1 MHz and 5 MHz with the code trimmed at 4 MHz

source [file join [file dirname [info script]] wholefilter.tcl]

set offset $::wholefilter::trim_offset
set settle 8e-6

set window [wholefilter::side_window]

# Code from the production trim at 27 C and 1.2 V
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set result [wholefilter::trim $trimmed]
set code [dict get $result code]

# Block parameters at the corner's own supply and temperature
set here [punctra::block_parameters corner]
set r [punctra::loop_r $here $code]
set c [dict get $here c]

# One run per centre. They run one after the other, because signoff counts
# a command bench as one core.
set centres {1mhz 1e6 5mhz 5e6}
set specs {}
foreach {label f0} $centres {
    lappend specs [list tune_$label $here $code [wholefilter::side_tones $f0] $settle $window $f0]
}
set files [wholefilter::tone_runs $specs]

puts "trim_code = $code"
puts "trim_in_range = [dict get $result in_range]"
foreach {label f0} $centres file $files {
    set data [::punctra::read_columns $file]
    set gain {}
    foreach tone [list -$offset 0 $offset] {
        set freq [expr {$f0 + $tone}]
        lappend gain [wholefilter::gain_db $data v(outp) v(outn) $freq $settle [wholefilter::periods $freq $window]]
    }
    lassign $gain low centre high
    set lower [expr {$low - $centre}]
    set upper [expr {$high - $centre}]
    set measured [::punctra::ratio_bandwidth $offset $lower $upper]

    # closed form with the block parameters here, for comparison
    set share [wholefilter::sharing $here $r $f0]
    set expected_shift [expr {-$share / (2.0 * $::punctra::pi * $r * $c)}]

    puts [format "gain_f0_%s_db = %.4f" $label $centre]
    puts [format "ratio_low_%s_db = %.4f" $label $lower]
    puts [format "ratio_high_%s_db = %.4f" $label $upper]
    puts [format "mean_ratio_%s_db = %.4f" $label [expr {0.5 * ($lower + $upper)}]]
    puts [format "bw_%s_khz = %.3f" $label [expr {[dict get $measured bandwidth] / 1e3}]]
    puts [format "shift_%s_khz = %.3f" $label [expr {[dict get $measured shift] / 1e3}]]
    puts [format "bw_expected_%s_khz = %.3f" $label [expr {[wholefilter::bandwidth $here $code $f0] / 1e3}]]
    puts [format "shift_expected_%s_khz = %.3f" $label [expr {$expected_shift / 1e3}]]
    puts [format "sharing_%s = %.4f" $label $share]
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
