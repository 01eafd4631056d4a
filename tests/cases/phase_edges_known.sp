Known-answer case of the phase-edge measures
* Linear gate edges of 400 ps up and 100 ps down, each starting at its own
* delay after the clock edge (10.1 ns + n 62.5 ns) that moves it, and a
* threshold reference whose current crosses 12.31 uA at 0.8231 V.
* A crossing lies 400 ps x 0.8231/1.2 after its rise starts and
* 100 ps x (1.2 - 0.8231)/1.2 after its fall starts. Expected: on 774.367 874.367 724.367 974.367 ps, off 331.408 281.408 381.408 231.408 ps.
.param vdd=1.2
.subckt gates
vph0 ph0 0 pwl(0n 0.0 73.1000n 0.0 73.5000n 1.2 135.4000n 1.2 135.5000n 0.0)
vph1 ph1 0 pwl(0n 0.0 135.7000n 0.0 136.1000n 1.2 197.8500n 1.2 197.9500n 0.0)
vph2 ph2 0 pwl(0n 0.0 198.0500n 0.0 198.4500n 1.2 260.4500n 1.2 260.5500n 0.0)
vph3 ph3 0 pwl(0n 0.0 260.8000n 0.0 261.2000n 1.2 322.8000n 1.2 322.9000n 0.0)
.ends
xcore gates
vdd vdd 0 {vdd}
rload vdd 0 1.2meg
vthg vth_g 0 pwl(0 0.3 330n 1.15)
vthd vth_d 0 0.35
bref vth_d 0 i = 1e-4*(v(vth_g) - 0.7)
.csparam clk_first=10.1e-9
.csparam clk_period=62.5e-9
.include ../../benches/phase_edges.ctl
.end
