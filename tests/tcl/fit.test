# Tests of the resonance fit
package require tcltest 2.5
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. tcl]
package require punctra

source [file join [file dirname [file normalize [info script]]] near.tcl]

# Tones of the closed form, RC = 3.98 us, offsets in kHz
proc tones {offsets {sharing 0}} {
    set freqs {}
    set gain {}
    foreach offset $offsets {
        set f [expr {4e6 + $offset * 1e3}]
        lappend freqs $f
        lappend gain [dict get [punctra::closed_form $f 4e6 39800 100e-12 "" $sharing] db]
    }
    list $freqs $gain
}

proc fit {data} {
    set result [punctra::resonance_fit {*}$data]
    list [dict get $result centre] [dict get $result peak_db] [dict get $result bandwidth]
}

test fit-1.1 {centred response, five tones} -body {
    fit [tones {-40 -20 0 20 40}]
} -match near -result {4e6 0.01 -1.8242 1e-4 79977.4 0.1}

test fit-1.2 {sharing moves the centre down and widens the band} -body {
    fit [tones {-60 -40 -20 0 20 40} 0.05]
} -match near -result {3998000.57 0.1 -2.2480 1e-4 83976.2 0.1}

test fit-1.3 {three tones on one side are enough} -body {
    fit [tones {10 30 50}]
} -match near -result {4e6 0.01 -1.8242 1e-4 79977.4 0.1}

test fit-1.4 {the order of the tones does not matter} -body {
    fit [tones {40 -20 0 -40 20}]
} -match near -result {4e6 0.01 -1.8242 1e-4 79977.4 0.1}

test fit-2.1 {two tones fail} -body {
    punctra::resonance_fit {4e6 4.02e6} {-1.8 -2.8}
} -returnCodes error -match glob -result {*at least three*}

test fit-2.2 {a repeated frequency fails} -body {
    punctra::resonance_fit {4e6 4e6 4.02e6} {-1.8 -1.8 -2.8}
} -returnCodes error -match glob -result {*three different*}

test fit-2.3 {a rising response has no peak} -body {
    punctra::resonance_fit {4e6 4.02e6 4.04e6} {-6 -4 -1}
} -returnCodes error -match glob -result {*peak*}

test fit-2.4 {a garbled gain fails} -body {
    punctra::resonance_fit {4e6 4.02e6 4.04e6} {-1.8 x -4.8}
} -returnCodes error -match glob -result {*finite number*}

# Width from the ratios of f0 - 40 kHz and f0 + 40 kHz, RC = 3.98 us
proc ratios {f0 offset {sharing 0}} {
    list [punctra::ratio_db $f0 -$offset 39800 100e-12 $sharing] \
        [punctra::ratio_db $f0 $offset 39800 100e-12 $sharing]
}

proc width {offset lower upper} {
    set result [punctra::ratio_bandwidth $offset $lower $upper]
    list [dict get $result bandwidth] [dict get $result shift]
}

test ratio-1.1 {equal ratios give 1/(pi RC) and no shift} -body {
    width 40e3 {*}[ratios 4e6 40e3]
} -match near -result {79977.4 0.1 0.0 1e-6}

test ratio-1.2 {sharing widens the band and moves the centre down} -body {
    width 40e3 {*}[ratios 4e6 40e3 0.05]
} -match near -result {83976.2 0.1 -1999.43 0.01}

test ratio-1.3 {swapped ratios move the centre up by as much} -body {
    lassign [ratios 4e6 40e3 0.05] lower upper
    width 40e3 $upper $lower
} -match near -result {83976.2 0.1 1999.43 0.01}

test ratio-1.4 {tones at 20 kHz give the same width} -body {
    width 20e3 {*}[ratios 1e6 20e3 0.05]
} -match near -result {83976.2 0.1 -1999.43 0.01}

# A pole 80 kHz wide with its centre 10 kHz below f0: the tone at f0 sits
# 10 kHz from the centre, the lower one 30 kHz and the upper one 50 kHz
set lowerLorentz [expr {-10 * log10((40.0**2 + 30.0**2) / (40.0**2 + 10.0**2))}]
set upperLorentz [expr {-10 * log10((40.0**2 + 50.0**2) / (40.0**2 + 10.0**2))}]

test ratio-1.5 {pole 10 kHz below f0} -body {
    width 40e3 $lowerLorentz $upperLorentz
} -match near -result {80000.0 1e-6 -10000.0 1e-6}

test ratio-1.6 {pole 10 kHz above f0} -body {
    width 40e3 $upperLorentz $lowerLorentz
} -match near -result {80000.0 1e-6 10000.0 1e-6}

# Three coherent tones at 1 MHz and 1 MHz -+ 40 kHz through the closed form
# with s = 0.05, read by the DFT over one 25 us window
test ratio-1.7 {three tones in one window} -body {
    set pi [expr {acos(-1.0)}]
    set freqs {960e3 1e6 1.04e6}
    set times {}
    set values {}
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 25e-6 / 800}]
        set value 0.0
        foreach f $freqs {
            set response [punctra::closed_form $f 1e6 39800 100e-12 "" 0.05]
            set value [expr {$value + 0.0167 * [dict get $response magnitude] * cos(2 * $pi * $f * $t + [dict get $response phase] * $pi / 180)}]
        }
        lappend times $t
        lappend values $value
    }
    set levels [lmap f $freqs {
        punctra::db [dict get [punctra::tone $times $values $f 0.0 [expr {int(round($f * 25e-6))}]] amplitude]
    }]
    lassign $levels low centre high
    width 40e3 [expr {$low - $centre}] [expr {$high - $centre}]
} -match near -result {83976.2 0.1 -1999.43 0.01}

test ratio-2.1 {a garbled ratio fails} -body {
    punctra::ratio_bandwidth 40e3 -3.0dB -3.0
} -returnCodes error -result {LOWER must be a finite number, got "-3.0dB"}

test ratio-2.2 {a missing ratio fails} -body {
    punctra::ratio_bandwidth 40e3 -3.0 ""
} -returnCodes error -result {UPPER must be a finite number, got ""}

test ratio-2.3 {a missing argument fails} -body {
    punctra::ratio_bandwidth 40e3 -3.0
} -returnCodes error -match glob -result {wrong # args*}

test ratio-2.4 {zero offset fails} -body {
    punctra::ratio_bandwidth 0 -3.0 -3.0
} -returnCodes error -result {OFFSET must be positive, got 0}

test ratio-2.5 {flat ratios describe no peak} -body {
    punctra::ratio_bandwidth 40e3 0.0 0.0
} -returnCodes error -match glob -result {*describe no peak*}

test ratio-2.6 {a rise on one side and a deep fall on the other fit no pole} -body {
    punctra::ratio_bandwidth 40e3 3.0 -10.0
} -returnCodes error -match glob -result {*fit no single-pole response}

cleanupTests
