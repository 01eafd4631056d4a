# Punctra core alone: gain at f0 from two leg resistances to the switch nodes

source [file join [file dirname [info script]] wholefilter.tcl]

set f0 $::wholefilter::f0
set amplitude $::wholefilter::amplitude
set period [expr {1.0 / (4.0 * $f0)}]
set first_edge $::wholefilter::first_edge
set reset_release $::wholefilter::reset_release

# Leg resistance of the trim array at the code that the production trim
# chooses for each corner, at the corner's own supply and temperature (rtrim
# in filter_tone, codes 11, 2, 2 and 23, clean-clone CI run of 2026-12-23 with
# the wiring from the macro's extraction)
set trimmed_leg {typ 33.30e3 slow_cold 30.15e3 slow_hot 30.81e3 fast_cold 36.95e3}
set corner [punctra::env CORNER]
if {![dict exists $trimmed_leg $corner]} {
    error "core_tone has no trimmed leg resistance for corner $corner"
}
set rleg [dict get $trimmed_leg $corner]
set c 60e-12

# The start leaves out the sharing term of the core's own Cp (s near 0.05),
# so the run settles four time constants instead of two
set settle 16e-6
set window 4e-6
set dir [punctra::rundir]

# Capacitors start at the steady state of the tone
set start [::punctra::cap_steady_state $amplitude $f0 $f0 [expr {2.0 * $rleg * $c}] $first_edge 0]
set ic {}
foreach k {0 1 2 3} value $start {
    append ic " v(xcore.top$k)=\{vdd/4+$value\}"
}

set out [file join $dir core.txt]
set deck "* Punctra core between two leg resistances
.include [punctra::env HEADER]
.include [punctra::env NETLIST]
.include $::wholefilter::root/build/netlist/punctra_predrv.spice
.include $::wholefilter::root/spice/punctra_phasegen.spice
.model punctra_phasegen_rtl d_cosim simulation=\"ivlng\" sim_args=\[\"punctra_phasegen.vvp\"\] delay=100p

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/4}

* clock and reset through 50 ohm, as from the chip
vclk clksrc 0 pulse(0 {vdd} [expr {$first_edge - 100e-12}] 200p 200p [expr {$period / 2 - 200e-12}] $period)
rclk clksrc clk4 50
vrst rstsrc 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 200e-12}] {vdd})
rrst rstsrc rst_n 50

* phase generator and drivers, as in the filter
xgen clk4 rst_n vdd ph0 ph1 ph2 ph3 vdd 0 punctra_phasegen
xdrv0 ph0 phd0 vdd 0 punctra_predrv
xdrv1 ph1 phd1 vdd 0 punctra_predrv
xdrv2 ph2 phd2 vdd 0 punctra_predrv
xdrv3 ph3 phd3 vdd 0 punctra_predrv

* 100 mVpp differential tone through the two legs
vinp inp vcm dc 0 sin(0 [expr {$amplitude / 2}] $f0)
vinn vcm inn dc 0 sin(0 [expr {$amplitude / 2}] $f0)
rlegp inp a $rleg
rlegn inn b $rleg
xcore a b phd0 phd1 phd2 phd3 vdd 0 punctra_core
.ic$ic

.control
save v(inp) v(inn) v(a) v(b)
tran 0.5n [expr {$settle + $window}] 0 2n
set wr_singlescale
set wr_vecnames
wrdata $out v(inp) v(inn) v(a) v(b)
.endc
.end
"
set data [punctra::run_deck [file join $dir core.sp] $deck $out]
set gain [wholefilter::gain_db $data v(a) v(b) $f0 $settle [wholefilter::periods $f0 $window]]
puts [format "gain_f0_db = %.4f" $gain]
puts [format "cpu_s = %.1f" [::punctra::cpu_seconds]]
