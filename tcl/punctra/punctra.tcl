# Punctra measurement and trim library

namespace eval ::punctra {
    variable library [file dirname [file normalize [info script]]]
    variable pi [expr {acos(-1.0)}]

    # Centre gain of the 4-path filter, (sin(pi/4)/(pi/4))^2
    variable center_gain [expr {8.0 / ($pi * $pi)}]
}

# Argument checks
proc ::punctra::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }

    # NaN and Inf pass [string is double] but have no place in a measurement
    return [expr {![catch {expr {$value * 0.0}}]}]
}

proc ::punctra::require_number {name value} {
    if {![is_number $value]} {
        error "$name must be a finite number, got \"$value\""
    }
    return $value
}

proc ::punctra::require_positive {name value} {
    require_number $name $value
    if {$value <= 0} {
        error "$name must be positive, got $value"
    }
    return $value
}

proc ::punctra::require_count {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "$name must be a positive integer, got \"$value\""
    }
    return $value
}

proc ::punctra::require_samples {times values} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "time has $count points but the signal has [llength $values]"
    }
    if {$count < 2} {
        error "need at least two samples, got $count"
    }
    set previous ""
    foreach time $times value $values {
        require_number "time point" $time
        require_number "signal value" $value
        if {$previous ne "" && $time <= $previous} {
            error "time is not strictly increasing at $time s (after $previous s)"
        }
        set previous $time
    }
}

# Whole text files
proc ::punctra::read_file {path} {
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

proc ::punctra::write_file {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# CPU time of this process and of every child that it waited for, from the
# kernel's count in clock ticks
proc ::punctra::cpu_seconds {} {
    set stat [read_file /proc/self/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    lassign [lrange $fields 11 14] user system childUser childSystem
    return [expr {($user + $system + $childUser + $childSystem) / double([exec getconf CLK_TCK])}]
}

proc ::punctra::db {value} {
    require_positive "value for dB" $value
    return [expr {20.0 * log10($value)}]
}

namespace eval ::punctra {
    foreach file {columns.tcl tone.tcl settle.tcl closed_form.tcl trim.tcl steady_state.tcl loop.tcl fit.tcl model.tcl ideal.tcl netlist.tcl runs.tcl blocks.tcl} {
        source [file join $library $file]
    }
    unset file
}

package provide punctra 1.0
