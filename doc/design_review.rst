Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the requirements and the plan only. They worked concrete cases through it and reported the faults below, each with the case that fails. A second review of the plan added R2-1 and R2-2. The table keeps the result: the failing case, its severity, the fix, and the test or run that covers it. Where the part that a test needs is not built yet, the finding names the open item of ``signoff/pending`` that holds it.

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
     - Tcl tests of the bandwidth (79.98 kHz for 3.98 us) and of the trim. Every filter_tone run prints its code and expected bandwidth (codes 5, 14 and 27 at slow, typical and fast in the clean-clone CI run of 2026-12-22). The model_trim rows wait for the model (``model``).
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
     - switch_rsw prints cp_ff at every corner. The extracted core's Cp against 100 fF waits for the drawn core (``drawn_core``), and the model's Cp for ``model``.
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
     - The logic bench that starts from every state and resets at random cycles waits for ``logic_bench``.
   * - R2-1
     - Skew between the routed phase outputs (150 ps of ph0 falling after ph1 rising) turns the 100 ps gap into a 50 ps overlap, about a 2.4% image at 20 kHz offset. d_cosim switches every output at the same instant, so no bench sees it.
     - serious
     - The routed flow must report the rise and fall arrivals of ph[3:0] at slow and fast and fail when the skew exceeds a quarter of the smallest driver gap. The model adds the routed delays to its phase skew.
     - Waits for ``logic_flow`` and ``model``. The drivers' own gap is at least 228 ps (phase_gap at fast_cold, same CI run), and at least 214.5 ps over five mismatch samples at fast_cold (``signoff sim signoff/punctra.toml phase_gap --corner fast_cold --samples 5``, 2026-12-23).
   * - R2-2
     - The production trim never ran on transistors, so an error in its target would pass bandwidth_trimmed, which trims and measures the same model.
     - serious
     - ``make trim-transistors`` runs the same Tcl trim on the transistor filter at typical, fits the response at the chosen code and measures both −3 dB points.
     - Recorded in ``doc/records.md``.
