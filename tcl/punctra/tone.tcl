# Coherent single-bin DFT on transient data

proc ::punctra::tone {times values freq tstart periods} {
    variable pi
    require_positive FREQ $freq
    require_number TSTART $tstart
    require_count PERIODS $periods

    require_samples $times $values

    # Window of whole periods
    set period [expr {1.0 / $freq}]
    set tstop [expr {$tstart + $periods * $period}]
    set first [lindex $times 0]
    set last [lindex $times end]

    # Allow a rounding error at the ends, because a window that is meant to
    # end on the last time point can miss it by an ulp after the sum above.
    set slack [expr {1e-9 * $period}]
    if {$tstart < $first - $slack || $tstop > $last + $slack} {
        error "window $tstart to $tstop s reaches outside the data ($first to $last s)"
    }
    set tstart [expr {max($tstart, $first)}]
    set tstop [expr {min($tstop, $last)}]

    # Edge samples by linear interpolation
    set startIndex [lsearch -sorted -bisect -real $times $tstart]
    set stopIndex [lsearch -sorted -bisect -real $times $tstop]
    set startValue [interpolate $times $values $startIndex $tstart]
    set stopValue [interpolate $times $values $stopIndex $tstop]

    set samples [expr {$stopIndex - $startIndex}]
    if {[lindex $times $startIndex] == $tstart} {
        incr samples
    }
    if {$samples < 8 * $periods} {
        error "only $samples samples in $periods periods, need at least 8 per period"
    }

    # Trapezoid sums of v*cos and v*sin
    set omega [expr {2.0 * $pi * $freq}]
    set pointTimes [list $tstart {*}[lrange $times $startIndex+1 $stopIndex] $tstop]
    set pointValues [list $startValue {*}[lrange $values $startIndex+1 $stopIndex] $stopValue]
    if {[lindex $times $stopIndex] == $tstop} {
        set pointTimes [lreplace $pointTimes end-1 end-1]
        set pointValues [lreplace $pointValues end-1 end-1]
    }
    set cosineSum 0.0
    set sineSum 0.0
    set lastTime ""
    foreach time $pointTimes value $pointValues {
        set cosine [expr {$value * cos($omega * $time)}]
        set sine [expr {$value * sin($omega * $time)}]
        if {$lastTime ne ""} {
            set step [expr {$time - $lastTime}]
            set cosineSum [expr {$cosineSum + 0.5 * $step * ($cosine + $lastCosine)}]
            set sineSum [expr {$sineSum + 0.5 * $step * ($sine + $lastSine)}]
        }
        set lastTime $time
        set lastCosine $cosine
        set lastSine $sine
    }

    # v = A cos(wt + phi) gives a cosine sum of A cos(phi) and a sine sum of -A sin(phi)
    set scale [expr {2.0 / ($tstop - $tstart)}]
    set inPhase [expr {$scale * $cosineSum}]
    set quadrature [expr {-$scale * $sineSum}]
    return [dict create \
        amplitude [expr {hypot($inPhase, $quadrature)}] \
        phase [expr {atan2($quadrature, $inPhase) * 180.0 / $pi}]]
}

# Value at time, with times(index) <= time <= times(index + 1)
proc ::punctra::interpolate {times values index time} {
    set leftTime [lindex $times $index]
    set leftValue [lindex $values $index]
    if {$time == $leftTime || $index == [llength $times] - 1} {
        return $leftValue
    }
    set rightTime [lindex $times $index+1]
    set rightValue [lindex $values $index+1]
    return [expr {$leftValue + ($rightValue - $leftValue) * ($time - $leftTime) / ($rightTime - $leftTime)}]
}
