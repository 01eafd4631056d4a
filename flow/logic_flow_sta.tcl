# Timing of the routed phase generator at one corner, run by logic_flow.tcl

set_cmd_units -time ns
read_db $::env(PHASEGEN_ODB)
read_liberty $::env(PHASEGEN_LIBERTY)
read_sdc $::env(PHASEGEN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(PHASEGEN_SPEF)

# Every driver must carry extracted parasitics
report_parasitic_annotation -report_unannotated

# Worst slack with the SDC's derates
foreach {name min_max} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [worst_slack $min_max]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained path for $name (worst slack $slack)"
    }
    puts [format "%s = %.4f" $name $slack]
}

# Arrivals of the phases without derate, from the clk4 edge at the port
set_timing_derate -early 1.0
set_timing_derate -late 1.0
for {set k 0} {$k < 4} {incr k} {
    foreach edge {rise fall} {
        set paths [find_timing_paths -${edge}_to [get_ports "ph\[$k\]"] -path_delay max]
        if {[llength $paths] != 1} {
            error "no $edge path to ph\[$k\]"
        }
        set arrival [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
        puts [format "ph%d_%s_ps = %.2f" $k $edge [expr {$arrival * 1000.0}]]
    }
}
