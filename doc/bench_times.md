# Bench run times

CPU seconds of one run of each bench on this machine, one thread for each ngspice run, on the drawn core (extracted, C = 60 pF) with the other blocks as schematics. The command benches sum the CPU time of their own ngspice runs (`cpu_s`), taken from the `.ci/run` of a clean clone on 2026-12-23. The deck benches were timed with `/usr/bin/time` around `signoff sim signoff/punctra.toml BENCH --corner typ --samples 0 -j 1` on the same day, so their figures include the second or two that signoff itself takes.

| Bench | What one run holds | CPU s |
|---|---|---|
| filter_tone | two block runs for the trim, two at the corner, tones at f0 (12 us), f0 − 1 MHz and f0 + 1 MHz (6 us each) | 196 to 247 |
| response | the same block runs, seven tones near f0 (12 us each), typ only | 713 |
| tuning | the same block runs, three tones at 1 MHz and three at 5 MHz (33 us each) | 401 to 426 |
| core_tone | the extracted core with the drivers, one tone at f0 (20 us) | 100 to 106 |
| idd | whole filter, 3 us with the clock running | 27 |
| phase_gap | phase generator, drivers and core, 850 ns | 115 |
| switch_rsw | one AC point on five core fixtures | 3.9 |
| rtrim | DC sweep of the 32 codes | 1.7 |
| cmbuf_loop | AC sweep with two loads | 1.6 |
| outbuf | one operating point and one AC point | 1.5 |
| powerup | the block runs for the trim, one whole-filter run of 60 us from a supply ramp at slow_cold (outside CI) | 446 |
| trim_transistors | 16 whole-filter tone runs at typ (outside CI, first cut with C = 100 pF on schematics, 2026-12-22) | 712 |

The extracted core holds every finger of a switch as its own transistor, so each whole-filter run takes about twice the CPU time that it took on the schematics. A whole CI run has 4 corners and 5 mismatch samples of filter_tone, 4 corners of tuning, one response run, 9 runs of phase_gap, the small benches and the core's own configuration, about 95 CPU minutes. That `.ci/run` took 1045 s of wall time on 8 cores, build and Tcl tests included, and the response run at typ is the longest single bench. `.ci/run` prints the wall time of every CI run.
