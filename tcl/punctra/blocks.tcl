# Block parameters of the filter from the leaves' own decks

namespace eval ::punctra {
    # Netlist of the leaves for block runs, when it is not the bench's own
    variable block_netlist ""

    # Routed skew of the phase edges, read once from its file
    variable skew ""
}

# Block run of one of the project's decks, optionally at the trim conditions
proc ::punctra::block_run {bench name {temp ""} {vdd ""}} {
    variable root
    variable block_netlist
    set dir [rundir]
    set source [::punctra::read_file [file join $root benches $bench.sp]]
    set source [string map [list {$ROOT} $root] $source]
    set lines [split $source \n]
    set deck "[lindex $lines 0]\n.include [env HEADER]\n"
    if {$temp ne ""} {
        append deck ".temp $temp\n.param vdd=$vdd\n"
    }
    append deck ".include [expr {$block_netlist eq "" ? [env NETLIST] : $block_netlist}]\n"
    append deck [join [lrange $lines 1 end] \n]
    set path [file join $dir $name.sp]
    ::punctra::write_file $path $deck
    return [ngspice $path]
}

# Block runs for the closed form and the model: a dict with rleg (mean of
# both legs), rleg_a and rleg_b (32 codes each), rsw (largest switch), c
# (mean), cp (larger node) and the model's own keys of each switch, capacitor,
# node and phase edge
proc ::punctra::block_parameters {name {temp ""} {vdd ""}} {
    set trim [block_run rtrim ${name}_rtrim $temp $vdd]
    set rleg {}
    set rlegA {}
    set rlegB {}
    foreach line [split $trim \n] {
        if {[regexp {^code (\d+) rp (\S+) rn (\S+)} $line -> code rp rn]} {
            if {$code != [llength $rleg]} {
                error "trim table out of order at code $code"
            }
            lappend rlegA [::punctra::require_positive rp $rp]
            lappend rlegB [::punctra::require_positive rn $rn]
            lappend rleg [expr {0.5 * ($rp + $rn)}]
        }
    }
    if {[llength $rleg] != 32} {
        error "trim run gave [llength $rleg] codes, not 32"
    }
    set result [dict create rleg $rleg rleg_a $rlegA rleg_b $rlegB]

    # switch_rsw names each b-switch by the capacitor that it joins, and the
    # model by the phase that drives it, two capacitors on
    set switch [figures [block_run switch_rsw ${name}_switch $temp $vdd]]
    dict set result rsw [figure $switch rsw_ohm]
    dict set result c [expr {[figure $switch c_pf] * 1e-12}]
    dict set result cp [expr {[figure $switch cp_ff] * 1e-15}]
    dict set result cp_a [expr {[figure $switch cp_a_ff] * 1e-15}]
    dict set result cp_b [expr {[figure $switch cp_b_ff] * 1e-15}]
    dict set result cp_node_a [expr {[figure $switch cp_node_a_ff] * 1e-15}]
    dict set result cp_node_b [expr {[figure $switch cp_node_b_ff] * 1e-15}]
    foreach k {0 1 2 3} {
        dict set result rsw_a$k [figure $switch rsw_a${k}_ohm]
        dict set result rsw_b$k [figure $switch rsw_b[expr {($k + 2) % 4}]_ohm]
        dict set result c$k [expr {[figure $switch c${k}_pf] * 1e-12}]
    }

    set edges [figures [block_run phase_edges ${name}_edges $temp $vdd]]
    foreach k {0 1 2 3} {
        dict set result on$k [expr {[figure $edges on${k}_ps] * 1e-12}]
        dict set result off$k [expr {[figure $edges off${k}_ps] * 1e-12}]
    }
    return $result
}

proc ::punctra::loop_r {parameters code} {
    set rleg [lindex [dict get $parameters rleg] $code]
    return [::punctra::loop_resistance $rleg [dict get $parameters rsw]]
}

# Model parameters at one code from block runs, with the routed skew of the
# phase generator's outputs added to the edges of each phase
proc ::punctra::model_parameters {parameters code} {
    set model [dict create \
        rleg_a [lindex [dict get $parameters rleg_a] $code] \
        rleg_b [lindex [dict get $parameters rleg_b] $code] \
        cp_a [dict get $parameters cp_node_a] \
        cp_b [dict get $parameters cp_node_b]]
    set skew [routed_skew]
    foreach k {0 1 2 3} {
        foreach key [list rsw_a$k rsw_b$k c$k] {
            dict set model $key [dict get $parameters $key]
        }
        dict set model on$k [expr {[dict get $parameters on$k] + [dict get $skew on$k]}]
        dict set model off$k [expr {[dict get $parameters off$k] + [dict get $skew off$k]}]
    }
    return $model
}

# Routed arrivals of ph[3:0] from the phase generator's flow, each less the
# mean of all eight, at the flow's corner for this process (both at typical)
proc ::punctra::routed_skew {} {
    variable root
    variable skew
    if {$skew ne ""} {
        return $skew
    }
    set path [file join $root model routed_delays.params]
    set arrivals [dict create]
    foreach line [split [::punctra::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(ph[0-3]_(rise|fall)_(slow|fast))\s+(\S+)$} $line -> key - - value]
                || ![::punctra::is_number $value]} {
            error "[file tail $path]: cannot read \"$line\""
        }
        dict set arrivals $key $value
    }
    set corners [dict get {ss slow ff fast tt {slow fast}} [env PROCESS]]
    set edges {}
    foreach k {0 1 2 3} {
        foreach {edge key} [list rise on$k fall off$k] {
            set sum 0.0
            foreach corner $corners {
                set name ph${k}_${edge}_$corner
                if {![dict exists $arrivals $name]} {
                    error "[file tail $path] has no $name"
                }
                set sum [expr {$sum + [dict get $arrivals $name]}]
            }
            dict set edges $key [expr {$sum / [llength $corners]}]
        }
    }
    set mean [expr {[tcl::mathop::+ {*}[dict values $edges]] / 8.0}]
    set skew [dict map {key value} $edges {expr {$value - $mean}}]
    return $skew
}
