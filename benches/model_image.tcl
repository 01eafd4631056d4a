# Image rejection on the model after trim: input at f0 + 20 kHz, output at f0 - 20 kHz against f0 + 20 kHz

source [file join [file dirname [info script]] wholefilter.tcl]

lassign [wholefilter::image_tones] tone image window

# The run starts from the steady state of the input tone only, so the image
# needs a long settle to leave no transient in its bin
set settle 30e-6

lassign [wholefilter::trimmed_model] code corner model

proc rejection {name model} {
    global tone image settle window
    lassign [wholefilter::model_spectrum $name $model [list $::wholefilter::amplitude $tone 0] \
        $settle $window [list $tone $image]] wanted unwanted
    return [expr {[::punctra::db $wanted] - [::punctra::db $unwanted]}]
}
puts "trim_code = $code"
puts [format "image_rejection_db = %.3f" [rejection image $model]]

# Overlap at the boundary from phase 0 to phase 1 instead of the drivers'
# gap, for the cliff that the routed skew must stay away from
foreach overlap {10e-12 20e-12} {
    set overlapped $model
    dict set overlapped off0 [expr {[dict get $model on1] + $overlap}]
    puts [format "image_overlap%.0fps_db = %.3f" [expr {$overlap * 1e12}] [rejection overlap $overlapped]]
}
puts [format "gap01_ps = %.1f" [expr {1e12 * ([dict get $model on1] - [dict get $model off0])}]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
