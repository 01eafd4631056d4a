# Reset test of the phase generator on the product RTL, a patched copy and a missing file
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]

# Runs the reset bench in a scratch folder and returns its exit status and figures
proc reset_bench {name bench args} {
    set dir [makeDirectory reset_$name]
    set status [catch {
        exec env SIGNOFF_DIR=$dir tclsh $bench {*}$args 2>@1
    } output]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}

set bench [file join $root rtl tb logic_reset.tcl]

# Copy of the RTL with a test patch applied
proc patched_rtl {name patch} {
    set copy [makeDirectory copy_$name]
    file mkdir [file join $copy rtl]
    file copy -force [file join $::root rtl punctra_phasegen.sv] [file join $copy rtl]
    exec patch -p1 -s -d $copy -i [file join $::root tests cases $patch]
    return [file join $copy rtl punctra_phasegen.sv]
}

test logic-reset-1.1 {product RTL has no unknown output} -body {
    lassign [reset_bench product $bench] status figures
    list $status [dict get $figures unknown_outputs] [expr {[dict get $figures checked_cycles] > 80}]
} -result {0 0 1}

test logic-reset-1.2 {a bit left out of the reset is counted} -body {
    set rtl [patched_rtl missing_bit phasegen_reset_missing_bit.patch]
    set changed [catch {exec cmp -s $rtl [file join $root rtl punctra_phasegen.sv]}]
    lassign [reset_bench missing_bit $bench $rtl] status figures
    list $changed $status [expr {[dict get $figures unknown_outputs] > 0}]
} -result {1 0 1}

test logic-reset-1.3 {a missing RTL file fails the bench} -body {
    # the bench and its testbench in a project tree without the RTL
    set tree [makeDirectory tree_no_rtl]
    file mkdir [file join $tree rtl tb]
    foreach name {logic.tcl logic_reset.tcl logic_reset_tb.sv} {
        file copy -force [file join $root rtl tb $name] [file join $tree rtl tb]
    }
    lassign [reset_bench no_rtl [file join $tree rtl tb logic_reset.tcl]] status figures
    list $status [dict exists $figures unknown_outputs]
} -result {1 0}

cleanupTests
