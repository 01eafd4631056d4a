# Punctra macro, extracted whole with the phase generator in transistors:
# gain at f0, rejection at f0 - 1 MHz and f0 + 1 MHz, and the supply current

source [file join [file dirname [info script]] wholefilter.tcl]

wholefilter::use_macro

set trimmed [punctra::block_parameters trim $::wholefilter::trim_temp $::wholefilter::trim_vdd]
set code [dict get [wholefilter::trim $trimmed] code]
set here [punctra::block_parameters corner]
# The three runs go at once. Only this bench runs in the macro's
# configuration, so its four corners leave cores free for them.
set gains [wholefilter::filter_gains $here $code 3]
set centre [dict get $gains centre]

# Mean supply current over the window of the run at f0, whole clock cycles
lassign [dict get $gains window] start stop
set data [dict get $gains data]
set current [::punctra::window_means [dict get $data time] [dict get $data i(vdd)] $start [expr {$stop - $start}] 1]
set idd [expr {-[lindex [dict get $current values] 0] * 1e3}]

puts "trim_code = $code"
puts [format "gain_f0_db = %.4f" $centre]
puts [format "rejection_low_db = %.4f" [expr {$centre - [dict get $gains low]}]]
puts [format "rejection_high_db = %.4f" [expr {$centre - [dict get $gains high]}]]
puts [format "idd_ma = %.4f" $idd]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
