Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the requirements and the plan only. They worked concrete cases through it and reported the faults below, each with the case that fails. A second review of the plan added R2-1 and R2-2, and a review of the plan for the drawn core added DR-8 to DR-11. R3-1 to R3-3 are cases that the corners and mismatch of the first cut did not reach. Drawing the core changed the capacitor (R4-1), and that change was reviewed in the same way, by a reviewer with no part in it, working exact periodic steady-state calculations (R4-2 to R4-7). With the whole specification built, a review of the landed design and of the plan for the drawn leaves, the macro and the enable mode added DR-12 to DR-18, and a review of the drawn leaves added DR-19. The table keeps the result: the failing case, its severity, the fix, and the test or run that covers it. Where the part that a test needs is not built yet, the finding names the open item of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The bandwidth was sized from 1/(πRĈ), but the circuit's −3 dB width from its own peak is 1/(πRC), 1.234 times wider. At fast_cold even code 31 would give 93 to 96 kHz.
     - serious
     - Loop R·C = 3.98 us: C = 100 pF, R0 = 15.2 kΩ, Ru = 370 Ω, code 0 the lowest R. The code finder uses the same equation.
     - Tcl tests of the bandwidth (79.98 kHz for 3.98 us) and of the trim. Every filter_tone run prints its code and expected bandwidth (codes 5, 14 and 27 at slow, typical and fast in the clean-clone CI run of 2026-12-22). The model_trim rows at every corner and every supply and temperature: 77.4 to 81.0 kHz after trim, 85.9 kHz at code 0 (slow) and 74.7 kHz at code 31 (fast_cold), largest step 2.65% (``signoff run signoff/punctra.toml``, 2026-12-23).
   * - DR-2
     - Against 1/(1 + j2π(f − f0)RĈ) the ideal circuit is 1.8 dB off at f0, so the closed-form row fails on a perfect filter.
     - serious
     - Compare with G0/(1 + j2π(f − f0)RC), G0 = 8/π², R the loop resistance at the code in use, with the measured Cp as a sharing term (see the design notes).
     - Tcl tests of the closed form (−1.82 dB at f0, −4.83 dB at f0 + BW/2, the sharing term) and the closed_form row of the response bench.
   * - DR-3
     - About 95 transients of 25 to 45 us were estimated at 205 CPU minutes, with no margin for CI.
     - serious
     - Each whole-filter run starts its capacitors at the computed steady state (``.ic``) and settles in two time constants. Far tones run 6 us.
     - CPU time of each bench in ``doc/bench_times.md``. ``.ci/run`` prints the wall time.
   * - DR-4
     - Cp on a and b costs 4·Rleg·Cp·f0 of the signal, about 0.25 dB of gain, 2.5% of bandwidth and a 1.2 kHz downward shift at 100 fF.
     - minor
     - The closed form, the trim target and the steady-state start carry Cp. The trim array's switched bits sit at the input end of each leg, which took Cp from 260 fF to 106 fF (switch_rsw at typ).
     - switch_rsw prints Cp of a and b at every corner, on the extracted core since the core was drawn, with its row at 150 fF (DR-10). The model takes Cp without the trim legs, 128 fF at typ (design notes, Model against transistors), and model_gain holds it to the transistors' gain at f0 within 0.028 dB.
   * - DR-5
     - A plain binary search lands within a full step: a target 90% of the way from code 28 to 29 returns 28, 1.9% wide.
     - minor
     - After the search the trim compares the two neighbouring codes and keeps the nearer one.
     - Tcl trim tests with the target at 90% and 10% of a step, approached from both sides.
   * - DR-6
     - Rsw was sized at slow_cold, but the plan expected it worst at slow_hot, where it doubles.
     - minor
     - Switches and bypass switches are sized for both slow corners. Here slow_cold is the worse one (143 Ω against 134 Ω, switch_rsw in the same CI run).
     - switch_rsw (Rsw ≤ 200 Ω) and rtrim (bypass ≤ 123 Ω, every step positive, major carry positive) at every corner and at the crossings.
   * - DR-7
     - A runt or missing clock edge in a counter with a separate decode can leave two adjacent phases high for a period.
     - minor
     - The phase generator is a one-hot ring whose next state is decoded from its lowest set bit, so any state becomes exactly one phase at the next edge. Reset clears it.
     - Row logic_bench: every one of the 16 start states and 80 resets from a fixed seed, 1672 cycles checked, no failure, and with en driven against clk4 as well 2655 cycles (clean-clone CI run of commit b1cbc4e, 2026-12-24). The planted ring without its self-correction (tests/faults/ring_no_correction.patch) is caught by it (``signoff run``, 2026-12-23).
   * - R2-1
     - Skew between the routed phase outputs (150 ps of ph0 falling after ph1 rising) turns the 100 ps gap into a 50 ps overlap, about a 2.4% image at 20 kHz offset. d_cosim switches every output at the same instant, so no bench sees it.
     - serious
     - The routed flow must report the rise and fall arrivals of ph[3:0] at slow and fast and fail when the skew exceeds a quarter of the smallest driver gap. The model adds the routed delays to its phase skew.
     - Rows phase_skew_slow and phase_skew_fast (at most 47.7 ps, a quarter of 190.8 ps, the smallest gap with mismatch at fast_cold, R3-2): 4.3 ps at slow and 3.8 ps at fast after port buffers balanced the phases (design notes, Phase generator). The routed arrivals are in model/routed_delays.params, which the flow bench compares with its own run (row routed_delay_drift, at most 5 ps), and the model adds their differences to its edges (``signoff run``, 2026-12-23).
   * - R2-2
     - The production trim never ran on transistors, so an error in its target would pass bandwidth_trimmed, which trims and measures the same model.
     - serious
     - ``make trim-transistors`` runs the same Tcl trim on the transistor filter at typical, then fits its response at the chosen code. trim_check (DR-11) runs in CI.
     - Recorded in ``doc/records.md``. On the drawn core with the model's target the transistors choose code 12, one below the model's 13, and measure 80.35 kHz (``make trim-transistors``, 2026-12-23). On the macro's extraction with every block in transistors and the target from the extracted wiring they choose the model's code 11 and measure 80.31 kHz (``make trim-transistors``, 2026-12-24).
   * - DR-8
     - Four capacitor units of 129 um are 16,650 um² each, and rule MIM.g of the kit's deck allows at most 5625 um² in one MIM device, so every unit of the drawn core would fail DRC.
     - serious
     - Sixteen units per capacitor in an 8 x 8 common-centroid array, and the schematic lists the same units so that LVS compares unit with unit. The units are 50 um since R4-1.
     - DRC and LVS of ``signoff run signoff/punctra_core.toml`` (SIGNOFF PASS on 2026-12-23).
   * - DR-9
     - The ratio of f0 + 40 kHz to f0 hardly moves with Cp, so a model with no charge sharing would pass model_agreement while its band is 3% narrow, and bandwidth_trimmed trims and measures the same model.
     - serious
     - model_agree also reads f0 − 40 kHz in the same window and prints the agreement of the mean of both side ratios and of the gain at f0, each a row of ours (0.05 dB and 0.1 dB).
     - Rows model_mean_ratio and model_gain at every corner. Before the leaves were drawn the mean ratio missed at three corners (0.049 to 0.059 dB) with the model's band 1.2% to 1.3% wide, and two attempts are recorded. After DR-12, with every leaf drawn, the mean ratio agrees within 0.020 dB and the gain within 0.029 dB (clean-clone CI run of commit 4dd1eb9, 2026-12-23).
   * - DR-10
     - Once the core is drawn its schematic loses the 50 fF of estimated wiring on a and b, and the wiring from the core to RTRIM and the followers is in no netlist. Each 10 fF lost makes the benches narrow against silicon.
     - serious
     - spice/punctra_wires.spice carried an estimate between the drawn core and the other blocks (50 fF on a and b, 20 fF on each phd line) until the macro was assembled. It now holds the wiring of the macro's own extraction (2.3 fF on a, 2.2 fF on b, 0.4 fF between them, and the phd, ph and output lines), written by spice/wires.tcl. The top level of the leaf-by-leaf runs, the phase benches and the Cp fixture of switch_rsw include it.
     - Row switch_node_cp (Cp at most 150 fF): 144.9 fF worst with every leaf drawn and the estimate (clean-clone CI run of commit 4dd1eb9), 98.0 fF worst (slow_cold) with the wiring from the macro's extraction (clean-clone CI run of commit 5024047, 2026-12-23), and 98.6 fF once the followers moved for their enable devices (clean-clone CI run of commit b1cbc4e, 2026-12-24). The rebuilt check of ``signoff/punctra_macro.toml`` fails when spice/punctra_wires.spice differs from what the current layout gives, and the macro's locked row macro_gain_f0 runs the whole extraction (−2.38 dB worst, within 0.01 dB of the leaf-by-leaf runs).
   * - DR-11
     - The trim on transistors at typical is a make target of about sixteen serial runs, so a model target 0.05 dB off would go unseen in CI.
     - minor
     - trim_check runs the model's code and both neighbours on the transistors at typical in parallel, three tones each, and prints whether the model's code is the nearest and the transistors' band at it.
     - Rows trim_check_nearest and trim_check_bandwidth. On the drawn core alone the model chose code 13 where code 12 was nearer on the transistors. With every leaf drawn the model's code 12 is the transistors' nearest (0.010 dB from the target against 0.063 dB for code 13) with a band of 80.6 kHz (clean-clone CI run of commit 4dd1eb9, 2026-12-23).
   * - DR-12
     - switch_rsw drove a and b of one phase in phase, so the coupling of about 0.2 pF between opposite plates dropped out of the model's C, while in the filter the opposite plate swings in antiphase. The model's C was 0.66% small, about half of its 1.3% gap to the transistors.
     - serious
     - switch_rsw drives b in antiphase for C and for Cp. The rest of the gap was looked for one substitution at a time on the transistors (followers, legs, final drivers).
     - C reads 61.38 pF against 60.96 pF in phase at typ (switch_rsw). ``make substitutions`` at typ: the followers narrow the band by 0.09%, the gate edges by 0.42%, and the drawn legs' capacitance widens it by 1.3% (doc/records.md). Rows model_mean_ratio (0.020 dB worst) and trim_check_nearest (met, code 12) with every leaf drawn (clean-clone CI run of commit 4dd1eb9, 2026-12-23).
   * - DR-13
     - The frozen .noise run sees only the followers at f0, because the held capacitor shorts the leg's noise there, so the datasheet's 17.3 nV/√Hz was 6 dB optimistic for the running filter.
     - serious
     - The noise bench adds 4kT·R·G0 of the loop resistance from the same netlist to the followers' density, and the datasheet gives that sum as the in-band estimate.
     - Noise bench at every corner: 34.1 nV/√Hz at typ, 28.6 to 40.1 nV/√Hz over the corners, of which the followers' frozen run is 17.3 nV/√Hz at typ (datasheet, Noise).
   * - DR-14
     - With en low, a pull-up on the bias gates feeds the chip's 10 uA sink from vdd, so standby is at least 10 uA against the 1 uA target.
     - serious
     - A series switch between the ibias pin and the internal bias line, open with en low, and only the internal line pulled up. CMBUF holds the switch (a transmission gate), the pull-up, the divider's foot switch and the inverter for en_b, and feeds the followers from its internal bias line.
     - Rows standby_clocked, standby_stopped and their fast 105 C copies on the whole filter and the macro_standby rows on the macro's extraction, each with the 10 uA sink on ibias. On the macro at ff, 105 C and 1.32 V the open switch leaks 38 nA into the sink (design notes, Standby current of the leaves), and the macro draws 0.91 uA with clk4 at 20 MHz and 0.49 uA with it stopped (``signoff sim``, 2026-12-24). The planted fault with the divider's foot switch on en_b (tests/faults/foot_switch_inverted.patch) is caught by standby_stopped at 4.04 uA.
   * - DR-15
     - A cleared ring still clocks its four flip-flops at 20 MHz in standby, 1.4 to 2 uA from the kit's Liberty, over the 1 uA target, and the d_cosim benches draw nothing for the phase generator.
     - serious
     - Gate clk4 with en at the block's input with the kit's clock-gate cell, and measure standby with the phase generator as transistors.
     - The RTL instantiates sg13g2_slgcp_1 on the clk4 port, and the routed netlist has no buffer ahead of it. The standby rows run clk4 at 20 MHz and stopped, with the phase generator on standard cells on the whole filter and routed in the macro's extraction. The first macro run missed at ff, 105 C (1.36 uA clocked) on the leakage of the flow's port, input and clock buffers, and the block now uses drive-strength-1 cells and no clock tree (design notes, Standby of the macro). The synthesis rule refuses RTL without the gate (tests/tcl/clock_gate.test). logic_bench drives en against clk4 and logic_reset counts unknown outputs after en falls.
   * - DR-16
     - Drawn leaves that keep every finger would add about 131 devices to every whole-filter run, near 49 minutes of CI on 8 cores.
     - serious
     - Every drawn leaf, the core too, is simulated on layout/extract_merged.tcl's extraction: one device per transistor with its width and junctions summed and all of Magic's capacitance, matched by signoff's LVS.
     - doc/bench_times.md. The clean-clone CI run of commit 4dd1eb9 took 984 s of wall time with every leaf drawn, against 1985 s before (README). With the macro's configuration added, the run of commit a89b6ac took 1691 s, of which 504 s went to the macro's spec check.
   * - DR-17
     - Four smaller findings: 10 ps of overlap gives 38.1 dB of image rejection at 60 pF, Cp must also be measured with b in antiphase, cmbuf_loop loaded vcm with the first cut's legs (20 kΩ into 100 pF), and core_tone held its legs at 35.2 kΩ at every corner.
     - minor
     - The 100 ps gap row guards the overlap. switch_rsw drives b in antiphase (DR-12). cmbuf_loop loads vcm with rppd legs sized to 31.6 and 38.3 kΩ into sixteen 50 um cap_cmim units each, and core_tone takes the trimmed code's leg resistance of each corner (30.8 to 37.8 kΩ).
     - Rows phase_gap and cmbuf_phase_margin (74.8° worst, the 1 pF load alone; 105.4° and more with the coil and the trimmed legs), and core_gain_f0 of ``signoff/punctra_core.toml`` (−2.09 dB worst), all in the clean-clone CI run of commit 4dd1eb9.
   * - DR-18
     - The model read the image 3 to 7 dB pessimistic against an ideal-switch run of its own circuit.
     - serious
     - The error was in overlaps: the model let Cp settle at once, while with two switches on it settles in about 9 ps, as long as a short overlap. Each node now keeps its own deviation while two switches are on. Without overlap the model already agreed, and the review's 65.7 dB was not reproduced.
     - ``make image-ideal``: six samples at slow_cold agree within 0.14 dB. Tests model-4.5 to 4.7 (one skewed edge, 10 ps of overlap with Cp) against the ideal-switch deck. ``make image-transistors`` on the transistors (doc/records.md). Both sides of these comparisons were read from 64 samples a period, which DR-19 replaced.
   * - DR-19
     - The model and the ideal-switch deck read tones from 64 samples a period. Unequal phase edges leave short pulses on a and b once a period, and a uniform grid folds their harmonics onto the image with no fixed sign. model_image read 59.85 dB on its worst sample (slow_cold sample 6, ``signoff sim`` of commit 1d18734) against 66.68 dB in continuous time, and 87.24 dB against 78.29 dB on sample 10.
     - serious
     - The model integrates va − vb times a cosine and a sine over each read window exactly, piece by piece between switch events, from the closed form that it steps with. The ideal-switch deck is read from ngspice's own time points with a largest step of 0.2 ns. The known answers of tests model-4.5 to 4.7 were taken again from that deck (design notes, Tones in continuous time).
     - Tests model-4.5 to 4.7 (one edge 100 ps late with Cp 128 fF, −72.02 dB on the deck, and 10 ps of overlap, −49.74 dB), model-4.9 (the same late edge with Cp = 0 worked out by hand, −83.59 dB, where 64 samples read −76.2 dB), model-1.5 and 1.6. model_image at slow_cold reads 66.68 to 78.29 dB over ten samples (``signoff sim``, commit dad1ca6). ``make image-ideal``: the model agrees with its circuit within 0.08 dB on six samples and within 0.012 dB with 20 ps of overlap (commit 85df0ce). ``make image-transistors``: 66.97 dB on the transistors against 66.68 dB on the model for the worst sample (doc/records.md, which also holds the scatter of the other samples and the followers' share).
   * - R3-1
     - Nothing showed the filter away from 4 MHz, though the code trimmed at 4 MHz must hold from f0 = 1 MHz to 5 MHz, where sharing and the gate edges change.
     - serious
     - The tuning bench runs the whole filter at 1 MHz and 5 MHz with the 4 MHz code, three tones in one run, and reads the bandwidth from the mean of the two side ratios (design notes, Tuning range).
     - Rows gain_f0_1mhz, gain_f0_5mhz (at least −3.5 dB), bandwidth_1mhz and bandwidth_5mhz (72 to 88 kHz) at every corner. Worst on the extracted core: 73.7 kHz at 1 MHz, slow_hot, and −2.75 dB at 5 MHz, fast_cold (``signoff sim signoff/punctra.toml tuning``, 2026-12-23).
   * - R3-2
     - The smallest break-before-make gap is at fast_cold, and mismatch of the drivers moves each edge, so a nominal run can hide an overlap.
     - minor
     - Five fixed-seed mismatch samples of phase_gap at fast_cold.
     - Row phase_gap_mismatch (at least 100 ps): 190.8 ps worst on the extracted core (``signoff sim signoff/punctra.toml phase_gap --corner fast_cold --samples 5``, 2026-12-23).
   * - R3-3
     - Every bench starts from .ic, so nothing shows that vcm, the outputs and the tone come up from a supply ramp with the capacitors discharged.
     - minor
     - ``make powerup`` ramps VDD to 1.08 V in 10 us at slow_cold with the clock running and releases reset after the ramp.
     - Recorded in ``doc/records.md``. The tone settles within 0.1 dB 19.0 us after the ramp. vcm stays 5.98 mV above VDD/4, outside the 1% band, because of the buffer's static offset (a recorded miss).
   * - R4-1
     - The four 100 pF capacitors hold 266,256 um² of MIM, and the kit's deck flags rule MIM.gR, a recommended total of 174,800 um² for a whole chip.
     - serious
     - C = 60 pF in sixteen 50 um units, 160,000 um² (92% of the figure for a chip). The legs grow by 1.74 (R0 26.35 kΩ, Ru 638 Ω) to keep the band.
     - DRC of ``signoff run signoff/punctra_core.toml`` (2026-12-23), and every whole-filter row on the extracted core.
   * - R4-2
     - Each 100 fF of Cp now costs 0.48 dB of gain (0.28 dB before). With Cp at its 150 fF row and the follower at its −0.6 dB row the block rows allow −3.24 dB, 0.26 dB from the limit.
     - minor
     - The extracted-core runs decide, not the block rows.
     - Rows gain_f0 and gain_f0_mismatch on the extracted core: −2.62 dB worst at fast_cold (filter_tone, 2026-12-23).
   * - R4-3
     - The band moves 5.1% per 100 fF of Cp at a held code, and the trim tones cannot see Cp. An error of 50 fF in the estimate outside the core moves silicon by 2.6%.
     - minor
     - Draw and extract the routes from the core to RTRIM and the followers before the model's Cp is frozen, and run model_trim at Cp ± 25 fF until then.
     - Rows trim_cp_low and trim_cp_high: the model trimmed with Cp 25 fF below and above its block run and the target unchanged gives 78.0 to 81.7 kHz (``signoff run``, 2026-12-23).
   * - R4-4
     - The band depends twice as much on f0: at 1 MHz with the 4 MHz code it is 74 to 76 kHz in the ideal circuit.
     - minor
     - The datasheet gives the bandwidth against f0 and says that the trim holds at 4 MHz.
     - The tuning rows (R3-1), and the datasheet's table of bandwidth against f0.
   * - R4-5
     - An overlap at one phase boundary reaches the 40 dB image limit at 22 ps instead of 30 ps.
     - minor
     - Keep the routed-skew limit of R2-1, which rules out overlap.
     - model_image prints the image with 10 ps and 20 ps of overlap at one boundary: 38.1 to 38.6 dB and 34.1 to 34.4 dB over the ten samples at slow_cold, against 58.7 dB worst with the drivers' gap (``signoff run``, 2026-12-23). The model and a hand estimate put the 40 dB limit near 12 ps of overlap.
   * - R4-6
     - The in-band output noise rises from 5.6 to 7.0 uVrms (kT/C of the smaller C).
     - minor
     - The datasheet's noise estimate from .noise uses the new C.
     - The noise bench (one phase held, .noise) and the datasheet's noise section.
   * - R4-7
     - MIM.gR counts the whole chip, so the macro leaves only 14,800 um² (about 22 pF) of cap_cmim to the rest of the chip.
     - minor
     - The datasheet states the macro's MIM area and its share of the figure for a chip.
     - The datasheet's layout section.
