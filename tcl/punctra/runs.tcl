# ngspice runs in the run folder that signoff gives a bench

namespace eval ::punctra {
    variable root [file normalize [file join $library .. ..]]
}

# Environment
proc ::punctra::env {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set: run this bench through signoff"
    }
    return $::env($key)
}

proc ::punctra::rundir {} {
    set dir [env DIR]
    file mkdir $dir
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set osdi [file join $pdk ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    puts $out "set ng_nomodcheck"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $out "osdi [file join $osdi $model]"
    }
    close $out

    # ngspice lowercases the d_cosim model line, so the RTL goes into the run
    # folder under a lowercase name
    variable root
    set rtl [file join $root build rtl punctra_phasegen.vvp]
    if {![file exists $rtl]} {
        error "$rtl is missing: run make first"
    }
    set link [file join $dir punctra_phasegen.vvp]
    file delete $link
    file link -symbolic $link $rtl
    return $dir
}

# ngspice runs, JOBS at a time; a non-zero exit or an error line fails the bench
proc ::punctra::ngspice_all {decks {jobs 1}} {
    for {set first 0} {$first < [llength $decks]} {incr first $jobs} {
        set script ""
        foreach deck [lrange $decks $first [expr {$first + $jobs - 1}]] {
            set base [file rootname $deck]
            append script "( cd [list [file dirname $deck]] && ngspice -b [list $deck] >[list $base.log] 2>&1 ; echo \$? >[list $base.status] ) &\n"
        }
        append script "\nwait"
        if {[catch {exec bash -c $script} message]} {
            error "ngspice runs failed: $message"
        }
    }

    set texts {}
    foreach deck $decks {
        set base [file rootname $deck]
        set status [string trim [::punctra::read_file $base.status]]
        if {$status ne "0"} {
            error "ngspice exited with status $status on $deck"
        }
        set text [::punctra::read_file $base.log]
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*(error|fatal)} $line] || [regexp {timestep too small} $line]} {
                error "ngspice reported \"[string trim $line]\" in $base.log"
            }

            # the phase generator must have loaded
            if {[regexp {Unable to open input file|mismatched XSPICE/co-simulator} $line]} {
                error "the phase generator did not load in $deck: [string trim $line]"
            }

            # the fallback can leave a node floating or a latch unsettled
            if {[regexp {Transient op started} $line]} {
                error "the operating point of $deck converged only by the transient fallback"
            }
        }
        lappend texts $text
    }
    return $texts
}

proc ::punctra::ngspice {deck} {
    return [lindex [ngspice_all [list $deck]] 0]
}

# Figures printed as "name = value" by a block deck
proc ::punctra::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[::punctra::is_number $value]} {
                dict set result $name $value
            }
        }
    }
    return $result
}

proc ::punctra::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "block run printed no $name"
    }
    return [dict get $figures $name]
}

# One deck of the bench's own, and the columns that it writes
proc ::punctra::run_deck {path deck out} {
    ::punctra::write_file $path $deck
    file delete $out
    ngspice $path
    if {![file exists $out]} {
        error "[file tail $out] was not written"
    }
    return [::punctra::read_columns $out]
}
