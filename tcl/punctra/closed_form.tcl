# Closed form of the response near f0

# SHARING is the charge that the switch-node capacitance Cp carries from one
# capacitor to the next, as a share of the signal charge (see sharing below).
# It adds a loss and moves the centre down, G0/(1 + s + j(s + x)).
proc ::punctra::closed_form {f f0 r c {gain ""} {sharing 0}} {
    variable pi
    variable center_gain
    if {$gain eq ""} {
        set gain $center_gain
    }
    require_number F $f
    require_positive F0 $f0
    require_positive R $r
    require_positive C $c
    require_positive G0 $gain
    require_share SHARING $sharing

    set x [expr {2.0 * $pi * ($f - $f0) * $r * $c}]
    set real [expr {1.0 + $sharing}]
    set imaginary [expr {$sharing + $x}]
    set magnitude [expr {$gain / hypot($real, $imaginary)}]
    return [dict create \
        magnitude $magnitude \
        db [db $magnitude] \
        phase [expr {0.0 - atan2($imaginary, $real) * 180.0 / $pi}]]
}

# Each capacitor meets Cp charged to the previous capacitor twice a period,
# once on a and once on b, so the share is 4 Rleg Cp f0 = 2 R Cp f0.
proc ::punctra::sharing {r cp f0} {
    require_positive R $r
    require_number CP $cp
    if {$cp < 0} {
        error "CP must not be negative, got $cp"
    }
    require_positive F0 $f0
    return [expr {2.0 * $r * $cp * $f0}]
}

proc ::punctra::require_share {name value} {
    require_number $name $value
    if {$value < 0} {
        error "$name must not be negative, got $value"
    }
    return $value
}

proc ::punctra::loop_resistance {rleg rsw} {
    require_positive RLEG $rleg
    require_number RSW $rsw
    if {$rsw < 0} {
        error "RSW must not be negative, got $rsw"
    }
    return [expr {2.0 * ($rleg + $rsw)}]
}

# The -3 dB width from the peak of G0/(1 + s + j(s + 2pi(f - f0)RC))
proc ::punctra::bandwidth {r c {sharing 0}} {
    variable pi
    require_positive R $r
    require_positive C $c
    require_share SHARING $sharing
    return [expr {(1.0 + $sharing) / ($pi * $r * $c)}]
}

proc ::punctra::ratio_db {f0 offset r c {sharing 0}} {
    set edge [closed_form [expr {$f0 + $offset}] $f0 $r $c "" $sharing]
    set center [closed_form $f0 $f0 $r $c "" $sharing]
    return [expr {[dict get $edge db] - [dict get $center db]}]
}
