# Centre, peak and -3 dB width from tones near f0

# A single-pole bandpass has 1/|H|^2 quadratic in f, so we fit that quadratic
# by least squares over the tones (GAIN in dB) and read the vertex and width.
proc ::punctra::resonance_fit {freqs gain} {
    set count [llength $freqs]
    if {$count < 3 || [llength $gain] != $count} {
        error "the fit needs equal lists of at least three tones"
    }
    foreach f $freqs g $gain {
        require_positive frequency $f
        require_number gain $g
    }
    if {[llength [lsort -unique -real $freqs]] < 3} {
        error "the fit needs three different frequencies"
    }

    # offsets in kHz from the mean frequency keep the sums well scaled
    set origin [expr {[tcl::mathop::+ {*}$freqs] / $count}]
    set s(0) 0.0; set s(1) 0.0; set s(2) 0.0; set s(3) 0.0; set s(4) 0.0
    set t(0) 0.0; set t(1) 0.0; set t(2) 0.0
    foreach f $freqs g $gain {
        set u [expr {($f - $origin) / 1e3}]
        set y [expr {10.0 ** (-$g / 10.0)}]
        for {set k 0} {$k <= 4} {incr k} {
            set s($k) [expr {$s($k) + $u ** $k}]
        }
        for {set k 0} {$k <= 2} {incr k} {
            set t($k) [expr {$t($k) + $y * $u ** $k}]
        }
    }
    lassign [solve3 \
        [list $s(0) $s(1) $s(2) $s(1) $s(2) $s(3) $s(2) $s(3) $s(4)] \
        [list $t(0) $t(1) $t(2)]] a b c

    if {$c <= 0} {
        error "the tones do not describe a peak"
    }
    set vertex [expr {-$b / (2.0 * $c)}]
    set minimum [expr {$a - $b * $b / (4.0 * $c)}]
    if {$minimum <= 0} {
        error "the tones do not describe a finite peak"
    }
    return [dict create \
        centre [expr {$origin + $vertex * 1e3}] \
        peak_db [expr {-10.0 * log10($minimum)}] \
        bandwidth [expr {2e3 * sqrt($minimum / $c)}]]
}

# Cramer's rule on a 3 x 3 system, rows first
proc ::punctra::solve3 {matrix right} {
    set det [det3 $matrix]
    if {abs($det) < 1e-300} {
        error "singular fit"
    }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set changed $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset changed [expr {3 * $row + $column}] [lindex $right $row]
        }
        lappend result [expr {[det3 $changed] / $det}]
    }
    return $result
}

proc ::punctra::det3 {m} {
    lassign $m a b c d e f g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Width and centre from the ratios LOWER and UPPER (dB) of the tones at
# f0 - OFFSET and f0 + OFFSET against the tone at f0. In the closed form
# G0/(1 + s + j(s + x)) the inverse power ratios are L = 1 + (a^2 -+ 2sa)/((1+s)^2 + s^2)
# with a = 2 pi OFFSET RC, so their mean sets the width and their difference the
# downward shift s/(2 pi RC). The same holds for any single pole off f0.
proc ::punctra::ratio_bandwidth {offset lower upper} {
    require_positive OFFSET $offset
    require_number LOWER $lower
    require_number UPPER $upper

    set lowerInverse [expr {10.0 ** (-$lower / 10.0)}]
    set upperInverse [expr {10.0 ** (-$upper / 10.0)}]
    set mean [expr {0.5 * ($upperInverse + $lowerInverse) - 1.0}]
    set difference [expr {0.25 * ($upperInverse - $lowerInverse)}]
    if {$mean <= 0} {
        error "ratios of $lower dB and $upper dB describe no peak at f0"
    }
    set core [expr {$mean - $difference * $difference}]
    if {$core <= 0} {
        error "ratios of $lower dB and $upper dB fit no single-pole response"
    }
    return [dict create \
        bandwidth [expr {2.0 * $offset * sqrt($core) / $mean}] \
        shift [expr {-$offset * $difference / $mean}]]
}
