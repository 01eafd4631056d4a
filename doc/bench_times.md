# Bench run times

CPU seconds of one run of each bench on this machine, one thread for each ngspice run. The whole-filter benches sum the CPU time of their own ngspice runs (`cpu_s`), taken from the `.ci/run` of a clean clone on 2026-12-22, on the schematics. The deck benches were timed with `/usr/bin/time` around `signoff sim signoff/punctra.toml BENCH --corner typ --samples 0` on the same day, so their figures include the few tenths of a second that signoff itself takes.

| Bench | What one run holds | CPU s |
|---|---|---|
| filter_tone | two block runs for the trim, two at the corner, tones at f0 (12 us), f0 − 1 MHz and f0 + 1 MHz (6 us each) | 89 to 102 |
| response | the same block runs, seven tones near f0 (12 us each) | 316 (typ) |
| tuning | the same block runs, three tones at 1 MHz and at 5 MHz (33 us each, one after the other) | 240 to 309 |
| idd | whole filter, 3 us with the clock running | 12.3 |
| phase_gap | phase generator, drivers and core, 850 ns | 29.6 |
| rtrim | DC sweep of the 32 codes | 1.4 |
| switch_rsw | one AC point on five core fixtures | 1.5 |
| cmbuf_loop | AC sweep with two loads | 1.4 |
| outbuf | one operating point and one AC point | 1.3 |
| trim_transistors | 16 whole-filter tone runs at typ (outside CI) | 712 |
| powerup | the two block runs for the trim, one whole-filter run of 60 us from a supply ramp at slow_cold (outside CI, 2026-12-23) | 274 |

A whole CI run has about 4 corners and 5 mismatch samples of filter_tone, one response run and the small benches, about 22 CPU minutes. That `.ci/run` took 427 s of wall time on 8 cores, build and Tcl tests included. `.ci/run` prints the wall time of every CI run.

The tuning bench has not been through a clean-clone CI run yet. Its figures are from `signoff sim signoff/punctra.toml tuning --corner typ,slow_cold,slow_hot,fast_cold --samples 0 -j 3` on 2026-12-23. The run at 5 MHz (clk4 at 20 MHz) took 192 to 236 CPU seconds of each and the run at 1 MHz 47 to 71, so the four corners add about 19 CPU minutes to CI.
