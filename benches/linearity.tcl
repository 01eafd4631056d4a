# Two-tone intermodulation of the whole filter at f0 - 10 kHz and f0 + 10 kHz

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set spacing 10e3
set lower [expr {$f0 - $spacing}]
set upper [expr {$f0 + $spacing}]

# Every tone and product lies on the 10 kHz grid, so one window of 100 us
# holds whole periods of all of them. The products start from zero and
# build up with the envelope time constant of about 4 us.
set settle 20e-6
set window [expr {1.0 / $spacing}]

# Differential peak of each tone at the coil: 100 mVpp each as specified,
# and 50 mVpp for the slope
set levels {100 0.05 50 0.025}

# The products lie 65 to 75 dB below the tones. At the 2 ns step of the
# other whole-filter runs ngspice's own error read 3.4 dB more of them at
# typ, so these runs take 0.5 ns, and at typ the specified level runs once
# more at 0.2 ns to show that the step no longer sets them. A 0.1 ns step
# stops at a clock edge with a timestep too small.
set step 0.5e-9
set fine_step 0.2e-9
set fine [expr {[::punctra::env CORNER] eq "typ"}]

# Code from the production trim at 27 C and 1.2 V
set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]

set runs {}
foreach {label amplitude} $levels {
    lappend runs im3_${label}mvpp $amplitude [list step $step]
}
if {$fine} {
    lappend runs im3_100mvpp_fine [dict get $levels 100] [list step $fine_step]
}
set specs {}
foreach {name amplitude options} $runs {
    set tones [list $amplitude $lower 0 $amplitude $upper 0]
    lappend specs [list $name $here $code $tones $settle $window "" $options]
}
set files [wholefilter::tone_runs $specs [llength $specs]]

# Amplitudes at the input pins and at the outputs, lower and upper side
proc read_run {file} {
    global f0 spacing settle window
    set data [::punctra::read_columns $file]
    set result {}
    foreach {key pins offset} {
        in_low {v(inp) v(inn)} -1 in_high {v(inp) v(inn)} 1
        tone_low {v(outp) v(outn)} -1 tone_high {v(outp) v(outn)} 1
        im3_low {v(outp) v(outn)} -3 im3_high {v(outp) v(outn)} 3
        floor_low {v(outp) v(outn)} -2 floor_high {v(outp) v(outn)} 2
        node_tone_low {v(xdut.a) v(xdut.b)} -1 node_tone_high {v(xdut.a) v(xdut.b)} 1
        node_im3_low {v(xdut.a) v(xdut.b)} -3 node_im3_high {v(xdut.a) v(xdut.b)} 3
    } {
        set freq [expr {$f0 + $offset * $spacing}]
        set tone [wholefilter::differential $data {*}$pins $freq $settle [wholefilter::periods $freq $window]]
        dict set result $key [dict get $tone amplitude]
    }
    return $result
}

proc ratio_db {run product tone} {
    return [expr {[::punctra::db [dict get $run $product]] - [::punctra::db [dict get $run $tone]]}]
}

# Input level of a run in dB, the mean of both tones at the pins
proc input_db {run} {
    return [::punctra::db [expr {0.5 * ([dict get $run in_low] + [dict get $run in_high])}]]
}

# IM3 against its neighbouring tone on each side, and the worse side
proc print_im3 {label run} {
    set low [ratio_db $run im3_low tone_low]
    set high [ratio_db $run im3_high tone_high]
    puts [format "im3_low_%s_dbc = %.2f" $label $low]
    puts [format "im3_high_%s_dbc = %.2f" $label $high]
    puts [format "im3_%s_dbc = %.2f" $label [expr {max($low, $high)}]]
    return [expr {max($low, $high)}]
}

puts "trim_code = $code"
foreach {name amplitude options} $runs file $files {
    set run($name) [read_run $file]
}

foreach {label amplitude} $levels {
    set this $run(im3_${label}mvpp)
    puts [format "tone_in_%s_mvpp = %.2f" $label [expr {2e3 * 10.0 ** ([input_db $this] / 20.0)}]]
    puts [format "gain_low_%s_db = %.3f" $label [ratio_db $this tone_low in_low]]
    puts [format "gain_high_%s_db = %.3f" $label [ratio_db $this tone_high in_high]]
    set worst($label) [print_im3 $label $this]
    puts [format "im3_nodes_%s_dbc = %.2f" $label \
        [expr {max([ratio_db $this node_im3_low node_tone_low], [ratio_db $this node_im3_high node_tone_high])}]]

    # f0 - 20 kHz and f0 + 20 kHz take no odd-order product of the two tones
    puts [format "floor_%s_dbc = %.2f" $label \
        [expr {max([ratio_db $this floor_low tone_low], [ratio_db $this floor_high tone_high])}]]
}

# Slope of each product against the input level, 3 for a third-order product
set high $run(im3_100mvpp)
set low $run(im3_50mvpp)
set span [expr {[input_db $high] - [input_db $low]}]
foreach side {low high} {
    set rise [expr {[::punctra::db [dict get $high im3_$side]] - [::punctra::db [dict get $low im3_$side]]}]
    puts [format "im3_slope_%s = %.3f" $side [expr {$rise / $span}]]
}

# Input-referred third-order intercept, per tone at the pins
foreach label {100 50} {
    set intercept [expr {10.0 ** (([input_db $run(im3_${label}mvpp)] - $worst($label) / 2.0) / 20.0)}]
    puts [format "iip3_from_%s_mvpp = %.1f" $label [expr {2e3 * $intercept}]]
    puts [format "iip3_from_%s_dbv = %.2f" $label [::punctra::db [expr {$intercept / sqrt(2.0)}]]]
}

if {$fine} {
    set im3Fine [print_im3 100mvpp_fine $run(im3_100mvpp_fine)]
    puts [format "step_ns = %.2f" [expr {$step * 1e9}]]
    puts [format "fine_step_ns = %.2f" [expr {$fine_step * 1e9}]]
    puts [format "im3_step_change_db = %.2f" [expr {$im3Fine - $worst(100)}]]
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
