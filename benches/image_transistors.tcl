# Image rejection on the transistor filter against the model, same sample and
# trim as model_image (make image-transistors, recorded)

source [file join [file dirname [info script]] wholefilter.tcl]

lassign [wholefilter::image_tones] tone image window
set tones [list $::wholefilter::amplitude $tone 0]

# The run starts from the steady state of the input tone alone, so the image
# settles from zero with the envelope time constant of about 4 us
set settle 30e-6

lassign [wholefilter::trimmed_model] code corner model
set data [::punctra::read_columns [wholefilter::tone_run image $corner $code $tones $settle $window]]
set times [dict get $data time]
set output [lmap p [dict get $data v(outp)] n [dict get $data v(outn)] {expr {$p - $n}}]
set wanted [dict get [::punctra::tone $times $output $tone $settle [wholefilter::periods $tone $window]] amplitude]
set unwanted [dict get [::punctra::tone $times $output $image $settle [wholefilter::periods $image $window]] amplitude]
set transistors [expr {[::punctra::db $wanted] - [::punctra::db $unwanted]}]

lassign [wholefilter::model_spectrum image $model $tones $settle $window [list $tone $image]] wanted unwanted
set modelled [expr {[::punctra::db $wanted] - [::punctra::db $unwanted]}]

puts "trim_code = $code"
puts [format "image_transistors_db = %.3f" $transistors]
puts [format "image_model_db = %.3f" $modelled]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
