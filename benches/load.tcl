# Gain at f0 and bandwidth of the whole filter with 0.5, 1 and 2 pF on each output

source [file join [file dirname [info script]] wholefilter.tcl]

set offset $::wholefilter::trim_offset
set settle 8e-6
set window [wholefilter::side_window]
set tones [wholefilter::side_tones]
set loads {0p5pf 0.5e-12 1pf 1e-12 2pf 2e-12}

set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]

set specs {}
foreach {label load} $loads {
    lappend specs [list load_$label $here $code $tones $settle $window "" [list load $load]]
}

puts "trim_code = $code"
foreach {label load} $loads file [wholefilter::tone_runs $specs [llength $specs]] {
    set data [::punctra::read_columns $file]
    set gains [lmap {amp freq phase} $tones {
        wholefilter::gain_db $data v(outp) v(outn) $freq $settle [wholefilter::periods $freq $window]
    }]
    lassign $gains low centre high
    set fit [::punctra::ratio_bandwidth $offset [expr {$low - $centre}] [expr {$high - $centre}]]
    puts [format "gain_f0_%s_db = %.4f" $label $centre]
    puts [format "ratio_low_%s_db = %.4f" $label [expr {$low - $centre}]]
    puts [format "ratio_high_%s_db = %.4f" $label [expr {$high - $centre}]]
    puts [format "bw_%s_khz = %.3f" $label [expr {[dict get $fit bandwidth] / 1e3}]]
    puts [format "shift_%s_khz = %.3f" $label [expr {[dict get $fit shift] / 1e3}]]
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
