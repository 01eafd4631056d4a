# Phase generator reset test in Icarus: unknown outputs after a reset edge

source [file join [file dirname [info script]] logic.tcl]

# The RTL under test, the product's unless a copy is named
set rtl [file join $::logic::root rtl punctra_phasegen.sv]
if {[llength $argv] > 0} {
    set rtl [file normalize [lindex $argv 0]]
}
if {![file isfile $rtl]} {
    error "no RTL at $rtl"
}

set dir [logic::rundir]
set image [file join $dir logic_reset.vvp]
file delete $image

logic::run [file join $dir logic_reset_compile.log] \
    iverilog -g2012 -o $image $rtl [file join $::logic::root rtl tb logic_reset_tb.sv] {*}[logic::cell_models]
logic::run [file join $dir logic_reset_sim.log] vvp -n $image

set figures [logic::sim_figures [file join $dir logic_reset_sim.log]]
foreach name {unknown_outputs samples checked_cycles} {
    puts "$name = [logic::figure $figures $name {the reset testbench}]"
}
