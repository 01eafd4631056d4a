# Runs of the real-number model in Icarus

namespace eval ::punctra {
    # Block parameters of the model, then the settings of one run
    variable model_parts {
        rleg_a rleg_b rsw_a0 rsw_a1 rsw_a2 rsw_a3 rsw_b0 rsw_b1 rsw_b2 rsw_b3
        c0 c1 c2 c3 cp_a cp_b on0 on1 on2 on3 off0 off1 off2 off3
    }
    variable model_settings {vc0 vc1 vc2 vc3 sample_start sample_step stop}
    variable model_max_tones 16

    # punctra_model_tb raises clk4, and so ph0, first at 5 ns
    variable model_first_edge 5e-9
    variable model_samples_per_period 64

    # Bandwidth search: settling in loop time constants RC, the shortest DFT
    # window, and the secant step (Hz) below which a -3 dB point is taken
    variable model_settle_constants 3.0
    variable model_min_window 12.5e-6
    variable model_edge_tolerance 10.0
}

proc ::punctra::model_write {path parameters} {
    variable model_parts
    variable model_settings
    variable model_max_tones
    if {[catch {dict size $parameters}]} {
        error "model parameters are not a dict: \"$parameters\""
    }
    set known [list {*}$model_parts {*}$model_settings tones]
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "unknown model parameter \"$key\""
        }
    }

    set text ""
    foreach key [list {*}$model_parts {*}$model_settings] {
        if {![dict exists $parameters $key]} {
            error "model parameter $key is missing"
        }
        set value [dict get $parameters $key]
        require_number $key $value
        append text [format "%s %.17g\n" $key $value]
    }

    if {![dict exists $parameters tones]} {
        error "model parameter tones is missing"
    }
    set tones [dict get $parameters tones]
    set count [llength $tones]
    if {$count == 0 || $count % 3 != 0} {
        error "tones must be triples of amplitude, frequency and phase, got \"$tones\""
    }
    if {$count / 3 > $model_max_tones} {
        error "the model takes at most $model_max_tones tones, got [expr {$count / 3}]"
    }
    foreach {amplitude frequency phase} $tones {
        require_number "tone amplitude" $amplitude
        require_number "tone frequency" $frequency
        require_number "tone phase" $phase
        append text [format "tone %.17g %.17g %.17g\n" $amplitude $frequency $phase]
    }

    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    return $path
}

# One vvp run on a parameter file, returning the samples it wrote to OUT
proc ::punctra::model_simulate {vvp params out f0} {
    require_positive F0 $f0
    if {![file isfile $vvp]} {
        error "model simulation $vvp is missing: run make model"
    }
    if {![file isfile $params]} {
        error "model parameter file $params is missing"
    }
    file delete $out

    # Messages are checked as well as the exit status, because a warning
    # from vvp (a garbled plusarg, say) does not change the status
    set status [catch {
        exec vvp -n $vvp +model_params=$params +model_out=$out +f0=$f0 2>@1
    } output]
    if {$status || [regexp -line {FATAL|ERROR|WARNING} $output]} {
        error "model run on $params failed: $output"
    }
    if {![file isfile $out]} {
        error "model run on $params wrote no $out: $output"
    }
    set data [read_columns $out]
    foreach column {time va vb vin} {
        if {![dict exists $data $column]} {
            error "model output $out has no column $column"
        }
    }
    return $data
}

proc ::punctra::model_run {vvp parameters dir name f0} {
    file mkdir $dir
    set params [model_write [file join $dir $name.params] $parameters]
    set out [file join $dir $name.txt]
    set data [model_simulate $vvp $params $out $f0]

    # Every sample up to stop, so that a run cut short cannot pass
    set start [dict get $parameters sample_start]
    set step [dict get $parameters sample_step]
    set expected [expr {int(floor(([dict get $parameters stop] - $start) / $step + 1e-6)) + 1}]
    set rows [llength [dict get $data time]]
    if {$rows != $expected} {
        error "model run $name: $out has $rows samples, expected $expected"
    }
    return $data
}

proc ::punctra::model_mean {parameters keys} {
    set sum 0.0
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            error "model parameter $key is missing"
        }
        set sum [expr {$sum + [require_number $key [dict get $parameters $key]]}]
    }
    return [expr {$sum / [llength $keys]}]
}

# Closed form of the mean parts: loop resistance, time constant RC, sharing
# term and width
proc ::punctra::model_closed_form {parameters f0} {
    set rleg [model_mean $parameters {rleg_a rleg_b}]
    set rsw [model_mean $parameters {rsw_a0 rsw_a1 rsw_a2 rsw_a3 rsw_b0 rsw_b1 rsw_b2 rsw_b3}]
    set c [model_mean $parameters {c0 c1 c2 c3}]
    set cp [model_mean $parameters {cp_a cp_b}]
    set r [loop_resistance $rleg $rsw]
    set share [sharing $r $cp $f0]
    return [dict create r $r tau [expr {$r * $c}] sharing $share bandwidth [bandwidth $r $c $share]]
}

# Capacitor voltages at time 0 from the closed-form steady state of every tone
proc ::punctra::model_start {parameters f0 tones} {
    variable model_first_edge
    set closed [model_closed_form $parameters $f0]
    set tau [dict get $closed tau]
    set delay [expr {0.5 * [model_mean $parameters {on0 on1 on2 on3 off0 off1 off2 off3}]}]

    # A capacitor's last value weighs the end of its window more than the
    # start, so it follows the input about L^2/(12 (Rleg + Rsw) C) = L^2/(6 RC)
    # after the window centre (L a quarter period). This brings the start at
    # f0 from 0.5% to 0.02% of the steady state.
    set window [expr {0.25 / $f0}]
    set first [expr {$model_first_edge + $delay + $window * $window / (6.0 * $tau)}]

    # The model's tones are cosines and cap_steady_state takes sines
    set start {0.0 0.0 0.0 0.0}
    foreach {amplitude frequency phase} $tones {
        set part [cap_steady_state $amplitude $frequency $f0 $tau $first [expr {$phase + 90.0}] [dict get $closed sharing]]
        set start [lmap total $start each $part {expr {$total + $each}}]
    }
    return $start
}

# Output va - vb at FREQS (amplitude in V and phase in degrees of each) for
# the input TONES, read over whole periods of each frequency in the window
proc ::punctra::model_outputs {vvp parameters dir name f0 tones settle window freqs} {
    variable model_samples_per_period
    variable model_first_edge
    require_positive F0 $f0
    require_number SETTLE $settle
    if {$settle < 0} {
        error "SETTLE must not be negative, got $settle"
    }
    require_positive WINDOW $window
    foreach freq $freqs {
        require_positive frequency $freq
    }

    set run $parameters
    foreach k {0 1 2 3} value [model_start $parameters $f0 $tones] {
        dict set run vc$k $value
    }
    dict set run tones $tones

    # Samples fall halfway between clock edges from the first edge after
    # SETTLE, so that every run meets the staircase of the switch nodes alike
    set step [expr {1.0 / ($model_samples_per_period * $f0)}]
    set start [expr {$model_first_edge + (ceil(($settle - $model_first_edge) / $step) + 0.5) * $step}]
    dict set run sample_start $start
    dict set run sample_step $step
    dict set run stop [expr {$start + ceil($window / $step - 1e-6) * $step}]
    set data [model_run $vvp $run $dir $name $f0]

    set times [dict get $data time]
    set output [lmap a [dict get $data va] b [dict get $data vb] {expr {$a - $b}}]
    set results {}
    foreach freq $freqs {
        set periods [expr {int(floor($window * $freq + 1e-6))}]
        if {$periods < 1} {
            error "a window of $window s holds no whole period of $freq Hz"
        }
        lappend results [tone $times $output $freq $start $periods]
    }
    return $results
}

# Gain in dB of va - vb over each input tone
proc ::punctra::model_gains {vvp parameters dir name f0 tones settle window} {
    if {[llength $tones] == 0 || [llength $tones] % 3 != 0} {
        error "tones must be triples of amplitude, frequency and phase, got \"$tones\""
    }
    set freqs {}
    foreach {amplitude frequency phase} $tones {
        require_positive "tone amplitude" [expr {abs([require_number "tone amplitude" $amplitude])}]
        lappend freqs $frequency
    }
    set outputs [model_outputs $vvp $parameters $dir $name $f0 $tones $settle $window $freqs]
    set gains {}
    foreach {amplitude frequency phase} $tones output $outputs {
        lappend gains [db [expr {[dict get $output amplitude] / abs($amplitude)}]]
    }
    return $gains
}

# Gain in dB of a single tone at FREQ. The window holds whole periods of the
# tone and, where that costs at most one more shortest window, a whole number
# of beats between the tone and its image at 2 f0 - FREQ. The image and the
# staircase products at FREQ +- 4 f0 then fall on zeros of the DFT.
proc ::punctra::model_tone_gain {vvp parameters dir name f0 freq settle} {
    variable model_min_window
    require_positive FREQ $freq
    set offset [expr {abs($freq - $f0)}]
    set window $model_min_window
    if {$offset > 0} {
        set beats [expr {max(1, round(2.0 * $offset * $model_min_window))}]
        set coherent [expr {$beats / (2.0 * $offset)}]
        if {$coherent <= 2.0 * $model_min_window} {
            set window $coherent
        }
    }
    set window [expr {max(1, round($window * $freq)) / double($freq)}]
    return [lindex [model_gains $vvp $parameters $dir $name $f0 [list 0.1 $freq 0.0] $settle $window] 0]
}

# Centre, peak and -3 dB points of the model. One run of three coherent tones
# gives a first fit, one tone at the fitted centre gives the peak, and each
# -3 dB point is found by secant steps on single tones, usually in two runs.
proc ::punctra::model_bandwidth {vvp parameters dir name f0} {
    variable model_settle_constants
    variable model_edge_tolerance
    require_positive F0 $f0
    set closed [model_closed_form $parameters $f0]
    set settle [expr {$model_settle_constants * [dict get $closed tau]}]

    # First fit, f0 and half the expected width either side on one grid
    set periods [expr {max(1, round(2.0 * $f0 / [dict get $closed bandwidth]))}]
    set window [expr {$periods / double($f0)}]
    set spacing [expr {1.0 / $window}]
    set freqs [list [expr {$f0 - $spacing}] $f0 [expr {$f0 + $spacing}]]
    set tones {}
    foreach freq $freqs {
        lappend tones 0.05 $freq 0.0
    }
    set fit [resonance_fit $freqs [model_gains $vvp $parameters $dir ${name}_fit $f0 $tones $settle $window]]
    set centre [dict get $fit centre]
    set width [dict get $fit bandwidth]
    set runs 1

    set peak [model_tone_gain $vvp $parameters $dir ${name}_peak $f0 $centre $settle]
    set target [expr {$peak + 10.0 * log10(0.5)}]
    incr runs

    # The first step takes its slope from the fit
    set edges {}
    foreach side {-1 1} label {lower upper} {
        set x [expr {$centre + 0.5 * $side * $width}]
        set u [expr {2.0 * ($x - $centre) / $width}]
        set slope [expr {-40.0 / log(10.0) * $u / ((1.0 + $u * $u) * $width)}]
        set previous {}
        for {set step 1} {1} {incr step} {
            if {$step > 8} {
                error "model run $name: no $label -3 dB point found near $x Hz in 8 runs"
            }
            set residual [expr {[model_tone_gain $vvp $parameters $dir ${name}_${label}_$step $f0 $x $settle] - $target}]
            incr runs
            if {[llength $previous] > 0} {
                lassign $previous lastX lastResidual
                if {$residual == $lastResidual} {
                    error "model run $name: flat response near the $label -3 dB point at $x Hz"
                }
                set slope [expr {($residual - $lastResidual) / ($x - $lastX)}]
            }
            set next [expr {$x - $residual / $slope}]
            set previous [list $x $residual]
            if {abs($next - $x) < $model_edge_tolerance} {
                lappend edges $next
                break
            }
            set x $next
        }
    }

    lassign $edges lower upper
    if {!($lower < $centre && $centre < $upper)} {
        error "model run $name: -3 dB points at $lower and $upper Hz do not enclose the centre at $centre Hz"
    }
    return [dict create centre $centre peak_db $peak lower $lower upper $upper \
        bandwidth [expr {$upper - $lower}] runs $runs]
}
