# The synthesis rule keeps the phase generator's clock gate, and refuses RTL without it
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]

# Runs the synthesis rule on a copy of the Makefile and the RTL, optionally patched.
# Returns make's exit status and output.
proc synthesise {name {patch ""}} {
    set copy [makeDirectory synth_$name]
    file mkdir [file join $copy rtl]
    file copy -force [file join $::root Makefile] $copy
    file copy -force [file join $::root rtl punctra_phasegen.sv] [file join $copy rtl]
    if {$patch ne ""} {
        exec patch -p1 -s -d $copy -i [file join $::root tests cases $patch]
    }
    set status [catch {exec make -C $copy build/phasegen/punctra_phasegen_synth.v 2>@1} output]
    return [list $status $output [file exists [file join $copy build phasegen punctra_phasegen_synth.v]]]
}

test clock-gate-1.1 {the product RTL keeps the kit's clock gate} -body {
    lassign [synthesise product] status output written
    list $status $written
} -result {0 1}

test clock-gate-1.2 {RTL without the gate is refused} -body {
    lassign [synthesise no_gate clock_gate_left_out.patch] status output written
    list $status [string match "*lost its clock gate*" $output] $written
} -result {1 1 0}

cleanupTests
