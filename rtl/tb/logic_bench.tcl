# Self-checking bench of the phase generator in Icarus

source [file join [file dirname [info script]] logic.tcl]

set root $::logic::root
set rtl [file join $root rtl punctra_phasegen.sv]
if {![file isfile $rtl]} {
    error "no RTL at $rtl"
}

set model [file join $root model punctra_model.sv]
if {![file isfile $model]} {
    error "no filter model at $model"
}

# Nominal filter at f0 = 4 MHz, 64 samples a period. The model's stop lies
# past the bench's own end, which comes once the DFT window is read.
set f0 4e6
set parameters [dict create rleg_a 35.3e3 rleg_b 35.3e3]
foreach leg {a b} {
    for {set k 0} {$k < 4} {incr k} {
        dict set parameters rsw_$leg$k 140
    }
}
for {set k 0} {$k < 4} {incr k} {
    dict set parameters c$k 60e-12
}
dict set parameters cp_a 140e-15
dict set parameters cp_b 140e-15
foreach {prefix value} {on 0.2e-9 off 0 vc 0} {
    for {set k 0} {$k < 4} {incr k} {
        dict set parameters $prefix$k $value
    }
}
dict set parameters sample_start 0
dict set parameters sample_step [expr {1.0 / (64 * $f0)}]
dict set parameters stop 1e-3

set dir [logic::rundir]
set text ""
dict for {name value} $parameters {
    append text "$name $value\n"
}
append text "tone 0.05 $f0 0\n"
set params [file join $dir logic_bench.params]
::punctra::write_file $params $text

set image [file join $dir logic_bench.vvp]
file delete $image
logic::run [file join $dir logic_bench_compile.log] \
    iverilog -g2012 -o $image $rtl $model [file join $root rtl tb logic_bench_tb.sv] {*}[logic::cell_models]
logic::run [file join $dir logic_bench_sim.log] vvp -n $image +model_params=$params

set log [file join $dir logic_bench_sim.log]
set figures [logic::sim_figures $log]
foreach line [split [::punctra::read_file $log] \n] {
    if {[string match "miss: *" $line]} {
        puts $line
    }
}
foreach name {gain_f0_db failures checked_cycles} {
    puts "$name = [logic::figure $figures $name {the bench}]"
}
