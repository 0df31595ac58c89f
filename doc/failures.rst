Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that showed them.
All runs so far are of the schematic.

Oscillator and loop
-------------------

Tank common mode too high for the sampling switch
   The first core balanced its pairs with a PMOS pair three times wider than the NMOS pair, so the tank sat at
   1.22 V (loop bench, tt, preset runs). With its source there, the lvt NMOS sampling switch carried only 3 µA
   with its gate at vdd and the switch threshold could not be found. The sampler had been designed for a 0.8 V
   tank. Fix: see the core entry below.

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

Sampler and pump
----------------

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
