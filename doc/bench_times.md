# Bench run times

CPU seconds of one run of each bench on this machine, one thread for each ngspice run, on the drawn core (extracted, C = 60 pF) with the other blocks as schematics. The command benches print `cpu_s`, the CPU time of the bench's own process and of every child that it waited for (ngspice, vvp, the flow), taken from the `.ci/run` of a clean clone on 2026-12-23 (commit 46a60e3). The deck benches were timed with `/usr/bin/time` around `signoff sim signoff/punctra.toml BENCH --corner typ --samples 0 -j 1` earlier the same day, so their figures include the second or two that signoff itself takes.

| Bench | What one run holds | CPU s |
|---|---|---|
| filter_tone | block runs for the trim and at the corner (rtrim, switch_rsw, phase_edges), the trim on the model, tones at f0 (12 us), f0 − 1 MHz and f0 + 1 MHz (6 us each) | 256 to 293 |
| response | the same block runs, seven tones near f0 (12 us each), typ only | 820 |
| tuning | the same block runs, three tones at 1 MHz and three at 5 MHz (33 us each) | 475 to 506 |
| model_agree | the same block runs, one transistor run of three tones (33 us) and the model with the same tones | 341 to 360 |
| model_trim | block runs at 27 C and 1.2 V and at the run's own supply and temperature, the trim, both −3 dB points at the held code and at codes 0 and 31, three tones at all 32 codes, and the trim with Cp ± 25 fF (28 runs per CI) | 58 to 81 |
| model_image | block runs for the trim and at slow_cold, one model run of 80 us at f0 + 20 kHz, and two more with overlap | 32 to 34 |
| trim_check | block runs, three transistor runs of three tones (33 us) at once, typ only | 914 |
| logic_flow | the stock flow on the phase generator and OpenSTA at slow and fast | 48 |
| core_tone | the extracted core with the drivers, one tone at f0 (20 us) | 100 to 106 |
| idd | whole filter, 3 us with the clock running | 27 |
| phase_gap | phase generator, drivers and core, 850 ns | 115 |
| phase_edges | the same path, one ring period (330 ns, 50 ps step), part of every set of block runs | 12 |
| switch_rsw | one AC point on six core fixtures | about 4 |
| rtrim | DC sweep of the 32 codes | 1.7 |
| cmbuf_loop | AC sweep with two loads | 1.6 |
| outbuf | one operating point and one AC point | 1.5 |
| logic_bench, logic_reset | Icarus runs of the phase generator, with the model in logic_bench | 2 and 1 |
| powerup | the block runs for the trim, one whole-filter run of 60 us from a supply ramp at slow_cold (outside CI, on the closed-form trim) | 446 |
| trim_transistors | the trim search on transistors at typ, two tones per run, and six tones at the chosen code (outside CI) | 2309 |

A whole CI run holds 4 corners and 5 mismatch samples of filter_tone, 4 corners of tuning and of model_agree, one response and one trim_check run, 28 runs of model_trim, 10 samples of model_image, 9 runs of phase_gap, the logic benches, the faults and the core's own configuration, about 190 CPU minutes. That `.ci/run` took 2089 s of wall time on 8 cores, build and Tcl tests included, while `make plots` and `make trim-transistors` ran beside it on up to four cores. The next clean-clone run (commit cc6cd23, the same benches) took 1962 s with nothing else running and printed the same worst figures. The last one (commit 41722d3, with one CPU reader for all benches and no change to any deck) took 1985 s and again printed the same worst figures. trim_check and response are the longest single benches. `.ci/run` prints the wall time of every CI run.
