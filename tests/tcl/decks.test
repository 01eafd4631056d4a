# Known-answer tests of the measures inside the bench decks, run in ngspice
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set cases [file normalize [file join $here .. cases]]

source [file join [file dirname [file normalize [info script]]] near.tcl]

# Runs a case deck in a scratch folder and returns its "name = value" lines as a dict
proc run_case {name} {
    global cases
    set dir [makeDirectory deck_$name]
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset numdgt=10"
    close $init
    catch {exec sh -c "cd [list $dir] && ngspice -b [list [file join $cases $name.sp]] 2>&1"} output
    set figures {}
    set errors 0
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
        if {[regexp {^Error} $line]} {
            incr errors
        }
    }
    dict set figures errors $errors
    return $figures
}

proc pick {figures names} {
    lmap name $names {dict get $figures $name}
}

set gap [run_case phase_gap_known]

test deck-1.1 {switch threshold and turn-on level} -body {
    pick $gap {vth_v von_v}
} -match near -result {0.5231 1e-4 0.8231 1e-4}

test deck-1.2 {gap on every boundary, the smaller of two periods in either order} -body {
    pick $gap {gap01_ps gap12_ps gap23_ps gap30_ps}
} -match near -result {222.96 0.5 442.96 0.5 242.96 0.5 192.96 0.5}

test deck-1.3 {smallest gap is the last boundary in the later period} -body {
    pick $gap {gap_min_ps}
} -match near -result {192.96 0.5}

test deck-1.4 {slowest rise and fall, 10 to 90 percent} -body {
    pick $gap {gate_rise_ps gate_fall_ps}
} -match near -result {480 0.5 80 0.5}

test deck-1.5 {driver current} -body {
    pick $gap {idrv_ua errors}
} -match near -result {1.0 1e-6 0 0}

test deck-1.6 {a gate that never rises gives no gap and an error} -body {
    set stuck [run_case phase_gap_stuck]
    list [dict exists $stuck gap_min_ps] [expr {[dict get $stuck errors] > 0}]
} -result {0 1}

set edges [run_case phase_edges_known]

test deck-3.1 {turn-on of each phase against the clock edge that raised it} -body {
    pick $edges {von_v on0_ps on1_ps on2_ps on3_ps}
} -match near -result {0.8231 1e-4 774.367 0.5 874.367 0.5 724.367 0.5 974.367 0.5}

test deck-3.2 {turn-off of each phase against the clock edge that lowered it} -body {
    pick $edges {off0_ps off1_ps off2_ps off3_ps errors}
} -match near -result {331.408 0.5 281.408 0.5 381.408 0.5 231.408 0.5 0 0}

test deck-3.3 {a gate that never rises gives no edges and an error} -body {
    set stuck [run_case phase_edges_stuck]
    list [dict exists $stuck on0_ps] [expr {[dict get $stuck errors] > 0}]
} -result {0 1}

set trim [run_case rtrim_known]

test deck-2.1 {leg resistance at the end codes and the mean step} -body {
    pick $trim {r_code0_ohm r_code31_ohm ru_ohm}
} -match near -result {15284.87 0.05 27400.0 0.05 390.811 0.005}

test deck-2.2 {smallest step on the first leg, carry on the second} -body {
    pick $trim {min_step_ohm carry_step_ohm}
} -match near -result {347.83 0.05 539.61 0.05}

test deck-2.3 {largest relative step, bypass switch and leg mismatch} -body {
    pick $trim {step_max_pct bypass_ohm leg_mismatch_pct errors}
} -match near -result {2.7822 1e-3 90.0 0.01 0.80021 1e-4 0 0}

test deck-2.4 {a stand-in without an inner node gives no bypass figure and an error} -body {
    set missing [run_case rtrim_missing_node]
    list [dict exists $missing bypass_ohm] [expr {[dict get $missing errors] > 0}]
} -result {0 1}

cleanupTests
