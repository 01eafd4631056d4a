# Design notes

Failures met while building the first cut, with their cause and fix. Figures name the run that showed them.

## Circuits

**Closed-form error of 0.65 dB at typical.** The first response run (signoff sim of `response` at typ) read the filter 0.57 dB low at f0 and 0.65 dB low at f0 + 20 kHz, against a limit of 0.5 dB. The response was also shifted down by about 1.7 kHz. The trim array then had its bypass switches (24 um each) next to a and b, and the switch_rsw fixture measured 260 fF on each switch node. Charge sharing with that capacitance costs 4·Rleg·Cp·f0 of the signal and moves the centre down. We moved the switched bits to the input end of each leg, so R0 now sits between them and the switch node. Cp fell to 106 fF and the error to 0.20 dB (the next response run at typ). With the measured Cp in the closed form (see below) it is 0.13 dB (the run after, and every CI run since).

**Cp in the closed form.** Each capacitor meets the switch node charged to the previous capacitor twice a period, once on a and once on b. Per period that moves 2·Cp·(V(k−1) − V(k)) into capacitor k, which for the f0 pattern is −2·Cp·(1 + j)·V(k). The envelope then follows G0/(1 + s + j(s + 2π(f − f0)RC)) with s = 2·R·Cp·f0, where R is the loop resistance. The band widens by 1 + s and the centre moves down by s/(2πRC). The trim target, the expected bandwidth and the steady-state start of the benches all use this form now.

**Capacitors started at zero.** A first transient used `uic` with `.ic` on the capacitor plates, and the capacitors still started at 0 V. The kit's cap_cmim has a 55 mΩ series resistor, so its inner node is not the plate that `.ic` sets. Without `uic` the operating point honours `.ic` on the plate and the inner node follows.

**Wire loads printed with m=1.** The xschem capacitor symbol writes `m=@m`. The wire estimates now override `format` so that their lines carry no multiplier.

**Switch-node glitches.** Each switch gate's falling edge kicks a and b by up to 90 mV during the non-overlap gap, when the node is held only by the leg resistor. The kick is common mode and at 16 MHz, so the differential output does not see it, but it shows on single-ended probes.

## Benches and tools

**Vectors lost between analyses.** A `.control` loop that ran `op` once per trim code lost its result vectors, because each analysis opens a new plot. The trim bench sweeps one code source with `.dc` instead and decodes the bits with B sources in the bench.

**Indexed vectors in echo.** `echo $&rp[$&index]` is not expanded by ngspice. The value is copied into a scalar vector first.

**No CPU time from ngspice.** `rusage` did not print the CPU time in the whole-filter runs. The benches time each ngspice run with bash's `time` keyword instead.

**Parallel ngspice runs in one bench.** The first cut of the parallel runner joined background jobs with `&;`, which bash refuses, so the first `make trim-transistors` stopped before any run. The jobs are now written one per line.

**Parallel sims of one bench.** Two `signoff sim` runs of the same bench share one output folder, which each empties first. We run one `signoff sim` with a list of corners, or give each its own `--out`.

**Phase generator bridges.** XSPICE bridges and d_cosim default to 1 ns delays. The bridges and the d_cosim model set 100 ps, and every bench uses the same model line.

**Phase generator not loaded in a clean clone.** The first CI run from a fresh clone (under a temporary folder with capitals in its name) read the closed form 9.2 dB off and left one whole-filter run hanging. ngspice lowercases the d_cosim model line, so Icarus could not open the RTL and the phases never switched. The simulation went on with a warning only. In that state the Icarus thread waits on the simulator's condition variable without the lock it normally holds, which explains the hang. The RTL is now linked into every run folder under a lowercase name, the whole-filter benches fail on the warning, and idd prints no current unless the switch gates switch.

**Operating point of the Cp fixture.** The switch_rsw fixture with every switch open leaves the four plates without a DC path. With rshunt at 1e12 the operating point still fell back to a transient at fast_cold and in every slow_cold mismatch sample, and the whole-filter benches (which now refuse that fallback) failed. rshunt at 1e9 converges at every corner and sample and moves Rsw by less than 0.1 ohm.

**Timestep too small with d_cosim.** A maximum step of 20 ps stopped the phase_gap transient at the first phase handover. Without a maximum step it runs. The whole-filter runs use a 2 ns maximum step without trouble.

**Supply in a control block.** `{vdd}` is not a vector inside `.control`. The decks copy it with `.csparam`.

**Measures read as figures.** `meas` in a control block prints `name = value`, which signoff reads as a figure. The phase_gap bench sends its measures to /dev/null and unlets each crossing before it measures again, because a failed measure keeps its old value.

**Reset in Icarus.** With rst_n low from time 0 and no edge, Icarus leaves ph unknown until the first clock edge. Inside d_cosim this does no harm because the bridge starts at 0, but the reset test must assert reset with an edge.

**OUTBUF operating point at slow_cold.** Gmin stepping fails on the CMBUF divider node and source stepping then converges. The figures agree with a transient.

**Positive feedback in the loop bench.** A loop with its inputs swapped starts at −180 degrees. The margin code shifts such a loop by −360 degrees, so its margin comes out negative, and a loop that never crosses 0 dB prints no margin, so the row fails as unmeasured.

**Phase gap of 0 ps from a stuck gate.** The known-answer test of the phase-gap measures holds one gate low and found that the deck printed gap_min_ps = 0 instead of failing: a crossing that ngspice could not measure was simply missing from the arithmetic. Every crossing now starts at −1, a crossing still at −1 afterwards counts as missing, and a run with a missing crossing prints no gap, so its row fails. Note that `<` in a control-block expression is a redirection in ngspice, so the comparisons are written with `lt`.

**Turn-on level under mismatch.** The phase_gap bench finds the switch turn-on level on its own reference transistor, which takes its own mismatch draw. In the five samples at fast_cold (`signoff sim signoff/punctra.toml phase_gap --corner fast_cold --samples 5`, 2026-12-23) that level moved by 9 mV, which moves a gap by about 3 ps because the gates slew at about 3.6 mV/ps rising and 16 mV/ps falling (10 to 90%). The gaps themselves moved by up to 14 ps with the drivers' mismatch.
