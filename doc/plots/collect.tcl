# Data files for the datasheet plots from the signoff sim folders of make plots

if {$argc != 4} {
    puts stderr "usage: tclsh doc/plots/collect.tcl CURVES RESPONSE MODEL_TRIM OUT"
    exit 2
}
lassign $argv curvesRun responseRun trimRun outDir

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# Figures of a command bench's run. Every bench here prints cpu_s last, so a
# run that stopped early (a Tcl error, a time-out) is refused even where
# some figures made it into the log.
proc figures {folder} {
    set path [file join $folder command.log]
    set text [read_text $path]
    if {[string first "while executing" $text] >= 0} {
        error "$path holds a Tcl error"
    }
    set result [dict create]
    set last ""
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![is_number $value]} {
                error "$path: $name is \"$value\", not a number"
            }
            dict set result $name $value
            set last $name
        }
    }
    if {$last ne "cpu_s"} {
        error "$path does not end with cpu_s, so its run did not finish"
    }
    return $result
}

proc figure {figures name folder} {
    if {![dict exists $figures $name]} {
        error "[file join $folder command.log] has no $name"
    }
    return [dict get $figures $name]
}

# Two numbers a line, below a header of comment lines
proc read_table {path} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![is_number [lindex $line 0]] || ![is_number [lindex $line 1]]} {
            error "$path line $number: cannot read \"$line\""
        }
        lappend rows $line
    }
    return $rows
}

file mkdir $outDir
set summary ""

# Model curves
set folder [file join $curvesRun spec curves typ]
set curves [figures $folder]
set code [figure $curves trim_code $folder]
foreach {name points} {near near_points wide wide_points} {
    set rows [read_table [file join $folder $name.dat]]
    if {[llength $rows] != [figure $curves $points $folder] || [llength $rows] < 10} {
        error "[file join $folder $name.dat] has [llength $rows] points, the bench printed [figure $curves $points $folder]"
    }
    write_text [file join $outDir $name.dat] "[join $rows \n]\n"
}
foreach name {peak_db lower_khz upper_khz bw_khz gain_3f0_db floor_db floor_mhz divider_db} {
    append summary [format "%s = %s\n" $name [figure $curves $name $folder]]
}
append summary "code = $code\n"

# Transistor points at the switch nodes, named tone_p20k_db for f0 + 20 kHz.
# The plot compares one code, so both trims must agree.
set folder [file join $responseRun spec response typ]
set response [figures $folder]
if {[figure $response trim_code $folder] != $code} {
    error "response trimmed to code [dict get $response trim_code] and curves to $code"
}
set points [dict create]
dict for {name value} $response {
    if {[regexp {^tone_([pm])(\d+)k_db$} $name -> sign offset]} {
        dict set points [expr {$sign eq "m" ? -$offset : $offset}] $value
    }
}
foreach offset {0 20 -20 40 -40 80 -80} {
    if {![dict exists $points $offset]} {
        error "[file join $folder command.log] has no gain at f0 [format %+d $offset] kHz"
    }
}
set text ""
foreach offset [lsort -integer [dict keys $points]] {
    append text "$offset [dict get $points $offset]\n"
}
write_text [file join $outDir transistors.dat] $text

# Trimmed bandwidth over temperature and supply. slow_cold and slow_hot are
# the same process, so their runs under the same conditions must agree, and
# slow_cold stands for both.
set corners {typ tt slow_cold ss slow_hot ss fast_cold ff}
set widths [dict create]
set temps {}
set supplies {}
foreach folder [glob -nocomplain -directory [file join $trimRun spec model_trim] -type d *_temp_*] {
    if {![regexp {^([a-z_]+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$} [file tail $folder] -> corner temp vdd]} {
        error "cannot read the conditions of run folder $folder"
    }
    if {![dict exists $corners $corner]} {
        error "run folder $folder is of a corner that the plot does not know"
    }
    dict set widths $corner $temp $vdd [figure [figures $folder] bw_khz $folder]
    lappend temps $temp
    lappend supplies $vdd
}
set temps [lsort -real -unique $temps]
set supplies [lsort -real -unique $supplies]
foreach vdd {1.08 1.32} {
    if {$vdd ni $supplies} {
        error "model_trim has no run at $vdd V"
    }
}
if {[llength $temps] < 2} {
    error "model_trim ran at [llength $temps] temperatures"
}
foreach corner [dict keys $corners] {
    foreach temp $temps {
        foreach vdd $supplies {
            if {![dict exists $widths $corner $temp $vdd]} {
                error "model_trim has no run at $corner, $temp C and $vdd V"
            }
        }
    }
}
foreach temp $temps {
    foreach vdd $supplies {
        set cold [dict get $widths slow_cold $temp $vdd]
        set hot [dict get $widths slow_hot $temp $vdd]
        if {abs($cold - $hot) > 0.01} {
            error "slow_cold and slow_hot differ at $temp C and $vdd V ($cold and $hot kHz)"
        }
    }
}

# One block for each process and supply, in the order of the plot's key
set text ""
set lowest ""
set highest ""
foreach {corner process} {typ tt slow_cold ss fast_cold ff} {
    foreach vdd $supplies {
        append text "# $process $vdd V\n"
        foreach temp $temps {
            set width [dict get $widths $corner $temp $vdd]
            append text "$temp $width\n"
            if {$lowest eq "" || $width < $lowest} {
                set lowest $width
            }
            if {$highest eq "" || $width > $highest} {
                set highest $width
            }
        }
        append text "\n\n"
    }
}
write_text [file join $outDir bandwidth.dat] $text
append summary "bw_lowest_khz = $lowest\nbw_highest_khz = $highest\n"
append summary "supplies = \"[join $supplies { }]\"\n"

# Figures for the plots, in gnuplot's own syntax
write_text [file join $outDir figures.gp] "# Written by doc/plots/collect.tcl\n$summary"
puts -nonewline $summary
