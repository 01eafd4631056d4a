# Self-checking bench of the phase generator in Icarus

source [file join [file dirname [info script]] logic.tcl]

set root $::logic::root
set rtl [file join $root rtl punctra_phasegen.sv]
if {![file isfile $rtl]} {
    error "no RTL at $rtl"
}

set dir [logic::rundir]
set image [file join $dir logic_bench.vvp]
file delete $image

logic::run [file join $dir logic_bench_compile.log] \
    iverilog -g2012 -o $image $rtl [file join $root benches logic_bench_tb.sv]
logic::run [file join $dir logic_bench_sim.log] vvp -n $image

set log [file join $dir logic_bench_sim.log]
set figures [logic::sim_figures $log]
foreach line [split [logic::read_file $log] \n] {
    if {[string match "miss: *" $line]} {
        puts $line
    }
}
foreach name {failures checked_cycles} {
    puts "$name = [logic::figure $figures $name {the bench}]"
}
