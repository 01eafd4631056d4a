# Phase margin of the CMBUF loop from the sweeps that cmbuf_loop.sp writes

lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require punctra

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: run this through signoff"
}

set loads {1pf coil_low coil_high}
set loops [dict create]
foreach load $loads {
    set data [punctra::read_columns [file join $env(SIGNOFF_DIR) loop_$load.txt]]

    # A loop with no unity-gain crossing prints no margin, so its row fails as unmeasured
    if {[catch {punctra::phase_margin [dict get $data frequency] [dict get $data gain] [dict get $data phase]} loop]} {
        puts stderr "$load: $loop"
        continue
    }
    dict set loops $load $loop
}

proc report {name loop} {
    puts [format "dc_gain_%s_db = %.2f" $name [dict get $loop dc_gain_db]]
    puts [format "ugf_%s_mhz = %.4f" $name [expr {[dict get $loop ugf] / 1e6}]]
    puts [format "phase_margin_%s_deg = %.2f" $name [dict get $loop margin]]
}
dict for {load loop} $loops {
    report $load $loop
}

# The coil figures are those of the trimmed end with the smaller margin
if {[dict exists $loops coil_low] && [dict exists $loops coil_high]} {
    set worse coil_low
    if {[dict get $loops coil_high margin] < [dict get $loops coil_low margin]} {
        set worse coil_high
    }
    report coil [dict get $loops $worse]
}
if {[dict size $loops] == [llength $loads]} {
    puts [format "phase_margin_deg = %.2f" [punctra::lowest [lmap loop [dict values $loops] {dict get $loop margin}]]]
}
