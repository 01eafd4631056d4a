* Standby with en low, shared by the filter's and the macro's decks. The
* filter starts in operation, en falls at 0.5 us, clk4 runs at 20 MHz until
* 3 us and then stops. The chip's 10 uA sink stays on ibias, with a
* compliance, because an ideal current source on an open pin has no
* operating point. Starting in operation gives the operating point every
* node; a start in standby converged only through ngspice's transient
* fallback, and at slow_cold not at all.
.param period={1/20meg}
.csparam supply={vdd}

vdd vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
vrst rst_n 0 {vdd}
vclkraw clkraw 0 pulse(0 {vdd} 4.9n 200p 200p {period/2-200p} {period})
bclk clksrc 0 v=v(clkraw)*(time < 3e-6 ? 1 : 0)
rclk clksrc clk4 50

* typical trim code 11; the current does not depend on it
vtrim4 trim4 0 0
vtrim3 trim3 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
bsink ibias 0 i=10u*tanh(max(v(ibias), 0)/0.05)
xcoil inp inn vcm punctra_coil a1=0.1 f1=4meg
xdut inp inn outp outn vcm clk4 rst_n en trim4 trim3 trim2 trim1 trim0 ibias vdd 0 punctra
cloadp outp 0 1p
cloadn outn 0 1p

.control
save i(vdd) v(ibias) v(outp) v(outn) v(clk4)
tran 0.5n 5u 0 2n

* whole clock cycles with the clock running, then a microsecond stopped
meas tran clocked avg i(vdd) from=2u to=3u > /dev/null
meas tran stopped avg i(vdd) from=4u to=5u > /dev/null
meas tran clock_swing pp v(clk4) from=2u to=3u > /dev/null
meas tran clock_after pp v(clk4) from=4u to=5u > /dev/null
meas tran ibias_pin max v(ibias) from=2u to=5u > /dev/null
meas tran outp_max max v(outp) from=2u to=5u > /dev/null
meas tran outn_max max v(outn) from=2u to=5u > /dev/null
let idd_clocked = -clocked*1e6
let idd_stopped = -stopped*1e6
let out_max = max(outp_max, outn_max)*1e3
let pin = ibias_pin*1e3
if clock_swing gt 0.8*supply and clock_after lt 0.01
  echo "idd_clocked_ua = $&idd_clocked"
  echo "idd_stopped_ua = $&idd_stopped"
  echo "out_max_mv = $&out_max"
  echo "ibias_pin_mv = $&pin"
else
  echo "Error: the clock did not run and then stop, so no current is printed"
end
.endc
