# Options of the whole-filter tone deck (benches/wholefilter.tcl)
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. benches wholefilter.tcl]

# The deck is only written, so the run folder needs no RTL and the
# included files need not exist
set folder [makeDirectory tone_deck]
set env(SIGNOFF_DIR) $folder
set env(SIGNOFF_HEADER) [file join $folder header.spice]
set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
proc ::punctra::rundir {} {
    return $::env(SIGNOFF_DIR)
}

set parameters [dict create rleg [lrepeat 32 30e3] rsw 140.0 c 60e-12 cp 100e-15]
set tones [list 0.05 4e6 0]

proc deck {args} {
    lassign [wholefilter::tone_deck probe $::parameters 11 $::tones 8e-6 4e-6 {*}$args] path
    return [::punctra::read_file $path]
}

proc lines {text pattern} {
    return [lsearch -all -inline -regexp [split $text \n] $pattern]
}

test tone_deck-1.1 {defaults: clean supply, 1 pF on each output, 2 ns step} -body {
    set text [deck]
    list [lines $text {^vdd }] [lines $text {^cload}] [lines $text {^tran }]
} -result {{{vdd vdd 0 {vdd}}} {{cloadp outp 0 1e-12} {cloadn outn 0 1e-12}} {{tran 5e-10 1.2e-5 0 2e-9}}}

test tone_deck-1.2 {load on both outputs} -body {
    lines [deck "" {load 2e-12}] {^cload}
} -result {{cloadp outp 0 2e-12} {cloadn outn 0 2e-12}}

test tone_deck-1.3 {tone on vdd around the corner's supply} -body {
    lines [deck "" {supply {0.01 4e6}}] {^vdd }
} -result {{vdd vdd 0 dc {vdd} sin({vdd} 0.01 4e6)}}

test tone_deck-1.4 {a step under the print step sets both} -body {
    lines [deck "" {step 0.2e-9}] {^tran }
} -result {{tran 2e-10 1.2e-5 0 0.2e-9}}

test tone_deck-1.5 {one instance of the filter with every option} -body {
    llength [lines [deck "" {load 0.5e-12 supply {0.01 4e6} step 0.2e-9}] {^xdut }]
} -result 1

test tone_deck-2.1 {unknown option} -body {
    deck "" {loads 1e-12}
} -returnCodes error -result {unknown tone deck option "loads", expected one of load supply step}

test tone_deck-2.2 {supply tone without a frequency} -body {
    deck "" {supply 0.01}
} -returnCodes error -result {a supply tone is an amplitude and a frequency, got "0.01"}

cleanupTests
