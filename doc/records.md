# Records of runs outside CI

Longer runs are make targets. Their figures are recorded here, misses too, with the run that made them. Each section says which design it ran on. The runs before 2026-12-23 were on the first cut (C = 100 pF, every block a schematic), and the later ones on the drawn core (C = 60 pF, extracted) with the other blocks as schematics. Since the model exists, every trim runs on the model with the target of `make trim-target`.

## Characteristics (make characteristics benches, 2026-12-24, commit d6927b1)

These runs measure what an integrator budgets a receive chain from, on the whole filter with every leaf from its own extraction, the wiring from the macro's extraction and the phase generator's RTL through d_cosim, at the production trim's code. They ran with `signoff sim signoff/punctra.toml BENCH --corner ... --samples 0` on commit d6927b1, the final design with the enable devices, beside the clean-clone CI run of commit fa277dc. make characteristics runs the same benches at all four corners one after the other, which takes about eight hours of CPU. In the time we had, supply_spurs and load ran at every corner, and compression and linearity at typ and slow_cold. The rest is stated below each table.

### Compression

One tone at f0, its level stepped until the gain at f0 falls by 1 dB from the gain at 20 mVpp (compression bench).

| Corner | Code | Small-signal gain | Gain change at 100 mVpp | Input at 1 dB compression | Output at 1 dB compression | Compression at a and b at that input |
|---|---|---|---|---|---|---|
| typ | 11 | −2.342 dB | −0.002 dB | 2.85 Vpp (0.07 dBV) | 1.94 Vpp | −0.24 dB |
| slow_cold | 2 | −2.271 dB | −0.003 dB | 1.95 Vpp (−3.22 dBV) | 1.34 Vpp | −0.18 dB |

The followers limit the range. At the 1 dB point the switch nodes have compressed by only 0.2 dB, and the outputs' tops reach 0.98 V at slow_cold (1.08 V), where the followers' current sources run out of headroom. The input pins then swing below vss (−24 mV at 1.2 Vpp and slow_cold), so the coil's ESD structures on a chip would clamp first. slow_hot and fast_cold were not run. slow_cold has the least headroom of the four corners (1.08 V and the highest thresholds), so we expect it to be the worst, but that is not measured.

### Supply rejection and clock spurs

A 10 mV peak tone at f0 on vdd with no input, against the gain from the input at f0, and the outputs with no input at all, read after six envelope time constants from ngspice's own time points at a largest step of 0.2 ns (supply_spurs bench). clk4, rst_n, en and the trim pins stay on a clean supply.

| Corner | Gain at f0 | Output from vdd, differential | PSRR at f0 | Output from vdd, common mode | Spur at f0, diff. and cm | Spur at 2·f0, diff. and cm | Spur at 4·f0, diff. and cm |
|---|---|---|---|---|---|---|---|
| typ | −2.34 dB | 0.99 uV | 77.7 dB | 124 uV | 96.6 and 58.7 uV | 17.4 and 42.3 uV | 2.5 and 639 uV |
| slow_cold | −2.28 dB | 0.84 uV | 79.3 dB | 155 uV | 83.3 and 87.7 uV | 28.4 and 70.8 uV | 4.6 and 1032 uV |
| slow_hot | −2.29 dB | 0.79 uV | 79.7 dB | 163 uV | 81.8 and 78.6 uV | 25.3 and 63.4 uV | 3.5 and 888 uV |
| fast_cold | −2.39 dB | 1.12 uV | 76.7 dB | 103 uV | 115.2 and 47.7 uV | 12.9 and 33.6 uV | 1.9 and 491 uV |

Spurs are peak amplitudes at the outputs. The worst PSRR is 76.7 dB at fast_cold. The largest spur is the common-mode ripple at 4·f0, 1.03 mV peak at slow_cold, where each switch closing pulls charge out of a and b alike, and the differential part at 4·f0 stays under 5 uV. The differential spur at f0 with no input is 83 to 115 uV, 108 to 152 uV referred to the input, and builds up with the envelope, so it comes from the switching itself and not from a settling start. A scratch run at typ on the design before the enable devices found the four capacitors settling at +52, −4, −53 and +5 uV about their mean with no input, capacitors 0 and 2 105 uV apart. Which part of the core makes that offset has not been traced. These runs have no mismatch, so the PSRR here is what the layout's own asymmetry allows, and the run with mismatch samples that make characteristics adds at typ was not done.

### Two-tone intermodulation

Two tones of equal size at f0 − 10 kHz and f0 + 10 kHz, each at the specified 100 mVpp and again at 50 mVpp, the third-order products at f0 − 30 kHz and f0 + 30 kHz against the neighbouring tone at the outputs, read over 100 us after 20 us at a largest step of 0.5 ns (linearity bench). The worse side is given.

| Corner | Code | IM3, 100 mVpp each | IM3, 50 mVpp each | Product slope against the input | Input IP3, each tone |
|---|---|---|---|---|---|
| typ | 11 | −67.2 dBc | −78.9 dBc | 2.95 | 4.79 Vpp |
| slow_cold | 2 | −65.2 dBc | −77.2 dBc | 3.0 to 3.16 | 4.26 Vpp (3.56 dBV) |

The slow_cold row is the bench's own print. At typ the bench also runs the 100 mVpp pair at a 0.2 ns step, to show that the step does not set the products, and that run had not finished when the session ended, so the bench printed nothing. The typ row was read from the two finished runs' own data files with the bench's reading (::punctra::tone at the same frequencies and window, in a scratch Tcl script), and the check of the step at typ on this design is still open. On the design before the enable devices (commit cb2ce19) the same 100 mVpp pair read −64.0 dBc at a 2 ns step, −67.3 dBc at 0.5 ns and −67.34 dBc at 0.2 ns (scratch ngspice runs of the bench's decks, 2026-12-24), so 0.5 ns no longer sets the products there. The products at a and b lie 20 dB below those at the outputs (−87.2 dBc at slow_cold), so the followers make most of them. slow_hot and fast_cold were not run.

### Output load

Three tones of 33 mVpp at f0 − 40 kHz, f0 and f0 + 40 kHz with the same load on each output, the band from the two side ratios as trim_check reads it (load bench).

| Corner | Code | Gain at f0, 0.5 pF | 1 pF | 2 pF | Bandwidth, 0.5 pF | 1 pF | 2 pF |
|---|---|---|---|---|---|---|---|
| typ | 11 | −2.281 dB | −2.303 dB | −2.399 dB | 80.29 kHz | 80.28 kHz | 80.27 kHz |
| slow_cold | 2 | −2.225 dB | −2.241 dB | −2.313 dB | 79.75 kHz | 79.75 kHz | 79.74 kHz |
| slow_hot | 2 | −2.222 dB | −2.253 dB | −2.388 dB | 78.14 kHz | 78.13 kHz | 78.12 kHz |
| fast_cold | 23 | −2.335 dB | −2.351 dB | −2.418 dB | 80.92 kHz | 80.91 kHz | 80.90 kHz |

The load only rolls off the followers. From 1 to 2 pF the gain falls by 0.07 to 0.13 dB, most at slow_hot where the followers are weakest, and the band moves by 0.01 to 0.02 kHz, because the band is set at a and b.

## Production trim on transistors (make trim-transistors, 2026-12-22, typ, first cut)

This run used the closed form's target and is kept for the record. The runs on the drawn core follow.

The bench runs the same Tcl trim as filter_tone (tones at f0 and f0 + 40 kHz, binary search and the nearer of the two neighbouring codes) on the whole transistor filter at 27 C and 1.2 V, against the target of the closed form with Cp. At the chosen code it then measures tones at f0 − 60, − 40, − 20, 0, + 20 and + 40 kHz, fits the resonance, and runs one tone on each −3 dB point of the fit.

| Figure | Value |
|---|---|
| Code from the closed form with block parameters | 14 |
| Code from the transistor trim | 15 |
| Ratio at the chosen code, against the target | −3.162 dB, target −3.152 dB |
| Peak gain at the outputs | −2.20 dB |
| Centre of the fitted response | f0 − 0.66 kHz |
| −3 dB bandwidth | 78.35 kHz (−2.1% from 80 kHz) |
| Tone at the lower −3 dB point, against the peak | −3.02 dB |
| Tone at the upper −3 dB point, against the peak | −3.01 dB |

The transistor trim lands one code above the closed form, and the trimmed band is 2.1% narrow, inside the ±10% of the specification and the ±5% stretch goal. It took 712 CPU seconds.

## Model against transistors (signoff sim of model_agree, 2026-12-23, drawn core)

model_agree runs the whole transistor filter at the model's code with three tones of 33 mVpp at f0 − 40 kHz, f0 and f0 + 40 kHz (8 us settle, 25 us window) and the model with the same tones and block parameters of the same corner. Our own row on the mean of the two side ratios is at most 0.05 dB.

| Attempt | Change | Corner | Upper ratio error | Mean ratio error | Gain error at f0 | Band, transistors against model |
|---|---|---|---|---|---|---|
| 1 | Cp from the switch_rsw fixture with the trim legs (139 fF) | typ | 0.065 dB | 0.081 dB | 0.061 dB | 79.09 against 80.54 kHz |
| 2 | Cp without the trim legs (128 fF), whose capacitance lies along the leg | typ | 0.061 dB | 0.055 dB | 0.011 dB | 79.09 against 80.10 kHz |
| 2 | the same | fast_cold | 0.055 dB | 0.049 dB | 0.019 dB | 80.21 against 81.14 kHz |
| 2 | the same | slow_hot | 0.061 dB | 0.059 dB | 0.028 dB | 76.46 against 77.47 kHz |

Attempt 2 is the design in CI (slow_cold there: 0.058 dB). Three scratch runs at typ came with attempt 2. A transistor run with a 20 us settle moved the mean ratio by 0.0015 dB. An ngspice run of the model's own circuit with ideal switches agreed with the model within 0.002 dB. A transistor run with ideal leg resistors read 78.60 kHz, and the same run with the followers replaced by their 8.7 fF read 90.0 kHz (design notes, Followers at the switch nodes). The row stays open.

## Production trim on the macro (make trim-transistors, 2026-12-24, typ, commit ae6166d)

The bench ran on the macro's extraction with every block in transistors, the phase generator included, against the target of −3.1161 dB from `make trim-target`. The first run on the macro stopped at the bench's 90 minutes (design notes, The production trim on the macro ran out of time). This second run, with 240 minutes and the two response runs at once, finished on an otherwise idle machine:

| Figure | Value |
|---|---|
| Code from the model's trim | 11 |
| Code from the transistor trim | 11 |
| Ratios on the way, against the target of −3.1161 dB | −3.4311 (code 15), −2.7729 (7), −3.1078 (11), −3.2735 (13), −3.1974 dB (12) |
| Centre of the fitted response | f0 − 1.198 kHz |
| Peak gain at the outputs | −2.31 dB |
| −3 dB bandwidth from the two ratios at f0 ± 40 kHz | 80.31 kHz (+0.38% from 80 kHz) |
| −3 dB bandwidth from the fit of six tones | 80.36 kHz |

The transistor trim keeps the model's code, and its ratio lies 0.008 dB above the target. The ratios read within 0.0001 dB of those of the run that timed out. It took 6668 CPU seconds and 98 minutes of wall time, the build included: the five search runs took 14 to 17 minutes each, and the two response runs, side by side, 13 and 23 minutes.

## Production trim on transistors (make trim-transistors, 2026-12-23, typ, drawn core)

The first run on the drawn core kept the bench's single tones of 100 mVpp, 8 us of settle and a 4 us window. With the model's target of −3.2159 dB it chose code 13 (ratio −3.2254 dB) and fitted 79.26 kHz, in 1832 CPU seconds. Its ratio at code 13 was 0.053 dB above that of the three-tone run of trim_check at the same code (−3.2782 dB), and the gain at f0 + 40 kHz read in two 2 us halves of its window differed by 0.067 dB, so single tones in a short window were not settled enough for the trim. The bench now reads both trim tones in one 25 us window after 8 us, as the production test does.

A second run with that change searched codes 15, 7, 11, 13 and 12 and then stopped with a Tcl error, because its response step put six tones on the coil, which takes three. The step now runs the six tones in two runs of three. The third run:

| Figure | Value |
|---|---|
| Code from the model's trim | 13 |
| Code from the transistor trim | 12 |
| Ratios on the way, against the target of −3.2159 dB | −3.4163 (code 15), −2.7736 (7), −3.1007 (11), −3.2624 (13), −3.1880 dB (12) |
| Centre of the fitted response | f0 − 2.08 kHz |
| Peak gain at the outputs | −2.50 dB |
| −3 dB bandwidth from the two ratios at f0 ± 40 kHz | 80.35 kHz (+0.44% from 80 kHz) |
| −3 dB bandwidth from the fit of six tones | 80.47 kHz |

The transistor trim lands one code below the model's, as trim_check shows in CI, and both codes give a band within ±2% of 80 kHz. It took 2309 CPU seconds. The ratio at code 13 here (−3.2624 dB, two tones of 50 mVpp) lies 0.016 dB above the three-tone reading of trim_check (three tones of 33 mVpp).

## Block benches at the crossings (make crossings, 2026-12-22, first cut)

The crossings of the specified ranges that the corners do not reach, run with tests/cases/crossings.toml. Every project row holds at each.

| Crossing | Rsw (Ω) | Bypass (Ω) | Smallest trim step (Ω) | Phase gap (ps) | CMBUF margin (deg) | VCM offset (mV) | OUTBUF gain (dB) | OUTBUF headroom (mV) |
|---|---|---|---|---|---|---|---|---|
| ff, 105 C, 1.08 V, low R and C | 94.2 | 64.0 | 268 | 348 | 82.7 | 0.7 | −0.18 | 450 |
| ss, −40 C, 1.32 V, high R and C | 70.6 | 48.0 | 364 | 384 | 77.8 | 3.6 | −0.14 | 464 |
| ss, 105 C, 1.08 V, low R and C | 133.9 | 91.5 | 273 | 667 | 83.4 | 4.5 | −0.21 | 349 |
| ff, −40 C, 1.32 V, high R and C | 56.0 | 38.1 | 326 | 228 | 77.0 | 0.5 | −0.14 | 560 |

## Block benches at the crossings (make crossings, 2026-12-23, drawn core)

The same crossings after the core was drawn and C became 60 pF, with the extracted core in switch_rsw and phase_gap. Every project row holds at each.

| Crossing | Rsw (Ω) | Bypass (Ω) | Smallest trim step (Ω) | Cp (fF) | Spread of C (%) | Phase gap (ps) | CMBUF margin (deg) | VCM offset (mV) | OUTBUF gain (dB) | OUTBUF headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 105 C, 1.08 V, low R and C | 94.3 | 64.1 | 463 | 139.2 | 0.010 | 308 | 82.7 | 0.7 | −0.18 | 450 |
| ss, −40 C, 1.32 V, high R and C | 70.7 | 48.0 | 651 | 138.8 | 0.008 | 325 | 77.8 | 3.6 | −0.14 | 464 |
| ss, 105 C, 1.08 V, low R and C | 134.1 | 91.5 | 510 | 139.9 | 0.010 | 573 | 83.4 | 4.5 | −0.21 | 349 |
| ff, −40 C, 1.32 V, high R and C | 56.1 | 38.2 | 518 | 138.4 | 0.008 | 196 | 77.0 | 0.5 | −0.14 | 560 |

## Block benches at the crossings (make crossings, 2026-12-23, every leaf drawn)

The same crossings with every leaf drawn and simulated on its merged extraction. tests/cases/crossings.toml holds no rows, and every figure below lies inside the limit of the row of signoff/punctra.toml that holds the same figure.

| Crossing | Rsw (Ω) | Bypass (Ω) | Smallest trim step (Ω) | Cp (fF) | Spread of C (%) | Phase gap (ps) | CMBUF margin (deg) | VCM offset (mV) | OUTBUF gain (dB) | OUTBUF headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff, 105 C, 1.08 V, low R and C | 94.3 | 64.1 | 463 | 144.6 | 0.013 | 328 | 78.6 | 0.7 | −0.18 | 451 |
| ss, −40 C, 1.32 V, high R and C | 70.7 | 48.0 | 651 | 143.7 | 0.010 | 343 | 74.2 | 3.6 | −0.14 | 468 |
| ss, 105 C, 1.08 V, low R and C | 134.0 | 91.5 | 510 | 144.9 | 0.013 | 604 | 79.3 | 4.5 | −0.20 | 354 |
| ff, −40 C, 1.32 V, high R and C | 56.1 | 38.2 | 518 | 143.8 | 0.010 | 208 | 73.4 | 0.5 | −0.14 | 560 |

The CMBUF margin is that of the 1 pF load alone, the smallest of its three loads; with the coil and the trimmed legs it is 105 degrees or more at every crossing.

## Power-up on the macro (make powerup, 2026-12-23, slow_cold, commit c72f989)

The same bench as the record below, now on the macro's own extraction with every block in transistors, the phase generator's routed standard cells included, so the logic ramps with the supply. The trim pins are strapped at code 2, the production trim's code for slow at 27 C and 1.2 V on the model. The run read the same windows and bands as below.

| What | Band | Time after the ramp ends |
|---|---|---|
| vcm against VDD/4 | 1% of VDD/4 | miss, ends 5.98 mV (2.2%) above VDD/4 |
| vcm against its own final value (0.2760 V) | 1% | 17.25 us |
| Output common mode (final 0.7969 V) | 1% of the final value | 19.0 us |
| Output tone at f0 (final 38.57 mV peak, −2.25 dB from the pins) | 0.1 dB of the final amplitude | 18.75 us |

vcm misses its band for the same reason as on the drawn core, the buffer's static offset at slow_cold (5.98 mV in cmbuf_loop, inside the ±15 mV of the cm_offset row). When reset is released vcm falls to 0.209 V before it recovers. The tone settles 0.25 us earlier and reads 0.22 dB higher than in the record below, which had the other leaves as schematics and the wiring estimate. The run took 1774 CPU seconds and 35 min 31 s of wall time, beside the clean-clone CI run of commit 5024047 and `make trim-transistors`.

## Power-up (make powerup, 2026-12-23, slow_cold, drawn core)

The bench ramps VDD from 0 to 1.08 V in 10 us on the whole transistor filter, with the capacitors discharged (no `.ic`), and releases reset 2 ns after the ramp ends. The clock (16 MHz through 50 Ω), ibias (10 uA) and the coil tone at f0 (100 mVpp differential) run from time zero. The trim pins are strapped to the rails at code 4, which the run computes as filter_tone does (the production trim on the closed form at 27 C and 1.2 V). The run stops at 60 us.

Every figure is read in windows of whole f0 periods. vcm and the output common mode (outp + outn)/2 are averaged over each period, and vcm is compared with VDD/4 averaged from the supply over the same period. The output tone is the coherent DFT of outp − outn over four periods, in windows one period apart. The final value of the common mode and of the tone is that of the last window. A time is the end of the first window from which the figure stays in its band to the end of the run, and it counts only if the band has then held for at least 15 us. Anything else is a miss.

| What | Band | Time after the ramp ends |
|---|---|---|
| vcm against VDD/4 | 1% of VDD/4 | miss, ends 5.98 mV (2.2%) above VDD/4 |
| vcm against its own final value (0.2760 V) | 1% | 17.75 us |
| Output common mode (final 0.7969 V) | 1% of the final value | 19.75 us |
| Output tone at f0 (final 37.62 mV peak, −2.47 dB from the pins) | 0.1 dB of the final amplitude | 19.0 us |

vcm misses its band because the buffer's static offset at slow_cold is larger than the band (2.7 mV). The cmbuf_loop bench shows the same offset on the buffer alone, 5.98 mV (`signoff sim signoff/punctra.toml cmbuf_loop --corner slow_cold --samples 0`, 2026-12-23), inside the ±15 mV of the cm_offset row. On its way up vcm passes through the 1% band and leaves it again. When reset is released, the discharged capacitors draw their charge from vcm through the legs, and vcm falls to 0.212 V (a period mean) before it recovers with the capacitors' common mode. The common mode settles later than the tone, which follows the envelope time constant RC of about 4 us. Until reset is released every switch is open, so the coil tone reaches the followers through the legs unfiltered.

Note that the phase generator's bridges take their logic levels from the corner's supply parameter, not from the ramping supply. The logic is therefore ideal during the ramp, where it is held in reset. The clock source swings the full 1.08 V from time zero, as in the other benches.

The run took 446 CPU seconds (the bench's own sum over its ngspice runs, of which the two block runs for the trim take about one second) and 7 min 36 s of wall time. On the first cut (C = 100 pF, schematics, same day) vcm fell to 0.174 V and the three settling times were 22.5, 22.5 and 19.25 us.

## Image on the model against its own circuit with ideal switches (make image-ideal, 2026-12-23, commit 85df0ce)

The bench takes the model's parameters of one mismatch sample at slow_cold and 1.08 V, at the code of the production trim, exactly as model_image does, and runs the same circuit in ngspice with ideal switches (tcl/punctra/ideal.tcl: Rleg, Rsw, C and Cp of the sample, each gate on from its clock edge plus on_k to the next edge plus off_k, 150 us from rest, the last 50 us read). Both read the output at f0 − 20 kHz against f0 + 20 kHz for an input at f0 + 20 kHz, the model from its exact integrals and the deck from ngspice's own time points at a largest step of 0.2 ns. The bench then moves the end of phase 0 to 20 ps after the start of phase 1 and compares the two again. Every leaf was drawn and simulated on its merged extraction.

| Sample | Model | Ideal switches | Model, 20 ps overlap | Ideal switches, 20 ps overlap |
|---|---|---|---|---|
| 1 | 69.590 dB | 69.667 dB | 37.007 dB | 37.001 dB |
| 2 | 78.082 dB | 78.090 dB | 37.145 dB | 37.143 dB |
| 3 | 72.821 dB | 72.878 dB | 37.136 dB | 37.148 dB |
| 4 | 71.276 dB | 71.305 dB | 37.074 dB | 37.081 dB |
| 5 | 68.128 dB | 68.189 dB | 36.933 dB | 36.944 dB |
| 6 | 66.684 dB | 66.724 dB | 36.798 dB | 36.804 dB |

The model agrees with its circuit within 0.08 dB without overlap and within 0.012 dB with 20 ps of overlap. Each run took 24.4 to 28.4 CPU seconds.

The earlier record of this bench (2026-12-23, drawn core extracted finger by finger) read both sides from 64 samples a period (58.87 dB on sample 6) and agreed within 0.14 dB, because both folded the same edge pulses onto the image (design notes, Tones in continuous time). That is also why the 65.7 dB that the review reported for the ideal circuit (DR-18) was not reproduced then. The known answers of tests/tcl/model.test were taken again from the deck read from its own time points, with Rsw = 140 Ω, Cp = 128 fF and C = 60 pF (100 us from rest, the last 50 us read): −72.02 dB with phase 1 on 100 ps late and −49.74 dB with 10 ps of overlap, where 64 samples a period read −66.41 and −49.73 dB. The review gives −71.3 dB for the first from its own reading, and we have not found the cause of the 0.7 dB between the two.

## Substitutions in the model's gap (make substitutions, 2026-12-23, typ)

The bench runs the transistor filter at the model's code (13) four times with the three tones of model_agree and reads the band at a and b from the two side ratios: as built, with both followers replaced by their input capacitance at 4 MHz (9.4 fF from the outbuf bench), with each trim leg replaced by one resistor of its block-run value at the code, and with the core's eight final-stage transistors removed and each gate line driven by 20 ps ramps that cross the switch-on level at the edges of the phase_edges run. The model with the same parameters reads 79.409 kHz. The core and the trim array were drawn, the other leaves schematics, and C and Cp were measured with b in antiphase.

| Run | Band on transistors | Model wider by | Gain at f0 at a and b |
|---|---|---|---|
| as built | 79.586 kHz | −0.22% | −2.423 dB |
| followers replaced by 9.4 fF | 79.654 kHz | −0.31% | −2.428 dB |
| legs replaced by resistors | 78.559 kHz | +1.08% | −2.298 dB |
| final drivers replaced by 20 ps edges | 79.919 kHz | −0.64% | −2.464 dB |

So the followers narrow the band by 0.09%, the real gate edges narrow it by 0.42%, and the capacitance along the rppd legs widens it by 1.3%. The model takes Cp without the legs and has ideal switches and no followers, so on the drawn trim array it is 0.22% narrower than the transistors, where with the schematic trim array (the same bench one hour earlier) it was 0.51% wider: 79.409 against 79.004 kHz. A linear follower explains the small part that the followers take, and the 14% of the earlier note was the combination of ideal legs and no followers in one scratch run (design notes, Model against transistors). The run took 690 CPU seconds.

## Image on transistors against the model (make image-transistors, 2026-12-23, commit 85df0ce, every leaf drawn)

The bench runs the whole transistor filter at slow_cold and 1.08 V for one mismatch sample at the code of the production trim, with a tone of 100 mVpp differential at f0 + 20 kHz, 30 us of settle and a 50 us window, and reads outp − outn at f0 − 20 kHz against f0 + 20 kHz from ngspice's own time points (largest step 2 ns). The model runs with the block parameters of the same sample and reads va − vb from its exact integrals. The first six samples of model_image were run.

| Sample | Transistors | Model |
|---|---|---|
| 1 | 77.43 dB | 69.59 dB |
| 2 | 68.64 dB | 78.08 dB |
| 3 | 71.73 dB | 72.82 dB |
| 4 | 73.27 dB | 71.28 dB |
| 5 | 75.41 dB | 68.13 dB |
| 6 | 66.97 dB | 66.68 dB |

The worst sample is the same on both (sample 6), and there the model reads 0.29 dB below the transistors. The other samples scatter either way, the model 7.8 dB pessimistic on sample 1 and 9.4 dB optimistic on sample 2. The transistor figures are those of the earlier record (which read the model from 64 samples a period, 59.85 dB on sample 6), since that part of the bench did not change. The code was 3 in every sample, and each run took 522 to 573 CPU seconds.

Two scratch runs of the same decks (samples 2 and 6, 2026-12-23) checked the transistor side. With a largest step of 0.2 ns instead of 2 ns the outputs read 68.37 dB on sample 2 and 67.38 dB on sample 6, so the bench's own step moves its figure by up to 0.41 dB, and the model stays within 0.70 dB of the transistors on sample 6. The same runs read the switch nodes a − b at 69.40 and 70.87 dB. On sample 6 the followers therefore add about 3.5 dB of image, which the model does not carry, and at the switch nodes the model is 4.2 dB pessimistic. The common mode of a and b at f0 − 20 kHz lies 84 dB below the tone, too little for the followers' gain mismatch to explain this. The agreement at the outputs on the worst sample thus comes from two differences of opposite sign, and which parts of the transistors make them is still open. Each scratch run took 16.5 CPU minutes.

