# Model curves for the datasheet at the trimmed code, near f0 and from 100 kHz to 20 MHz

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0

# One tone a run, read over whole periods of the tone (model_periods). The
# model starts from the closed-form steady state of a tone near f0, which is
# further off near 3 f0 and 5 f0, so every run settles for 30 us (about
# seven time constants of the envelope).
set settle 30e-6

# Near f0, in steps of 5 kHz
set nearSpan 150e3
set nearStep 5e3

# Wideband, 40 points a decade on a 5 kHz grid, and more densely in the
# passbands at the odd multiples of f0
set wideLow 100e3
set wideHigh 20e6
set widePerDecade 40
set wideGrid 5e3
set passbandOffsets {10e3 20e3 30e3 40e3 60e3 80e3 120e3 160e3 240e3 320e3 480e3}

proc tone_gain {name freq {phase 0.0}} {
    global model f0 settle
    return [::punctra::model_tone_gain [wholefilter::model_vvp] $model [wholefilter::model_dir] $name \
        $f0 $freq $settle [::punctra::model_periods $f0 $freq] $phase]
}

# At an odd multiple of f0 a tone's image through mismatch falls into its
# own DFT bin and adds with a phase that depends on the input. We take the
# mean power of two runs a quarter period apart, in which the image adds with
# opposite signs, as the model's bandwidth search does at its peak.
proc centre_gain {name freq} {
    set power 0.0
    foreach phase {0.0 90.0} {
        set gain [tone_gain ${name}_[expr {int($phase)}] $freq $phase]
        set power [expr {$power + 0.5 * 10.0 ** ($gain / 10.0)}]
    }
    return [expr {10.0 * log10($power)}]
}

proc is_odd_harmonic {freq} {
    global f0
    set harmonic [expr {double($freq) / $f0}]
    return [expr {abs($harmonic - round($harmonic)) < 1e-9 && round($harmonic) % 2 == 1}]
}

# Code from the production trim at 27 C and 1.2 V, and the model at the
# run's own supply and temperature
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]
set model [punctra::model_parameters $here $code]

# Centre and -3 dB points from the model's own search
set band [wholefilter::model_bandwidth band $model]

# Near f0; frequencies are whole hertz, which keeps the dict keys exact
set near [dict create]
set steps [expr {round($nearSpan / $nearStep)}]
for {set step -$steps} {$step <= $steps} {incr step} {
    set freq [expr {round($f0 + $step * $nearStep)}]
    if {$step == 0} {
        dict set near $freq [centre_gain near_centre $freq]
    } else {
        dict set near $freq [tone_gain near_$step $freq]
    }
}

# Wideband frequencies. At the other multiples of f0 / 2 a tone meets a
# product of its own switching in its bin, so those move one grid step up.
set points [expr {round($widePerDecade * log10($wideHigh / $wideLow))}]
set wanted {}
for {set index 0} {$index <= $points} {incr index} {
    lappend wanted [expr {$wideLow * ($wideHigh / $wideLow) ** (double($index) / $points)}]
}
for {set harmonic 1} {$harmonic * $f0 <= $wideHigh} {incr harmonic 2} {
    lappend wanted [expr {$harmonic * $f0}]
    foreach offset $passbandOffsets {
        lappend wanted [expr {$harmonic * $f0 - $offset}] [expr {$harmonic * $f0 + $offset}]
    }
}
set half [expr {round($f0 / 2)}]
set wideFreqs {}
foreach freq $wanted {
    set freq [expr {round(round($freq / $wideGrid) * $wideGrid)}]
    if {$freq % $half == 0 && ![is_odd_harmonic $freq]} {
        set freq [expr {$freq + round($wideGrid)}]
    }
    if {$freq >= $wideLow && $freq <= $wideHigh} {
        lappend wideFreqs $freq
    }
}

# Wideband gains, with the points near f0 taken over
set wide [dict create]
foreach freq [lsort -integer -unique $wideFreqs] {
    if {[dict exists $near $freq]} {
        dict set wide $freq [dict get $near $freq]
    } elseif {[is_odd_harmonic $freq]} {
        dict set wide $freq [centre_gain wide_$freq $freq]
    } else {
        dict set wide $freq [tone_gain wide_$freq $freq]
    }
}

# Data files
set dir [punctra::rundir]
set out [open [file join $dir near.dat] w]
puts $out "# Written by benches/curves.tcl: model at code $code, gain from the input to a - b"
puts $out "# offset_khz gain_db"
dict for {freq gain} $near {
    puts $out [format "%.3f %.4f" [expr {($freq - $f0) / 1e3}] $gain]
}
close $out
set out [open [file join $dir wide.dat] w]
puts $out "# Written by benches/curves.tcl: model at code $code, gain from the input to a - b at the input frequency"
puts $out "# freq_mhz gain_db"
dict for {freq gain} $wide {
    puts $out [format "%.4f %.4f" [expr {$freq / 1e6}] $gain]
}
close $out

# Lowest point of the wideband curve, and the divider of Rsw and Rleg that
# sets the floor far from every passband
set floor ""
dict for {freq gain} $wide {
    if {$floor eq "" || $gain < $floor} {
        set floor $gain
        set floorFreq $freq
    }
}
set rsw [::punctra::model_mean $model {rsw_a0 rsw_a1 rsw_a2 rsw_a3 rsw_b0 rsw_b1 rsw_b2 rsw_b3}]
set rleg [::punctra::model_mean $model {rleg_a rleg_b}]

puts "trim_code = $code"
puts "near_points = [dict size $near]"
puts "wide_points = [dict size $wide]"
puts [format "peak_db = %.4f" [dict get $band peak_db]]
puts [format "centre_shift_khz = %.3f" [expr {([dict get $band centre] - $f0) / 1e3}]]
puts [format "lower_khz = %.3f" [expr {([dict get $band lower] - $f0) / 1e3}]]
puts [format "upper_khz = %.3f" [expr {([dict get $band upper] - $f0) / 1e3}]]
puts [format "bw_khz = %.3f" [expr {[dict get $band bandwidth] / 1e3}]]
puts [format "gain_3f0_db = %.4f" [dict get $wide [expr {round(3 * $f0)}]]]
puts [format "floor_db = %.4f" $floor]
puts [format "floor_mhz = %.4f" [expr {$floorFreq / 1e6}]]
puts [format "divider_db = %.4f" [::punctra::db [expr {$rsw / ($rsw + $rleg)}]]]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
