# Punctra tone-transient response near f0 against the closed form, read at a and b

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set amplitude $::wholefilter::amplitude

# Code from the production trim at 27 C and 1.2 V
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]

# Closed form with the loop R at that code and the measured Cp, here
set here [punctra::block_parameters corner]
set r [punctra::loop_r $here $code]
set c [dict get $here c]
set share [wholefilter::sharing $here $r]

set errors {}
foreach offset {0 20e3 -20e3 40e3 -40e3 80e3 -80e3} {
    set freq [expr {$f0 + $offset}]
    set name [format "tone_%+.0fk" [expr {$offset / 1e3}]]
    set name [string map {+ p - m} $name]
    set file [wholefilter::tone_run $name $here $code [list $amplitude $freq 0] 8e-6 4e-6]
    set data [::punctra::read_columns $file]
    set measured [wholefilter::gain_db $data v(xdut.a) v(xdut.b) $freq 8e-6 [wholefilter::periods $freq 4e-6]]
    set expected [dict get [::punctra::closed_form $freq $f0 $r $c "" $share] db]
    set error [expr {$measured - $expected}]
    puts [format "%s_db = %.4f" $name $measured]
    puts [format "%s_error_db = %.4f" $name $error]
    lappend errors $error
}

puts "trim_code = $code"
puts [format "closed_form_error_db = %.4f" [::punctra::largest_deviation $errors]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
