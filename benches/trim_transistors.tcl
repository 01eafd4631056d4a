# Production trim on the transistor filter, then its response at the chosen code

source [file join [file dirname [info script]] wholefilter.tcl]
wholefilter::use_macro

set f0 $::wholefilter::f0
set amplitude $::wholefilter::amplitude
set offset $::wholefilter::trim_offset
set settle 8e-6

# Block parameters and the model's code, for comparison
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set modelTrim [wholefilter::trim $trimmed]

# Gains at the output pins for sets of tones, one run for each set and JOBS
# runs at a time. Each set is a name, a code, the offsets of its tones from
# f0 and a window. The tones of one set share the specified 100 mVpp and lie
# on one grid, so one window of whole periods reads them all. Single tones
# in short windows were not settled enough to read a ratio within 0.05 dB.
proc gain_sets {sets {jobs 1}} {
    global trimmed amplitude f0 settle
    set specs {}
    foreach {name code offsets window} $sets {
        set tones {}
        foreach tone $offsets {
            lappend tones [expr {$amplitude / [llength $offsets]}] [expr {$f0 + $tone}] 0
        }
        lappend specs [list $name $trimmed $code $tones $settle $window]
    }
    set result {}
    foreach {name code offsets window} $sets file [wholefilter::tone_runs $specs $jobs] {
        set data [::punctra::read_columns $file]
        lappend result [lmap tone $offsets {
            set freq [expr {$f0 + $tone}]
            wholefilter::gain_db $data v(outp) v(outn) $freq $settle [wholefilter::periods $freq $window]
        }]
    }
    return $result
}

proc gains {name code offsets window} {
    return [lindex [gain_sets [list $name $code $offsets $window]] 0]
}

# The same search and target as the model's trim, measured on transistors
proc transistor_ratio {code} {
    global offset
    lassign [gains trim_code$code $code [list 0 $offset] [expr {1.0 / $offset}]] centre edge
    return [expr {$edge - $centre}]
}
set search [::punctra::trim_search transistor_ratio [dict get $modelTrim target]]
set code [dict get $search code]

# Response at the chosen code: six tones in two runs of three (the coil
# takes three), fitted, and the width from the two ratios at f0 - 40 kHz
# and f0 + 40 kHz. The two runs go at once, because a run of the macro takes
# about a quarter of an hour and the search before them five or six.
lassign [gain_sets [list side $code [list -$offset 0 $offset] [expr {1.0 / $offset}] \
    between $code {-60e3 -20e3 20e3} 50e-6] 2] sides between
lassign $sides lower centre upper
set offsets [list -60e3 -$offset -20e3 0 20e3 $offset]
set levels [list [lindex $between 0] $lower [lindex $between 1] $centre [lindex $between 2] $upper]
set fit [::punctra::resonance_fit [lmap tone $offsets {expr {$f0 + $tone}}] $levels]
set ratios [::punctra::ratio_bandwidth $offset [expr {$lower - $centre}] [expr {$upper - $centre}]]

puts "trim_code_model = [dict get $modelTrim code]"
puts "trim_code = $code"
puts [format "trim_ratio_db = %.4f" [dict get $search ratio_db]]
puts [format "trim_target_db = %.4f" [dict get $modelTrim target]]
foreach {tested ratio} [join [dict get $search evaluations]] {
    puts [format "ratio_code%d_db = %.4f" $tested $ratio]
}
puts [format "centre_shift_khz = %.3f" [expr {([dict get $fit centre] - $f0) / 1e3}]]
puts [format "peak_db = %.4f" [dict get $fit peak_db]]
puts [format "bw_fit_khz = %.3f" [expr {[dict get $fit bandwidth] / 1e3}]]
puts [format "bw_khz = %.3f" [expr {[dict get $ratios bandwidth] / 1e3}]]
puts [format "bw_error_pct = %.2f" [expr {100.0 * ([dict get $ratios bandwidth] / $::wholefilter::target_bandwidth - 1.0)}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
