# Window means, sliding tones and settling times on transient data

# Mean of COUNT back-to-back windows of length SPAN from TSTART, by the
# trapezoid rule with the edges interpolated. Returns the window ends and means.
proc ::punctra::window_means {times values tstart span count} {
    require_samples $times $values
    require_number TSTART $tstart
    require_positive SPAN $span
    require_count COUNT $count

    set first [lindex $times 0]
    set last [lindex $times end]
    set tstop [expr {$tstart + $count * $span}]
    set slack [expr {1e-9 * $span}]
    if {$tstart < $first - $slack || $tstop > $last + $slack} {
        error "windows $tstart to $tstop s reach outside the data ($first to $last s)"
    }

    # Running integral at every sample
    set integral [list 0.0]
    set total 0.0
    foreach time [lrange $times 1 end] value [lrange $values 1 end] \
            lastTime [lrange $times 0 end-1] lastValue [lrange $values 0 end-1] {
        set total [expr {$total + 0.5 * ($time - $lastTime) * ($value + $lastValue)}]
        lappend integral $total
    }

    set ends {}
    set means {}
    set left [integral_at $times $values $integral [expr {max($tstart, $first)}]]
    for {set k 1} {$k <= $count} {incr k} {
        set end [expr {$tstart + $k * $span}]
        set right [integral_at $times $values $integral [expr {min(max($end, $first), $last)}]]
        lappend ends $end
        lappend means [expr {($right - $left) / $span}]
        set left $right
    }
    return [dict create ends $ends values $means]
}

# Running integral at TIME, inside the data
proc ::punctra::integral_at {times values integral time} {
    set index [lsearch -sorted -bisect -real $times $time]
    set leftTime [lindex $times $index]
    set leftValue [lindex $values $index]
    set value [interpolate $times $values $index $time]
    return [expr {[lindex $integral $index] + 0.5 * ($time - $leftTime) * ($leftValue + $value)}]
}

# Coherent tone amplitude in COUNT windows of PERIODS whole periods, the
# first from TSTART and each STEP later. Returns the window ends and amplitudes.
proc ::punctra::tone_windows {times values freq tstart periods step count} {
    require_positive FREQ $freq
    require_number TSTART $tstart
    require_count PERIODS $periods
    require_positive STEP $step
    require_count COUNT $count
    set samples [llength $times]
    if {$samples != [llength $values]} {
        error "time has $samples points but the signal has [llength $values]"
    }

    # Each window gets only its own samples and one beyond each edge, because
    # tone checks every sample it is given and the record is long.
    set span [expr {$periods / $freq}]
    set ends {}
    set amplitudes {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$tstart + $k * $step}]
        set from [expr {max(0, [lsearch -sorted -bisect -real $times $start])}]
        set to [expr {[lsearch -sorted -bisect -real $times [expr {$start + $span}]] + 1}]
        set result [tone [lrange $times $from $to] [lrange $values $from $to] $freq $start $periods]
        lappend ends [expr {$start + $span}]
        lappend amplitudes [dict get $result amplitude]
    }
    return [dict create ends $ends values $amplitudes]
}

# First window end from which every value to the end of the record lies within
# TOLERANCE of its target, as a fraction (relative) or in dB (db). The time is
# empty when the last value is out of the band, and settled is 1 only when the
# band has held for at least HOLD seconds before the last end.
proc ::punctra::settle_time {ends values targets tolerance hold {scale relative}} {
    set count [llength $ends]
    if {$count == 0} {
        error "no windows to judge"
    }
    if {[llength $values] != $count || [llength $targets] != $count} {
        error "$count window ends, [llength $values] values and [llength $targets] targets"
    }
    require_positive TOLERANCE $tolerance
    require_number HOLD $hold
    if {$hold < 0} {
        error "HOLD must not be negative, got $hold"
    }
    if {$scale ni {relative db}} {
        error "scale must be relative or db, got \"$scale\""
    }

    set inside {}
    set previous ""
    foreach end $ends value $values target $targets {
        require_number "window end" $end
        require_number "value" $value
        require_number "target" $target
        if {$previous ne "" && $end <= $previous} {
            error "window ends are not strictly increasing at $end s (after $previous s)"
        }
        set previous $end
        if {$scale eq "db"} {
            require_positive "value in dB" $value
            require_positive "target in dB" $target
            set deviation [expr {abs(20.0 * log10($value / $target))}]
        } else {
            if {$target == 0} {
                error "a relative band needs a target other than zero"
            }
            set deviation [expr {abs($value / $target - 1.0)}]
        }
        lappend inside [expr {$deviation <= $tolerance}]
    }

    set index $count
    while {$index > 0 && [lindex $inside $index-1]} {
        incr index -1
    }
    if {$index == $count} {
        return [dict create time "" settled 0]
    }
    set time [lindex $ends $index]
    return [dict create time $time settled [expr {[lindex $ends end] - $time >= $hold}]]
}
