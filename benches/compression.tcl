# Gain of the whole filter at f0 against the level of one tone at f0, and the 1 dB compression point

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0

# The start is the linear steady state, which a compressed tone leaves by
# up to a tenth, so the runs settle four envelope time constants
set settle 16e-6
set window 4e-6
set periods [wholefilter::periods $f0 $window]

# Levels in mVpp differential at the coil, three runs at a time. The first
# is the small-signal reference, and the sweep stops after the three runs in
# which the gain first falls by 1 dB. At typ that is near 2.8 Vpp, where the
# input pins already swing 0.4 V below vss.
set levels {20 100 400 800 1200 1600 2000 2400 2800 3200 3600 4000 4400 4800}
set jobs 3

set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]
puts "trim_code = $code"

proc extremes {data start} {
    set first [lsearch -sorted -bisect -real [dict get $data time] $start]
    set result {}
    foreach {key pick columns} {
        out_top max {v(outp) v(outn)} node_bottom min {v(xdut.a) v(xdut.b)} pin_bottom min {v(inp) v(inn)}
    } {
        set values {}
        foreach column $columns {
            lappend values {*}[lrange [dict get $data $column] $first end]
        }
        dict set result $key [tcl::mathfunc::$pick {*}$values]
    }
    return $result
}

# Differential phasor of two columns at f0, as a complex pair
proc phasor {data positive negative} {
    global f0 settle periods
    set tone [wholefilter::differential $data $positive $negative $f0 $settle $periods]
    set angle [expr {[dict get $tone phase] * $::punctra::pi / 180.0}]
    return [list [expr {[dict get $tone amplitude] * cos($angle)}] [expr {[dict get $tone amplitude] * sin($angle)}]]
}

# Gain in dB from the input pins to a pair of nodes, less the quiet run's
# output at f0
proc gain {data positive negative quiet} {
    set input [phasor $data v(inp) v(inn)]
    set output [lmap value [phasor $data $positive $negative] spur $quiet {expr {$value - $spur}}]
    return [::punctra::db [expr {[tcl::mathfunc::hypot {*}$output] / [tcl::mathfunc::hypot {*}$input]}]]
}

# With no input the outputs carry a spur at f0 of about 0.1 mV (supply_spurs),
# which would move the gain of the smallest tone by a few hundredths of a dB.
# A quiet run goes with the first levels, and its output at f0 is taken off
# every run's as a phasor.
set runs [list quiet 0 {*}[lmap level $levels {list $level [expr {$level * 0.5e-3}]}]]
set runs [concat {*}$runs]

set done {}
set found 0
for {set first 0} {$first < [llength $runs] && !$found} {incr first [expr {2 * $jobs}]} {
    set batch [lrange $runs $first [expr {$first + 2 * $jobs - 1}]]
    set specs {}
    foreach {level amplitude} $batch {
        set name [expr {$level eq "quiet" ? "quiet" : "level_${level}mvpp"}]
        lappend specs [list $name $here $code [list $amplitude $f0 0] $settle $window]
    }
    foreach {level amplitude} $batch file [wholefilter::tone_runs $specs [llength $specs]] {
        set data [::punctra::read_columns $file]
        if {$level eq "quiet"} {
            set quiet [phasor $data v(outp) v(outn)]
            set quietNodes [phasor $data v(xdut.a) v(xdut.b)]
            continue
        }
        set input [dict get [wholefilter::differential $data v(inp) v(inn) $f0 $settle $periods] amplitude]
        set output [gain $data v(outp) v(outn) $quiet]
        set node [gain $data v(xdut.a) v(xdut.b) $quietNodes]
        if {[llength $done] == 0} {
            set small $output
            set smallNode $node
            puts [format "gain_small_db = %.4f" $small]
            puts [format "gain_small_nodes_db = %.4f" $smallNode]
        }
        set drop [expr {$output - $small}]
        set nodeDrop [expr {$node - $smallNode}]
        puts [format "compression_%smvpp_db = %.4f" $level $drop]
        puts [format "compression_nodes_%smvpp_db = %.4f" $level $nodeDrop]

        # Swing in the window: the followers' top against vdd, and how far
        # the switch nodes and the input pins go below vss
        set swing [extremes $data $settle]
        puts [format "out_top_%smvpp_v = %.4f" $level [dict get $swing out_top]]
        puts [format "node_bottom_%smvpp_v = %.4f" $level [dict get $swing node_bottom]]
        puts [format "pin_bottom_%smvpp_v = %.4f" $level [dict get $swing pin_bottom]]
        lappend done [::punctra::db $input] $drop $nodeDrop
        if {$drop <= -1.0} {
            set found 1
        }
    }
}

# Level where the gain is 1 dB down, interpolated in dB between the two runs
# around it; the input level is read at the pins
set previous {}
foreach {input drop nodeDrop} $done {
    if {$drop <= -1.0} {
        if {$previous eq ""} {
            error "the gain is 1 dB down already at the smallest level"
        }
        lassign $previous lastInput lastDrop lastNodeDrop
        set fraction [expr {(-1.0 - $lastDrop) / ($drop - $lastDrop)}]
        set point [expr {$lastInput + $fraction * ($input - $lastInput)}]
        set pointNode [expr {$lastNodeDrop + $fraction * ($nodeDrop - $lastNodeDrop)}]
        puts [format "p1db_in_mvpp = %.1f" [expr {2e3 * 10.0 ** ($point / 20.0)}]]
        puts [format "p1db_in_dbv = %.2f" [expr {$point - 20.0 * log10(sqrt(2.0))}]]
        puts [format "p1db_out_mvpp = %.1f" [expr {2e3 * 10.0 ** (($point + $small - 1.0) / 20.0)}]]
        puts [format "p1db_compression_nodes_db = %.3f" $pointNode]
        break
    }
    set previous [list $input $drop $nodeDrop]
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
if {!$found} {
    puts stderr "the gain fell by less than 1 dB up to [lindex $levels end] mVpp"
    exit 1
}
