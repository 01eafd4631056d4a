# Model's trim code against its neighbours on the transistors at typical

source [file join [file dirname [info script]] wholefilter.tcl]

set offset $::wholefilter::trim_offset
set settle 8e-6
set window [wholefilter::side_window]
set tones [wholefilter::side_tones]

# The production trim runs at 27 C and 1.2 V, the conditions of typ
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set result [wholefilter::trim $trimmed]
set code [dict get $result code]
set target [dict get $result target]
set codes [lsort -integer -unique [lmap neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
    expr {min(31, max(0, $neighbour))}
}]]

# The three codes run at once, since the search on transistors takes about
# sixteen serial runs
set specs [lmap neighbour $codes {list check_code$neighbour $trimmed $neighbour $tones $settle $window}]
set nearest ""
foreach neighbour $codes file [wholefilter::tone_runs $specs [llength $codes]] {
    set data [::punctra::read_columns $file]
    set gains [lmap {amp freq phase} $tones {
        wholefilter::gain_db $data v(outp) v(outn) $freq $settle [wholefilter::periods $freq $window]
    }]
    lassign $gains low centre high
    set ratio [expr {$high - $centre}]
    set fit [::punctra::ratio_bandwidth $offset [expr {$low - $centre}] $ratio]
    set width($neighbour) [dict get $fit bandwidth]
    puts [format "ratio_code%d_db = %.4f" $neighbour $ratio]
    puts [format "bw_code%d_khz = %.3f" $neighbour [expr {$width($neighbour) / 1e3}]]
    set error [expr {abs($ratio - $target)}]
    if {$nearest eq "" || $error < $nearestError} {
        set nearest $neighbour
        set nearestError $error
    }
}

puts "trim_code = $code"
puts "nearest_code = $nearest"
puts "nearest = [expr {$nearest == $code}]"
puts [format "trim_target_db = %.4f" $target]
puts [format "bw_khz = %.3f" [expr {$width($code) / 1e3}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
