# Tests of punctra::window_means, punctra::tone_windows and punctra::settle_time
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require punctra

source [file join [file dirname [file normalize [info script]]] near.tcl]

set pi [expr {acos(-1.0)}]

# Signal builders
proc uniform_times {step count} {
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# Inner points moved by up to 40% of a step
proc uneven_times {step count} {
    set times {0.0}
    for {set i 1} {$i < $count} {incr i} {
        lappend times [expr {($i + 0.4 * sin(1.7 * $i * $i)) * $step}]
    }
    lappend times [expr {$count * $step}]
    return $times
}

proc line {times offset slope} {
    lmap t $times {expr {$offset + $slope * $t}}
}

proc offset_sine {times offset amplitude freq} {
    lmap t $times {expr {$offset + $amplitude * sin(2.0 * $::pi * $freq * $t)}}
}

# Sine at 4 MHz whose amplitude steps from LOW to HIGH at time SWITCH. The
# step falls on a zero crossing, so the sampled signal has no jump.
proc stepped_tone {times low high switch} {
    lmap t $times {
        set amplitude [expr {$t < $switch ? $low : $high}]
        expr {$amplitude * sin(2.0 * $::pi * 4e6 * $t)}
    }
}

proc exponential {ends start final tau} {
    lmap t $ends {expr {$final + ($start - $final) * exp(-$t / $tau)}}
}

set uneven [uneven_times 1e-9 2000]

# Window means
test settle-1.1 {line: each window reads its own midpoint} -body {
    dict get [punctra::window_means $uneven [line $uneven 0.2 1e5] 0.1e-6 0.5e-6 3] values
} -match near -result {0.235 1e-12 0.285 1e-12 0.335 1e-12}

test settle-1.2 {window ends} -body {
    dict get [punctra::window_means $uneven [line $uneven 0.2 1e5] 0.1e-6 0.5e-6 3] ends
} -match near -result {0.6e-6 1e-18 1.1e-6 1e-18 1.6e-6 1e-18}

test settle-1.3 {whole periods of a sine leave the offset} -body {
    set times [uniform_times 1e-9 2000]
    dict get [punctra::window_means $times [offset_sine $times 0.3 0.2 4e6] 0.0 0.25e-6 8] values
} -match near -result [lrepeat 8 0.3 1e-6]

test settle-1.4 {window ending on the last point} -body {
    dict get [punctra::window_means $uneven [line $uneven -0.1 2e5] 1.0e-6 0.5e-6 2] values
} -match near -result {0.15 1e-12 0.25 1e-12}

test settle-1.5 {a falling line reads lower in every later window} -body {
    dict get [punctra::window_means $uneven [line $uneven 0.5 -1e5] 0.0 1e-6 2] values
} -match near -result {0.45 1e-12 0.35 1e-12}

test settle-2.1 {windows past the data fail} -body {
    punctra::window_means $uneven [line $uneven 0.2 1e5] 1.0e-6 0.5e-6 3
} -returnCodes error -match glob -result {windows * reach outside the data *}

test settle-2.2 {windows before the data fail} -body {
    punctra::window_means $uneven [line $uneven 0.2 1e5] -0.1e-6 0.5e-6 1
} -returnCodes error -match glob -result {windows * reach outside the data *}

test settle-2.3 {garbled value fails} -body {
    punctra::window_means $uneven [lreplace [line $uneven 0.2 1e5] 7 7 0.2q] 0.0 0.5e-6 1
} -returnCodes error -result {signal value must be a finite number, got "0.2q"}

test settle-2.4 {missing values fail} -body {
    punctra::window_means $uneven [lrange [line $uneven 0.2 1e5] 0 end-1] 0.0 0.5e-6 1
} -returnCodes error -match glob -result {time has * points but the signal has *}

test settle-2.5 {zero windows fail} -body {
    punctra::window_means $uneven [line $uneven 0.2 1e5] 0.0 0.5e-6 0
} -returnCodes error -result {COUNT must be a positive integer, got "0"}

test settle-2.6 {empty record fails} -body {
    punctra::window_means {} {} 0.0 0.5e-6 1
} -returnCodes error -result {need at least two samples, got 0}

# Sliding tones. Windows of four periods, one period apart, across a step
# from 0.05 to 0.1 at 1 us: each reads the time-weighted mean amplitude.
set times [uneven_times 1e-9 2500]
set stepped [stepped_tone $times 0.05 0.1 1e-6]

test settle-3.1 {amplitudes across a step} -body {
    dict get [punctra::tone_windows $times $stepped 4e6 0.0 4 0.25e-6 7] values
} -match near -result {0.05 1e-5 0.0625 1e-5 0.075 1e-5 0.0875 1e-5 0.1 1e-5 0.1 1e-5 0.1 1e-5}

test settle-3.2 {window ends} -body {
    dict get [punctra::tone_windows $times $stepped 4e6 0.0 4 0.25e-6 3] ends
} -match near -result {1e-6 1e-18 1.25e-6 1e-18 1.5e-6 1e-18}

test settle-3.3 {a falling step reads the other way} -body {
    dict get [punctra::tone_windows $times [stepped_tone $times 0.1 0.05 1e-6] 4e6 0.5e-6 2 0.25e-6 3] values
} -match near -result {0.1 1e-5 0.075 1e-5 0.05 1e-5}

test settle-4.1 {window past the data fails} -body {
    punctra::tone_windows $times $stepped 4e6 0.0 4 0.25e-6 8
} -returnCodes error -match glob -result {window * reaches outside the data *}

test settle-4.2 {garbled value fails} -body {
    punctra::tone_windows $times [lreplace $stepped 100 100 nan] 4e6 0.0 4 0.25e-6 2
} -returnCodes error -result {signal value must be a finite number, got "nan"}

test settle-4.3 {missing values fail} -body {
    punctra::tone_windows $times [lrange $stepped 0 end-5] 4e6 0.0 4 0.25e-6 2
} -returnCodes error -match glob -result {time has * points but the signal has *}

test settle-4.4 {zero step fails} -body {
    punctra::tone_windows $times $stepped 4e6 0.0 4 0.0 2
} -returnCodes error -result {STEP must be positive, got 0.0}

# Settling. 1 - exp(-t) is within 1% of 1 from t = ln 100 = 4.605 on, so the
# first end on a grid of 0.1 is 4.7, and the same holds from above.
set ends [uniform_times 0.1 100]
set ends [lrange $ends 1 end]
set ones [lrepeat [llength $ends] 1.0]

test settle-5.1 {rising exponential} -body {
    dict values [punctra::settle_time $ends [exponential $ends 0.0 1.0 1.0] $ones 0.01 2.0]
} -match near -result {4.7 1e-9 1 0}

test settle-5.2 {falling exponential} -body {
    dict values [punctra::settle_time $ends [exponential $ends 2.0 1.0 1.0] $ones 0.01 2.0]
} -match near -result {4.7 1e-9 1 0}

test settle-5.3 {band in dB, with its uneven edges} -body {
    punctra::settle_time {1 2 3 4 5 6 7} {0.5 0.9 0.985 0.99 1.0115 0.995 1.0} [lrepeat 7 1.0] 0.1 0.0 db
} -result {time 4 settled 1}

test settle-5.4 {just over the band in dB} -body {
    punctra::settle_time {1 2 3 4 5 6 7} {0.5 0.9 0.985 0.99 1.012 0.995 1.0} [lrepeat 7 1.0] 0.1 0.0 db
} -result {time 6 settled 1}

test settle-5.5 {leaving the band again counts the last entry} -body {
    punctra::settle_time {1 2 3 4 5 6} {0.5 1.0 1.0 0.9 1.0 1.0} [lrepeat 6 1.0] 0.01 0.0
} -result {time 5 settled 1}

test settle-5.6 {targets of their own, as a tracking reference} -body {
    punctra::settle_time {1 2 3 4} {0.1 0.2 0.298 0.3} {0.1 0.25 0.3 0.3} 0.01 0.0
} -result {time 3 settled 1}

test settle-5.7 {a target that moves away is a miss} -body {
    punctra::settle_time {1 2 3 4} {0.1 0.2 0.298 0.3} {0.1 0.2 0.3 0.31} 0.01 0.0
} -result {time {} settled 0}

test settle-5.8 {in the band from the first window} -body {
    punctra::settle_time {1 2 3} {1.0 1.005 0.995} {1 1 1} 0.01 1.0
} -result {time 1 settled 1}

test settle-5.9 {band held too briefly} -body {
    dict values [punctra::settle_time $ends [exponential $ends 0.0 1.0 1.0] $ones 0.01 6.0]
} -match near -result {4.7 1e-9 0 0}

test settle-6.1 {unequal lists fail} -body {
    punctra::settle_time {1 2 3} {1 1} {1 1 1} 0.01 0.0
} -returnCodes error -result {3 window ends, 2 values and 3 targets}

test settle-6.2 {no windows fail} -body {
    punctra::settle_time {} {} {} 0.01 0.0
} -returnCodes error -result {no windows to judge}

test settle-6.3 {garbled value fails} -body {
    punctra::settle_time {1 2 3} {1 1x 1} {1 1 1} 0.01 0.0
} -returnCodes error -result {value must be a finite number, got "1x"}

test settle-6.4 {ends out of order fail} -body {
    punctra::settle_time {1 3 2} {1 1 1} {1 1 1} 0.01 0.0
} -returnCodes error -match glob -result {window ends are not strictly increasing *}

test settle-6.5 {zero tolerance fails} -body {
    punctra::settle_time {1 2 3} {1 1 1} {1 1 1} 0 0.0
} -returnCodes error -result {TOLERANCE must be positive, got 0}

test settle-6.6 {unknown scale fails} -body {
    punctra::settle_time {1 2 3} {1 1 1} {1 1 1} 0.01 0.0 percent
} -returnCodes error -result {scale must be relative or db, got "percent"}

test settle-6.7 {zero amplitude in dB fails} -body {
    punctra::settle_time {1 2 3} {1 0 1} {1 1 1} 0.1 0.0 db
} -returnCodes error -result {value in dB must be positive, got 0}

test settle-6.8 {zero target of a relative band fails} -body {
    punctra::settle_time {1 2 3} {1 1 1} {1 0 1} 0.01 0.0
} -returnCodes error -result {a relative band needs a target other than zero}

cleanupTests
