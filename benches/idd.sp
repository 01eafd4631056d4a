Punctra supply current with the clock running, phase generator on standard cells
.include $ROOT/build/netlist/punctra_wired.spice
.include $ROOT/build/phasegen/punctra_phasegen_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/coil.inc
.param period={1/16meg}

vdd vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 4.9n 200p 200p {period/2-200p} {period})
rclk clksrc clk4 50
vrst rstsrc 0 pwl(0 0 2n 0 2.2n {vdd})
rrst rstsrc rst_n 50
ven en 0 {vdd}

* typical trim code 14; the current does not depend on it
vtrim4 trim4 0 0
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
ibias ibias 0 10u
xcoil inp inn vcm punctra_coil a1=0.05 f1=4meg
xdut inp inn outp outn vcm clk4 rst_n en trim4 trim3 trim2 trim1 trim0 ibias vdd 0 punctra
cloadp outp 0 1p
cloadn outn 0 1p
.ic v(xdut.xcore.top0)={vdd/4} v(xdut.xcore.top1)={vdd/4} v(xdut.xcore.top2)={vdd/4} v(xdut.xcore.top3)={vdd/4}

.csparam supply={vdd}

.control
save i(vdd) v(xdut.xcore.ph0)
tran 0.5n 3u 0 2n

* eight f0 periods, whole clock cycles, and only with the phases running
meas tran idd_avg avg i(vdd) from=1u to=3u > /dev/null
meas tran phase_high max v(xdut.xcore.ph0) from=1u to=3u > /dev/null
meas tran phase_low min v(xdut.xcore.ph0) from=1u to=3u > /dev/null
let swing = phase_high - phase_low
let idd = -idd_avg*1e3
if swing gt 0.8*supply
  echo "idd_ma = $&idd"
else
  echo "Error: the switch gates did not switch, so no current is printed"
end
.endc
.end
