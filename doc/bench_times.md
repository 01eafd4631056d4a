# Bench run times

CPU seconds of one run of each bench on this machine, one thread for each ngspice run, with every leaf drawn and simulated on its merged extraction (one device per transistor, layout/extract_merged.tcl) and the wiring between the leaves from the macro's extraction. The command benches print `cpu_s`, the CPU time of the bench's own process and of every child that it waited for (ngspice, vvp, the flow), taken from the `.ci/run` of a clean clone on 2026-12-24 (commit a89b6ac) with nothing else on the machine. The deck benches were timed with `/usr/bin/time` around `signoff sim signoff/punctra.toml BENCH --corner typ --samples 0 -j 1` on the netlists of commit 4dd1eb9, so their figures include the second or two that signoff itself takes, and they were not timed again. The figures of macro_tone, wakeup and the macro's standby deck are the cpu_s that they printed in the clean-clone CI run of commit b1cbc4e (2026-12-24), which shared the machine with the characteristics runs.

| Bench | What one run holds | CPU s |
|---|---|---|
| filter_tone | block runs for the trim and at the corner (rtrim, switch_rsw, phase_edges), the trim on the model, tones at f0 (12 us), f0 − 1 MHz and f0 + 1 MHz (6 us each) | 157.5 to 177.4 |
| response | the same block runs, seven tones near f0 (12 us each), typ only | 551 |
| tuning | the same block runs, three tones at 1 MHz and three at 5 MHz (33 us each) | 336 to 353 |
| model_agree | the same block runs, one transistor run of three tones (33 us) and the model with the same tones | 210 to 232 |
| model_trim | block runs at 27 C and 1.2 V and at the run's own supply and temperature, the trim, both −3 dB points at the held code and at codes 0 and 31, three tones at all 32 codes, and the trim with Cp ± 25 fF (28 runs per CI) | 35 to 43 |
| model_image | block runs for the trim and at slow_cold, one model run of 80 us at f0 + 20 kHz with its tones integrated in continuous time, and two more with overlap | 11.9 to 13.8 |
| trim_check | block runs, three transistor runs of three tones (33 us) at once, typ only | 655 |
| macro_tone | block runs on the leaves for the trim and at the corner, the trim on the model, and the whole macro's extraction with the phase generator in transistors at f0 (12 us), f0 − 1 MHz and f0 + 1 MHz (6 us each), the three at once, with KLU | 795 (typ), 837 (slow_cold), 787 (slow_hot), 768 (fast_cold) |
| logic_flow | the stock flow on the phase generator and OpenSTA at slow and fast | 45 |
| core_tone | the extracted core with the drivers, one tone at f0 (20 us) | 43.1 to 45.0 |
| idd | whole filter with the phase generator on standard cells, 3 us with the clock running | 41 |
| standby | whole filter with the phase generator on standard cells, 5 us with en falling at 0.5 us, clk4 running and then stopped | not timed alone (about 110 s of wall time in the loaded CI run) |
| standby (macro) | the same deck on the macro's extraction | 74 to 76 |
| wakeup | block runs, two whole-filter runs of 57 us at once (a held and a discharged standby), slow_cold only | 955 |
| characteristics | linearity, compression, supply_spurs and load (make characteristics, outside CI) | see Records |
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

A whole CI run holds 4 corners and 5 mismatch samples of filter_tone, 4 corners of tuning and of model_agree, one response and one trim_check run, 28 runs of model_trim, 10 samples of model_image, 9 runs of phase_gap, the logic benches, the faults, the configurations of the core and of the four other leaves, and the macro's configuration with 4 corners of macro_tone. That `.ci/run` of commit a89b6ac took 1691 s of wall time on 8 cores with nothing else on the machine, build and Tcl tests included: 893 s for the spec check of the whole filter, 91 s for its faults and 504 s for the macro's spec check. Earlier runs took longer: 2286 s for commit 5024047 beside `make powerup` and `make trim-transistors`, 2181 s for commit b95807e beside `make trim-transistors`, and 2328 s for commit 91a50de, when the macro's three decks still ran one after the other. The CPU times of the whole-filter benches are 10% to 14% above those of the run of commit 4dd1eb9 (filter_tone 140 to 161 s, response 483 s), which had the wiring estimate, although the extracted wiring is smaller. We have not looked into the cause. A macro run costs about five times a leaf-by-leaf run because of the phase generator's standard cells in transistors, even after its fill nets were taken out and KLU was set (design notes, Standard-cell fill in the macro's runs). The image_ideal times are from `make image-ideal` on the drawn core extracted finger by finger, image_transistors from `make image-transistors` with every leaf drawn, and substitutions from `make substitutions` with the core and the trim array drawn. `.ci/run` prints the wall time of every CI run.
