Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.
Runs before the sampler pair was drawn are of the schematic; the entries under Layout and later say which runs
simulate the extraction.

Oscillator and loop
-------------------

Tank common mode too high for the sampling switch
   The first core balanced its pairs with an lvt PMOS pair three times wider than the NMOS pair, so the tank sat
   at 1.22 V (loop bench, tt, preset runs). With its source there, the lvt NMOS sampling switch carried only
   3 µA with its gate at vdd, and the switch threshold could not be found. The sampler, the CML divider and the
   peak detector had been designed for a 0.8 V tank. The core now has a regular pfet pair (W=155, L=0.25) that
   carries 1.9 mA at about 1 V of Vsg and a wider lvt NMOS pair (W=480). The tank sits at 0.81, 0.78 and 0.87 V
   at tt, ss and ff (vco bench, centre code), and L=0.25 makes the PMOS threshold follow the supply across
   corners.

Regular-Vt pairs starved the tail
   With regular-Vt pairs, Vgs of the NMOS plus Vsg of the PMOS used the whole supply and the tail sat at 0.07 V
   in triode. The NMOS pair is lvt and wide, which leaves the tail 0.25 to 0.30 V while oscillating.

Varactor bias that inverted the channel
   A pfet varactor with its body at vdd or at its tap either inverted outside the window or had a U-shaped C-V
   curve. The gate now rests at its tap, the nwell is on vctrl and source and drain are on vss, so each section
   only moves between accumulation and depletion.

Frequency drift after start-up
   The varactors rectify the tank swing into their bias taps. With a 20 µA and then a 100 µA tap ladder the taps
   recovered with a time constant of about 20 ns, so the frequency kept rising by 4 MHz between 20 and 150 ns
   after start-up (open-loop oscillator run at tt). The preset runs measured it 5 MHz below where it then
   settled, and the first ten-cycle run drifted 15 ps a cycle. The ladder now draws 300 µA, the drift after
   40 ns is about 0.1 MHz, and the loop bench lets the oscillator run 40 ns before the first reference edge.

Oscillator start-up kick
   An ``.ic`` across the tank does not start the oscillator because the coil shorts it at DC, and a forced
   1.1 V and 0.5 V start stopped ngspice at 46 ps with "Timestep too small". The benches now start it with a
   small current pulse into one side of the tank.

Kvco below 80 MHz/V at the window ends
   Kvco at the centre code is 90 to 112 MHz/V at tt but falls to 74 MHz/V at the top of the window at ss and
   79 MHz/V at the bottom at ff (vco bench). This is the shape of the outer varactor sections and is still open.
   No locked row bounds Kvco; the gain trim reads it from the per-band table.

Start-up charge on vctrl (open)
   When the oscillator starts, the varactor wells, whose body is vctrl, push about 40 mV onto C2, which then
   spreads into C1. With the sampling pump off, the ten-cycle run drifted 2.5 ps a cycle, about 0.8 MHz above
   the 40 kHz that the open-loop preset runs left (loop bench, ss_en low, tt). The varactor also puts a 2f ripple
   of about ±13 mV on vctrl. An RC between vctrl and the varactor wells, or holding vctrl until the first
   reference edge, would remove both.

Loop gain below the sampler bench's
   At pw code 8 the sampler bench gives 2.4 µA/rad, but in the loop the error decayed as for about 1.2 µA/rad
   (fitted-oscillator run at tt against the loop equations), and the first ten-cycle run on transistors only
   reached an error ratio of 0.78. At a 50 ps error the hold pedestal pulls one held side below ground, which
   compresses the sample, and the varactor wells add about 1.3 pF to C2. The loop bench now runs at pw code 12.
   The gain trim of the logic will have to take this into account.

Lock at ss and ff (closed)
   With pw code 12 at every corner, the 30-cycle transistor runs settle to 6.8 ps at tt but 11.4 ps at ss and
   17.7 ps at ff, and ff corrects only to 0.82 of its start in ten cycles (loop bench by hand, final netlists).
   At ss the error dips to 3.6 ps and climbs back toward a static offset near 11 ps, against 5 ps from the
   sampler bench alone, so leakage onto vctrl at 125 C is suspected. At ff the pump gain is lower and the loop is
   slow. This is the first recorded attempt at these rows. The gain trim of the logic is meant to raise the pw
   code at ff. Closed by the trim and the later pump and sampler repairs: lock_settled reads 0.85 (tt), 3.40
   (ss) and 2.87 ps (ff) on the settle bench and lock_correction is met from both starts at every corner (loop
   bench), in the clean-clone CI at e4dbc3f with the extraction.

Operating point at ff
   At ff the whole PLL's operating point failed with gmin and source stepping, and the transient operating
   point had not finished after 15 CPU minutes. Removing the bias, the oscillator, the divider or the peak
   detector each made it converge. ``.option rshunt=1e12`` fixed the first preset run but not a later one at
   another vctrl. ``rshunt=1e10`` with a nodeset of 0.1 V on the oscillator's tail converges in every run, and
   loads no node by more than 0.2 nA.

Start-error sign in the loop bench
   The first ten-cycle run started at -36 ps instead of +50 ps, because the reference was moved the wrong way
   and the probe run had the sampling pump off while the real run had it on. Both are fixed, and a test checks
   the delay's sign.

vco bench over its time in CI
   The first vco bench ran one ngspice process a code with a 96 ns ramp, about 19 CPU s a code on an idle
   machine and 85 on a loaded one, so a clean-clone CI timed it out. Its readings were also low by the start-up
   drift and the ramp's lag. Each code now starts afresh at each end of the control window, is read after
   18 ns of settling, then ramps to the other end in 4 ns, all sixteen codes in one deck for each end. That is
   141,440 steps and 143 to 174 CPU s a corner (vco bench, ``signoff sim`` at tt, ss and ff).

vco bench unsettled and over its CPU budget (closed)
   With the drawn sampler pair the bench took 392 to 457 CPU s a corner in the clean-clone CI at e4dbc3f
   against its 240 s, and 374.6 CPU s and 157,280 steps at tt by ``signoff sim`` at 9fc3ff3. Two thirds of
   each 22 ns run was start-up, and the held ends were still rising 1.8 to 2.2 MHz from one ten-cycle window
   to the next. The start-up kick was not the cause, since the tank reaches its amplitude within 3 ns (a kick
   sized to the amplitude gave the same drift). The slow part is the tank common mode and the tail moving from
   their operating point to their oscillating values (0.74 to 0.82 V and 0.11 to 0.33 V at tt, code 8), which
   drags the varactor gates' coupling capacitors and the tail gate with them. Code 8 held 45 ns from rest
   read 4.0 MHz above the bench's reading and was still rising. Each run now starts its tank common mode and
   tail from an ``.ic`` at the values that its neighbouring code settled to, with a kick to the neighbour's
   amplitude, after one 20 ns run of code 8 from rest. It is read over the last ten cycles of an 8 ns hold,
   and it fails unless frequency and amplitude move under 0.25 MHz and 1 % between the halves of those cycles.
   That gives 90,643 steps and 206.9 CPU s at tt, 194.9 at ss and 214.4 at ff (``signoff sim`` at 5687e37).
   Running each end's sixteen codes in one ngspice process, which sets the bank code and the start as
   parameters before each run, saves parsing the models again (0.6 CPU s a deck): 169.2 CPU s at tt, 169.4 at
   ss and 191.6 at ff with the same figures (``signoff sim`` at 2079003). The frequency moves at most 0.20,
   0.15 and 0.19 MHz between the halves of the held cycles at tt, ss and ff, against the 0.25 MHz allowed. The
   readings rise by 3.7 MHz at the low end (f_low_ghz 2.9295 to 2.9333 at tt) and 6.8 MHz at the high end
   (3.5372 to 3.5440), and overlap_steps falls from 1.668 to 1.614, because the old readings were low by
   their unsettled drift. What remains is a slow fall of about 0.5 MHz from the varactor gates and taps
   settling through their resistors: code 1 at the low end reads 0.5 MHz above the same start held 30 ns,
   where the old bench read 6.2 MHz below it.

First-cut filter against the varactor's capacitance
   With the capacitance on vctrl measured at every corner (0.76 to 1.91 pF from the oscillator, plus 0.12 to
   0.15 pF from the other blocks; varactor bench at tt, ss and ff), C1 60 pF and C2 3 pF give 1.44, 1.77 and
   1.65 dB of peaking at tt, ss and ff for gain ±20 %, past the 1.5 dB row (diasp.loopcalc). With C1 at 60 pF
   no C2 between 0.6 and 3 pF gives both at most 1.36 dB and at least 2.36 MHz. A grid search over R, C1 and C2
   chose C1 70.9 pF and C2 2.2 pF with R 10 kΩ: 2.98 MHz and 0.90 dB at nominal, and 2.34 to 3.59 MHz with at
   most 1.37 dB over gain ±20 %, RC 0.75 to 1.3 and the whole capacitance range (open: the budget's 2.36 to
   3.57 MHz and 1.36 dB are missed by about 0.7 %, since the gain and RC spread alone fill that box; the locked
   rows' 2.25 to 3.75 MHz and 1.5 dB hold).

Varactor well junction outside the schematic (open)
   The pfet model carries the varactors' source and drain junctions but not the nwell to substrate junction,
   about 0.08 to 0.13 pF on vctrl. The kit's combined model library does not hold the ps2nw diode, so the
   varactor bench adds it from the kit's parasitic diode model for an estimated 540 µm² well with 157 µm of
   edge, and the schematic does not carry it yet.

Settling run too slow on the fitted deck
   The first fitted deck cost about 3,200 steps a reference cycle, as much a step as the transistor deck. The
   settle bench now drives the tank exactly only within one oscillator period of each sampling instant (a
   windowed Verilog-A tank anchored where f0 was measured), with 2 ps steps within ±60 ps of the instant and up
   to 200 ps outside, and dividers as B-sources from the tank phase: 242 to 287 steps a cycle. It still takes
   726 to 880 CPU s a corner against 480 (settle bench at tt, ss and ff), because each step carries the booster
   sspd and the idle helper PFD and comparator on transistors (open).

Work of the settling run a reference cycle (open)
   At tt the settle bench took 758 CPU s against its budget of 300 (settle bench, ``signoff sim`` at 9fc3ff3,
   extraction of the sampler pair): 165 in the preset, 24 in the ring run, 9 in the two probes and 560 in the
   settling run of 213 reference cycles. That run takes 250 time points and about 1,080 Newton iterations a
   reference cycle. Three quarters of the deck's time is the load of its 733 MOSFETs, none of them in the tank
   or the dividers, at about 2 ms an iteration. The same deck run three times took 26 to 32 CPU s for the same
   iterations, so the bench now logs its iterations beside its CPU seconds.

   Ten-cycle copies of the tt deck, each with one part removed, show where the iterations go. The window and
   its fine steps take 27 %, the blocks clocked by the reference 54 %, the fitted divider edges 9 % and the
   rest 11 %. phase_comp alone takes 18 % and fll_pfd 16 %. The helper PFD is idle, but its replica line
   follows ref_clk whatever fll_en is. The solver steps over each divider edge in one step, and the edge then
   rings on the divider's 50 Ω output. The blocks clocked by the reference and the window alone account for
   about 450 of the 560 CPU s, so cutting steps elsewhere cannot bring the bench within 300. At ss and ff the
   settling run takes 1,088 and 2,002 iterations a reference cycle over 287 and 157 cycles, and the bench
   969 and 788 CPU s (``signoff sim`` at 81330b7), so a cycle at ff costs nearly twice one at tt. On
   ten-cycle copies of the ff deck, removing the fitted dividers, fll_pfd or phase_comp each saves 39 to 48 %
   of the iterations.

   Tried and dropped, each on ten-cycle copies of the tt deck unless another run is named:

   - A window made inside the fitted tank as a function of time, with no breakpoints and a step bound that
     stops at each opening. The whole run at tt (``signoff sim`` at 07a21f5) took 2 % fewer steps (52,608
     against 53,744), and settled_ps moved from 0.85 to 1.19 ps, because the steps just after each closing
     grew longer.
   - A 1 ns maximum step outside the window. The time points stayed the same and more of them were
     rejected, and the errors moved by 0.13 ps.
   - The reference as a source with no breakpoints, on top of that window. It took 6 % fewer time points than
     the window alone but 1 % more iterations, and the instants moved by 0.46 ps.
   - Steps bounded at 20 or 40 ps through the busy spans after each reference edge. This took 30 % or 6 % more
     iterations, and vctrl after ten cycles moved by 160 to 180 µV.
   - Divider edges resolved at 25 ps steps, bounded from the fitted tank's phase. This took 13 % more
     iterations at tt and 19 % fewer at ff. vctrl after ten cycles moved by 11 µV at tt and by 147 µV at ff,
     against the loop's own 13.8 and 16.0 mV, so at ff the way the divider edges are stepped reaches vctrl.
   - The preset started by the loop bench's kick with its first window at 30 ns instead of 40 (whole run at tt,
     ``signoff sim`` at 2d7f60b with that one call changed). The bench took 597 CPU s instead of 689,
     but the fitted oscillator moved (preset offset 49.9 kHz, Kvco 98.97 MHz/V), the run started 57.3 ps from
     lock and settled_ps read 4.14 ps instead of 0.85, because the preset's frequency is still drifting at 30 ns
     (failure note on frequency settling after a kicked start).

   settled_ps moves by about 0.3 ps with the steps after each window closes, which is the numerical
   uncertainty of the figure under this step control.

   With fll_pfd's replica line and core at rest while fll_en is low (Replica line running with the helper off)
   the settling run at tt took 1,011 Newton iterations and 252 steps a reference cycle against 1,147 and 267
   (``signoff sim`` settle at tt, schematic, build/cpu_settle1 at b4ea8ba against build/cpu_settle0 at
   a96daea). The bench took 662 CPU s against 661 and its settling run 467 against 478, because the machine's
   load raised the cost of an iteration from 1.94 to 2.15 ms. settled_ps read 3.27 ps against 4.36 ps, with a
   start error of 60.27 ps against 45.73 ps. The probe had timed the instant with the tank at rest, where it
   read 12.4887 ns against 12.5036 ns, while in both settling runs the first instant fell at 12.499 ns. So the
   anchor moved with the netlist, the start moved with it, and the error still creeps by about 0.05 ps in ten
   cycles at the end of the run. The baseline's settling deck with only fll_pfd swapped, on the baseline's
   anchor, started at 45.68 ps and read 4.55 ps, with 222,750 iterations against 246,211 (9.5 % fewer) and
   55,321 steps against 57,331 (ngspice by hand, 512 CPU s). At one start the two cells differ by 0.20 ps,
   which is within the figure's numerical uncertainty.

   The probe now times the instant with the tank running in its window, anchored on the probe at rest. The
   bench then started at 48.40 ps and read 4.43 ps, 0.07 ps from the baseline, with 1,030 iterations and 256
   steps a reference cycle (10 % and 4 % fewer than the baseline), 483 CPU s in the settling run and 672 CPU s
   in all (``signoff sim`` settle at tt, schematic, build/cpu_settle2 at 51cc83a).
   The start is still 1.6 ps short of 50 ps, because the probe's tank runs at the phase set from the probe at
   rest.

   Ending the run once its error has settled was not tried on a whole run. In the baseline run the largest
   error over ten cycles comes within 0.1 ps of the figure only from cycle 175 on, and an exponential through
   the tail (about 66 cycles) puts the 213-cycle figure itself about 0.15 ps short of the settled value. A
   criterion that keeps the figure within 0.05 ps would stop near cycle 195 and save about 8 % of the run (read
   from build/cpu_settle0's errors).

   ``option bypass=1`` on the fitted deck, probes and settling run alike. On twenty-cycle copies of the tt deck
   with the gated cell it took the same iterations (22,753 against 22,796) in 39.6 CPU s against 57.9, and the
   errors moved by up to 0.39 ps in the tenth cycle and 0.09 ps in the twentieth (ngspice by hand). The whole
   bench at tt then took 526 CPU s against 672, the settling run 359 against 483 with 1,023 iterations and 255
   steps a reference cycle, but settled_ps read 4.58 ps against 4.43 ps from a start of 48.64 ps against 48.40
   (``signoff sim`` settle at tt, schematic, build/cpu_settle3 against build/cpu_settle2 at 51cc83a). Not kept,
   because the figure moved by 0.15 ps.

Sampling instant on the wrong node
   With the boosted sspd the switches are gated by the booster's node, not samp, and timing the instant on samp
   read a lock at −56 ps at tt. The settle and loop benches now find the gate of the one switch between vco_p
   and hold_p in the sspd netlist. The booster charges in the first hold, so the first reference cycle is left
   untimed.

Static offset in the settling run (attempt 1)
   The first settling runs, at pw code 12, end on a steady offset of 11.98 ps at tt, 11.74 ps at ss and 13.59 ps
   at ff against 10 ps (settle bench; ss by hand, since its signoff run reached the bench's 15 minutes), while
   the sampler bench puts the static error at 1.9 to 5.7 ps. The cause is not found yet.

Static offset in the settling run (attempt 2)
   At the loop bench's code 8, with the repaired oscillator core and helper PFD, the settling runs end at
   10.08 ps at tt, 12.53 ps at ss and 15.77 ps at ff (settle bench, ``signoff sim`` at each corner). The offset
   grows where the loop gain is lowest (ff), which points at a charge per cycle that the pump must cancel rather
   than at the sampler's own lag; the pump's zero-input charge at the boosted sampler's hold common mode (0.35 to
   0.45 V, below the pump bench's range) is the next suspect.

Static offset in the settling run at ss (attempt 3)
   After the tail-filter change the ss settling run ended at 42.03 ps at pw code 0 (clean-clone CI at 72ec908).
   With the charge read over whole tank periods, the regenerated trim constants and the later gate it runs at
   code 5 and ends at −18.51 ps, still falling by about 0.06 ps a cycle after 288 cycles, while tt and ff end at
   −2.27 and −3.33 ps (settle bench, ``signoff sim`` at each corner). The sampler deck at the same band (6), vctrl
   (1.047 V) and code reads +6.10 ps of static error at ss, so about 12 ps come from the settling deck itself
   (the two benches count the error with opposite signs; at tt, band 6 and code 13 they agree within 0.4 ps).
   The blocks beside the pump on vctrl (helper pump, preset, level comparator, filter) draw 0.3 nA at 125 C, so
   leakage is not the cause. The same deck with the fitted tank's window open for the whole run (the sampler
   tracking the full tank between samples) ends at −17.23 ps, so the window is not the cause either. A 26-cycle
   run of the deck with an ammeter in each block's vctrl branch shows the pump alone carrying the charge that
   holds the offset (the helper pump, preset and level comparator 0.03 fC a cycle together). The transistor loop
   bench's ten cycles at ss (+49.8 to +18.3 ps and −48.4 to −18.7 ps) are symmetric within 0.4 ps, which points at
   a small static error on the whole transistor PLL, so the fitted deck's pump conditions at ss differ from the
   transistor oscillator's in a way not found yet (the fitted and transistor decks are still to be compared over
   the same cycles, pending fitted-compare).
   The cause was then found in the helper (see "Helper pulses with fll_en low at ss"). With fll_pfd's outputs
   gated by fll_en the settling runs end at 2.01 ps (tt), 2.95 ps (ss) and 3.45 ps (ff) (settle bench,
   ``signoff sim`` at each corner, schematic).

Preset with the sampler static
   The preset on the oscillator leaves held samp high. With the boosted sspd that leaves the main switch gates
   near vdd minus a threshold and the dummy off, and the PLL's oscillator then ran about 3 MHz from the preset.
   Clocking the sampler through the reference receiver in the preset moved its reading 7.6 MHz at tt, but the
   sampler's load then depends on where the free-running reference samples the tank, so the ten-cycle run
   drifted 15 ps a cycle the other way. The loop bench now reads the offset in the whole PLL with the pump off
   over four reference cycles and moves vctrl by the preset's Kvco before its ten-cycle runs.

Operating point of the whole PLL at ff
   With the boosted sampler and the rebuilt pump, ngspice found no operating point for the whole PLL at ff:
   gmin and source stepping failed and the pseudo-transient start ran for over 30 minutes, with the pump off and
   on, and with the old and the new oscillator core alike (runs of the loop bench's decks, op only). Nodesets on
   the tank at its common mode helped one deck and not the other. A 100 MΩ rshunt got the pump-off deck through
   and a 10 MΩ rshunt both at the preset's vctrl, but in the clean-clone CI run the pump-on probe at ff, at a
   vctrl 22 mV lower, failed again and ran past the bench's minutes. The loop bench now writes the pump-off run's
   operating point (wrnodev after 2 ps) and gives it to the pump-on decks as nodesets. With it the ff probe
   converged at once and ran in 196 CPU s (loop bench functions by hand at ff); a whole loop run at ff through it
   has not been made yet. The 10 MΩ shunt draws under 0.1 µA from vctrl, and the pump-off frequency run, which
   carries the same shunts, takes their pull out of the preset.

Static error under mismatch after the rebuild
   In the clean-clone CI run at 293cc19, one of the 30 mismatch samples of the sampler bench at tt (sample 18)
   read +12.49 ps of static error and another 8.10 ps, against 10 ps, while the same bench without mismatch
   gave 1.7 to 6.4 ps at every corner and vctrl. In sample 18 about 10 fC a cycle at zero input had to be
   cancelled. The cause was mismatch in the pump's own current mirrors, not headroom and not the sampler: the
   pump alone (DC, 30 seeds, bias included) had a zero-input current spread of 2.17 µA (worst 6.34 µA), the same
   at a hold common mode of 0.2, 0.3, 0.4 and 0.7 V, while the sspd's held difference spread only 1.3 mV (0.1 to
   0.2 ps). With Gm near 28 µA/V, 1 µA of offset reads about 2 ps, and the offset also pushed the output node
   0.2 V off the dump through the smallest steering gates. Removing one block's mismatch at a time on sample 4
   gave 6.82 ps with everything, 4.60 without the pump's and 3.61 without the bias's (through the pump's
   sink-to-tail ratio). Attempts, each with the sampler bench at the corners and the 30 samples or sample 4:

   1. A folded pump at 10 µA branches: offset spread 0.26 µA, but Kpd fell to 1.26 to 1.70 µA/rad and tt read
      -5.92 ps, from a 270 MHz mirror pole.
   2. Mirror W=8 L=0.5, sinks L=2: offset spread 0.42 µA, static error within 5.7 ps at the corners, but Kpd
      28 % low at tt and a 3.01 ps lag at ss.
   3. A lower degeneration (36 kΩ): only 4 % more Kpd, because the source node's time constant limits it.
   4. 20 µA branches and a 2 µm² pair: Kpd restored, offset spread 0.59 µA, 30 samples 6.82 ps worst.
   5. The sink line from a copy of the tail device and NMOS steering gates three times wider: sample 4 at
      4.96 ps; a triode bias device at W=1.7 keeps the folding cascode saturated at vctrl 0.35 V at ss.
   6. The PMOS steering gates back at the smallest width for vctrl 1.35 V: the 30 samples read 0.18 to 5.78 ps
      (``signoff sim`` sampler at tt with 30 samples), kept. The corners read 1.1 to 2.7 ps (tt), 4.7 to 5.8 ps
      (ss) and 0.9 to 2.0 ps (ff) by hand, and the pump alone now spreads 0.56 µA (worst 1.14 µA).

   The zero-input charge at ss, vctrl 1.35 V and code 15 is 0.69 fC against 0.5 fC (open), and the 30 samples
   average +2.9 ps against +1.1 ps nominal, which is not explained yet.

Hold gate kick
   The bench gate that holds vctrl while the oscillator starts (W=4 and 8, L=0.5, 100 ps edges) put about
   14 mV onto vctrl when it let go. A minimum gate with 1 ns edges holds as well and puts under 1 fC there.

Frequency settling after a kicked start
   A kick across the tank sized from the preset's swing (2.24 pC for 1.089 V at tt) sets the swing at once, but
   the frequency settles no sooner than after the old small kick. On the oscillator leaves at band 7 and vctrl
   0.790 V (tt, schematic, runs by hand with the bench's deck, 10 ns windows) the frequency rose by about 15 MHz
   after either start and was still 0.85 MHz low 31 ns after it and 0.24 MHz low after 41 ns, with a time
   constant near 8 ns. The swing pumps the closed bank switches' nodes by about 50 mV and the varactors' gates
   and taps by about 20 mV, and these settle through their 50 kΩ and 5 kΩ resistors. Initial conditions on
   those nodes at their oscillating means did not help, because the kick itself moved them by 20 to 30 mV and
   the frequency then started 3.4 MHz high and settled the other way. In the whole PLL the old 2 fC kick already
   reached the swing within about 5 ns (pump-off frequency run, loop bench at tt), so the 40 ns start was spent
   on this settling and not on the swing. A whole running state does settle at once: the same leaves run for
   80 ns wrote every node voltage (wrnodev) and the coil current, and a second run started from them with uic,
   no kick and no timer switch read 14.80 to 14.97 MHz above 3.2 GHz over its first four 10 ns windows, against
   15.01 to 15.14 MHz in the first run after 50 ns (tt, by hand). The loop bench does not start from such a
   state yet, because its later runs differ from any earlier one in vctrl, the pump enable and the pw code. It
   now starts 30 ns before the first reference edge (see Loop bench over its CPU budget).

Loop bench over its CPU budget (open)
   The loop bench took 1231 CPU s at tt (``signoff sim`` at 9fc3ff3, schematic, build/loop_before, with other
   benches sharing the machine): preset 196 in four runs, pump-off frequency run 221, ring 21, probe 99, the two
   ten-cycle runs 297 and 328, detector 69. Its budget is 12 CPU minutes (720 s) a corner. Attempts:

   1. A kick from the preset's swing, the first reference edge and the preset's first window at 30 ns instead of
      40 ns, a settling check on each run's swing, and every run ending a quarter reference period after its
      last timed edge instead of 0.5 or 0.7: 956 CPU s at tt (commit 186b437, build/loop_after): preset 109 in
      three runs, frequency 149, ring 18, probe 87, ten-cycle runs 251 and 267, detector 75. Against the 40 ns
      start the error ratio moved from 0.3490 to 0.3517 (+50 ps) and from 0.3807 to 0.3793 (−50 ps), the start
      errors from 49.94 to 49.97 ps and −48.65 to −48.62 ps, power from 22.78 and 22.80 to 22.81 and 22.84 mW,
      step_error_pct from 16.57 to 16.45 %, the preset's Kvco from 98.7 to 99.3 MHz/V and its offset from 5.8 to
      30.5 kHz (the preset now stops at a different Newton step), and the refined vctrl from 0.78224 to 0.78261 V.
      count, div_count, the pw code (9), the trim target (234) and the amplitude code (6) are unchanged. Kept.
   2. The same at 20 ns (build/loop_after20, stopped after the first ten-cycle run): the preset's Kvco read
      107.0 MHz/V, because the drift differed between its two windows, and the +50 ps run started at 48.4 ps and
      corrected to 0.342, with its first cycle 1.1 ps faster than at 40 ns. Rejected.

   With the 30 ns start the bench took 1019 CPU s at ss (preset 145 in five runs, frequency 163, ring 15, probe
   87, ten-cycle runs 264 and 272, detector 72; build/loop_after_ss) and 965 CPU s at ff (preset 161 in five
   runs, frequency 140, ring 19, probe 87, ten-cycle runs 250 and 253, detector 55; build/loop_after_ff), both
   ``signoff sim`` at 186b437 on the schematic. Every row of the bench is met there: error ratio 0.207 and 0.644
   at ss and 0.147 and 0.418 at ff, power 20.47 and 25.64 mW, step_error_pct 16.35 and 5.12 %, 32 in every
   count. No 40 ns run was made at ss or ff to compare with.

   3. A start from a running state of the whole PLL, tried on the pump-off deck at tt by hand (refined vctrl
      0.78261 V, code 8): a run without reference edges wrote every node (541 .ic lines) and the coil current
      after 45 ns, and a second run started from them with uic, the coil's ic altered, no kick and no timer
      switch. ngspice ran it without complaint, but the frequency, in 10 ns windows aligned to the reference,
      still rose from −0.15 to +0.22 MHz over the next 40 ns and the offset read +227 kHz, against −0.41 to
      +0.07 MHz and +116 kHz for the 30 ns kicked start. The state at 45 ns had not settled either, so a
      running-state start needs a state written later, with the reference running, and shared by several runs.
      Not taken into the bench.

   The two ten-cycle runs alone take about 520 CPU s of whole-PLL transient, so 600 s at tt cannot be reached by
   the start alone. The preset's CPU also depends on how many Newton steps it takes (three to five runs here).

   4. The probe run (the whole PLL up to its first timed sampling instant, 6,849 steps, 59 to 96 CPU s a corner in
      the clean-clone CI at 5d0ef5e) is gone. The pump-off frequency run starts the same way and times the same
      first instant, so its error there, moved by the frequency that the retuned vctrl takes out from t = 0
      (diasp/waveform.py ``error_after_retune``), places each run's reference. ``signoff sim`` loop at tt on the
      schematic (build/loop_noprobe, with four other benches sharing the machine): the starts read +49.71 and
      −48.72 ps (+49.91 and −48.52 with the probe), the error ratios 0.349 and 0.231 (0.349 and 0.229),
      model_agreement 17.95 % (18.01 %), power 22.94 mW, 32 in every count, and each ten-cycle run the same
      22,971 and 22,955 steps. The bench took 814 CPU s against 797 in the CI, since its ten-cycle runs took 265
      and 227 CPU s for those same steps on the shared machine (205 and 210 in the CI). Kept.
   5. fll_pfd's replica line and core at rest while fll_en is low (Replica line running with the helper off).
      At tt the bench took 979.6 CPU s against 1012.6 on a96daea run just after it on the same machine
      (``signoff sim`` loop at tt, schematic, build/cpu_loop1 at 2afee16 and a copy of a96daea): ten-cycle runs
      275 and 266 against 286 and 288, probe 88 against 91, with the same time points in every run. The error
      ratios read 0.229 and 0.349 against 0.229 and 0.349, the start errors 49.93 and −48.51 ps against 49.91
      and −48.52 ps, step_error_pct 17.96 against 18.01 %, and power 22.57 to 22.59 mW against 22.92 to
      22.94 mW. Kept with the cell, but the saving is within the machine's load spread.
   6. The pump-off run beside the ring run, then the two ten-cycle runs beside the detector run, each an ngspice
      run of one thread. This shortens the wall time, not the CPU seconds. ``signoff sim`` loop at tt on the
      slower host (edc9689, extracted pair, host otherwise idle) took 1096 s of wall time for 1794 CPU s and read
      the same error ratios (0.349 and 0.233), power (22.57 mW) and step_error_pct (18.50 %) as the CI at
      a5d4c27. In the clean-clone CI at edc9689 the bench took 1443 to 1739 s of wall time for 2407 to 2717 CPU s
      a corner. Kept for the wall time. The CPU budget is still missed.

Bias and helper loop
--------------------

Fingered mirror devices
   ngspice picks the model bin by the total width but evaluates each finger, so a W=4 nf=2 L=1 mirror stopped
   with a fatal model error and W=16 nf=8 gave 5 % more current than eight W=2 units. Mirrors are now unit
   devices repeated with the kit device's m.

``mult`` on kit devices
   The kit's ``mult`` only feeds the mismatch term and does not scale the device. ``m`` is used instead.

Long pfet at ss
   A pfet of W=0.42, L=20 stops at ss with a fatal model error. The start-up pull-up uses L=16.

Helper pump kickback
   Switching the 200 µA sources at their own source terminals dumped about 130 fC of channel charge a pulse, with
   a -370 µA spike. The sources are now steered, with matching dummies in the bias diodes.

Early divider edge lost by the helper PFD
   At tt the down charge fell off as div came earlier (3.4 fC at 100 ps of skew). The pump's 0.8 pF bias nodes
   took about 50 ns to settle after fll_en rose. The bias diodes now stay on and fll_en switches the sources.

Dead zone drifting with corner
   Ramps alone gave a half-width of 68 ps at ss. Matching the detector chain's gate count to the zero-skew pulse
   made the half-width flat: 88 to 113 ps over tt, ss and ff (helper PFD bench).

Comparator at low input
   A single NMOS StrongARM latch decided wrongly at 0.45 V. A PMOS latch now takes the lower half of the ladder.

Helper pump mismatch at ss (open)
   At ss the up source runs out of headroom near vctrl 1.35 V at 1.71 V, so up and down differ by 26.8 % over
   the control window (helper PFD bench, static pump runs). It is 7.9 % at tt and 6.7 % at ff.

Step at the dead-zone edge (open)
   Slow, heavily loaded detector gates swallow pulses under about 100 ps, so the charge jumps from 0 to about
   15 fC at the zone's edge. A NAND2 gate and a tapered chain shrank the step but did not remove it.

Comparator decision at ff (open)
   At ff the PMOS latch of level_comp decided once wrongly with 23 mV between input and threshold (peak bench).
   Offset or kickback is suspected and has not been fixed.

Preset settling (open)
   vctrl_preset cannot settle vctrl in 0.5 µs: R·C1 alone is 0.6 µs. From 0 V the error is 75 mV at 1.5 µs at
   tt (preset cell, own run). The cold-start sequence has to assert preset with en, or the filter needs a preset
   on its zero node. This belongs with the logic and the model.

Bias stuck at -40 C and 1.71 V
   The start-up device sat between pcore and ncore. Running at -40 C and 1.71 V, pcore is 0.36 V below ncore, so
   at power-up the device shorted the two core gates at about 0.6 V, where the release sense could not beat its
   0.7 µA pull-up. The bias held a third stable state with 0.51 µA on nbias, none on pbias and 27 µA from the
   supply (bias bench, tt, -40 C, 1.71 V). The kick now pulls pcore to vss. It only adds loop current, so no
   state remains between off and running, and it starts at all twelve corner and range points in 64 to 120 ns
   (bias bench, ``signoff sim`` at tt, ss and ff).

Replica line running with the helper off
   fll_pfd's divider latency replica, 27 stages from ref_clk, and the core behind it switched every reference
   cycle while fll_en was low, drawing supply current and adding work to every locked-loop run. The replica's
   first stage is now a NAND with a clock gate, a latch that follows fll_en while ref_clk is low and holds it
   while ref_clk is high, because the sequencer changes fll_en just after a rising ref_clk and a plain gate
   would cut or delay the edge in flight. The same latched enable holds both core latches clear, because with
   the reference side at rest the core's logic would leave dn set from the next div edge until fll_en rose,
   with its ramp then free to fire. With fll_en stepped 0.5 ns after a ref_clk edge, only the edges after the
   next low half of ref_clk reach the core, and the first of them lags the settled ones by 0.43 ps (tt),
   0.15 ps (ss) and 0.80 ps (ff), so the replica is settled from the first edge it passes. The edge that
   clocked fll_en is no longer compared, so the helper starts one reference cycle later than before. The replica delay grew
   by 2.1, 3.9 and 1.1 ps to 724.4, 967.9 and 574.0 ps, and the charge of every swept cycle is within 0.3 fC
   of the ungated cell, with the dead-zone half-widths within 1.1 ps (92.4/111.4 ps at tt, 112.0/117.4 ps at
   ss and 79.4/87.8 ps at ff) and the pump slopes within 1 µA (fll bench by hand at tt, ss and ff, schematic,
   commit b4ea8ba, against the same bench on a96daea). With fll_en low and ref_clk and div at 100 MHz the cell
   now draws 309.3 µA against 373.2 µA, of which 298.2 µA between edges in both (fll_pfd alone, bench inverters
   on its inputs, ngspice by hand at tt, schematic).

Helper sweep moved by the reference load
   The clock gate adds 2.2 µm of gate width on ref_clk, and the fll bench's buffers then delayed ref_clk 6.9 ps more
   than div, so every swept skew landed 7 ps early. Near the zone's edges the charge steps by about 15 fC
   (Step at the dead-zone edge), so the first sweep of the gated cell read half-widths of 97.5 and 92.5 ps
   against 92.8 and 111.2 ps although its charge against skew was unchanged. The bench now measures the
   buffers' lag on both nodes in its replica run and moves the sweep's sources by the difference.

A bias bench that passed a wrong state
   The first bias bench judged settling alone, so the stuck bias above, settled at 0.51 µA, would have counted
   as started. The bench now fails unless both lines settle within 0.5 to 2 times the design current and the
   kick has let go.

Sampler and pump
----------------

Tracking lag at ss
   The first sampler's hold node was about 43 fF at ss, not the 25 fF of its comments, and its switches had
   about 0.27 V of overdrive with a 0.8 V tank, so it lagged 7.3 ps with the aperture (sampler bench, ss). The
   switch gates are now boosted to 1.17 to 1.26 vdd while tracking by a 90 fF capacitor precharged while the
   switches hold, the switches are narrower (W=24) and the hold MIM is gone (about 40 fF in all). The lag is
   1.9 to 2.0 ps at tt, 2.8 to 2.9 ps at ss and 1.5 to 1.7 ps at ff, and the static error at most 5.7 ps at
   every corner and vctrl (sampler bench, ``signoff sim`` at tt, ss and ff).

Slow boosted gate fall
   A thick-oxide pulldown driven from sampb let the boosted gates fall 200 ps late at 35 mV/ps, so the switches
   lagged 8 to 33 ps, and a cascode in its place loaded the boosted node so the gates stalled at 1.35 V. The
   gates are now emptied through an nfet with its gate at vdd into the buffered falling edge itself.

Aperture with the gates driven from samp
   Falling at about 55 mV/ps straight from samp, the gates froze the held value 8 to 10 ps before the threshold
   crossing (+10.7 ps of static error at tt, 0.45 V). A local two-inverter buffer now drives the booster.

Held side below ground
   The boosted swing on the smaller hold pulled the lower held side to −0.07 V at a 60 ps error at ss. Lift
   devices driven one inverter after the buffered edge now pull both sides back up once the switches are open,
   and the lowest side stays at +0.04 to +0.10 V (sampler bench, every corner).

Sampler bench time step and reference period
   The static error read 1.6 ps low at 6 ps steps and 4.2 ps low at 8 ps (tt), so the bench steps at 5 ps, where
   4 and 5 ps agree within 0.01 ps. With a fixed reference period the still-settling oscillator turned 39 ps
   phase steps into 53 ps, so the bench now pauses after each cycle, measures the period and places the next
   reference edge on its phase target. One mismatch sample stopped with "Timestep too small" exactly at the
   analysis stop time, so runs now end at a pause short of it.

Sampling pump tails out of headroom at ss
   pbias has about 0.3 V of overdrive at ss and 125 C, so tails copied from it could not stay saturated with
   their sources at 1.40 V on a 1.71 V supply, and Gm followed the hold common mode. The tails now mirror their
   own wide diode fed by an nbias unit, with no enable switch in series. Gm·R now moves 4.7 % over corners and
   Gm at most 6.2 % over hold common mode 0.7 to 0.9 V and vctrl 0.35 to 1.35 V (pump bench, tt, ss and ff).

Dump follower off at the ends of the control range
   The first dump follower had regular-Vt loads, which drove its input into triode at vctrl 1.35 V at ss, so
   dump sat 29 to 37 mV from vctrl, worth up to 0.6 fC a cycle. With lvt loads and longer devices it follows
   within ±9 mV.

Starved pump cascodes at ff
   Cascode bias from plain diodes left the mirror devices at 0.09 V of Vds at ff, the output resistance fell to
   about 0.9 MΩ and the zero-input current reached ±0.6 µA. A half-size copy of the cascode over a triode device
   now biases them at every corner, and the smallest transmission gates cut the edge charge (0.27 fC worst at
   tt, pump bench).

Zero-input pump charge at ss, code 15 (open)
   At ss and code 15 the charge per cycle at zero input is +0.55 fC at vctrl 0.35 V and −0.47 fC at 1.35 V,
   against 0.5 fC (pump bench, ss). About 0.16 µA flows while the gate is open because the NMOS cascode is near
   its edge at 0.35 V, and about 0.2 fC comes from the dump follower's offset times the output node's
   capacitance. Up to code 12 it stays under 0.5 fC, and ss needs codes 5 to 9. Longer follower devices saved
   only 0.05 fC and added capacitance on vctrl.

Pulse steps not geometric (open)
   pulse_gen's code steps run from 4 % to 21 % at tt instead of 12 %, and at ss codes 7 and 8 are within 2 %
   of each other (pump bench, pulse widths). A 21 % step alone gives up to ±10 % of gain error after the trim.

Pass-gate capacitor switches in pulse_gen
   NMOS switches only passed up to vdd minus a threshold, so the width code barely moved the width. PMOS switches
   with inverted bits fixed it.

Starved delay stage in triode
   The starving device, gated at vdd, sat in triode and gave a slow RC tail. A resistor-referenced constant
   current replaced it.

phase_comp clock at ss
   A long-L delay device gated at vdd never fired within the hold at ss. A res_high_po RC delay (2.9, 3.7 and
   2.2 ns at tt, ss and ff) replaced it.

Pump charge offset
   Switching the pump outputs at their sources put 2 to 4 fC a cycle onto vctrl, 5 to 10 ps of static error. The
   currents are now steered to a dump node held at vctrl by followers.

Time step at a reference breakpoint
   ngspice stopped with "Timestep too small" at the reference's falling breakpoint with a 2 ps maximum step. A
   maximum step of 1.5 ps or 3 ps runs.

Charge per cycle read across the tank's ripple
   The tank's ripple on vctrl drives about 100 µA peak of displacement current through the pump's input (the dump
   follower's gates and the steering junctions) at the tank's frequency. The sampler bench and the model bench's
   detector run integrated the pump's current over windows cut at arbitrary tank phases, which left up to about
   ±3 fC a cycle: a stepped run at tt, code 2, read 5.2 fC at −10.8 ps but 4.4 fC at −27 ps. Kpd came out about
   twice the loop's (1.85 against 0.45 µA/rad in that run), so the trim constants put the codes too low and the
   in-loop gain at tt was about 40 % of design, which is the review's finding P1. Each charge window now starts
   and ends on a rising tank crossing, so the ripple's charge cancels.

Pump gate opened before the held sides settled
   With the windows over whole periods, the charge at 29 ps was 3.4, 7.3 and 14.1 fC at codes 4, 8 and 12 (gate
   pulses of 0.43, 0.72 and 1.16 ns), a dead time of about 0.23 ns, and halving the degeneration resistor moved
   Kpd at code 8 by −1 % (stepped sampler runs by hand, tt, vctrl 0.85 V, band 7). A probed cycle showed why. The
   held sides step about 0.3 V in common mode as the switches close and the lift devices act, the pump's mirrored
   half and its source nodes settle over 0.3 to 0.5 ns, and the gate opened about 0.3 ns after the sampling
   instant. The transient also left most of the static error (+8.5 ps at ss, code 8). pulse_gen's start delay now
   has 35 fF a stage instead of 9 fF, so the gate opens about 0.45 ns later. Kpd at code 8 rose from 1.43 to
   1.78 µA/rad at tt and from 1.49 to 1.92 at ss, and the static error fell from 3.2 to 2.3 ps (tt) and from 8.5
   to 5.3 ps (ss). Doubling the pump's currents with half the resistor gave 2.8 µA/rad at code 8 but 6.4 ps of
   static error at ss, so it was not taken. The sampler bench now reads 1.89 to 2.84 ps at tt (30 mismatch
   samples up to 5.52 ps, ``signoff sim`` sampler), 3.94 to 4.61 ps at ss and −0.81 to 2.36 ps at ff (the bench
   run by hand), all at code 12.

Spur bench held off its static error
   The spur bench places each reference edge so that the held phase sits where the pump's charge per cycle is
   zero. Its first control script read that charge from the sampling instant to mid-cycle and from the first
   tank crossing after the instant's lead, so it missed the 0.4 to 1.1 fC that moves when the sampler starts to
   track (4 to 7 ns after the instant) and cut into the hold edge's own spike. The held cycles then sat 2.6 ps
   below the static error with +1.2 fC a cycle, and that charge alone put about 100 µV of ripple at fref, which
   doubled the fundamental (171 against 50 µV, tt, code 9). The script now reads each cycle up to 1.2 ns before
   the next instant and from the tank crossing nearest the instant's lead, as the Python analysis does, and each
   held cycle with the pump on moves the next by its own charge. The instant still lands up to 0.4 ps either
   side of where its edge was aimed (the solver at 5 ps steps), so the held cycles carry under 0.1 fC on average
   and the bench accepts 0.5 fC a cycle and 1 ps from cycle to cycle. At ss (code 5) the charge bends between
   the stepped pair, −0.33 fC at +10.8 ps and +4.80 fC at −8.9 ps, so their line crosses zero at +9.6 ps while
   the held cycles settle at +5.0 ps, and the first version failed its check against that line. The static error
   is now read from the held cycles, and the pair gives only the slope and its sign.

Spur bench over its CPU budget (open)
   The spur bench took 282 to 318 CPU s a corner in the clean-clone CI at e4dbc3f against its 180 s, and
   235.5 CPU s at tt by ``signoff sim`` at 9fc3ff3: 101.5 s in the two lock point runs, each starting the
   oscillator from rest and waiting 40 ns, 18.3 s in the ring run and 109.8 s in the ripple run (12.3 reference
   cycles, about 11 ns of them start-up). The ring run and the ripple run's cycles were not changed. Attempts,
   with lock point runs of the bench's own, each ``signoff sim`` spur at tt unless named:

   1. The first run from rest with 20 ns before its first window, the second started from the first one's
      settled tank common mode, tail and peak detector with a kick to its amplitude, and its first window 6 ns
      after the start: 192.5 CPU s (lock point 64.4 s), but the peak detector's output dips for about 20 ns
      after such a start, so it read 0.709 V against 0.800 V, the trim chose pw code 10 instead of 9, and
      spur_dbc moved from −77.16 to −77.77 dBc (Kvco 95.15 against 98.84 MHz/V). Not kept.
   2. The same with 20 ns before the first window of either run: 208.0 CPU s (lock point 79.5 s) with
      spur_dbc −77.26 dBc, kickback −78.58, pump −94.07 dBc (against −92.24), Kvco 98.10 MHz/V, vctrl
      0.7909 V (against 0.7917), the peak detector at 0.797 V, pw code 9 and static error −2.59 ps (against
      −2.55).
   3. As 2, with the band walk's runs reading one reference period a level, 10 ns after a step, since they
      only choose the band and a first slope: 198.9 CPU s (lock point 62.5 s, ring 20.9 s, ripple 110.7 s)
      with spur_dbc −77.26 dBc, kickback −78.55, pump −94.26 dBc, Kvco 98.42 MHz/V, vctrl 0.7906 V, the peak
      detector at 0.796 V, pw code 9 and static error −2.60 ps. At ss it took 204.1 CPU s (spur_dbc
      −78.25 dBc, band 5, pw code 5). At ff it read vctrl 0.66313 V where the preset's runs read 0.66206 V
      (band 9, pw code 13), and the ripple run failed its own check: the last three held cycles with the pump
      on carried −0.544, +0.261 and −0.050 fC against 0.5 fC. The bench as it was passes at ff with −0.413,
      −0.023 and +0.187 fC (spur_dbc −77.71 dBc, 263.1 CPU s, run by hand on the same header and netlist), so
      the held cycles at ff still ring at pw code 13, and a lock point 1 mV away fails the check.
   4. As 3, with the ripple run's tank also started at the last lock run's settled common mode and tail, with
      a kick to its amplitude, in place of a 2 fC kick from rest. Started from rest, the tank had pulled the
      frequency up over the first held cycles, which the pump then had to follow. At tt 188.3 CPU s (lock
      point 54.7 s, ring 17.1 s, ripple 110.6 s) with spur_dbc −77.23 dBc, kickback −78.80, pump −92.48 dBc,
      Kvco 98.42 MHz/V, vctrl 0.7906 V, pw code 9, static error −2.31 ps, and the held cycles in the ripple
      window carry at most 0.157 fC (against 0.162). At ff 234.1 CPU s with spur_dbc −77.85 dBc (−77.71 by
      the bench as it was), static error −3.90 ps (−4.09), and at most 0.375 fC in the window (0.413), the
      cycles with ss_en low now under 0.01 fC. At ss 186.1 CPU s with spur_dbc −77.98 dBc, band 5, pw
      code 5, static error +1.86 ps and at most 0.114 fC in the window. Kept, 8 s over the budget at tt.

   The rest is the ripple run, whose reference cycles are the measurement, and the ring run, which times all
   16 pw codes although the trim's search reads five. The held cycles at ff still alternate by about 0.4 fC
   from cycle to cycle at pw code 13, with little margin to the bench's 0.5 fC.

   5. KLU in the ripple run, as in the sampler bench. At tt the bench took 183.1 CPU s against 197.0 (ripple
      102.0 s against 110.5 with the same 24,475 time points, lock point 57.6 s, ring 17.5 s) with spur_dbc
      −81.711 dBc as before, kickback −81.516 dBc (−81.532), static error +2.4623 ps (+2.4626) and Kvco, vctrl
      and pw code unchanged. The pump's share, the difference of two harmonics that nearly cancel, read
      −109.92 dBc against −108.75 (``signoff sim`` spur at tt, schematic, build/cpu_spur1 against
      build/cpu_spur0 at 51cc83a). Kept, about 3 s over the budget at tt.

Sampler bench over its CPU budget (open)
   The sampler bench's corner run took 213 CPU s at tt against its 120 s (``signoff sim`` sampler at tt with the
   extraction, at 9fc3ff3: 47.9 s at vctrl 0.45 V, 91.0 s at 0.85 V, 55.0 s at 1.25 V and 19.4 s for the pulse
   widths), and a mismatch sample runs the four cycles of the 0.45 V run, 48 to 68 CPU s in CI against 36 s.
   The time points are set by the 5 ps maximum step (10,641 points over 53 ns at 0.45 V), so the cost follows
   the simulated time, about 0.9 CPU s a nanosecond: about 12 ns of start, 10 ns for each placed cycle and 10 ns
   after the last one, whose charge window is a whole reference period.

   KLU in place of the default solver ran the same 0.45 V deck in 42.7 instead of 47.9 CPU s and placed the
   same edges to the last printed digit.

   A kick that starts the tank at 1.0 V of swing, with the start-up edges 3.5 ns apart and the first placed
   cycle at 7.8 ns instead of 12.1 ns, cut the 0.45 V run to 9,822 points, but the tank had not settled. Its
   swing was 1.102 V before the first instant against 1.073 V at the end and its common mode 0.816 V against
   0.830 V, and the static error moved from −0.30 to −0.14 ps. Swing and common mode settle with vco_core's
   tail gate, which the bypass joins to the 100 µA diode, into about 6 pF (XCT, XCF and the tail device's gate),
   a time constant of about 6 ns that a kick on the tank does not shorten.

   The same kick with the 11 ns start kept took as long and moved the figures. At tt the static error read
   −0.34, −0.91 and −0.42 ps at 0.45, 0.85 and 1.25 V against −0.30, −0.93 and −0.53 ps (``signoff sim`` at
   f194a25), and at ff and 1.25 V it read −7.33 against −6.82 ps with Kpd 2.043 against 2.249 µA/rad, though the
   tank's swing and common mode before the first instant agreed within 0.3 % and 1.1 mV (``signoff sim`` at ff,
   c515622 with each start). Something slower than the tank, which was not found, remembers the start.

   The bench therefore keeps its 2 fC start and the 11 ns before the first placed cycle, runs on KLU, and fails
   unless the tank's swing before the first instant lies within 5 % and its common mode within 20 mV of the
   last cycle's (0.9 % and 8.1 mV at ff, 1.25 V). With the 2 fC start and KLU the ff corner run read −5.94,
   −5.37 and −6.82 ps, as in the clean-clone CI at e4dbc3f, in 163.6 CPU s (47.4, 65.7, 37.6 and 12.9 s)
   against 229 s in that CI, which ran eight jobs on eight cores. The load of the shared machine moves these
   times by up to about 20 %. At tt the same bench read the figures of before to the printed digit (static
   error −0.30, −0.93 and −0.53 ps, Kpd 3.548, 2.976 and 3.122 µA/rad) with the same step counts, in 133.4 CPU s
   (33.4, 56.9, 31.7 and 11.3 s, in the job of ``make mismatch CORNER=tt`` at 7c2ddf5), and its mismatch samples
   took 30.9 to 42.6 CPU s (32.2 to 43.3 s at ff). The corner run and most samples stay over budget (pending
   sampler-codes).

Kpd spread under mismatch (open)
   The trim sees the amplitude, the pulse width and Kvco, but not the pump's mismatch, so the loop bandwidth
   follows the spread of Kpd. The mismatch samples now run at the pw code the trim picks at that corner (9 at
   tt, 5 at ss and 13 at ff in the loop bench of the clean-clone CI at e4dbc3f), at vctrl 0.85 V unless
   ``make mismatch`` names another, and print kpd_ua, which the kpd_spread row holds to 6 % σ/mean. Thirty
   samples read 2.07 µA/rad on average, 1.66 to 2.92, 13.0 % σ/mean, at tt and 0.85 V, and 2.77 µA/rad on average, 2.16 to 3.51, 11.4 % σ/mean, at ff and 1.25 V
   (``make mismatch CORNER=tt`` at 7c2ddf5 and ``make mismatch CORNER=ff VCTRL=1.25`` at c45a0db, with the
   extraction; records doc/mismatch_tt.txt and doc/mismatch_ff.txt). The pump's charge per cycle is not set by
   its degeneration within the gate pulse (review finding K4), and the pump is not redesigned yet.

Static error under mismatch at the trim's code (open)
   Before, the samples ran at code 12 and tt, where the nominal static error is −0.93 ps and the worst of 30
   samples was 4.60 ps (clean-clone CI at e4dbc3f). At the trim's code (9) 30
   samples at tt read −3.69 ps on average (signed), σ 2.04 ps and at worst −6.73 ps. At
   ff, 1.25 V and code 13, where the nominal at code 12 is −6.82 ps, 30 samples read −4.45 ps on average
   (signed), σ 2.03 ps and at worst −7.54 ps, and every sample but one was negative. The worst sample meets the
   10 ps row, but the mean less three σ is −10.5 ps, so the layout asymmetry of review finding K3 still has to
   go. The nominal runs at codes 9 and 13 were not made.

Divider and output buffers
--------------------------

Cross-coupled pair in cml2cmos
   A weak cross-coupled pair fought the self-bias resistors and pinned the input gates near a rail, so the output
   toggled at about 400 MHz. The pair was removed.

Output swing
   Three inverters reached only 0.89 to 1.73 V at tt. A fourth, tapered stage gives full swing into 200 fF plus
   100 µm of wire at 3.264 GHz at ss (outbuf bench: rise 63 ps, fall 56 ps).

Divider latency against tank common mode
   With 1 kΩ loads the CML latency moved 64 ps between a 0.7 and 0.9 V tank at ss, because the tail fell into
   triode. 1.5 kΩ loads cut it to 35 ps.

Count glitch on a divided edge
   At ss, 0.9 V and 3.6 GHz a div16 edge landed on a tank crossing and sub-ps noise gave counts of 15 and 17.
   The divided edges are now moved midway between tank crossings before counting (diasp.waveform.divided_counts).

Logic
-----

Lock qualification too slow
   The lock windows restarted at the handover, before the synchronised phase_ok could rise, so the first window
   always failed and qualification took 3.4 µs (unit bench, behavioural stand-in). The windows now restart at the
   first phase_ok after the handover, and the check delay is 8 reference cycles instead of 12, which gives 2.67
   to 2.78 µs.

Lock pin outliving a stopped reference
   A planted slip that removed the asynchronous clear of the lock flop still passed when lock was read over APB,
   because the pclk stall watchdog reads lock low within 0.94 µs, while the lock pin itself stayed high. The unit
   bench now checks the pin as well, and catches the slip.

Range crossings
---------------

Oscillator dead at ss, -40 C and 1.71 V
   With the bias repaired, the block benches at the crossings of the operating range (``make crossings``,
   doc/crossings.txt) showed that at ss, -40 C and 1.71 V the tank never oscillated: 0.5 mV of amplitude, 0.616 V
   common mode and 0.76 mA, with the tail node at 7 mV. The PMOS pair's threshold there is about 1.05 V, which
   with the NMOS pair's 0.61 V of gate drop is more than the supply. Attempts, each a run at code 8 with vctrl at
   0.35 V at tt and at the failing crossing:

   1. An lvt PMOS pair at L=0.35: the tank rested at 1.075 V common mode at tt.
   2. The same with a 67 Ω resistor above it: it started at the crossing, but the lvt pair went into triode over
      most of the swing and the amplitude at tt fell to 0.86 to 0.89 V.
   3. A regular PMOS pair at L=0.15 alone: it started, but the common mode at tt was 0.99 V.
   4. L=0.18 or 0.20 with a smaller resistor: the threshold rose too fast with length and it barely started
      (0.26 V of amplitude) or not at all.
   5. L=0.15 under 38 Ω with a 1.8 pF top capacitor and a tail of 40 units: 1.03 V of amplitude and 0.82 V
      common mode at tt, kept.

   The resistor drops less as the current falls, which gives the cold corner its headroom. The vco bench meets
   its rows at tt, ss and ff and runs at all four crossings, 0.87 V of amplitude at ss, -40 C and 1.71 V (vco
   bench, ``signoff sim`` and by hand). The common mode now spans 0.74 to 0.93 V over the corners.

Helper PFD reference stuck at ss, -40 C and 1.71 V
   The helper PFD's internal reference had the same start-up fault as the bias: its kick device ran between two
   core nodes and held both near 0.6 V, so the release sense stayed high and the block drew 7.6 µA instead of
   about 400 µA. The kick now pulls pref to vss and lets go once running, and supply ramps of 10 ns and 1 µs start
   it at every corner and crossing (fll bench by hand).

Helper pulses with fll_en low at ss
   The ss settling run's offset (attempt 3 under lock_settled) came from the helper. Removing fll_pfd and
   fll_pump from the settling deck moved the error at cycle 55 from −22.6 ps to −0.02 ps, while removing the
   peak detector, the preset or the level comparator moved it by at most 1.3 ps (decks of the settle bench at ss
   rerun by hand for 60 cycles). With fll_en low, dn pulsed in every cycle, about two thirds of each period: at
   ss and 125 C a long skew pulse pulls the down ramp over its hold device (W=1, gated by fll_en's inverse)
   through the resistor path, so the ramp still crosses the detector. Each dn pulse connected vctrl through XMD2
   to the helper's floating down source, which the idle steering returns to the park node (0.79 V) every cycle,
   so charge went from vctrl (1.04 V) to the park node each cycle and the sampling pump balanced it about 24 ps
   off. The skew was long in that deck because its fitted divider's latency is measured from the tank crossing
   just before each div edge, so it lacks the divider's three whole tank periods at ss (28 ps against about
   964 ps), but the same happens in the product whenever the helper is off with a large skew, as during a
   relock. fll_pfd's output NANDs now take fll_en as a third input, so neither pump switch moves while the
   helper is off. The 60-cycle ss deck with the change ends at −0.30 ps at cycle 55, as without the helper.
   The third device in each NAND's stack first widened the dead zone at ss to 115 and 159 ps (fll bench by
   ``make corners``). With the NAND's signal devices at W=3.6 and the enable device at W=8 the half-widths are
   92.8 and 111.2 ps (tt), 111.8 and 118.5 ps (ss) and 79.6 and 87.0 ps (ff), against 97.7 and 112.9, 113.7 and
   119.1, and 87.7 and 92.2 ps before (fll bench by hand at each corner).

Helper dead zone over temperature (open)
   The dead zone's spread over the crossings is almost all in the up ramp time set by the poly-resistor reference
   (84 ps at ff, 125 C against 272 ps at ss, -40 C). Attempts, all with the fll bench at the three corners and four
   crossings:

   1. The start-up kick alone: the reference ran at ss, -40 C, but the dead zone there was about 300 ps wide and
      the bench's fit stopped.
   2. An n-diffusion reference resistor (l=51), whose temperature coefficient cancels part of the drift: every
      run completed, but the ss corner fell to 68/78 ps, under 80.
   3. The same at l=52.6, 6 % less ramp current: 101/101 (tt), 83/95 (ss), 115/105 ps (ff) at the corners and
      84/83 ps at tt, 125 C, 1.89 V, kept. Still outside 80 to 120 ps: 165/173 ps at ss, -40 C, 1.71 V, 55/50 ps
      at ff, 125 C, 1.71 V and 130/142 ps at tt, -40 C, 1.71 V.

   A ramp current referred to a threshold or a delay, rather than to a resistor, is the next step. The replica of
   the divider latency is still 68 ps off at ss, -40 C (limit 40 ps), which plain inverter stages cannot fix at
   both ends.

Output buffer stuck low at ss, -40 C and 1.71 V
   The output buffer's self-biased first stage (4/2) had too little gain at 3.26 GHz there, and the three
   DC-coupled stages after it piled up duty-cycle error until the load swung only -0.03 to 0.57 V. The first
   stage is now 6/3 and the output pfet 42 µm instead of 36, and the buffer swings fully at the three corners and
   four crossings (``make corners``, ``make crossings``). Its input capacitance rises from 7 to 10.3 fF at tt,
   for both output buffers and the divider's converter.

Comparator decision at ff
   When clk rose, level_comp's latch tails kicked vin up by 130 to 143 mV and vth by 250 mV. vin, fed from vctrl
   through one switch, recovered faster than vth behind four tree switches, which left 37 mV of offset in the
   pfet latch. Track-and-hold switches now put both inputs on matched nodes while the latches fire, two and
   three inversions after clk. The pfet latch's offset at ff is -1.7 to +4.3 mV, and the comparator makes no
   wrong decision out of 38 at any corner or crossing (peak bench).

Helper dead zone over the operating range (open, attempt 4)
   The old zone was a ramp plus a five-inverter detector chain minus the zero-skew pulse width, and those parts
   did not cancel: at ss, -40 C the chain grew from 212 to 305 ps while the pulse grew from about 150 to 180 ps.
   The detector now filters a skew pulse (UP until DN) by a ramp charged both through a res_high_po resistor,
   slower when hot and at ss, and by always-on constant-gm units, faster there. The half-width is 88 to 119 ps at
   the corners and 99 to 102 ps at both tt crossings, and the replica is within 40 ps at all seven points, but
   it is 125/157 ps at ss, -40 C, 1.71 V and 77.5/84.6 ps at ff, 125 C, 1.71 V (``make crossings``). The balance
   rests on the slow rise of the skew-pulse NOR, whose series pfets are narrow; adding the 2 fF wire loads moved
   ss, -40 C from 101/106 to 125/157 ps, and wider pfets collapsed the zone at ff, 125 C. The ramp units draw
   about 0.25 mA against the 0.1 mA budget.

Tail filter against the benches' shunt conductance
   With the oscillator's tail gate behind 0.8 MΩ, the loop bench's ``rshunt=1e7`` (10 MΩ from every node, which
   its operating point at ff needs) pulled the tail gate 100 mV below the diode, and the whole PLL oscillated at
   0.16 V instead of 1.1 V, 35 to 39 MHz off the leaves' preset at tt and ss (loop bench, ``signoff sim``). The
   benches now start with the tail filter's timer at zero, as the product does for the first microsecond after
   en rises, so the bypass shorts the filter while they run.


Model
-----

Co-simulation losing the logic's outputs
   In the first phase-domain runs with pll_ctrl in d_cosim, STATUS read state 2 while the sequencer was in its
   helper state (3). pclk came from an XSPICE NAND ring, so its edges fell between analog time points, and
   d_cosim then evaluated the Verilated model twice in one call and dropped the first evaluation's output
   changes. pclk now comes from a pulse source through the adc_bridge like every other logic input, the d_cosim
   output delay is set to 2.5 ns, above the 2 ns longest step, and any run whose STATUS reads leave the
   sequencer's order fails (logic bench, six cold starts with 1 ns and 2.5 ns delays).

vctrl wound below ground in the model
   With ideal pump currents, a helper pass that began 5.9 ns out drove the model's vctrl to -2.4 V and recovery
   took microseconds. Both pump currents now fall to zero within the pump's headroom of either rail.

Retry path close to the helper's time-out (open)
   After a 30 to 50 MHz residual the helper dithers at the dead-zone edge and goes quiet only after 4.3 to 5.04 µs
   against its 5 µs budget (model, forced residuals at 100 MHz). With a 4 fC charge step at the zone edges the
   second helper pass of the retry case outlasts its 500-cycle time-out and the part ends in CAL_FAIL; with a
   20 fC step, no step, or the fll bench's curve at tt (zone 552 to 922 ps, 8.8 fC at the edge) it locks in
   25.6, 28.2 and 26.9 µs. The logic bench uses no step, as the fll bench shows at tt. The measured curve must
   still be judged at every corner.

   On the present logic the retry case with the 4 fC step locks after one retry in 28.44 µs, against 28.20 µs
   without it (logic bench, ``signoff sim signoff/diasp.toml logic``), so the case is now in the logic bench.
   Its margin to the 30 µs row is 1.56 µs. The retry case on the measured helper curve at each corner is not
   run yet (pending retry-corners).

Trim on the reset constants (open)
   The first model-bench runs trimmed with pll_regs' reset constants (Tnom 256, A0 27, Kvco0 100, a flat Kvco
   table). The peak detector reads the tank peak less an lvt Vgs, 0.35 to 0.72 V at lock, so the amplitude code
   was 0 to 4 (0 at ss, under the reset amp_floor of 2) where A0 stood for code 8. Every target fell beyond code
   15 and the loop ran at 1.9 to 2.9 times the design gain: 4.7 to 7.2 MHz and up to 3.8 dB (model bench, every
   corner and both fref). The closed form puts the code nearest the design gain anywhere from 0 to 7, because a
   flat table cannot follow Kvco across bands and vctrl. The ring widths also span only 2.8:1 over the 16 codes,
   against the planned 6:1.

Ring run stopping at ss
   The model bench's ring run of pulse_gen at ss stopped on "time step too small" where pw0 fell as pw1 rose.
   The code bits now ramp over 200 ps.


Cold start at ss ending in CAL_FAIL
   With the blocks fitted at ss (model bench fits and benches/coldstart_fits.py, 98 and 102 MHz), the helper
   pulls the frequency in within about 1.5 µs, then holds vctrl at the high edge of its dead zone with a pulse
   every few cycles while C1 catches up. The filter's R·C1 is 0.96 µs at ss (12.0 kΩ, 79.6 pF) against 0.6 µs
   designed, so the helper is never quiet for 64 cycles before its 5 µs time-out, the band retry times out the
   same way, and the run reads CAL_FAIL at 22.3 and 23.2 µs. tt and ff lock in 20.2 to 22.5 µs. At 102 MHz it
   still fails with no edge steps, with tt's helper curve, with a 0.85 V preset and with equal 220 µA currents,
   and locks at 21.3 µs only with R at 10 kΩ.
   After the oscillator's tail filter was changed, the clean-clone CI at 72ec908 locks at ss and 102 MHz in
   18.66 µs (helper quiet 1.07 µs after it starts), while at 98 MHz the helper fires about 150 times over
   its two 5.1 µs passes (fll_act and the states read from the run's d_cosim record) and the run ends in CAL_FAIL
   at 23.2 µs.

   The CI's cold start deck at ss and 98 MHz, rerun with its analog nodes written out, shows the mechanism. Pulling
   in the helper's initial skew of about 1.9 ns drives vctrl down to about 0.54 V and leaves C1 37 mV past the
   lock point (0.7675 V in band 7). From then on the skew sits at the zone edge and the mean frequency error is
   within 0.03 MHz, but the helper must carry C1's offset through R, so it fires at its 9.6 fC edge step while C1
   closes in at R·C1 (37.5 to 0.36 mV in 4.25 µs, a time constant of 0.92 µs). It can be quiet for 64 cycles only
   once C1 is within about 0.2 mV, which takes about 6.6 µs at ss. At the 5 µs time-out vctrl read code 6, inside
   the window, yet the time-out stepped the band to 8, whose lock point is 1.127 V, and the retry timed out the
   same way. Over eight initial divider phases the unchanged logic locks at ss in 1 of 8 at each fref (the CI's
   18.66 µs at 102 MHz was one of them); larger edge steps (up to 130 fC), R at 10 kΩ and the preset at the lock
   point lock in at most 6 of 8. pll_seq now goes on to the vctrl read after a time-out, and only a vctrl outside
   the window steps the band. With that change the CI's decks lock at all eight phases at every corner and fref
   (18.66 to 23.94 µs), the retry case of a target 35 MHz below the searched band locks in 26.64 to 29.28 µs at ss
   and 28.86 µs at tt, and the logic bench passes. The model bench then locks in 21.48 and 22.32 µs (tt), 23.52
   and 18.24 µs (ss) and 22.26 and 20.10 µs (ff) at 98 and 102 MHz (``signoff sim`` model). The helper itself is
   still not quiet within the planned 5 µs at ss (5.04 µs at 98 MHz), which the R·C1 tail sets.

Helper dead zone wider than an oscillator period (open)
   fll_pfd swallows pulses below a minimum width, so the helper's charge jumps from zero to 7 to 24 fC at the
   zone edges, and the span with no charge is 330 to 337 ps at every corner, more than one 312 ps oscillator
   period (helper sweep at 10 ps steps, benches/coldstart_fits.py). The fll bench's line-root half-widths of
   about 100 ps understate it. A handover at the high end can then lock one oscillator cycle over, outside the
   zone: the worst margins are -148 ps (tt), -106 ps (ss) and -110 ps (ff). Two full-loop model runs at tt
   handed over at 885 and 888 ps and locked at 1036 ps, where the helper would fire in every one of 200 cycles
   had fll_en been high.

phase_comp window wider than designed
   The window on the held difference was -0.94 to +0.86 V at tt, -0.70 to +0.66 V at ss and -1.14 to +1.02 V at
   ff, against about ±0.33 V intended (33 to 59 ps against ±17 ps). The paired inputs compared the hold nodes
   with references at 0.38 and 0.71 V, so the trip point followed the hold common mode (0.73 to 0.94 V) rather
   than refp - refn.

   The thresholds now come from the held sides themselves. An lvt PMOS follower on each held side carries a
   mirrored copy of a resistor-set current through a matched res_high_po (RW), and each latch compares one
   follower with the shifted node of the other side, so each threshold is I·RW of held difference whatever the
   common mode. The attempts, each measured with the phase_window staircase deck (121 held levels 1 % of the
   held amplitude apart) and, from the third on, inside the sampler bench:

   1. 5 µA and 67 kΩ, as first drawn. At tt the window was ±0.30 V at 0.43 V common mode, but at ss it grew from
      ±0.33 to ±0.40 V between 0.54 and 0.78 V, and at ff readings dithered near both edges (deck by hand). The
      latches' evaluation kicked the follower and shifted nodes down by about 0.4 V and erased the input
      difference. A 33 fF MIM capacitor across each RW now holds the shift during the kick.
   2. With those capacitors, 5 µA and 36 kΩ gave ±0.20 to ±0.26 V over the corners (deck by hand), but at ff the
      window read inside at ±0.23 to ±0.26 V, outside its ±0.18 V edges. We also estimated that 5 µA slews the
      followers up at about 0.25 V/ns, too slow to climb from the low peak of the tracked tank to the held level
      before evaluation, so the current went to 20 µA with RW 15 kΩ.
   3. 20 µA and 15 kΩ (commit 47a3245): phase_window_ps 14.86 at tt and 17.50 at ss (sampler bench, ``signoff sim
      --samples 0``, phase_comp schematic, sampler pair extracted). At ff the bench stopped: at the held common
      mode of 0.85 V the readings scattered (outside at ±0.14 V, inside at ±0.37 V). The NMOS input pairs, their
      gates at 1.4 to 1.6 V behind a switch tail, sat in triode, so the latches decided on their own output loads.
   4. Tails W=1 L=2, which keep the input pairs saturated (commit 92cefa2): the window is ±0.27 to ±0.28 V at tt,
      ±0.29 V at ss and ±0.28 V at ff over the held common modes of each run, and phase_window_ps is 13.45 (tt),
      15.99 (ss) and 12.57 ps (ff). The followers (W=4 L=0.5) put 7.0 to 7.6 fF on each hold at 3.2 GHz
      against about 1.5 fF for the earlier latch inputs, and the tracking lag at tt rose from 3.27 to 3.39 ps
      to 3.47 to 3.59 ps (sampler bench at tt before and after).
   5. Followers W=2 L=0.35 (commit 2cc1285), 3.5 to 3.7 fF on each hold: the window is ±0.28 to ±0.29 V at tt,
      ±0.30 V at ss and ±0.28 to ±0.30 V at ff, and phase_window_ps is 15.40 (tt), 17.68 (ss) and 14.47 ps (ff)
      (sampler bench by ``signoff sim signoff/diasp.toml sampler --corner CORNER --samples 0`` at each corner,
      223.6, 207.1 and 218.7 CPU s, of which the window decks 16.8, 17.1 and 21.8), within the project's 20 ps
      row. The tracking lag is 3.32 to 3.44 ps (tt), 4.47 to 4.53 ps (ss) and 2.73 to 2.76 ps (ff). The staircase
      now spans ±45 % of the held amplitude in 91 levels on the same grid, which gives the same figures at tt in
      13.6 CPU s of window decks against 16.8.
   6. At ss, -40 C and 1.71 V (staircase deck by hand) phase_comp never decided: the RC delay brought the
      evaluation clock up 5 ns after ref_clk, when ref_clk falls, and the long tails could not resolve in what
      was left. The earlier latches failed there too, reading outside at every level. The delay resistor went
      from 90 to 72 kΩ and the tails to W=2, so evaluation starts 2.62 (tt), 3.37 (ss), 1.94 (ff) and 4.26 ns
      (ss, -40 C, 1.71 V) after ref_clk (commit 0543514, deck by hand). With that, phase_window_ps is
      15.94 (tt), 18.25 (ss) and 14.46 ps (ff), within the project's 20 ps row, the window is ±0.28 to ±0.30 V at
      tt, ±0.30 to ±0.31 V at ss and ±0.29 to ±0.30 V at ff, and phase_ok is true for 20.3, 22.7 and 18.9 % of all
      phases, both zero crossings counted, against 42 to 76 % before (commit 0543514, sampler bench by ``signoff
      sim signoff/diasp.toml sampler --corner CORNER --samples 0``, 185.2, 192.6 and 222.3 CPU s, of which the
      window decks 10.8, 11.1 and 18.3). The static error moved by at most 0.15 ps and the tracking lag by
      under 0.01 ps against attempt 5. The narrowest side is 12.10 ps (ff, vctrl 1.25 V, held amplitude 1.16 V),
      because a window fixed in volts cannot follow the held amplitude (0.88 to 1.16 V over the runs). In each
      run phase_ok read in the sampler cycles agrees with the staircase's window in every cycle clear of its
      edges. At ss, -40 C and 1.71 V the window is ±0.23 V at 0.48 V and about ±0.29 V at 0.84 V held common
      mode, with 8 levels near the edges read either way, and at code 15 the pump pulse ends about when
      evaluation begins at every corner; neither is judged by a bench yet.

Falling zero crossing not rejected (open)
   phase_comp accepts the falling zero crossing as well as the rising one. The tank is symmetric, so
   vco_n(t) = vco_p(t + T/2): the held difference changes sign between the two crossings and the held sum has
   period T/2, which makes it equal at both. The dummy sampler holds at the other reference edge, 16 oscillator
   periods away when the reference duty is exactly half, so it repeats the same phase too. Nothing held by sspd
   tells the crossings apart. A second, small sampler on the tank, opened 40 to 140 ps after the main one, would
   read +A at the rising crossing and -A at the falling one, but it needs the tank and samp at phase_comp's
   ports and a change to every deck that places phase_comp.

   Attempt, withdrawn: a small dynamic latch on vco_p and vco_n inside phase_comp (two W=0.5 µm input gates,
   about 1 fF on each tank side), clocked by samp through one inverter 15 to 33 ps before the hold, that must
   read the tank rising before phase_ok is set. On a sine tank by hand it read rising from 50 to 65 ps before to
   89 to 104 ps after the rising crossing at tt, ss and ff, and the sampler bench (``signoff sim``, pair
   extracted) read phase_window_ps 15.33, 17.69 and 13.63 ps with phase_ok false at every placed instant about
   the falling crossing. But the latch's input gates sit on the tank through the sampling instant, and at ff
   the static error at 0.85 V moved 0.8 ps even with samp held so that the latch never switched. In the
   clean-clone CI at 0c754bd the model bench's detector run read Kpd 1.970 µA/rad at ff and 102 MHz against
   2.054 without the latch (its charge at −16.3 ps fell from 4.88 to 4.40 fC), and 1.167 against 1.182 at ss and
   102 MHz, so loop_bandwidth fell to 2.180 and 2.241 MHz against at least 2.25, a row met before. The
   bandwidth at 102 MHz has no margin at ss and ff (bandwidth-margin), so the latch was taken out again. A tank
   sign read after the hold, with no gate on the tank while the sampler closes, is the next design to try.

phase_comp window off the lock point (open)
   The loop holds the phase where the pump's charge is zero, not where the held difference is zero. In the
   sampler runs of attempt 6 the held zero lies 5.8 to 6.3 ps (tt), 9.0 to 9.7 ps (ss) and 4.1 to 4.5 ps (ff)
   after the tank's, and the held difference at the static error is -0.11 to -0.15, -0.07 to -0.08 and -0.21
   to -0.26 V. Seen from the static error the wider side of the window is 21.81, 22.41 and 24.62 ps
   (phase_window_from_lock_ps), and at ff the near edge is only 1.4 to 4.0 ps from the lock point, so a few ps of
   mismatch in the static error would clear phase_ok in lock there. Centring the window on today's offset would
   tie phase_comp to an error of the drawn pair that is to be removed, so the offset is left where it is.

Preset voltage off 0.85 V (open)
   vctrl_preset's Thevenin voltage is 0.816 V at ss and 0.896 V at ff, and at ss its 12.8 kΩ into about 82 pF
   gives a time constant near 1 µs against the 1.5 µs preset step.

Loop and settle benches over their CPU budgets (open)
   The whole-PLL decks ran on ngspice's default Sparse solver at the 100-steps-a-cycle maximum step, and every
   deck re-ran the oscillator's 40 ns start-up. KLU gave the same tank crossings in 71 to 77 % of the time, and
   50 steps a cycle halves the steps, which moves the tt error ratios from 0.269/0.498 to 0.312/0.471 (the tank
   runs about 3.4 MHz slower under trap at 50 steps). The loop bench went from about 1320 to 743 to 813 CPU s a
   corner against 450, the settle bench from 544 to 780 to 481 to 751 against 480. Tried and dropped:
   ``option bypass=1`` (23 % faster, but tank crossings moved by about 100 ps in 6 ns), a restart from wrnodev
   with uic (0.15 ps a cycle of drift, because inner body nodes are not saved), snsave and snload (exit -11 on
   the whole PLL), trtol=20 (0.66 ps on the settle errors).


Ten-cycle correction at tt after the pump rebuild
   With the rebuilt pump and the regenerated trim constants the loop bench at tt runs at pw code 4 and corrects
   the -50 ps start to -27.8 ps (ratio 0.56) but the +50 ps start only to +42.8 ps (0.87, against 0.8); at ss the
   ratios are 0.77 and 0.56 (``signoff sim`` loop, schematic). A probed rerun of the +50 ps deck shows the pump
   delivering the expected 21 fC a cycle at a held difference of +0.50 V, with vctrl 21 to 23 mV below the C1 node,
   which should slow the oscillator by about 2 MHz; instead the phase error settles at +43 ps within about 40 ns,
   as if the oscillator ran about 2 MHz faster with the pump on than in the pump-off frequency run that set the
   start. At code 8 with the first pump the same bench gave 0.31 and 0.47. The tank's zero crossings in that run
   show the oscillator rising from 3.19889 to 3.20000 GHz over the ten cycles while vctrl falls from 0.6735 to
   0.6573 V, a drift of about +1.1 MHz, decelerating, that the loop cancels by pulling vctrl down. The likely
   source is the new tail filter: when the oscillation starts, the tail device's drain kicks its gate, and the
   gate recovers through the bypass and the tail diode's 1/gm into 20 pF with a time constant of tens of
   nanoseconds, which the benches' 40 ns of start-up do not cover. Not yet confirmed by a run.

   In the clean-clone CI at 5b1a486 the loop bench at ff found no operating point with the timer held at zero and
   10 MΩ shunts (gmin and source stepping failed, and the pseudo-transient start ran past the bench's minutes).
   With 1 GΩ shunts the operating point converges at every corner (ngspice op by hand on the CI's decks), and the
   whole loop bench then runs at ff, but the loop does not hold: from +50 ps and -50 ps the errors end at -97.4
   and +125.7 ps (ratios -1.99 and -2.51) and one reference period counts 33 (``signoff sim`` loop at ff, pw code
   8). At tt the same shunts give 62.9 ps from +50 ps (ratio 1.29) and -6.7 ps from -50 ps (0.13). The ten-cycle
   behaviour therefore depends on the shunts and on the tail's settling after start-up, and the loop bench needs
   a start that leaves the oscillator settled before the first reference edge.

   Confirmed by a run and mended. The CI's pump-off deck at tt, run by hand for 300 ns with the reference stopped
   and vctrl held, shows the tank's frequency rising 2.4 MHz from 46 ns to 180 ns, with the tail diode node
   falling 0.47 mV on the same 30 ns time constant (about 4 MHz per mV): when the oscillation starts, the tail
   drain kicks about 50 fC onto XMT's gate, and with the bypass closed it settles through the diode's 1/gm into
   the 20 pF of the filter. With the reference running the same drift moved the pump-off frequency run's reading
   by about 1.9 MHz, so the loop also started off frequency. vco_core's filter is now 8 MΩ (res_xhigh_po) on 2 pF:
   a pole near 5 kHz (9 kHz before), settling in about 8 ns with the bypass closed. The same deck with the new filter
   settles within 0.25 MHz by the first timed sample. Loop bench after the change (``signoff sim`` loop,
   schematic): tt 0.792 and 0.610, ff 0.650 and 0.656, 32 in every window at both. The oscillator transient
   benches that kick from an operating point (vco, preset, sampler, loop, varactor, the noise kicks) all start
   with the timer at zero, since with 2 pF an open bypass would leave the tail gate about 25 mV off.

Tail-filter timer lost at ff
   With the tail filter on 2 pF, the first ff loop run after the change slipped (a count of 33): its pump-off
   run's operating point failed gmin and source stepping at ff (-40 C, 1.89 V) and fell back to ngspice's
   transient start, which drops every .ic, so the timer sat at vdd and the bypass open. The tail gate then
   held the start-up charge 7 mV above the diode and the oscillator read 16.4 MHz slow with the sampler clocked,
   which moved vctrl 0.2 V off lock. The sampler bench's decks at ff take the same fallback. The benches now
   hold the timer at zero with a small bench switch through the operating point and let it go at 1 ns, as just
   after en rises, whichever way the operating point is found.

Ten-cycle correction limited by the pump's gain
   In lock the pump's small-signal gain is what the trim sets, but from ±50 ps the held difference is about
   0.55 V and the folded transconductor runs into its 20 µA tails: at code 4 (a 450 ps gate pulse at tt) the
   loop bench's +50 ps run puts 5.5 to 5.7 fC a cycle into C1 (read from the C1 node's slope, ``signoff sim``
   loop deck rerun by hand with the filter nodes saved), where the small-signal Kpd of 2.17 µA/rad would give
   about 20 fC. The detector's charge against error at code 4 (trim characterisation, tt) is 6.4 fC at -9.6 ps
   and only 8.8 fC at -27.5 ps. So the ten cycles correct about 15 ps at tt instead of the 40 ps the small-signal
   loop predicts, and the +50 ps start at tt ends at ratio 0.792 against 0.8 with little margin. A larger pump
   current at the same degeneration, or wider pulses at a lower Gm, would restore it; not yet tried.

   The 20 fC were a misreading, not the pump's saturation: the small-signal Kpd came from charge windows cut across
   the tank's ripple (see "Charge per cycle read across the tank's ripple"), and read over whole tank periods the
   detector gives about 5 fC a cycle from 50 ps at code 4, as the loop did. With the trim constants regenerated
   from the corrected Kpd and the later gate, the loop bench runs at codes 9, 5 and 13 and corrects to 0.341 and
   0.306 (tt), 0.387 and 0.367 (ss) and 0.275 and 0.226 (ff) in ten cycles (``signoff sim`` loop, schematic).


Pump gain not set by its degeneration (open)
   The planted fault with ss_pump's pair and degeneration resistor at half width moved Kpd by only 15 to 30 % in
   the model bench's sampler runs, and every bandwidth stayed inside 2.25 to 3.75 MHz (2.25 to 3.03 MHz, clean-clone
   CI at 5b1a486), so the fault was not caught. The pump's charge per cycle is limited by the source node's time
   constant (capacitance over the pair's gm) within the short pulses of the low codes, as the 36 kΩ attempt
   (4 % more Kpd) had shown, so gm·R no longer sets the gain as the plan intends.

   After the tail-filter change the nominal bandwidths sit lower (2.64 and 2.89 MHz at tt, 2.69 and 3.11 at ss,
   2.94 and 3.04 at ff, model bench by ``signoff sim``), and the same fault, run by ``signoff sim`` on a patched
   copy, moves Kpd by 5 to 14 % (2.02 to 1.79 µA/rad at tt and 98 MHz, 1.36 to 1.18 at ss) and the bandwidth to
   2.34 (tt), 2.11 (ss) and 2.48 MHz (ff) at 98 MHz, so it is caught at ss alone. The pump's gain is still not set
   by its degeneration (open, pending pump-degeneration).

   With the later gate, the fault's pair and resistor at half width lower Kpd at code 8 by 32 % (tt, 1.78 to
   1.20 µA/rad), 34 % (ss, 1.92 to 1.28) and 34 % (ff, 1.69 to 1.11), against 50 % if the degeneration set the
   gain alone (stepped sampler runs by hand, vctrl 0.85 V, band 7).
   In the clean-clone CI at fc852bc the fault lowers Kpd by 25 to 37 % in the model bench's runs and is caught in
   5 of 6 (loop_bandwidth 1.60 to 2.26 MHz against at least 2.25).

   On the schematic the gain does not follow the resistor at all. We ran the sampler bench's stepped run by hand at
   tt, vctrl 0.85 V and pw code 9 (the code the loop bench's trim picks at tt), with the four phase targets near
   zero, in copies of the tree at 9fc3ff3 that change only ss_pump: Kpd reads 2.103 µA/rad with the 49.0 kΩ
   resistor, 2.107 with it scaled by 0.8 and 2.135 scaled by 1.25. The pump bench cannot show this, because its
   held sides stand still for half a cycle before each gate pulse: there the charge per volt at every code is the
   DC Gm times a width within 0.03 ns of the gate pulse (pump bench at tt, 9fc3ff3). The same scaling of the
   resistor moves it there 1.176 and 0.843 times at code 9, as the DC Gm does (2/gm is about 21 kΩ). In the loop
   the held sides follow the tank until the sampling instant, so the pair starts each pulse away from its settled
   state. The attempts below use the same by-hand run. The two ratios are Kpd with the resistor scaled by 0.8 and
   by 1.25 over Kpd at the attempt's own resistor, against 1.25 and 0.8 if the degeneration set the gain.

   1. The resistor at w=0.69 and l=102.7, the same 49.0 kΩ with 7.5 fF of the kit's parasitic capacitance
      against 68 fF: Kpd 1.569 µA/rad (25 % lower), ratios 1.099 and 0.920, static error −0.11 ps. So about a
      quarter of the charge came through the resistor's own capacitance, and the gain now follows the resistor
      with an exponent of about 0.4.
   2. Attempt 1 with the pair at W=8, L=0.35: Kpd 1.577 µA/rad, ratios 1.123 and 0.898 (exponent about 0.5).
      The pump bench's Gm rose only from 28.5 to 30.0 µA/V, so 2/gm fell from about 21 to 17.6 kΩ.
   3. Attempt 2 with the resistor at 29.4 kΩ (l=61.18) to bring Kpd back: 2.063 µA/rad (1.9 % low), ratios 1.123
      and 0.887. The static error of that run rose from +0.46 to +1.27 ps, and it rises as the resistor falls
      (+1.77 ps at 23.5 kΩ, +0.84 ps at 36.7 kΩ). On the pump bench Gm is 44.5, 37.7 and 52.6 µA/V and Gm·R 0.445,
      0.453 and 0.439 at tt, ss and ff, and the zero-input charge is 0.47, 0.70 and 0.49 fC worst, against 0.45,
      0.69 and 0.49 fC for the pump at 9fc3ff3 (Gm·R 0.286, 0.288 and 0.282, pump bench by hand). Its charge per
      volt at a code is 56 % above the old pump's there while the loop's Kpd is the same.
   4. Attempt 2 with the tail and sink reference devices at half width (W=8, L=4), to run the tails at twice
      their current: the fold no longer balanced, and Kpd read 0.575 µA/rad with a static error of +12.0 ps.
      The supply current did not change (167 µA, pump bench's operating point), so the tails never got their
      current. A pump at higher current needs its sinks, cascode bias lines and mirror sized again.
   5. The signal path at twice its current: tails W=64, sinks W=80, cascodes W=32, mirror W=32 and its
      cascodes W=40, at the current densities of the unchanged bias lines so that every voltage stays, with
      attempt 2's pair and resistor width. The pump draws 245 µA against 167 µA. At 29.4 kΩ Kpd is
      2.566 µA/rad with a static error of +0.01 ps and a DC Gm of 49.2 µA/V (2/gm about 11 kΩ). At 41.1 kΩ
      (l=86.1) Kpd is 2.175 µA/rad (3.4 % above the pump at 9fc3ff3), the static error −0.57 ps and the ratios
      1.111 and 0.904. Between codes 5 and 13 (gate pulses of 0.519 and 1.401 ns) Kpd grows by 2.807 µA/rad a
      nanosecond at 41.1 kΩ and by 2.405 at 51.4 kΩ, 0.857 times, where the DC Gm moves 0.836 times. Inside
      the pulse the charge does follow the degeneration, and what does not follow it is lost at the pulse's
      start, about 0.09 ns of the pulse at 41 kΩ and 0.05 ns at 51 kΩ. Under mismatch (all blocks, seeds 1 to
      8) it reads 2.256 µA/rad ±13.7 % with static errors of −0.92 to +5.53 ps, so it gains nothing there.
   6. The pump at 9fc3ff3 with a 20 kΩ res_high_po between each held side and its pair gate, to keep the
      tank's swing while tracking off the pair: Kpd fell to 1.375 µA/rad and the static error rose to
      +10.9 ps (+15.2 ps with 40 kΩ).

   None of the six went into ss_pump. Attempts 3 and 5 keep Kpd within 4 %, but attempt 3 is worse on static
   error (and 0.01 fC worse on zero-input charge at tt and ss), attempt 5 is worse under mismatch, and at code 9 the gain
   of both follows the resistor with an exponent of only about 0.5. With 20 µA tails 2/gm stays at 16 to 18 kΩ,
   so the DC Gm of attempt 3 follows R with an exponent of 0.65. Twice the current (attempt 5) brings that to
   0.78 but not the gain at code 9, because the charge lost at the start of each pulse grows as R falls. A pump
   whose gain the degeneration sets must also start each pulse from the same state whatever the tank's swing
   while tracking, which none of these does.

   The spread under mismatch comes mostly through the bias block, not the pump's own devices. We ran the same
   by-hand run with the kit's mismatch switched on, at tt with seeds 1 to 8. With every block mismatched the pump
   at 9fc3ff3 reads 1.913 µA/rad ±12.8 % (σ/mean, 1.591 to 2.371) and attempt 3 reads 1.761 ±15.3 % (1.325 to
   2.127), and their static errors read −0.49 to +3.27 ps and −0.94 to +4.30 ps. With the mismatch switched on in
   one block alone (seeds 1 to 4 or 5, pump at 9fc3ff3), Kpd spreads 2.009 to 2.165 µA/rad from the pump's devices
   (3.2 % σ/mean), 2.077 to 2.098 from sspd's and 2.033 to 2.228 from pulse_gen's, where the gate pulse itself
   moves from 0.824 to 0.909 ns, but 1.468 to 2.413 from the bias block's. In the 1.468 sample the tank amplitude
   is 1.04 V against 1.14 V nominal, and more of the drop is in the pump's charge per held volt (23.5 against 28.85
   fC/V) than in the held slope (12.25 against 13.88 mV/ps). Divided by the tank amplitude of each run, Kpd with
   the bias block mismatched spreads 1.411 to 2.046 (about ±15 % σ/mean over four seeds) for the pump at 9fc3ff3
   and 1.540 to 1.812 (about ±7.5 %) for attempt 3. Four seeds are too few to call that a gain, and the draws
   differ between the two trees, so a sample of one is not the same silicon as the same seed of the other.

   The spread follows the tank amplitude twice over. Splitting each mismatch sample's Kpd into the held
   difference per picosecond of phase and the pump's charge per held volt (pump at 9fc3ff3, all blocks, seeds 1
   to 8, straight lines over the four cycles) gives a held slope of 12.29 to 15.06 mV/ps that follows the tank amplitude (1.027 to 1.256 V), and a
   pump charge of 22.2 to 30.2 fC/V that is lowest where the amplitude is smallest and the tank common mode
   highest, against 13.88 mV/ps and 28.85 fC/V at 1.137 V without mismatch. Kpd falls 24 % where the amplitude
   falls 10 % and rises 13 % where it rises 10 %. The pump's charge depends on the state the tank's swing leaves
   it in at the sampling instant, and the trim, which reads the amplitude, would have to know that. Attempt 5
   shows the same (25.3 fC/V at 1.034 V, 33.1 fC/V at 1.184 V).

   Because the half-width pair did not test what its comments claimed (it cuts Gm by 45 % but Kpd by only 13 to
   18 % on the drawn pump), the fault is replaced by C1 of the loop filter drawn with 10 of its 39 tiles. R·C1
   falls to about a quarter, the zero moves from 0.22 to about 0.87 MHz, closer to the crossover, and the peaking
   rises. The closed form, with its gain and C2 fitted to the bandwidth and peaking of the clean-clone CI at
   e4dbc3f at each corner and fref (R and C1 as measured at tt, 12.0 kΩ and 79.6 pF or 11 kΩ and 75 pF at ss, 8.5
   to 10 kΩ and 64 to 71 pF at ff), puts the peaking at 2.9 to 4.3 dB against at most 1.5 dB, with the bandwidth
   moving by at most 0.25 MHz. The model bench on the patched copy at ccbbbcc (``signoff sim`` model, tt, 98 MHz,
   drawn pair extracted) reads 3.448 against 0.921 dB, with the bandwidth at 2.970 against 2.887 MHz and
   lock_time_us at 22.02 against 23.52, so the fault fails loop_peaking.


Jitter from slow noise on the oscillator's tail (closed)
   The first noise budget (benches/noise.py, model bench run by hand at ss, 98 and 102 MHz, schematic) estimates
   2.85 and 2.74 ps of integrated jitter against 1.5 ps. The oscillator moves 64 to 69 MHz per mA of tail
   current through its amplitude and common mode, and the beta multiplier (mostly its xmn1) and the 40x tail
   mirror of vco_core put 2.7 nA/√Hz at 100 kHz onto that current, filtered only by 0.8 pF behind the diode's
   1/gm (a pole near 200 MHz). The bias line gives 2.6 ps and the mirror about 1.1 ps; the sampler and pump
   0.13 ps, the reference path 0.17 ps and the filter resistor 0.05 ps. The plan's budget had assumed 0.1 ps
   for the oscillator and 0.2 ps for the bias. The fix taken is a low-pass between the tail diode and the tail
   gate with a fast-settle bypass timed from en. Closed by that filter (8 MΩ and 2 pF with XMT's gate, about
   5 kHz): the estimate is 0.28 and 0.29 ps at 98 and 102 MHz (model bench at ss, clean-clone CI at e4dbc3f,
   with the extraction).


Model bench over its CPU budget (open)
   At 9fc3ff3 the model bench took 327.8 CPU s in its transient fits and cold start, and 4.8 s more in the loop's
   .ac, at tt and 98 MHz with the drawn pair extracted (``signoff sim`` model, seven other jobs on the eight
   cores). The oscillator runs took 197 s of it (a code 7 pair of levels for the band walk, three levels at the
   lock band and three at the far band, each after 40 ns of start), the sampler run 54.7 s, the helper sweep 44.9 s
   and the ring run 9.4 s. The budget is 180 s a run.

   We first tried to shorten each oscillator start with a kick near the tank's amplitude. It gave no shorter start:
   the old 0.4 pC kick already brings the tank to its amplitude within 2 ns, and what takes the time is the tail
   bias, the tank common mode and the peak detector, which settle for about 30 ns after either kick (tt, bands 7
   and 9). The first window now opens at 35 ns, and a run whose frequency or peak detector still drifts across its
   first window by more than 1 MHz or 10 mV fails. The fits were also cut to what the model reads: the band walk
   uses one level of code 7, the far band is run once and shared with the cold-start fits, and the lock band runs
   two levels 0.1 V apart about the expected lock point. At ccbbbcc (``signoff sim`` model, tt, 98 MHz, drawn pair
   extracted) the bench took 263.3 CPU s in all, with the oscillator runs at 139.1 s. The lock band and its lock
   point are unchanged (band 9, 0.8342 against 0.8347 V), but the Kvco secant now lies below the lock point where
   it lay above, so Kvco reads 92.8 against 95.9 MHz/V, by that curvature and by the reading spread seen at 102 MHz
   below, and the figures follow (bandwidth 2.887 against 2.975 MHz, peaking 0.921 against 0.892 dB). lock_time_us
   stays 23.52 µs. With the Verilog-A filter in the .ac loop (675bf09, the same ``signoff sim`` run) the figures
   are the same to six digits, the .ac takes 0.9 s against 4.0 s, and the bench 253.8 CPU s in all. A rerun at
   366b702 with the same figures and the same step counts took 279.9 CPU s, so the load on the machine moves the
   figure by about 10 %. By steps the oscillator runs went from 60963 to 45633. With the oscillator of the .ac loop
   and the cold start in Verilog-A as well (0fd19b6, same run) the figures and lock_time_us are unchanged and the
   bench took 249.3 CPU s.

   At 102 MHz (tt, drawn pair extracted, ``signoff sim`` model at 9fc3ff3 and at b0da312) the bench went from 332
   to 256 CPU s, with the lock band (5) and lock point (0.7448 against 0.7474 V) unchanged. The two levels now lie
   9 mV above the old pair, yet Kvco reads 101.8 against 99.3 MHz/V, so a single reading moves by about 0.2 MHz
   from run to run, and Kvco is good to about 3 % either way. The figures follow: bandwidth 2.944 against
   2.869 MHz, peaking 0.919 against 0.933 dB. lock_time_us reads 20.70 against 20.16 because the lock qualification
   takes one more window (3.18 against 2.64 µs), every other step of the cold start being the same to 10 ns.

   Tried and dropped: the helper sweep with 5 and 7.5 ns cycles in place of the 10 ns reference period (19.6 s
   against 34 to 45 s), because the charges on the down side moved by up to 2.7 and 1.0 fC, so fll_pump's output
   has not settled within the shorter cycles, and KLU on the helper deck (43.2 against 44.9 s).

   At 5f32dd9 the bench took 226.9 CPU s at tt and 98 MHz (``signoff sim`` model, schematic, other benches
   running beside it): 121.2 s in the oscillator runs (probe 22.7, far band 58.3, lock band 40.2), 38.6 s in the
   sampler run, 30.7 s in the helper sweep and 9.5 s in the ring run. At ss and 102 MHz it took 334.1 CPU s, of
   which 147.6 s in four oscillator runs (the band walk tried code 4 before code 3) and 63.2 s in the noise
   budget.

   Second attempt: only the probe starts from rest, as in the vco bench. Every later oscillator run starts from an
   ``.ic`` at the values that the nearest run settled before it (nearest band, then nearest level): the tank common
   mode on both tank nodes, so the coil starts without current, the tail, and the peak detector's hold, mirror and
   output nodes, with a kick to that run's amplitude. A run fails unless its first sample holds those values within
   2 mV, since ngspice drops an ``.ic`` where its operating point falls back. The frequency then settles within a
   few ns (tt, from code 7 to codes 9 and 0). The peak detector's output does not: after a start from a band of
   another amplitude it settles with a time constant of about 6 ns through its 210 kΩ load, because the hold node
   starts off by the difference and the followers stop or surge until it is right. From code 7, code 9's output
   dipped by 120 mV and was still 10 mV low at 15 ns. With an ``.ic`` on the output but not on the mirror node it
   fell to about 0 V at once and took 20 ns to recover. So the lock band, whose peak detector level the trim reads,
   opens its first window at 20 ns, and the far band runs each of its three levels from a start of its own and
   opens its window at 5 ns, where it is judged on its frequency alone because its level is not read. This also
   removes a reading error of the old far band: after each 0.5 V step of its staircase the frequency was still
   rising when read (code 0 at 0.85 V read 3.46329 GHz over 21 to 41 ns after the step, rising from about 3.4630
   to 3.4638 GHz across that window, and 3.46470 GHz from a start at that level).

   At c9a5546 (``signoff sim`` model, tt, 98 MHz, schematic) the bench took 198.4 CPU s, the oscillator runs
   82.9 s (probe 20.8, far band 30.8 in three runs, lock band 31.2). The sampler run took 40.4 s, the helper sweep
   33.8 s and the ring run 10.5 s on the same decks as before, so the load on the machine still moves each figure
   by up to 10 %. The band (9), pw_code (10), amp_code (6) and lock_time_us (23.76) are unchanged. The far band's
   settled reading moved the lock band's pair up by 5 mV, and the lock band reads 0.1 MHz lower from its new start,
   so the lock point moved from 0.8342 to 0.8400 V, Kvco reads 91.1 against 92.8 MHz/V and the capacitance on
   vctrl 1.267 against 1.287 pF. The sampler run reads Kpd 2.168 µA/rad at 0.8400 V against 2.267 at 0.8342 V,
   so its reading moves by 4 % for 6 mV of vctrl. bandwidth_mhz follows at 2.809 against 2.984 MHz and
   peaking_db at 0.931 against 0.906 dB.

   At ss and 102 MHz (same commit and run) the bench took 294.9 CPU s against 334.1, the oscillator runs 119.7 s
   against 147.6, with the same band walk (code 4, then 3). pw_code (4), amp_code (6) and lock_time_us (22.20)
   are unchanged, and jitter_ps reads 0.294 against 0.291. The pair lies 13 mV lower and Kvco reads 112.0 against
   118.6 MHz/V, a move of 0.66 MHz in the 11 MHz between the two readings, so bandwidth_mhz reads 2.478 against
   2.600 MHz and peaking_db 0.837 against 0.825 dB. Carried to the new levels along the old slope, the old
   readings lie 0.9 and 0.2 MHz below the new ones. We take the reason to be the sampler, clocked by the
   reference, which pulls the tank at the beat between the tank and 32 times the reference (about 100 ns near
   lock), so that a 20 ns reading depends on when its window opens. Kvco is then good to about 6 % either way,
   not the 3 % found above. The far band's levels at ss moved by at most 1.5 MHz.

   Later runs at tt and 98 MHz give the spread of the load: b34d9a0 (which only keeps the far band's states out of
   the lock band's starts) took 182.9 CPU s with the same figures to every digit, and main at 5f32dd9, run again
   just after it, 218.7 s with its figures of before.

   Third attempt: every run from a neighbour's state goes to one ngspice process (the vco bench's session), which
   sets the band, the levels, the kick and the start as parameters and resets before each run, so the models are
   parsed once for the four runs instead of four times. A deck alone spends about 1.2 CPU s in parsing before its
   analysis (the far band's deck run by hand for 2 ps). At ac8a88a (``signoff sim`` model, tt, 98 MHz, schematic)
   every reading and figure is the same to its last digit, and the bench took 184.1 CPU s, with the oscillator runs
   at 80.2 s (probe 22.3, far band 30.0, lock band 27.9), so the saving is smaller than the load's spread. At ss and
   102 MHz (same commit, with the band walk's two lock band runs in the one process) every reading and figure is
   again that of c9a5546, and the bench took 305.4 CPU s.

   The bench is now at about 180 s at tt, but not reliably under it: 182.9 and 184.1 CPU s against 218.7 for main
   in the same hour. Of what is left, the one start from rest costs about 12 s more than a start from a neighbour
   and the step in the lock band 9 s, and the sampler run, the helper sweep and the ring run together about 80 s,
   of which only the sampler run starts an oscillator, in its first 11 ns. At ss the
   noise budget's oscillator runs start from rest too, but their starts (10 ns in each pushing run, 6 ns in the
   kick run) come to about 10 CPU s, 3 % of the bench there, so they were left as they are.

   The detector run now gives the model its tables as well (see Detector tables against phase at two codes), in
   11 stepped cycles where the gain run had 4, which adds about 14,000 time points. At c6de708 (``signoff sim``
   model at tt, both fref, drawn pair extracted, other helpers' runs beside it) it took 91.7 and 78.0 CPU s at 98
   and 102 MHz against 41.0 and 45.2 s for the gain run at a96daea, and the bench 254.6 and 244.5 CPU s against
   220.8 and 225.5. At ss (same commit) it took 81.4 and 85.0 s, and the bench 311.7 and 350.5 s.

Model deck not the one the architecture names (open)
   The cold-start deck had B-source comparisons of phase for its dividers and one sine a pw code for its
   detector, Kpd scaled by ring width from the trimmed code (review K6). The detector is now the sampling pump's
   charge a reference cycle against phase, tabulated at two or three pw codes and interpolated linearly in ring
   width, and clk_div is an XSPICE d_fdiv counting the bridged div16 edges. The ten-cycle model of the loop bench
   now runs on the same oscillator, filter, table and pump lines with the codes fixed (review K10).

   With a stand-in table, the former sine tabulated at 256 phases at codes 0 and 15, the model bench read
   lock_time_us 23.76 at 98 MHz and 21.12 at 102 MHz with the same step counts as the sine deck at a96daea
   (``signoff sim`` model, tt, schematic, at f971b84 with that table patched in by hand and not committed;
   211.6 and 199.1 CPU s). Every case of the logic bench reads as before. The ten-cycle model differs from its
   former deck by at most 0.022 fs over ten cycles from ±50 ps with a compressed six-point table (both decks by
   hand at d6ab75e). What is open is the table itself: the model bench fails at its cold start until the sampler
   run's tables at two or three codes reach its fits.

Model's window fit at ff with the tank latch
   In the clean-clone CI at 78cb909 the model bench failed at ff at both fref: its phase_comp window deck, a
   staircase of held differences with the tank held at the rising sign, read +0.24 V outside, +0.28 V inside and
   +0.32 V outside, and the model's own edge finder failed on any outside level between two inside ones. The
   sampler bench's edge finder (diasp/window.py) keeps the widest edges and fails only on an outside level in
   the middle half of the window, because near an edge a decision can depend on the one before. The model's fit
   now uses it: ±0.30 V at ff with one level read outside, ±0.30 V at ss and −0.34 to +0.26 V at tt (the same
   CI's records read again). That a level at the edge reads either way is phase-comp-crossings.

Detector of the wrong sign reads lock (open)
   With the detector table's sign flipped, the model's cold start on the logic bench's design values at 98 MHz
   settles half a cycle out and reads lock 20.82 µs after the start, against 20.64 µs with the right sign
   (tests of the model deck at d6ab75e). The loop holds the falling zero crossing, which phase_comp accepts too
   (Falling zero crossing not rejected), so lock cannot tell a loop of the wrong sign. No fix yet.

Detector tables against phase at two codes
   The model bench's detector run steps phase and pw code every reference cycle: the trimmed code at the sampler
   bench's four phases near zero and at ±0.4 of a period, then a code three steps toward the middle of the range
   at ±3/32 and ±0.4, then the trimmed code once more at 1/32. The tables are each code's charge a cycle read at
   the trimmed code's phases, linear between a code's own points and across the wrap. Kpd and the static error
   still come from the four cycles near zero, and moved by at most 0.3 % and 0.06 ps (c6de708 against a96daea,
   ``signoff sim`` model at tt, both fref), with loop_bandwidth at 3.006 and 2.865 MHz against 2.998 and 2.868.

   In the first order the repeated cycle followed the other code at +0.4 of a period, and read 0.95 fC (2.0 ps of
   phase at Kpd) more negative than its first pass (tt, 98 MHz, code 10, by hand on the netlist of the a96daea
   run), so the run failed its own check. The gate pulses of every code agreed within 0.3 %, so the code step had
   settled. What differed was the cycle before: the first pass followed a cycle of positive charge, the repeat one
   of negative charge, and code 7 at −117 ps read 8.66 and 7.47 fC after cycles of +4.4 and −10.6 fC. A cycle's
   charge follows the charge of the cycle before it by 5 to 8 %. The other code's phases now end at −0.4,
   so the repeat follows a positive cycle as its first pass did, and it reads within 0.20 ps at tt, 98 MHz, and
   within 0.07, 0.58 and 1.10 ps at tt, 102 MHz, and ss at 98 and 102 MHz (c6de708), against a 1.5 ps limit.

   Open: every stepped point holds 5 to 8 % of the charge of the cycle before it, which in the sampler bench and
   in these tables alternates in sign, while in lock successive charges are alike. The carry-over is not
   vctrl's: with vctrl held by a source in place of the filter (the first order by hand, tt, 98 MHz) the repeat
   still read 1.1 fC more negative than its first pass, so it lies in the sampler, the pump or their clocks, which
   was not narrowed further.

Kpd at ff and 98 MHz read on the other side of its zero (open)
   With the stepped detector run, the model bench at ff and 98 MHz read Kpd 3.468 µA/rad at code 14 against
   3.169 in the clean-clone CI at 5d0ef5e, and loop_bandwidth 3.305 against 3.020 MHz (``signoff sim`` model at ff
   on main after the detector tables, drawn pair extracted). The first four cycles of both runs read the same
   errors (−18.0, −0.3, +19.5 and +32.3 ps) and the same charges but for the cycle at −0.3 ps: −0.011 fC before,
   +0.043 fC now, since the fifth cycle, which now follows it, moves its charge a little (detector-carry). That
   point sits on the zero, so the falling zero is bracketed on its other side, and the local fit through the
   points about the bracket is a quadratic through three points before and a cubic through four now, whose slopes
   at the root differ by 9 %. The four phases near zero land about 10 ps after their targets (±9.8 and ±29.3 ps),
   so they straddle zero unevenly and one of them can sit on it. The gain read at ff and 98 MHz is therefore
   uncertain by about 9 %; both readings lie inside the bandwidth row. Placing the phases where they are aimed
   would keep two points on each side of zero. Reading each placed cycle's own delay from its reference edge to
   its instant, in place of the delay after the start edges, did not move them: the sampler bench at tt
   (``signoff sim`` with the change, no samples) read the four phases near zero at vctrl 0.45 V at +32.6, −16.0,
   +19.9 and +0.7 ps, as without it, so the delay is not what puts them about 10 ps late. The cause is not found
   and the change was not kept (pending detector-first-cycle).

First stepped cycle of the detector run (open)
   The first placed cycle of the detector run, the one at +3/32 of a period, reads more charge than later cycles
   at ss. By hand on the netlist of the ss run at c6de708 (102 MHz, band 3, vctrl 0.6985 V, pw code 4) the same
   four cycles and a fifth at +3/32 read −11.01 fC at 29.7 ps in the first cycle and −9.00 fC at 37.2 ps in the
   fifth. With the fifth in place of the first, the fit near zero gives Kpd 1.438 against 1.179 µA/rad and a
   static error of +6.08 against +7.97 ps. At tt and 98 MHz (netlist of the a96daea run, band 9, 0.8293 V, code
   10) the first reads −16.39 fC at
   33.0 ps and the fifth −16.94 fC at 39.1 ps, and Kpd reads 2.461 against 2.349 µA/rad. The first cycle follows
   the start's two reference edges and the tank's settling, and which of them sets it was not found. Kpd and the
   static error are still read from the first four cycles, as the loop's figures have been, and the tables hold
   that first cycle as the trimmed code's point at about +0.1 of a period.

Layout
------

First drawing of the sampler pair against the rules
   The first GDS from layout/sampler.py failed 31 rule items (``signoff run signoff/sampler.toml --only drc,lvs``
   on a scratch copy). Each device carried its own n+ or p+ implant, 0.24 µm from its neighbour's against
   0.38 µm; the guard rings' cuts overlapped at the corners; the thick-oxide wells enclosed their taps by 0.2 µm
   against 0.33 µm and stood 1.9 µm apart against 2.0 µm; the MIM bottom plates were 1.0 µm apart against 1.2 µm;
   single-pin met3 tracks were under the 0.24 µm² area. Each guarded group now has one implant inside its ring,
   the ring's cuts run on its straight sides only, thick-oxide wells enclose their taps by 0.35 µm with 3 µm
   between rings, MIM plates are 1.5 µm apart and a track is at least 0.8 µm long. Both cells then passed drc and
   lvs.

Wiring carried to the cell's edge
   The first wiring joined every net that used more than one channel through a met4 riser in a column at the
   cell's right edge, so each such track ran the width of the cell. The extraction gave 38 fF on each held side,
   47 fF on the boosted gate and 59 fF on the dummy's held side, against 3, 8 and 3 fF estimated in the schematic.
   Risers now sit near the middle of their net's pins (9.6 fF on hold_p, 21 fF on boost).

Two tracks of one net in one channel
   A net reaching a channel both from the row below and from the row above got two tracks there, and only nets
   spread over several channels got a riser, so the boosted gate's track under the switches was not joined to
   the booster's and lvs found boost split. Every net with more than one track now gets a riser.

Boost level and tracking lag lost to the drawn wiring
   With the drawn wiring the boosted gate reached 2.03 V at tt and 2.00 V at ss against 2.18 and 2.14 V on the
   schematic, and the tracking lag rose from 2.2 to 3.7 ps at tt and from 2.9 to 4.9 ps at ss (sampler bench,
   ``signoff sim`` at tt and ss with the extraction, vctrl 0.85 V). The booster, the n-side devices that touch
   the boosted gate and the lift devices now sit in the row next to the switches, flipped so that boost stays in
   one channel (16.3 fF of wiring), and the booster capacitors are 110 fF (7.2 µm) instead of 90 fF. The boost
   is back to 2.15 V at tt and 2.11 V at ss, and the lag is 2.9 to 3.0 ps at tt and 4.0 ps at ss, still over the
   3 ps aimed at ss (open, pending sampler-lag). With the gate straps later moved below the sources, beside the
   switches' tank-side straps, the clean-clone CI at 52feabc reads 3.2 to 3.4 ps at tt, 4.3 to 4.4 ps at ss and
   2.7 ps at ff. Part of it is the extraction's: Magic gives a device whose source and drain
   are one node the whole node's diffusion, so each lift device (XL1, XL2, XDL1, XDL2) carries 5.2 µm² that the
   switches' own 4 µm² repeat. The ss run at vctrl 0.85 V repeated by hand with those four set to their own
   1.24 µm² lags 3.5 ps instead of 4.0 ps.


Pump gain lost at short pulses on the extraction
   With the first drawn ss_pump the model bench at ss and 102 MHz read Kpd 0.39 µA/rad at pw code 4 against
   1.32 on the schematic, so loop_bandwidth fell to 0.78 MHz and loop_peaking rose to 1.74 dB, and at 98 MHz
   the bandwidth fell to 1.98 MHz (``signoff sim`` model bench at ss with the extraction). Rerunning the bench's
   detector deck by hand with the pump's extracted capacitors removed group by group put the loss on the
   steering lines: steer and steer_b carried 46 to 52 fF of wiring against 1.5 fF estimated, driven by a NOR
   and a NAND of 0.5 to 2 µm devices, so the transmission gates barely switched within a 0.57 ns pulse. The
   layout also ran every gate strap 0.21 µm beside its drain strap, which added 4 to 12 fF from gate to drain
   on the pump's cascodes, mirrors and tails. Gate straps now lie below the sources, the steering gates sit one
   row under the transmission gates (steer and steer_b 12 fF), and the NOR and NAND are twice as wide. The same
   detector deck then reads Kpd 1.32 µA/rad at code 4.

Step model off the drawn pump at ff
   On the extraction the loop bench's model_agreement read 23.3 % at ff against 20 % (clean-clone CI at 52feabc;
   9.5 % at tt, 17.3 % at ss). The transistors from +50 ps matched the model within 1.6 %, but from −50 ps they
   closed only to −23.2 ps in ten cycles where the model reached −11.5 ps. The model's detector was
   Kpd·sin(2π·f·(e − e0)) with Kpd from four phase steps within ±30 ps, while at −50 ps and ff the pump's input
   pair runs short of headroom on its high side (the held sides reach about 1.3 V against a 1.89 V tail), so
   the transistor detector delivers about half the sine's charge there. The detector run now steps the phase
   over about −60 to +60 ps, and the model uses the measured charge against error, piecewise linear and flat past
   its ends. The clean-clone CI at e4dbc3f then reads 16.57 % at tt,
   12.40 % at ss and 2.25 % at ff.

Pair bench on the edges of an older schematic run
   The pair bench drove sspd and ss_pump from sources whose edges, tank amplitude, common mode, wells and pw
   codes were typed in from a schematic run at an older commit, so its figures belonged to clocks that the
   booster and the steering gates had since changed. ref_buffer and pulse_gen now drive the pair from their
   schematics, with phase_comp and the filter as loads. The pw codes come from the register block's arithmetic
   (diasp/trim.py on the ring widths and ladder taps of pulse_gen's ring run, and on the peak detector's level
   for the tank). The tank is a stimulus at both ends of the oscillator's range in the crossing record, 0.90 V
   peak differential at 0.70 V and 1.20 V at 0.90 V, the low end at the longest code that the trim reaches
   there over every band and the high end at the shortest. The first runs on the drawn pair were worst at the
   high end: 9.20 ps at tt (vctrl 0.85 V, pw code 7) and 11.89 ps at ff (vctrl 1.25 V, pw code 10), pair bench at
   20a2f95 through ``signoff sim signoff/sampler.toml pair``, extraction. With both ends in one run a vctrl
   (a9fb914) ff reads 12.14 ps (see the next entry).

Static error of the drawn pump at ff
   At a9fb914 the pair bench read −4.50 to −5.11 ps at the low end of the tank range and −10.76 to −12.14 ps at
   the high end at ff, extraction (``signoff sim signoff/sampler.toml pair --corner ff``). The same deck at vctrl
   1.25 V, pw codes 15 and 10, run by hand gave −0.08 and +1.02 ps on the schematic. With every extracted
   capacitor made equal across the _p and _n nets (held sides, dummy holds, tank, the pump's sources and folding
   nodes) it gave −6.56 and −13.32 ps, so the differential wiring was not the cause. The extracted sspd with the
   schematic pump gave +3.39 and +1.92 ps, the schematic sspd with the extracted pump −5.21 and −8.18 ps. Taking
   the extracted pump's capacitors on out, pd, c_4 and c_5 away gave +1.28 and +2.54 ps, and those on the steering
   lines +2.11 and +3.17 ps. The pump's output node out coupled 3.60 fF to steer_b and 1.84 fF to steer, which
   swing in opposite directions at every steering edge, so about 3 fC reached vctrl each cycle against a charge
   slope of 0.24 fC/ps at the high end. The output track and every differential pair now run between ground
   shields, each pair at one length with its risers side by side: out couples 1.98 fF to steer_b and 1.63 fF to
   steer. The pair bench at dfa2f4e then reads 4.71 ps worst at ff (−0.18 to −0.33 ps at the low end, −4.30 to
   −4.71 ps at the high end) and 3.74 ps worst at tt. The sampler bench at ff (``signoff sim signoff/diasp.toml
   sampler --corner ff --samples 0``, pw code 12, the drawings before and after on the tree of dfa2f4e) goes from
   −5.95, −5.40 and −6.82 ps to −1.13, −1.77 and −2.88 ps at vctrl 0.45, 0.85 and 1.25 V. The shields cost about
   1.0 fF more on each held side in sspd and 1.3 to 1.6 fF in the pump, so the lag at ff went from 1.62 to 1.68 ps
   and from 2.64 to 2.72 ps. The pump's source nodes carry 46.4 and 47.3 fF against 30.8 and 33.0 fF before,
   because both source tracks now run to the degeneration resistor's far end and between shields, and Kpd at ff
   rose by 5 to 10 %, which matters to the pump's degeneration (pending pump-degeneration).

   At ss the same change moved the pair bench from −6.47 to +3.14 ps (the drawing before the change, same bench)
   to +3.80 to +6.89 ps, because the steering coupling had been cancelling part of the tracking lag, which the
   static error contains: the lag there is 4.19 ps at the low end and 5.80 ps at the high end. By hand at ss and
   vctrl 1.25 V, the schematic pair gives +1.28 and +3.39 ps (pw codes 11 and 3), and at codes 11 and 4 the
   extracted sspd with the schematic pump +7.24 and +7.15 ps, and the schematic sspd with the extracted pump +4.38
   and +5.02 ps, unchanged (+4.28 and +5.70 ps) with the pump's output capacitors taken away. The sampler bench at
   ss (the same command at ss, same tree) goes from +5.28, +4.76 and +4.67 ps to +8.48, +7.81 and +7.20 ps, so its
   worst over the corners rises from 6.82 ps (ff) to 8.48 ps (ss), while the pair bench's falls from 12.14 ps (ff)
   to 6.89 ps (ss). With the 1.74 ps σ of the mismatch samples at tt, neither leaves 3σ under 10 ps at ss; that
   margin rests on the sampler's lag (pending sampler-lag), which the drawn wiring's coupling had partly hidden.
   At tt the sampler bench reads +3.52, +2.98 and +2.54 ps after the change, against magnitudes of 0.30, 0.93 and
   0.53 ps in the clean-clone CI at e4dbc3f; the 30 mismatch samples at tt were not rerun.

   The 30 mismatch samples at ss and vctrl 0.45 V, the worst nominal point after the change (``make mismatch
   CORNER=ss VCTRL=0.45`` at ed642a2, extraction, pw code 5), read 7.02 ps mean, σ 1.49 ps and 10.16 ps worst
   (doc/mismatch_ss.txt), so at ss one sample in thirty lies over the 10 ps that static_phase_error asks at tt
   (open, pending mismatch-ff and sampler-lag).

Loop bandwidth at ff and 102 MHz near its lower limit (open)
   With the model bench's band walk taking the band nearest the target at the preset vctrl, ff at 102 MHz locks
   in band 8 at vctrl 1.017 V, where Kpd at pw code 12 is 2.06 to 2.07 µA/rad and Kvco 93.7 to 94.4 MHz/V, and
   the bandwidth reads 2.305 MHz (``signoff sim`` model at ff, 102 MHz, on main at aa22fee, extraction) and
   2.278 MHz (the same at 77e89e5's model bench, schematic pair) against at least 2.25. The tree at f261f95 took
   band 7 there, 20.7 MHz above the target at 0.85 V against band 8's 15.7 MHz below it, locked at 0.643 V with
   Kpd 2.56 µA/rad and read 3.048 MHz (the same command on that tree, extraction). Kpd·Kvco is 193 to 195
   µA/rad·MHz/V against the 210 that the trim aims at, because the register block's Kvco table gives 99 MHz/V
   for that band and vctrl code, and the filter's R is 8.34 kΩ at ff. The trim's Kvco table comes from one tt
   run (pending trim-constants), so a table per corner band, or a trim that reads Kvco, is the fix to try.

   In the clean-clone CI at 5d0ef5e (model bench, extraction) ff at 102 MHz reads 2.278 MHz and ss at 102 MHz
   2.251 MHz, in band 3 at 0.70 V with pw code 4, Kpd 1.17 µA/rad and Kvco 112.6 MHz/V (Kpd·Kvco 132 with R at
   12.0 kΩ); the CI at e4dbc3f read 2.58 MHz there. Both rows are met with no margin (pending bandwidth-margin).

Model bench's detector run at the sampler bench's own pw code
   The clean-clone CI of 7e0553f failed loop_bandwidth (6.61 MHz at ss and 102 MHz), loop_peaking (3.72 dB) and
   model_agreement (62.1 % at ss). The model bench's detector run read Kpd 4.79 µA/rad at pw code 12 where the
   trim had picked code 4 (``signoff sim`` model at ss on 7e0553f, schematic pair): 7e0553f made the sampler
   bench's ``run_vctrl`` take its code as a default bound when the module loads, while the model bench set the
   code by rewriting the sampler module's PW_CODE before the call, which the default no longer saw. Fix: the
   model bench passes the trimmed code to the run itself, and tests/test_model_detector.py checks the code that
   reaches the run at two codes other than the sampler's own.
