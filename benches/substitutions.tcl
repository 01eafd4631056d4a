# Model against transistors with one part at a time made ideal, at the
# model's code (make substitutions, recorded): the followers replaced by
# their input capacitance, the rppd legs by resistors of the same value, and
# the final drivers by gate edges of 20 ps at the same switch-on times

source [file join [file dirname [info script]] wholefilter.tcl]

set settle 8e-6
set window [wholefilter::side_window]
set tones [wholefilter::side_tones]
set offset $::wholefilter::trim_offset
set dir [punctra::rundir]
set root $::wholefilter::root

set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]
set model [punctra::model_parameters $here $code]

set follower [punctra::figures [punctra::block_run outbuf substitution_outbuf]]
set cin [expr {[punctra::figure $follower cin_ff] * 1e-15}]
set edges [punctra::figures [punctra::block_run phase_edges substitution_edges]]
set von [punctra::figure $edges von_v]
set supply [punctra::env VDD]

set top [::punctra::read_file [file join $root build netlist punctra_wired.spice]]
set cells [::punctra::read_file [punctra::env NETLIST]]

proc replaced {text old new} {
    if {[string first $old $text] < 0} {
        error "substitution: \"$old\" is not in the netlist"
    }
    return [string map [list $old $new] $text]
}

# One instance line of CELL named NAME, whatever its nets
proc replaced_instance {text name cell new} {
    set pattern "(?n)^[string map {. \\.} $name]\\s\[^\n\]*\\s$cell\\s*\$"
    set count [regexp -all -- $pattern $text]
    if {$count != 1} {
        error "substitution: found $count instances $name of $cell in the netlist, expected 1"
    }
    regsub -- $pattern $text [string map {\\ \\\\ & \\&} $new] text
    return $text
}

# Followers: their input capacitance at 4 MHz on a and b, outputs held.
# Bias and enable nets are left to the top level.
set followers [replaced_instance $top xoutp punctra_outbuf "cinp a vss $cin\nroutp outp vss 1meg"]
set followers [replaced_instance $followers xoutn punctra_outbuf "cinn b vss $cin\nroutn outn vss 1meg"]

# Legs: one resistor each, at the code's resistance from the block run
set legs [replaced $top "xrtrim inp inn a b trim4 trim3 trim2 trim1 trim0 vdd vss punctra_rtrim" \
    [format "rlegp inp a %.6g\nrlegn inn b %.6g" [dict get $model rleg_a] [dict get $model rleg_b]]]

# Drivers: the core's final stages removed and each gate line driven with
# 20 ps ramps that cross the switch-on level at the block run's edges
set ramp 20e-12
set period [expr {0.25 / $::wholefilter::f0}]
set first $::wholefilter::first_edge
set drivers {}
set removed 0
set inside 0
foreach line [split $cells \n] {
    if {[regexp -nocase {^\.subckt\s+punctra_core\s} $line]} { set inside 1 }
    if {$inside && [regexp {^X\S*\s+(\S+)\s+(phd[0-3])\s+(\S+)\s} $line -> drain gate source]} {
        incr removed
        continue
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        foreach k {0 1 2 3} {
            set on [expr {$first + $k * $period + [dict get $here on$k] - $ramp * $von / $supply}]
            set off [expr {$first + ($k + 1) * $period + [dict get $here off$k] - $ramp * (1.0 - $von / $supply)}]
            lappend drivers [format "vgate%d ph%d vss pulse(0 %s %.6g %.6g %.6g %.6g %.6g)" $k $k $supply $on $ramp $ramp \
                [expr {$off - $on - $ramp}] [expr {4.0 * $period}]]
        }
        set inside 0
    }
    lappend drivers $line
}
if {$removed != 8} {
    error "substitution: found $removed final-stage transistors in punctra_core, expected 8"
}

# One run for each, all at once
set specs [list built "" "" followers "" $followers legs "" $legs drivers [join $drivers \n] ""]
set decks {}
set outs {}
foreach {label netlist level} $specs {
    set ::wholefilter::netlist ""
    set ::wholefilter::top ""
    if {$netlist ne ""} {
        set ::wholefilter::netlist [file join $dir $label.cells.spice]
        ::punctra::write_file $::wholefilter::netlist $netlist
    }
    if {$level ne ""} {
        set ::wholefilter::top [file join $dir $label.top.spice]
        ::punctra::write_file $::wholefilter::top $level
    }
    lassign [wholefilter::tone_deck $label $here $code $tones $settle $window] deck out
    file delete $out
    lappend decks $deck
    lappend outs $out
}
punctra::ngspice_all $decks 4

proc band {gains} {
    global offset
    lassign $gains low centre high
    return [dict get [::punctra::ratio_bandwidth $offset [expr {$low - $centre}] [expr {$high - $centre}]] bandwidth]
}
set modelGains [wholefilter::model_gains substitution $model $tones $settle $window]
set modelBand [band $modelGains]
puts "trim_code = $code"
puts [format "bw_model_khz = %.3f" [expr {$modelBand / 1e3}]]
foreach {label -} {built . followers . legs . drivers .} out $outs {
    set data [::punctra::read_columns $out]
    set gains {}
    foreach {amp freq phase} $tones {
        lappend gains [wholefilter::gain_db $data v(xdut.a) v(xdut.b) $freq $settle [wholefilter::periods $freq $window]]
    }
    set width [band $gains]
    puts [format "bw_%s_khz = %.3f" $label [expr {$width / 1e3}]]
    puts [format "model_wider_%s_pct = %.3f" $label [expr {100.0 * ($modelBand / $width - 1.0)}]]
    puts [format "gain_f0_%s_db = %.4f" $label [lindex $gains 1]]
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
