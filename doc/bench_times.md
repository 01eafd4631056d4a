# Bench run times

CPU seconds of one run of each bench on this machine, one thread for each ngspice run, with every leaf drawn and simulated on its merged extraction (one device per transistor, layout/extract_merged.tcl). The command benches print `cpu_s`, the CPU time of the bench's own process and of every child that it waited for (ngspice, vvp, the flow), taken from the `.ci/run` of a clean clone on 2026-12-23 (commit 4dd1eb9). The deck benches were timed with `/usr/bin/time` around `signoff sim signoff/punctra.toml BENCH --corner typ --samples 0 -j 1` the same day on the same netlists, so their figures include the second or two that signoff itself takes.

| Bench | What one run holds | CPU s |
|---|---|---|
| filter_tone | block runs for the trim and at the corner (rtrim, switch_rsw, phase_edges), the trim on the model, tones at f0 (12 us), f0 − 1 MHz and f0 + 1 MHz (6 us each) | 140 to 161 |
| response | the same block runs, seven tones near f0 (12 us each), typ only | 483 |
| tuning | the same block runs, three tones at 1 MHz and three at 5 MHz (33 us each) | 283 to 304 |
| model_agree | the same block runs, one transistor run of three tones (33 us) and the model with the same tones | 192 to 205 |
| model_trim | block runs at 27 C and 1.2 V and at the run's own supply and temperature, the trim, both −3 dB points at the held code and at codes 0 and 31, three tones at all 32 codes, and the trim with Cp ± 25 fF (28 runs per CI) | 32 to 35 |
| model_image | block runs for the trim and at slow_cold, one model run of 80 us at f0 + 20 kHz, and two more with overlap | 12 to 13 |
| trim_check | block runs, three transistor runs of three tones (33 us) at once, typ only | 550 |
| logic_flow | the stock flow on the phase generator and OpenSTA at slow and fast | 43 |
| core_tone | the extracted core with the drivers, one tone at f0 (20 us) | 34 to 35 |
| idd | whole filter with the phase generator on standard cells, 3 us with the clock running | 41 |
| phase_gap | phase generator, drivers and core, 850 ns | 36 |
| phase_edges | the same path, one ring period (330 ns, 50 ps step), part of every set of block runs | 6 |
| noise | three .noise runs with one phase held, and the leg and switch small-signal | 5 |
| switch_rsw | one AC point on six core fixtures | 4 |
| rtrim | DC sweep of the 32 codes | 2 |
| cmbuf_loop | three short operating points that size the legs, and AC sweeps with three loads | 2 |
| outbuf | one operating point and one AC point | 2 |
| image_ideal | block runs, the model and the same circuit with ideal switches for 150 us (outside CI) | 27 to 32 |
| image_transistors | block runs, one whole-filter run of 80 us at f0 + 20 kHz and the model (outside CI) | 483 to 519 |
| substitutions | block runs, four transistor runs of three tones (33 us) at once and the model (outside CI) | 690 |

A whole CI run holds 4 corners and 5 mismatch samples of filter_tone, 4 corners of tuning and of model_agree, one response and one trim_check run, 28 runs of model_trim, 10 samples of model_image, 9 runs of phase_gap, the logic benches, the faults, and the configurations of the core and of the four other leaves. That `.ci/run` took 984 s of wall time on 8 cores, build and Tcl tests included, against 1985 s before the leaves were drawn, because the merged extraction of the core halved the whole-filter runs (filter_tone 140 to 161 s against 256 to 293 s). The image_ideal times are from `make image-ideal` on the drawn core extracted finger by finger, image_transistors from `make image-transistors` with every leaf drawn, and substitutions from `make substitutions` with the core and the trim array drawn. `.ci/run` prints the wall time of every CI run.
