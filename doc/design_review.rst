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
     - ``tests/test_loopcalc.py`` reproduces 4.31 MHz and 1.67 dB for the first values and holds 2.37 to 3.58 MHz
       and at most 1.36 dB for gain ±20 % and RC 0.75 to 1.3 with gm·R constant. Passes. The model bench's .ac form
       after the trim (``signoff sim`` model, schematic) gives 2.38 to 3.44 MHz and at most 1.25 dB at every corner
       and both fref; loop_bandwidth and loop_peaking met.
   * - R2
     - A 20 µA helper pump crosses over below the filter zero (10 to 16° of margin) and the cold start takes
       35 to 69 µs.
     - serious
     - Helper pump 200 µA and a sticky fll_act flag.
     - ``tests/test_loopcalc.py``: 60 to 65° at 60 to 150 MHz/V for 200 µA, and 10 to 16° for 20 µA on the first
       filter. Passes. Model cold starts lock in 18.24 to 23.52 µs at every corner and both fref (``signoff sim``
       model, schematic). The helper is not quiet within 5 µs at ss (5.04 µs at 98 MHz): after pull-in it holds the
       frequency but fires at its zone edge while C1 settles at R·C1, 0.96 µs at ss, so a time-out now goes on to
       the vctrl read instead of stepping the band (doc/failures.rst, cold start at ss).
   * - R3
     - One div16 count over 128 cycles is 12.5 MHz, so band search can end 53 MHz off and the part neither locks
       nor flags.
     - serious
     - Final 256-cycle comparison of two codes, band retry and CAL_FAIL.
     - Logic bench around the phase-domain model with pll_ctrl in d_cosim: a target 35 MHz below the searched
       band's preset point locks on the retry path in 27.5 to 28.2 µs over eight initial phases (logic_bench met,
       failures 0). The retry is taken on a vctrl read outside the window; a helper that is late but holds vctrl
       inside it goes on to the trim, because a band step there moved a good lock point away and ended the ss
       cold start in CAL_FAIL. The CI's model decks with that change lock at eight initial phases at every corner
       and both fref, and the retry case locks in 26.64 to 29.28 µs at ss.
   * - R4
     - The trim table cannot see Kvco at the lock point, so gain spreads 2.5:1.
     - serious
     - Read vctrl after the helper settles, Kvco table per band, ring-calibrated pulse widths, staggered
       varactor.
     - Kvco table per band and vctrl quarter, measured at tt by benches/trim_constants.py into the register reset
       values; vctrl read by level_comp; ring-timed pulse widths. The model bench trims with them at every corner
       and fref and meets loop_bandwidth and loop_peaking. With the constants from the corrected Kpd the trim picks
       codes 8 to 10 (tt), 4 to 8 (ss) and 12 to 14 (ff) over both fref, so ff at 98 MHz keeps one spare code at the
       top (pending pump-gain-codes).
   * - R5
     - The helper alone keeps every 64-cycle window at 64 counts, so lock can assert with a dead sampling pump.
     - serious
     - Lock needs phase_ok at every edge, count is taken per reference period, and error_ratio bounds the
       correction.
     - The planted fault ss_en_low (``tests/faults/ss_en_low.patch``, ss_en wired low in pll.spice) fails
       lock_correction_tt in signoff (caught in the clean-clone CI at 72ec908). The logic bench's dead-pump case (Kpd 0 in the model) never reads lock. The
       phase_ok window is 33 to 59 ps over corners against ±17 ps designed (pending phase-window).
   * - R6
     - The sampler's tracking lag was missing from the static phase error budget (11 to 16 ps at 100 fF).
     - serious
     - 25 fF holds, switch RC at most 3 ps at ss, sampling instant at the gate's threshold crossing.
     - The sampler bench logs the tracking lag at every corner and vctrl: 1.9 to 2.0 ps at tt and 2.8 to 2.9 ps
       at ss after the boosted switch gate (A1), with the instant on the boosted gate. static_phase_error: 5.87 ps
       worst of 30 samples (``signoff sim``).
   * - R7
     - A dead zone wider than the replica error allows puts the lock point outside it, so the helper fights
       the sampling loop.
     - moderate
     - Half-width 80 to 120 ps, replica within 40 ps.
     - The helper's quiet span is 330 to 337 ps at every corner (benches/coldstart_fits.py, 10 ps sweep of fll_pfd
       and fll_pump), more than an oscillator period, so a handover at the high end can lock one cycle over; two
       model runs at tt locked at 1036 ps, where the helper would fire every cycle with fll_en high. fll_en stays
       low whenever ss_en is high, so the helper delivers no charge in lock. Not met (pending case-r7).
   * - R8
     - A 0.5 MHz preset offset moves the ten-cycle trajectory by 24 % of the step.
     - moderate
     - The loop bench presets vctrl by secant runs to within 50 kHz and logs the offset.
     - The loop bench prints preset_offset_khz: +8.3 kHz at tt, −14.2 at ss and +2.3 at ff. ``make loop-case CORNER=tt`` runs the
       5 mV case, with the transistor runs 5 mV above the refined preset and the model at the preset: step_error_pct
       26.93 % (+50 ps start) and 26.01 % (−50 ps), above 20 % as the finding predicts, against 2.27 % for the
       nominal bench at tt (loop bench by hand and by ``signoff sim``, schematic). With the pump off the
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

Review of the first transistor loop and of the revised plan
-----------------------------------------------------------

A second review read the netlists, benches and CI after the loop first closed (A for the circuits, V for
verification, P for the plan) and a third read the revised plan (B). The failing cases are given in full in
the review itself; each row below gives the case in short, the fix and the test or run that covers it now,
with its status in this tree. All figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - A1
     - The hold node is 43 fF at ss, not 25 fF, so the held value lags the tank by about 6 ps (7.3 ps in the
       sampler bench with the aperture).
     - serious
     - Tracking lag at most 3 ps at ss by a boosted switch gate or a lower hold capacitance; comments
       corrected.
     - Sampler bench at every corner and vctrl (``signoff sim``): lag 1.9 to 2.0 ps at tt, 2.8 to 2.9 ps at ss,
       1.5 to 1.7 ps at ff by boosted switch gates; static error at most 5.7 ps; lowest held side +0.04 to
       +0.10 V at 60 ps. Met on the schematic. The boosted gate puts up to 1.89 V across a switch's gate oxide,
       above the 1.8 V nominal.
   * - A2
     - ss_pump pulls a fixed charge from vctrl every cycle (-0.8 to -2.7 fC over vctrl at ss), its tails leave
       saturation and Gm follows the hold common mode, not the resistor.
     - serious
     - Steering without a gap, both drains held at the dump node, tail headroom, Gm set by the degeneration
       within 10%.
     - ss_pump rebuilt as a degenerated PMOS pair folded into long NMOS sinks (pump bench at tt, ss, ff): Gm·R
       within 2.1 % over corners, Gm within 5.3 % over hold common mode 0.2 V to each corner's sampler maximum and
       vctrl; zero-input charge 0.45, 0.69 and 0.38 fC worst, open at ss, vctrl 1.35 V, code 15 (pending
       pump-zero-charge). static_phase_error 5.78 ps worst of 30 samples.
   * - A3
     - The varactor wells add 0.64 to 1.57 pF on vctrl to C2's 3 pF, so peaking reaches 1.8 dB at the spread,
       and the wells push 14.5 mV onto vctrl at start-up.
     - serious
     - The varactor's capacitance is designed into C2 per corner, and vctrl is held by vctrl_preset while the
       oscillator starts.
     - benches/varactor.py measures 0.76 to 1.91 pF from the oscillator on vctrl at tt, ss and ff; C1 70.9 pF and
       C2 2.2 pF. The model bench measures the capacitance beside C2 at each corner's lock point and carries it
       into its .ac form; loop_peaking met. vctrl held while the oscillator starts in the loop and sampler benches.
   * - A4
     - A 30-cycle settling run cannot show settling, because R·C1 is 0.6 µs.
     - serious
     - A settling run of at least 3·R·C1 on the fitted oscillator and dividers, in a bench of its own.
     - settle bench (its own [[bench]]): a run of 3·R·C1 at each corner's measured R·C1 (213 cycles at tt, 287
       at ss, 157 at ff) on the windowed fitted tank. First runs at pw code 12: 11.98 (tt), 11.74 (ss, by hand)
       and 13.59 ps (ff), a steady offset. The offset at ss was traced to helper pulses passing with fll_en low;
       with fll_pfd's outputs gated by fll_en the runs end at 2.01 (tt), 2.95 (ss) and 3.45 ps (ff), lock_settled
       met (``signoff sim`` settle, schematic).
   * - A5
     - The bias never starts at -40 C and 1.71 V, at tt and ss.
     - serious
     - A start-up that injects until the core conducts at every supply and temperature, then lets go.
     - Bias repaired: bias_startup met at all twelve points, 64 to 120 ns (``signoff sim`` bias at tt, ss, ff).
       ``make crossings`` then showed the oscillator itself dead at ss, -40 C, 1.71 V (open, pending
       crossings).
   * - V1
     - Ten mutations of the analysis code left all tests passing.
     - serious
     - The analysis moves into diasp/ functions with known-answer tests.
     - Analysis moved into diasp.startup, diasp.sampler, diasp.pump, diasp.tuning, diasp.spicelog,
       diasp.varactor and diasp.settle with known-answer tests (362 tests). The loop bench's ten-cycle figures
       use diasp.waveform. Not all ten listed mutations were rerun one by one.
   * - V2
     - lock_correction started only from +50 ps, and a pytest judged a figure that signoff judges.
     - serious
     - Ten cycles from +50 ps and from -50 ps; the dead pump becomes a planted fault.
     - The loop bench runs ten transistor cycles from +50 ps and from −50 ps and prints error_ratio, count and
       div_count for both. After the oscillator's tail filter was made to settle within nanoseconds of the start
       (doc/failures.rst): 0.716 and 0.689 at tt, 0.689 and 0.741 at ss, 0.617 and 0.690 at ff, 32 in every window
       (clean-clone CI at 72ec908). The dead pump is the fault ss_en_low: with it the same bench reads 0.967 and
       0.997 at tt (``signoff sim`` loop on a patched copy), and the CI's fault check catches it;
       tests/test_loop_cases.py is gone.
   * - V3
     - Kvco fell back to 100 MHz/V and the fitted oscillator had a typed-in output resistance.
     - moderate
     - Kvco from two forced points; a flat, garbled or wrong-signed slope fails the run.
     - benches/preset.py takes Kvco from vctrl ±50 mV in the chosen band and fails a flat, garbled or wrong-
       signed slope (tests in tests/test_settle.py); the typed-in fallbacks of the loop bench are gone.
   * - V4
     - README figures came from runs by hand, make corners wrote no record, datasheet not pending.
     - moderate
     - Figures quoted from named runs, make corners writes doc/corners.txt, datasheet listed as pending.
     - ``make corners`` writes doc/corners.txt and ``make crossings`` doc/crossings.txt, each naming its
       command and commit; datasheet listed in signoff/pending. README figures name their runs.
   * - V5
     - make installed into the system Python, and a missing corner or PDK_ROOT fell back silently.
     - moderate
     - A .venv from the system Python; SIGNOFF_CORNER and PDK_ROOT required.
     - The Makefile makes .venv from /usr/bin/python3; benches fail without SIGNOFF_CORNER or PDK_ROOT
       (benches/spicerun.py).
   * - V6
     - Each ngspice run had a 1800 s wall-time limit, and the loop bench chose its method by measured time.
     - moderate
     - Runs bounded by count only; the method fixed.
     - No wall-time limit on ngspice runs; each bench runs one way whatever its measured time.
   * - V7
     - The fitted oscillator took f0 at the start vctrl, not where f0 was measured.
     - serious
     - Anchor the fit at the measured point; compare fitted and transistor decks over the same ten cycles.
     - The settle bench's tank is anchored at the (vctrl, f0) point the preset measured. The fitted and
       transistor decks are not yet compared over the same ten cycles (pending fitted-compare).
   * - P1
     - The in-loop gain was 19 to 38% of the sampler bench's, so no code gave the design gain at ff.
     - serious
     - Remove the compression, raise the pump gain, run the loop at the trim's code.
     - The gap was in the measurement: the detector's charge was integrated across the tank's ripple on vctrl, which
       inflated Kpd about twofold, and the pump's gate opened before its mirrored half had settled. Charge windows now
       span whole tank periods, the gate opens about 0.45 ns later, and the trim constants come from the corrected
       Kpd (Tnom 240). The loop bench runs at codes 9, 5 and 13 (tt, ss, ff), corrects to 0.22 to 0.47 of the start
       in ten cycles, and the model over the same cycles, with the detector's static error, differs by 1.97,
       12.08 and 6.24 % of the step (clean-clone CI at fc852bc, schematic). ff at 98 MHz needs code 14, one spare code (pending pump-gain-codes).
   * - P2
     - CI could not approach 30 minutes (2 h 07 min on a loaded machine, time-outs).
     - serious
     - A CPU budget a bench, preset on the oscillator leaves, mismatch samples cut to what the row needs.
     - Clean-clone CI at fc852bc: 1889 s on 8 cores in all (spec checks 1226 s, faults 643 s); vco 177 to 214 CPU s
       a corner, sampler 133 to 154 a corner, loop 689 to 795 (KLU, 50 steps a cycle; was about 1320) against
       450, settle 475 to 631 against 480, model 249 to 352 a run against 120 (open, pending loop-budget).
   * - P3
     - The model's bridge edges are late by up to a time step, as wide as the dead zone.
     - serious
     - Helper modelled in the phase domain from the fll_pfd bench's charge against skew.
     - The model's helper works in the phase domain from a 17-point fll_pfd and fll_pump sweep at the corner; its
       charge matches the transistors within 3.0, 1.9 and 0.9 fC at the zone edges ±20 ps (tt, ss, ff). Bridge
       edges only count, and every bridge and d_cosim delay is set.
   * - P4
     - With the reference stopped, a register block on clk_ref never shows lol.
     - serious
     - Register block on its own pclk, with watchdogs and asynchronous reset in every domain.
     - pll_regs on its own pclk with sticky lol, watchdogs and asynchronous reset in every domain; the Icarus reset
       test reads 0 unknown outputs (logic_reset met). The logic bench around the model reads lock low and lol high
       over APB 0.19 µs after the reference stops and 0.49 µs after the oscillator stops. bringup_loss_of_lock
       pending.
   * - P5
     - A forward count of all 16 pulse codes takes about 14 µs.
     - serious on the retry path
     - Binary search with reciprocal counting of at least 350 ns a code.
     - pw_trim: binary search with reciprocal counting of at least 350 ns a code; the trim takes 1.9 to 2.4 µs in
       the model cold starts.
   * - B1
     - Feeding the varactor gates through resistors puts 2.4 to 5.9 pF and a pole on vctrl.
     - serious
     - The wells stay on vctrl and the varactor's capacitance is designed into C2.
     - The wells stay on vctrl and their measured capacitance is designed into C2 (A3).
   * - B2
     - A flipped Kvco sign would break the slope check, the band retry and the pump polarity.
     - gone with B1's fix
     - Kvco keeps its sign; the slope check is finite, nonzero and of the vco bench's sign.
     - Kvco keeps its sign; benches/preset.py requires the vco bench's sign (KVCO_SIGN) and a finite nonzero
       slope.
   * - B3
     - With the reference or the oscillator stopped, lock kept its last value.
     - serious for the flags
     - lock clears asynchronously from any loss-of-lock source; each clock watched from a surviving domain.
     - lock clears asynchronously from every loss-of-lock source; logic bench around the model: reference stopped,
       lock low and lol high over APB in 0.19 µs; oscillator stopped with the reference running, 0.49 µs
       (logic_bench met).
   * - B4
     - A four-step search returns an end code untimed.
     - moderate
     - Five measurements, the nearer bracketing code, a sticky trim-range bit.
     - Five measurements, the nearer bracketing code and a sticky trim-range bit; unit bench sets it 30 % beyond
       each end and clears it 3 % inside, and the logic bench's trim targets 30 % beyond each end lock at code 15
       and 0 with the bit set.
   * - B5
     - The loop bench could not hold its budget with the settling run inside it.
     - serious for the 30-minute aim
     - The settling run is its own bench with fewer steps a cycle.
     - settle is its own bench with KLU, 246 to 299 steps a reference cycle and 1.6 to 3.1 CPU s a cycle; 481 to
       751 CPU s a corner against 480 (pending loop-budget).


Review of the drawn sampler pair
--------------------------------

Drawing sspd and ss_pump and simulating their extraction in every bench that includes them found the cases
below. Figures name their runs; "extraction" means Magic's capacitance-only netlist of the GDS that
layout/sampler.py draws.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - L1
     - The schematic's estimated wire loads were too small for the drawn pair. The first extraction gave 16 fF
       on the boosted gate and 7.5 fF on each held side against 8 and 3 fF, so the boost fell from 2.18 to
       2.03 V at tt and the tracking lag rose from 2.2 to 3.7 ps at tt and 2.9 to 4.9 ps at ss (sampler bench,
       ``signoff sim`` at tt and ss).
     - serious
     - Booster, the devices on the boosted gate and the lift devices placed next to the switches so that boost
       stays in one channel; booster capacitors 110 fF instead of 90 fF.
     - Boost 2.15 V at tt and 2.11 V at ss (``signoff sim``). With the gate straps later moved below the sources
       (L7), the clean-clone CI at 52feabc reads a lag of 3.2 to 3.4 ps at tt, 4.3 to 4.4 ps at ss and 2.7 ps at
       ff against the 3 ps aimed at in A1 (open, pending sampler-lag). The static error on the extraction stays
       within 6.9 ps at every corner and vctrl (sampler bench) and 4.7 ps in the pair bench.
   * - L2
     - Magic gives a device whose source and drain are one node the whole node's diffusion, so the four lift
       devices repeat the switches' drain area on each held side (5.2 µm² for their own 1.24 µm²).
     - moderate, pessimistic
     - Kept as extracted; the lag above includes it.
     - The ss run at vctrl 0.85 V repeated by hand with those four devices set to their own area lags 3.5 ps
       instead of 4.0 ps.
   * - L3
     - The noise budget named the sampler buffer's devices by their schematic names, which the extraction
       renumbers, so the model bench would fail on the drawn pair.
     - serious for the jitter row
     - The buffer stages are found by their gate and output nodes (``diasp.noise.stage_devices``).
     - Known-answer tests in tests/test_noise.py; the model bench's jitter estimate runs on the extraction.
   * - L4
     - The settle and loop benches found the sampling switch as the one device between vco_p and hold_p, but the
       extraction gives it as parallel fingers.
     - serious for the lock rows
     - The switch is the set of devices between those nodes, which must share one gate.
     - tests/test_settle.py (fingers on one gate pass, fingers on two gates fail).
   * - L5
     - The planted half-width transconductor patched only the schematic; with the layout keys set, the benches
       would simulate the unchanged drawing and the fault would no longer reach the loop.
     - serious for the fault
     - layout/sampler.py draws each device from the schematic's sizes, and the fault's build step draws the
       copy's GDS again.
     - pump_half_width in signoff/diasp.toml with ``build = "python3 layout/sampler.py build/gds"``, later
       replaced by loop_filter_c1_quarter (K4).
   * - L6
     - The model bench's band walk stopped after three runs at ss and 102 MHz, with the target midway between
       bands 3 and 4 (20 MHz from each against half steps of 18.6 and 18.9 MHz), after the drawn tank load
       moved the bands.
     - serious for the model rows
     - With the target between two neighbouring bands, the nearer serves; four oscillator runs at most.
     - Model bench at ss, 102 MHz, on the extraction.
   * - L7
     - On the first drawn pump, Kpd at the short pw codes collapsed (0.39 against 1.32 µA/rad at code 4, ss,
       102 MHz), so loop_bandwidth fell to 0.78 MHz there. The steering lines carried 46 to 52 fF of wiring
       behind a NOR and a NAND of 0.5 to 2 µm devices, and every gate strap ran beside its drain strap.
     - serious
     - Gate straps below the sources, the steering gates one row under the transmission gates, the NOR and
       NAND twice as wide.
     - Model bench at ss on the extraction: Kpd 1.62 and 1.30 µA/rad at 98 and 102 MHz, bandwidth 2.81 and
       2.58 MHz, peaking 0.79 and 0.83 dB (``signoff sim``, met).
   * - L8
     - On the extraction the loop bench's model fell 23.3 % off the transistors at ff from the −50 ps start,
       because its sine detector, fitted within ±30 ps, overstated the charge where the pump's input pair runs
       short of headroom.
     - serious for model_agreement
     - The model's detector is the measured charge against error over about −60 to +60 ps.
     - Loop bench in the clean-clone CI at e4dbc3f: 16.57 % (tt), 12.40 % (ss), 2.25 % (ff), met.



Review of the corners, the model and the drawn pair
---------------------------------------------------

A review of the tree that closed the corners and drew the sampler pair read the netlists, benches, logic and
model, and its clean-clone CI on 8 cores (3,635 s, 308 CPU minutes). The findings and their state follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - K1
     - pll_seq holds ``en`` high in reset and in every state, so under a power-on reset the tail timer of
       vco_core never sees an edge and the tail gate charges through 8 MΩ (about 50 µs to threshold). Every
       bench raises ``en`` at t = 0 and holds the timer with a bench switch.
     - serious
     - ``en`` low in reset and IDLE, raised by the CTRL start, with PRESET covering the bypass; benches raise
       ``en`` with a real edge.
     - Open, with the flow and bring-up work (pending en-in-reset).
   * - K2
     - phase_comp's thresholds are a vdd divider centred at 0.548 V while the held common mode is 0.45 to
       0.72 V, so the window is ±33 to ±59 ps and phase_ok is true at 42 to 76 % of phases, on the falling
       crossing too.
     - serious
     - Thresholds referred to the held common mode, ±17 ps at every corner, and the falling crossing
       rejected.
     - phase_comp compares each held side, through a follower and a matched resistor carrying a mirrored
       20 µA, against the other side, so its thresholds ride on the held common mode. Sampler bench at 0543514
       (``signoff sim``, pair extracted, phase_comp schematic): phase_window_ps 15.94 (tt), 18.25 (ss) and
       14.46 (ff) against the project's row of at most 20, met; phase_ok true at 19 to 23 % of phases. The logic
       bench's dead-pump case uses 18.25 ps. Open: the falling crossing is still accepted, since nothing the
       sampler holds tells it from the rising one (pending phase-falling-crossing), and the window is centred on
       zero held difference rather than the lock point (pending phase-window-centre).
   * - K3
     - The extraction's nominal static error at ff is 6.82 ps (1.25 V) against 2.36 ps on the schematic; with
       the 1.74 ps σ of the mismatch samples at tt that is about 12 ps at 3σ.
     - serious
     - Remove the layout asymmetry; a make target runs the mismatch samples at the worst nominal corner.
     - The offset at ff came from the pump output's coupling to the two steering lines (3.60 and 1.84 fF),
       which swing in opposite directions at every steering edge. Differential pairs and the pump output are
       now routed between ground shields (dfa2f4e). Sampler bench on the extraction (``signoff sim``, pw code
       12): ff −1.13, −1.77 and −2.88 ps (was −5.95, −5.40 and −6.82), but ss +8.48, +7.81 and +7.20 ps (was
       +5.28, +4.76 and +4.67), because the coupling had been hiding part of the tracking lag. The margin under
       mismatch is not met at ss (pending mismatch-ff, sampler-lag).
       ``make mismatch CORNER=ss VCTRL=0.45`` runs the 30 samples at a named corner and vctrl outside CI and
       writes doc/mismatch_<corner>.txt with its command and commit; at ss and 0.45 V the 30 samples read 7.02 ps
       mean, σ 1.49 ps and 10.16 ps worst (doc/mismatch_ss.txt), over the 10 ps that the row asks at tt.
   * - K4
     - The pump's Kpd goes as Gm to the 0.24 to 0.33, not as the degeneration sets it, so the planted
       half-width transconductor moves Kpd only 13 to 18 % and Kpd spreads ±12.7 % (σ) over mismatch at tt.
     - serious
     - Degeneration dominant within the gate pulse, matched devices sized for Kpd; the fault replaced by a
       slip that moves a model row clearly.
     - Six pump designs were tried and none taken (failure note on the pump's degeneration): on the schematic
       Kpd reads 2.103, 2.107 and 2.135 µA/rad with R at 1, 0.8 and 1.25 times, since the pair starts each pulse
       from the state the tank's swing leaves it in. Under mismatch (8 seeds, by hand) Kpd spreads ±12.8 %,
       3.2 % of it from the pump's own devices and most of it through the bias block and the tank amplitude.
       The sampler bench prints kpd_ua for each mismatch sample, judged by the project's row kpd_spread (at
       most 0.06 σ/mean); 30 samples read 13.0 % at tt and 0.85 V and 11.4 % at ff and 1.25 V
       (doc/mismatch_tt.txt, doc/mismatch_ff.txt). Open (pending pump-degeneration, diasp:spec:kpd_spread).
       The fault is now loop_filter_c1_quarter, C1 at 10 of its 39 tiles, which raises the model's peaking to
       3.448 dB at tt and 98 MHz (``signoff sim`` on a patched copy)
       against at most 1.5; the pump's comment no longer claims R sets the gain.
   * - K5
     - The pair bench drives the drawn pair from typed-in numbers of a schematic run of older circuits.
     - serious
     - ref_buffer and pulse_gen from their schematics at the trim's code, the tank a stated stimulus.
     - The pair bench drives the extracted pair with ref_buffer and pulse_gen from their schematics, at the pw
       codes that the trim's arithmetic (diasp/trim.py) picks from the ring run and the peak detector, with the
       tank a stated stimulus at both ends of the oscillator's range (0.90 V at 0.70 V common mode, 1.20 V at
       0.90 V). ``signoff sim`` after dfa2f4e: worst static error 3.74 (tt), 6.89 (ss) and 4.71 ps (ff), met;
       127 to 143 CPU s a corner against 90 (pending pair-budget). Closed.
   * - K6
     - The model is B-sources throughout, and its detector is one sine slope a corner scaled by pulse width.
     - serious
     - Verilog-A oscillator and filter, XSPICE dividers, pll_ctrl in d_cosim, the helper in the phase
       domain, and the sampler's charge against phase as tables at two or three codes.
     - The filter and the oscillator are Verilog-A (model/loop_filter.va, model/phase_oscillator.va, built by
       OpenVAF) in the .ac loop and the cold start, with the same figures to six digits. The detector is the
       sampling pump's charge a reference cycle against phase over a whole oscillator period, from one stepped
       sampler run in the model bench at the trimmed pw code (six phases) and at a code three steps toward the
       middle (four phases), interpolated in ring width for the logic's code. clk_div is an XSPICE d_fdiv
       counting the bridged div16 edges. The ten-cycle model of the loop bench runs on the same deck's
       oscillator, filter, table and pump lines with its codes fixed, and the logic bench on the same deck with
       the design values tabulated. Model bench by ``signoff sim`` on main after both changes (drawn pair
       extracted): cold start 23.16 and 20.52 µs at tt, 23.04 and 22.98 µs at ss (98 and 102 MHz).
       Open (pending model, detector-carry, detector-first-cycle): two codes, not three; each stepped cycle
       carries 5 to 8 % of the charge of the cycle before; the first stepped cycle reads apart at ss; ring_div
       is a bridged square wave of the ring's phase, not a counter.
   * - K7
     - QUALIFY gives up after 16 windows and goes to RELOCK, which clears the retry count, so a loop that never
       qualifies laps for ever and never reads FAIL.
     - serious for bring-up
     - Count failed qualifications since the last lock and go to FAIL after the retry limit.
     - Open, with the flow and bring-up work (pending qualify-fail).
   * - K8
     - pw_trim computes the product, a 25-bit compare and the decision in one clk_ref cycle, about 13.1 ns of
       logic on the ss library against 9.80 ns.
     - serious for the flow rows
     - Accumulate at each ring edge, or register the product.
     - Open, with the flow work (pending trim-timing).
   * - K9
     - The logic bench's retry case ran with no charge step at the helper's zone edge, and four open notes in
       doc/failures.rst had no pending row.
     - serious
     - The 4 fC case in the logic bench; the retry case on the measured helper curve at each corner; a
       pending row for every open note.
     - Logic bench at tt (``signoff sim``): the 4 fC case locks in 28.44 µs after one retry, a gating case.
       The model bench runs the retry case on the measured bands and fll_pfd curve at every corner and fref:
       the band search is offset so that it keeps the nearest band whose lock point lies outside LOCKCFG's
       vctrl window with its neighbour toward the middle inside it, and the run must read lock after exactly
       one retry (retry_locked, a row of this project). ``signoff sim`` model on main: 25.62 and 27.42 µs at tt
       (a faster band at 98 MHz, a slower one at 102 MHz), 28.44 and 27.24 µs at ss. Every open note has its
       row.
   * - K10
     - No test covered the model's measured-table branch, and a pytest asserted the logic_reset row.
     - serious
     - Known-answer tests of the table branch; the duplicate row test removed.
     - tests/test_step.py (a linear table equal to the sine's slope, a doubled and a flipped table, a bent
       table held past its ends); the row test removed, its mutant half kept. Closed.
   * - K11
     - tests/cases held two 45 kB bias transients of superseded circuits and a recorded noise run.
     - moderate
     - Synthetic records made by the tests, the noise record made at test time from its deck.
     - tests/test_startup.py and tests/test_noise.py. Closed.
   * - K12
     - doc/registers.rst disagrees with pll_regs.sv on reset values and the AMP row.
     - moderate
     - The table generated from the RTL's defaults.
     - Open, with the bring-up work (pending register-table).
   * - K13
     - The README called the loop bench's vctrl gate what vctrl_preset does in the product.
     - minor
     - Call it a start-in-lock stimulus.
     - README and the loop bench's comment. Closed.
   * - K14
     - The clean-clone CI took 308 CPU minutes, which a 2-core machine cannot finish within 120 minutes.
     - serious
     - Tank started near its amplitude by a kick, shared transients, fits cut to what the model reads, the
       settle deck's steps cut.
     - The clean-clone CI at 7e0f56a took 223 CPU minutes and 2810 s on 8 cores, after the loop bench's probe
       run went, fll_pfd's replica line came to rest with fll_en low and the spur bench took KLU, and with the
       model's detector tables and retry case added (README, Results). The clean-clone CI at 5d0ef5e took 200
       CPU minutes and 2436 s (308 and 3,635 s before). The
       vco bench reads each code from a neighbour's settled state in one ngspice process (375 to 155 CPU s at
       tt), the loop bench starts 30 ns before its first edge and stops a quarter period after its last, the
       model bench's fits are cut to what it reads and start from settled states, and the sampler bench uses
       KLU; the kick alone did not shorten any start, because the tail, common mode, peak detector and bank
       nodes take 20 to 30 ns. The settle deck's steps were not cut: its cost is Newton iterations in the
       reference-clocked blocks (phase_comp 18 %, fll_pfd 16 %), not steps. Open: 223 against 160 CPU
       minutes (pending loop-budget and the rows it names; each bench's CPU minutes in the README).
   * - K15
     - The README gave the vctrl ripple through Kvco as the PLL's reference spur, leaving out the sampler's
       direct kick on the tank, and named no output load.
     - moderate
     - Both stated in the README.
     - README. Closed.
