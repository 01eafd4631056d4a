# Image rejection of the model against its own circuit with ideal switches,
# same sample and trim as model_image (make image-ideal, recorded)

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
lassign [wholefilter::image_tones] tone image window
set tones [list $::wholefilter::amplitude $tone 0]
lassign [wholefilter::trimmed_model] code corner model

# The ideal run starts from zero, so it settles for 20 envelope time constants
lassign [wholefilter::model_spectrum image $model $tones 30e-6 $window [list $tone $image]] wanted unwanted
set model_db [expr {[::punctra::db $wanted] - [::punctra::db $unwanted]}]
lassign [::punctra::ideal_outputs $model [wholefilter::model_dir] ideal $f0 $tones 150e-6 $window [list $tone $image]] wanted unwanted
set ideal_db [expr {[::punctra::db $wanted] - [::punctra::db $unwanted]}]

puts "trim_code = $code"
puts [format "image_model_db = %.3f" $model_db]
puts [format "image_ideal_db = %.3f" $ideal_db]
puts [format "image_difference_db = %.3f" [expr {abs($model_db - $ideal_db)}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
