Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirement and the plan.
Each finding below names the case that failed, how serious it was, the fix taken into the plan, and the test
or run that now covers it, with its status in this tree. R1 to R9 come from the first review, C1 from a second
reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - A filter designed for a 3 MHz crossover gives a 4.3 MHz closed-loop bandwidth with 1.7 dB of peaking
       (Kpd 6 µA/rad, 5 kΩ, 40 pF, 2.5 pF, 100 MHz/V), so no gain passes both loop rows.
     - serious
     - Crossover 2 MHz: R 10 kΩ, C1 60 pF, C2 3 pF, Kpd 2.1 µA/rad.
     - ``tests/test_loopcalc.py`` reproduces 4.31 MHz and 1.67 dB for the first values and holds 2.37 to
       3.58 MHz and at most 1.36 dB for gain ±20 % and RC 0.75 to 1.3 with gm·R constant. Passes. The model's
       .ac rows are not built yet (pending).
   * - R2
     - A 20 µA helper pump crosses over below the filter zero (10 to 16° of margin) and the cold start takes
       35 to 69 µs.
     - serious
     - Helper pump 200 µA and a sticky fll_act flag.
     - ``tests/test_loopcalc.py``: 60 to 65° at 60 to 150 MHz/V for 200 µA, and 10 to 16° for 20 µA on the
       first filter. Passes. Model cold starts are not built yet (pending).
   * - R3
     - One div16 count over 128 cycles is 12.5 MHz, so band search can end 53 MHz off and the part neither locks
       nor flags.
     - serious
     - Final 256-cycle comparison of two codes, band retry and CAL_FAIL.
     - Logic not built yet (pending, case-r3).
   * - R4
     - The trim table cannot see Kvco at the lock point, so gain spreads 2.5:1.
     - serious
     - Read vctrl after the helper settles, Kvco table per band, ring-calibrated pulse widths, staggered
       varactor.
     - Logic and model not built yet (pending). The varactor sections and the ring mode of pulse_gen are built.
   * - R5
     - The helper alone keeps every 64-cycle window at 64 counts, so lock can assert with a dead sampling pump.
     - serious
     - Lock needs phase_ok at every edge, count is taken per reference period, and error_ratio bounds the
       correction.
     - The planted fault ss_en_low (``tests/faults/ss_en_low.patch``, ss_en wired low in pll.spice) must fail
       lock_correction_tt in signoff. A run by hand gave an error ratio of 1.46 at tt. The model case is not
       built yet (pending).
   * - R6
     - The sampler's tracking lag was missing from the static phase error budget (11 to 16 ps at 100 fF).
     - serious
     - 25 fF holds, switch RC at most 3 ps at ss, sampling instant at the gate's threshold crossing.
     - The sampler bench prints lag_ps beside static_error_ps at every corner: 2.5 ps at tt and 7.3 ps at ss,
       over the 3 ps of the budget (open). static_phase_error is met: 5.7 ps worst of 30 samples.
   * - R7
     - A dead zone wider than the replica error allows puts the lock point outside it, so the helper fights
       the sampling loop.
     - moderate
     - Half-width 80 to 120 ps, replica within 40 ps.
     - ``benches/fll.py`` prints the half-widths per corner. The handover run needs the model (pending, case-r7).
   * - R8
     - A 0.5 MHz preset offset moves the ten-cycle trajectory by 24 % of the step.
     - moderate
     - The loop bench presets vctrl by secant runs to within 50 kHz and logs the offset.
     - The loop bench prints preset_offset_khz: 40 kHz at tt and 46 kHz at ss. ``make loop-case CORNER=tt`` runs the
       5 mV case; its check against the model needs the model (pending, case-r8). With the pump off the
       oscillator still drifted 0.8 MHz from the preset, from the varactor wells' start-up charge on vctrl
       (doc/failures.rst).
   * - R9
     - CI did not close (about 56 minutes on 8 cores).
     - moderate
     - Phase-domain model, one ramp a code, a short settling run, CPU time logged.
     - Every bench logs CPU seconds and steps; the loop bench logs CPU seconds a reference cycle (25 at tt).
       The first whole CI run took 46 minutes of signoff on 8 cores, with the tests beside it. Its ff loop
       run hung in an operating point and was stopped by hand, so a full run takes longer.
   * - C1
     - Dead output buffers pass sign-off: every lock row reads the tank or the divider, so buffers that swing only
       a few hundred millivolts into 200 fF plus wire at ss, 3.264 GHz, would not be seen.
     - serious
     - The ten-cycle transistor run also counts cycles on outp and outn, accepting a cycle only where the output
       crosses 20 % and 80 % of vdd both ways, in windows midway between the output's own edges. Every count is
       printed under loop.count, so the worst one is judged.
     - Loop bench at every corner; ``benches/outbuf.py`` checks one buffer alone at 3.264 GHz into the same load
       (swing_ok 1 at tt, ss and ff).
