# Punctra standby current on the macro's extraction. The deck is written
# here and not left to signoff, whose renaming of the extraction's nets
# broke the .ic that the operating point needs.

source [file join [file dirname [info script]] wholefilter.tcl]

set root $::wholefilter::root
set dir [punctra::rundir]
set ic {}
foreach k {0 1 2 3} {
    append ic " v(xdut.xcore.top$k)=\{vdd/4\}"
}
set deck "* Punctra standby current, whole macro extracted
.include [punctra::env HEADER]
.include [punctra::env NETLIST]
.include $root/benches/coil.inc
.include $root/benches/standby.inc
.ic$ic
.end
"
set path [file join $dir standby.sp]
::punctra::write_file $path $deck
set figures [punctra::figures [punctra::ngspice $path]]
foreach name {idd_clocked_ua idd_stopped_ua out_max_mv ibias_pin_mv} {
    puts "$name = [punctra::figure $figures $name]"
}
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
