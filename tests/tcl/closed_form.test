# Tests of the closed form and its helpers
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require punctra

source [file join [file dirname [file normalize [info script]]] near.tcl]

proc response {result} {
    list [dict get $result magnitude] [dict get $result db] [dict get $result phase]
}

# Loop of 2 x (19.7 kOhm + 200 Ohm) with 100 pF, so RC = 3.98 us and BW = 79.98 kHz
set loop [punctra::loop_resistance 19700 200]
set width [punctra::bandwidth $loop 100e-12]

test closed-1.1 {loop resistance holds both legs and both switches} -body {
    set loop
} -match near -result {39800 1e-9}

test closed-1.2 {bandwidth of RC = 3.98 us} -body {
    set width
} -match near -result {79977.4 0.1}

test closed-1.3 {centre gain is 8/pi^2} -body {
    response [punctra::closed_form 4e6 4e6 $loop 100e-12]
} -match near -result {0.810569 1e-6 -1.8242 1e-4 0.0 1e-9}

test closed-1.4 {half the bandwidth above f0} -body {
    response [punctra::closed_form [expr {4e6 + $width / 2}] 4e6 $loop 100e-12]
} -match near -result {0.573159 1e-6 -4.8345 1e-4 -45.0 1e-6}

test closed-1.5 {half the bandwidth below f0} -body {
    response [punctra::closed_form [expr {4e6 - $width / 2}] 4e6 $loop 100e-12]
} -match near -result {0.573159 1e-6 -4.8345 1e-4 45.0 1e-6}

test closed-1.6 {given centre gain} -body {
    response [punctra::closed_form [expr {4e6 + $width / 2}] 4e6 $loop 100e-12 1.0]
} -match near -result {0.707107 1e-6 -3.0103 1e-4 -45.0 1e-6}

test closed-1.7 {ratio at f0 + 40 kHz} -body {
    punctra::ratio_db 4e6 40e3 $loop 100e-12
} -match near -result {-3.0115 1e-4}

test closed-1.8 {ratio at f0 - 40 kHz} -body {
    punctra::ratio_db 4e6 -40e3 $loop 100e-12
} -match near -result {-3.0115 1e-4}

test closed-1.9 {ratio at half the bandwidth is 3 dB} -body {
    punctra::ratio_db 4e6 [expr {$width / 2}] $loop 100e-12
} -match near -result {-3.0103 1e-4}

test closed-1.10 {twice the loop resistance} -body {
    punctra::ratio_db 4e6 40e3 [expr {2 * $loop}] 100e-12
} -match near -result {-6.9917 1e-4}

test closed-1.11 {decibels of an amplitude} -body {
    list [punctra::db 0.5] [punctra::db 10]
} -match near -result {-6.0206 1e-4 20.0 1e-12}

# Charge sharing on the switch nodes, s = 0.05
test closed-3.1 {share of 2 R Cp f0} -body {
    punctra::sharing 39800 100e-15 4e6
} -match near -result {0.03184 1e-9}

test closed-3.2 {sharing lowers the gain at f0 and lags it} -body {
    response [punctra::closed_form 4e6 4e6 $loop 100e-12 "" 0.05]
} -match near -result {0.771097 1e-6 -2.2578 1e-4 -2.7263 1e-4}

test closed-3.3 {the peak moves below f0 by s/(2 pi RC)} -body {
    set peak [expr {4e6 - 0.05 / (2 * acos(-1.0) * $loop * 100e-12)}]
    lrange [response [punctra::closed_form $peak 4e6 $loop 100e-12 "" 0.05]] 1 2
} -match near -result {-2.2480 1e-4 0.0 1e-9}

test closed-3.4 {sharing widens the band by 1 + s} -body {
    punctra::bandwidth $loop 100e-12 0.05
} -match near -result {83976.2 0.1}

test closed-3.5 {the edges lie 3.01 dB under the moved peak} -body {
    set shift [expr {0.05 / (2 * acos(-1.0) * $loop * 100e-12)}]
    set half [expr {[punctra::bandwidth $loop 100e-12 0.05] / 2}]
    set peak [dict get [punctra::closed_form [expr {4e6 - $shift}] 4e6 $loop 100e-12 "" 0.05] db]
    set upper [dict get [punctra::closed_form [expr {4e6 - $shift + $half}] 4e6 $loop 100e-12 "" 0.05] db]
    set lower [dict get [punctra::closed_form [expr {4e6 - $shift - $half}] 4e6 $loop 100e-12 "" 0.05] db]
    list [expr {$upper - $peak}] [expr {$lower - $peak}]
} -match near -result {-3.0103 1e-4 -3.0103 1e-4}

test closed-3.6 {negative sharing fails} -body {
    punctra::closed_form 4e6 4e6 $loop 100e-12 "" -0.01
} -returnCodes error -result {SHARING must not be negative, got -0.01}

test closed-3.7 {negative Cp fails} -body {
    punctra::sharing 39800 -1e-15 4e6
} -returnCodes error -result {CP must not be negative, got -1e-15}

# Bad input
test closed-2.1 {zero resistance fails} -body {
    punctra::closed_form 4e6 4e6 0 100e-12
} -returnCodes error -result {R must be positive, got 0}

test closed-2.2 {garbled capacitance fails} -body {
    punctra::bandwidth 39800 100p
} -returnCodes error -result {C must be a finite number, got "100p"}

test closed-2.3 {negative switch resistance fails} -body {
    punctra::loop_resistance 19700 -200
} -returnCodes error -result {RSW must not be negative, got -200}

test closed-2.4 {decibels of zero fail} -body {
    punctra::db 0
} -returnCodes error -result {value for dB must be positive, got 0}

test closed-2.5 {decibels of a word fail} -body {
    punctra::db none
} -returnCodes error -result {value for dB must be a finite number, got "none"}

cleanupTests
