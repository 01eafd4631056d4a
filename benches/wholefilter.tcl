# Whole-filter decks, and the model and trim calls of the benches

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require punctra

namespace eval ::wholefilter {
    variable root $::root
    # Centre of the specified rows, and of any deck that names none
    variable f0 4e6
    variable amplitude 0.05

    # First rising clk4 edge after reset release: ph0 starts here
    variable first_edge 5e-9
    variable reset_release 2e-9

    # Trim conditions of the production test
    variable trim_temp 27
    variable trim_vdd 1.2
    variable trim_offset 40e3
    variable target_bandwidth 80e3

    # Netlist of the cells and top level of the tone decks; a study of one
    # substituted part points these at its own copies
    variable netlist ""
    variable top ""

    # Source of en in the tone decks; the wake-up bench gives a waveform
    variable enable "{vdd}"

    # Capacitors at their steady state, or with them and vcm at vss as a
    # long standby leaves them
    variable discharged 0

    # The macro's extraction holds the top level and the phase generator in
    # transistors, and its block runs take the leaves from their own netlist
    variable macro 0
}
# make trim-target writes the trim target, so its own run goes without one
if {![info exists ::making_trim_target]} {
    source [file join $::wholefilter::root model trim_target.tcl]
}

proc ::wholefilter::centre {f0} {
    if {$f0 eq ""} {
        return $::wholefilter::f0
    }
    return [::punctra::require_positive F0 $f0]
}

proc ::wholefilter::sharing {parameters r {f0 ""}} {
    return [::punctra::sharing $r [dict get $parameters cp] [centre $f0]]
}

# Code from the production trim at 27 C and 1.2 V, and the block runs and
# model parameters at the corner's own supply and temperature, same sample:
# a list of code, block parameters and model parameters
proc ::wholefilter::trimmed_model {} {
    variable trim_temp
    variable trim_vdd
    set code [dict get [trim [::punctra::block_parameters trim $trim_temp $trim_vdd]] code]
    set here [::punctra::block_parameters corner]
    return [list $code $here [::punctra::model_parameters $here $code]]
}

# Input at f0 + 20 kHz, its image at f0 - 20 kHz, and a window of 50 us
# that holds whole periods of both
proc ::wholefilter::image_tones {} {
    variable f0
    return [list [expr {$f0 + 20e3}] [expr {$f0 - 20e3}] 50e-6]
}

proc ::wholefilter::model_dir {} {
    set dir [file join [::punctra::rundir] model]
    file mkdir $dir
    return $dir
}

proc ::wholefilter::model_vvp {} {
    variable root
    set vvp [file join $root build model punctra_model_tb.vvp]
    if {![file exists $vvp]} {
        error "$vvp is missing: run make first"
    }
    return $vvp
}

# Gains in dB at a and b for a set of tones, on the model
proc ::wholefilter::model_gains {name model tones settle window {f0 ""}} {
    return [::punctra::model_gains [model_vvp] $model [model_dir] $name [centre $f0] $tones $settle $window]
}

# Output amplitudes at FREQS for a set of input tones, on the model
proc ::wholefilter::model_spectrum {name model tones settle window freqs {f0 ""}} {
    set outputs [::punctra::model_outputs [model_vvp] $model [model_dir] $name [centre $f0] $tones $settle $window $freqs]
    return [lmap output $outputs {dict get $output amplitude}]
}

proc ::wholefilter::model_bandwidth {name model {f0 ""}} {
    return [::punctra::model_bandwidth [model_vvp] $model [model_dir] $name [centre $f0]]
}

# Ratio of the trim tones at f0 + 40 kHz and f0 on a model, which share the
# specified 100 mVpp and are coherent over 25 us
proc ::wholefilter::trim_ratio {name model} {
    variable f0
    variable trim_offset
    variable amplitude
    set tones [list [expr {$amplitude / 2.0}] $f0 0 [expr {$amplitude / 2.0}] [expr {$f0 + $trim_offset}] 0]
    lassign [model_gains $name $model $tones 10e-6 [expr {1.0 / $trim_offset}]] centre edge
    return [list $centre [expr {$edge - $centre}]]
}

proc ::wholefilter::model_ratio {parameters code} {
    return [lindex [trim_ratio trim_code$code [::punctra::model_parameters $parameters $code]] 1]
}

# Production trim on the model with block parameters at 27 C, 1.2 V. The
# target is the ratio of a response exactly 80 kHz wide on the model at
# typical, set once by make trim-target.
proc ::wholefilter::trim {parameters} {
    variable trim_target_db
    set result [::punctra::trim_search [list ::wholefilter::model_ratio $parameters] $trim_target_db]
    dict set result target $trim_target_db
    return $result
}

proc ::wholefilter::bandwidth {parameters code {f0 ""}} {
    set r [::punctra::loop_r $parameters $code]
    return [::punctra::bandwidth $r [dict get $parameters c] [sharing $parameters $r $f0]]
}

# Top level and phase generator lines of a whole-filter deck. The macro's
# extraction holds both, the phase generator in transistors.
proc ::wholefilter::views {{toplevel ""}} {
    variable root
    variable macro
    if {$macro} {
        return ""
    }
    if {$toplevel eq ""} {
        set toplevel $root/build/netlist/punctra_wired.spice
    }
    return ".include $toplevel
.include $root/spice/punctra_phasegen.spice
.model punctra_phasegen_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"punctra_phasegen.vvp\"\] delay=100p
"
}

# Runs on the macro's own extraction. The production trim still reads the
# leaves through block runs, from the same merged extractions that the
# whole-filter benches use.
proc ::wholefilter::use_macro {} {
    variable root
    variable macro
    set leaves {}
    foreach cell {punctra_rtrim punctra_core punctra_predrv punctra_cmbuf punctra_outbuf} {
        set path [file join $root build extracted_merged $cell.spice]
        if {![file exists $path]} {
            error "$path is missing: run make first"
        }
        append leaves [::punctra::read_file $path]
    }
    set ::punctra::block_netlist [file join [::punctra::rundir] leaves.spice]
    ::punctra::write_file $::punctra::block_netlist $leaves
    set macro 1
}

# Options of a tone deck: the capacitance on each output, a tone on vdd as
# its amplitude and frequency (none by default), and the largest time step
proc ::wholefilter::deck_options {options} {
    set result [dict create load 1e-12 supply {} step 2e-9]
    dict for {key value} $options {
        if {![dict exists $result $key]} {
            error "unknown tone deck option \"$key\", expected one of [dict keys $result]"
        }
        dict set result $key $value
    }
    ::punctra::require_positive LOAD [dict get $result load]
    ::punctra::require_positive STEP [dict get $result step]
    set supply [dict get $result supply]
    if {[llength $supply] != 0 && [llength $supply] != 2} {
        error "a supply tone is an amplitude and a frequency, got \"$supply\""
    }
    foreach value $supply {
        ::punctra::require_positive SUPPLY $value
    }
    return $result
}

# Whole-filter transient deck with up to three tones and clk4 at four times F0 (4 MHz
# unless given); returns the deck and the wrdata file it writes. OPTIONS is a
# dict of the keys of deck_options.
proc ::wholefilter::tone_deck {name parameters code tones settle window {f0 ""} {options {}}} {
    variable root
    variable first_edge
    variable reset_release
    variable netlist
    variable top
    variable enable
    variable discharged
    set options [deck_options $options]
    set cells [expr {$netlist eq "" ? [::punctra::env NETLIST] : $netlist}]
    set f0 [centre $f0]
    set clock_period [expr {1.0 / (4.0 * $f0)}]
    set dir [::punctra::rundir]
    set r [::punctra::loop_r $parameters $code]
    set tau [expr {$r * [dict get $parameters c]}]
    set share [sharing $parameters $r $f0]
    if {[llength $tones] == 0 || [llength $tones] % 3 != 0 || [llength $tones] > 9} {
        error "$name: the coil takes one to three tones of amplitude, frequency and phase, got \"$tones\""
    }

    # capacitor start from the computed steady state of every tone
    set start {0 0 0 0}
    set coil {}
    set index 1
    foreach {amp freq phase} $tones {
        set part [::punctra::cap_steady_state $amp $freq $f0 $tau $first_edge $phase $share]
        set start [lmap total $start each $part {expr {$total + $each}}]
        append coil " a$index=$amp f$index=$freq ph$index=$phase"
        incr index
    }
    set ic {}
    foreach k {0 1 2 3} value $start {
        append ic " v(xdut.xcore.top$k)=\{vdd/4+$value\}"
    }
    if {$discharged} {
        set ic " v(vcm)=0"
        foreach k {0 1 2 3} {
            append ic " v(xdut.xcore.top$k)=0"
        }
    }

    set trim {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1}]
        append trim "vtrim$bit trim$bit 0 \{$level*vdd\}\n"
    }

    # clk4, reset and the trim pins stay at the corner's supply when vdd
    # carries a tone, as if driven from a clean supply elsewhere on the chip
    set supply "vdd vdd 0 \{vdd\}"
    if {[llength [dict get $options supply]] == 2} {
        lassign [dict get $options supply] ripple ripple_freq
        set supply "vdd vdd 0 dc \{vdd\} sin(\{vdd\} $ripple $ripple_freq)"
    }
    set load [dict get $options load]
    set step [dict get $options step]

    set stop [expr {$settle + $window}]
    set out [file join $dir $name.txt]
    set deck "* Punctra whole filter, $name
.include [::punctra::env HEADER]
.include $cells
[views $top].include $root/benches/coil.inc

$supply
vclk clksrc 0 pulse(0 {vdd} [expr {$first_edge - 100e-12}] 200p 200p [expr {$clock_period / 2 - 200e-12}] $clock_period)
rclk clksrc clk4 50
vrst rstsrc 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 200e-12}] {vdd})
rrst rstsrc rst_n 50
ven en 0 $enable
$trim
ibias ibias 0 10u
xcoil inp inn vcm punctra_coil$coil
xdut inp inn outp outn vcm clk4 rst_n en trim4 trim3 trim2 trim1 trim0 ibias vdd 0 punctra
cloadp outp 0 $load
cloadn outn 0 $load
.ic$ic

.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.a) v(xdut.b) i(vdd)
tran [expr {min(0.5e-9, $step)}] $stop 0 $step
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata $out v(inp) v(inn) v(outp) v(outn) v(xdut.a) v(xdut.b) i(vdd)
.endc
.end
"
    set path [file join $dir $name.sp]
    ::punctra::write_file $path $deck
    return [list $path $out]
}

# Tone runs, JOBS at a time; each spec is the arguments of tone_deck.
# Returns the data files in the same order.
proc ::wholefilter::tone_runs {specs {jobs 1}} {
    set decks {}
    set outs {}
    foreach spec $specs {
        lassign [tone_deck {*}$spec] deck out
        file delete $out
        lappend decks $deck
        lappend outs $out
    }
    ::punctra::ngspice_all $decks $jobs
    foreach out $outs {
        if {![file exists $out]} {
            error "[file tail $out] was not written"
        }
    }
    return $outs
}

proc ::wholefilter::tone_run {args} {
    return [lindex [tone_runs [list $args]] 0]
}

# Gain at f0 and at f0 - 1 MHz and f0 + 1 MHz, one tone of the full 100 mVpp
# in each run, JOBS runs at a time. Returns the three gains in dB and the
# data of the run at f0.
proc ::wholefilter::filter_gains {parameters code {jobs 1}} {
    variable f0
    variable amplitude
    set runs [list \
        centre $f0 8e-6 4e-6 \
        low [expr {$f0 - 1e6}] 2e-6 4e-6 \
        high [expr {$f0 + 1e6}] 2e-6 4e-6]
    set specs {}
    foreach {name freq settle window} $runs {
        lappend specs [list $name $parameters $code [list $amplitude $freq 0] $settle $window]
    }
    set result {}
    foreach {name freq settle window} $runs file [tone_runs $specs $jobs] {
        set data [::punctra::read_columns $file]
        dict set result $name [gain_db $data v(outp) v(outn) $freq $settle [periods $freq $window]]
        if {$name eq "centre"} {
            dict set result data $data
            dict set result window [list $settle [expr {$settle + $window}]]
        }
    }
    return $result
}

# Differential tone amplitude of two columns
proc ::wholefilter::differential {data positive negative freq tstart periods} {
    set times [dict get $data time]
    set p [dict get $data $positive]
    set n [dict get $data $negative]
    set values [lmap x $p y $n {expr {$x - $y}}]
    return [::punctra::tone $times $values $freq $tstart $periods]
}

# Gain from the input pins to a pair of nodes, in dB
proc ::wholefilter::gain_db {data positive negative freq tstart periods} {
    set in [differential $data v(inp) v(inn) $freq $tstart $periods]
    set out [differential $data $positive $negative $freq $tstart $periods]
    return [::punctra::db [expr {[dict get $out amplitude] / [dict get $in amplitude]}]]
}

# Tones at f0 - 40 kHz, f0 and f0 + 40 kHz. They are coherent over 25 us,
# and their peaks add up to the specified 100 mVpp differential.
proc ::wholefilter::side_tones {{f0 ""}} {
    variable trim_offset
    variable amplitude
    set f0 [centre $f0]
    set tones {}
    foreach tone [list -$trim_offset 0 $trim_offset] {
        lappend tones [expr {$amplitude / 3.0}] [expr {$f0 + $tone}] 0
    }
    return $tones
}

proc ::wholefilter::side_window {} {
    variable trim_offset
    return [expr {1.0 / $trim_offset}]
}

proc ::wholefilter::periods {freq window} {
    return [expr {int(floor($freq * $window + 1e-9))}]
}
