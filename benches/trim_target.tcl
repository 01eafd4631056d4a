# Trim target: the ratio of f0 + 40 kHz to f0 of a response exactly 80 kHz wide, on the model at typical

set ::making_trim_target 1
source [file join [file dirname [info script]] wholefilter.tcl]

if {[punctra::env CORNER] ne "typ"} {
    error "the trim target is set at the typical corner, not [punctra::env CORNER]"
}
set wanted $::wholefilter::target_bandwidth

# Both legs scaled from the middle code, so every part but the leg stays as run
set typical [punctra::block_parameters typical]
set middle [punctra::model_parameters $typical 16]
proc scaled {scale} {
    global middle
    set model $middle
    foreach key {rleg_a rleg_b} {
        dict set model $key [expr {$scale * [dict get $middle $key]}]
    }
    return $model
}
proc width {scale} {
    return [dict get [wholefilter::model_bandwidth [format "scale%.6f" $scale] [scaled $scale]] bandwidth]
}

# Secant on the leg scale, whose inverse the width follows closely. Each
# -3 dB point of the model is found within 10 Hz, so the width is taken
# within 25 Hz, which moves the ratio by about 0.001 dB.
set low 0.9
set high 1.1
set lowWidth [width $low]
set highWidth [width $high]
for {set step 0} {$step < 12} {incr step} {
    set scale [expr {$high - ($highWidth - $wanted) * ($high - $low) / ($highWidth - $lowWidth)}]
    set scaleWidth [width $scale]
    if {abs($scaleWidth - $wanted) < 25.0} {
        break
    }
    set low $high
    set lowWidth $highWidth
    set high $scale
    set highWidth $scaleWidth
}
if {abs($scaleWidth - $wanted) >= 25.0} {
    error "no leg scale gave $wanted Hz within 25 Hz, last $scaleWidth Hz"
}

lassign [wholefilter::trim_ratio target [scaled $scale]] centre ratio

puts [format "trim_target_db = %.5f" $ratio]
puts [format "bw_khz = %.4f" [expr {$scaleWidth / 1e3}]]
puts [format "rleg_ohm = %.1f" [expr {$scale * 0.5 * ([dict get $middle rleg_a] + [dict get $middle rleg_b])}]]
puts [format "gain_f0_db = %.4f" $centre]
