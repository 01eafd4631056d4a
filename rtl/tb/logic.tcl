# Runs and figures shared by the phase generator's benches

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root tcl]
package require punctra

namespace eval ::logic {
    variable root $::root
}

proc ::logic::rundir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set: run this bench through signoff"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir
    return $dir
}

# Icarus arguments for the kit's cell models, whose clock gate the RTL
# instantiates. As library files, only the cells in use are elaborated.
proc ::logic::cell_models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set arguments {}
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        set path [file join $dir $name]
        if {![file isfile $path]} {
            error "no cell model at $path"
        }
        lappend arguments -l $path
    }
    return $arguments
}

# Runs a command with its output in LOG. A non-zero exit, a kill or a
# missing program is an error that names the log.
proc ::logic::run {log args} {
    set status [catch {exec {*}$args >$log 2>@1} message options]
    if {$status != 0} {
        set tail [lrange [split [string trimright [::punctra::read_file $log]] \n] end-15 end]
        error "[file tail [lindex $args 0]] failed ($message), see $log:\n[join $tail \n]"
    }
}

# "name = number" lines of a text, as a dict
proc ::logic::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::logic::figure {figures name {source "the run"}} {
    if {![dict exists $figures $name]} {
        error "$source printed no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$source printed $name = $value, not a number"
    }
    return $value
}

# Figures of a simulation log. The run must reach $finish, and a line that is
# neither a figure nor a "miss:" report stops the bench, so nothing the
# simulator says goes unread.
proc ::logic::sim_figures {log} {
    set text [::punctra::read_file $log]
    set finished 0
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^\s*\w+ = \S+\s*$} $line] || [string match "miss: *" $line]} {
            continue
        }
        if {[regexp {: \$finish called at } $line]} {
            set finished 1
            continue
        }
        error "unparsed line in $log: $line"
    }
    if {!$finished} {
        error "the simulation in $log did not reach \$finish"
    }
    return [figures $text]
}
