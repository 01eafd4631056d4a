* Phase path of the gap and edge decks: phase generator, drivers, core
* The deck includes spice/punctra_phasegen.spice and spice/punctra_wires.spice.

* ngspice lowercases this line, so the RTL is linked into the run folder
* under a lowercase name first
.model punctra_phasegen_rtl d_cosim simulation="ivlng" sim_args=["punctra_phasegen.vvp"] delay=100p

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/4}

* clock at 16 MHz and reset, each through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
rclk clk_src clk4 50
vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd})
rrst rst_src rst_n 50

* phase path
xgen clk4 rst_n vdd p0 p1 p2 p3 vdd 0 punctra_phasegen
xdrv0 p0 phd0 vdd 0 punctra_predrv
xdrv1 p1 phd1 vdd 0 punctra_predrv
xdrv2 p2 phd2 vdd 0 punctra_predrv
xdrv3 p3 phd3 vdd 0 punctra_predrv
xcore a b phd0 phd1 phd2 phd3 vdd 0 punctra_core
xwires a b phd0 phd1 phd2 phd3 p0 p1 p2 p3 0 0 0 punctra_wires

* trim legs to the common mode
rlega a vcm 20k
rlegb b vcm 20k
.ic v(xcore.top0)={vdd/4} v(xcore.top1)={vdd/4} v(xcore.top2)={vdd/4} v(xcore.top3)={vdd/4}
