# DIASP

DIASP is a 3.2 GHz sub-sampling PLL for SKY130 at 1.8 V. It multiplies a 98 to 102 MHz reference by 32 and clocks
the sampler of a high-speed ADC with a differential CMOS clock of 3.136 to 3.264 GHz. Each output drives 215 fF
(the ADC sampler's 200 fF and about 100 µm of wire) at full swing, and heavier loads are not covered. In lock the
reference samples the oscillator itself, so no divider sits in the locked loop. A frequency-locked helper with a
dead-zone PFD and its own pump brings the oscillator onto the 32nd harmonic first and then stays silent. Every
analog block is a hand-written transistor-level SPICE subcircuit on the kit's devices.

```
 refin ─50Ω─►[ref_buffer]──samp──►[sspd]◄─────────────────────┐ vco_p/vco_n (tank)
                  │                  │ hold_p/n ─►[phase_comp]─► phase_ok
                  │             [ss_pump]◄─gate─[pulse_gen]◄─pw[3:0], cal ─► ring_div
                  │                  │ (ss_en)                  │
                  │  [vctrl_preset]─►vctrl─[loop_filter]        │
                  ├─►[fll_pfd]──►[fll_pump]──┘  │               │
                  │   ▲ dead zone, replica      ▼               │
                  │   │ delay, fll_act    [vco_core + vco_varactor + vco_bank + coil]
                  │   └─div─[div_static8]◄─[div_tspc2]◄─[cml2cmos]◄─[div_cml2]◄──┤
                  │           │div16                  [peak_det]◄────────────────┤
                  ▼           ▼              amp_hi◄─[level_comp]◄─sel, thr[3:0] │
         ┌───────────────────────────┐       (amplitude or vctrl)               │
         │ pll_ctrl (SystemVerilog)  │   outp/outn◄─[cml2cmos ×2]◄──────────────┘
         └───────────────────────────┘   [bias] feeds every analog block
```

## Results

The sampler pair (sspd and ss_pump) is drawn, and every bench that includes it simulates its extraction
(Magic, capacitance only); every other block is simulated from its schematic. The model rows come from the
phase-domain model bench with its blocks fitted on transistors at each corner, and jitter is an estimate from
simulated sensitivities and device noise. Figures come from the clean-clone CI run at commit 7e0f56a (`.ci/run`,
which calls `signoff run -j 8` on signoff/diasp.toml and signoff/sampler.toml): each report.json
(build/signoff/diasp/report.json, build/signoff/sampler/report.json) gives the verdict and the worst figures, and
the per-corner figures are read from spec/values.csv and each bench's log of the same run. Its verdicts are
SIGNOFF OPEN for diasp, with every failure on the pending list, and SIGNOFF PASS for sampler. The run took 2810 s
on 8 cores and 223 CPU minutes (13,219 s user and 155 s system under `/usr/bin/time -v bash .ci/run`), of which
signoff's spec checks for diasp took 1646 s and its three planted faults 951 s.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| vco_low_end | at most 3.136 GHz | 2.933 (tt), 2.843 (ss), 3.024 (ff) GHz | vco bench, CI | met |
| vco_high_end | at least 3.264 GHz | 3.544 (tt), 3.472 (ss), 3.616 (ff) GHz | vco bench, CI | met |
| vco_band_overlap | at least 1/3 step | 1.61 (tt), 1.50 (ss), 1.58 (ff) steps | vco bench, CI | met |
| static_phase_error_corners | at most 10 ps | 3.37, 2.74, 2.33 (tt), 8.53, 7.82, 7.18 (ss), 1.65, 2.06, 2.86 ps (ff) at vctrl 0.45, 0.85, 1.25 V (magnitudes, pw code 12) | sampler bench, CI, extraction | met |
| static_phase_error | at most 10 ps, 30 mismatch samples | 4.57 ps worst (tt, 0.85 V, pw code 9) | sampler bench, CI, extraction | met |
| kpd_spread (project row) | at most 0.06 σ/mean, 30 samples | 0.144 (tt) | sampler bench, CI, extraction | not met (pending) |
| phase_window (project row) | at most 20 ps | 15.41 (tt), 17.69 (ss), 13.94 ps (ff) | sampler bench, CI, phase_comp schematic | met; the falling crossing is still accepted (pending phase-falling-crossing) |
| pair_static_error | at most 10 ps | 3.85 (tt), 6.78 (ss), 5.04 ps (ff), worst over both tank ends and vctrl 0.45, 0.85, 1.25 V | pair bench (signoff/sampler.toml), CI, extraction | met |
| reference_spur | at most −40 dBc (−45 stretch) | −81.7 (tt), −81.6 (ss), −82.3 dBc (ff) | spur bench, CI, extraction | met, stretch met, by the specification's method, which counts the ripple on vctrl through Kvco only. The sampler's direct kick on the tank is not counted here, and it puts a reference spur above −40 dBc on the tank and the outputs of the whole PLL on transistors at tt and ss (see below) |
| bias_startup | at most 1000 ns | 64 to 120 ns at every corner, −40 and 125 C, 1.71 and 1.89 V | bias bench, CI | met |
| loop_bandwidth | 2.25 to 3.75 MHz | 3.01, 2.86 (tt), 2.45, 2.270 (ss), 3.30, 2.274 MHz (ff) at 98, 102 MHz | model bench, CI, extraction | met, with about 1 % of margin at ss and ff, 102 MHz (pending bandwidth-margin) |
| loop_peaking | at most 1.5 dB | 0.90, 0.93 (tt), 0.82, 0.87 (ss), 1.03, 1.29 dB (ff) | model bench, CI, extraction | met |
| jitter | at most 1.5 ps (1.2 stretch) at ss | 0.29 and 0.30 ps at 98 and 102 MHz (estimate) | model bench, CI, extraction | met |
| cold_start | at most 30 µs | 23.16, 20.76 (tt), 23.04, 22.98 (ss), 19.98, 21.12 µs (ff) at 98, 102 MHz | model bench, CI, extraction | met |
| retry_lock (project row) | 1 | 1 at every corner and fref, lock read 25.6 to 28.4 µs after one band retry | model bench, CI, extraction | met |
| logic_bench | 0 | 0 failures | logic bench around the model, CI | met |
| logic_reset | 0 | 0 unknown outputs | logic bench (Icarus), CI | met |
| power | at most 36 mW | 22.59 mW (tt) | loop bench, CI, extraction | met |
| lock_count_tt, lock_count, divider_count | 32 | 32 in every window at tt, ss and ff | loop bench, CI, extraction | met |
| lock_correction_tt, lock_correction | −0.5 to 0.8 | +50 ps start: 0.349 (tt), 0.302 (ss), 0.159 (ff); −50 ps start: 0.233 (tt), 0.429 (ss), 0.229 (ff) | loop bench, CI, extraction | met |
| lock_settled_tt, lock_settled | at most 10 ps | 4.43 (tt), 8.87 (ss), 0.52 (ff) ps | settle bench, CI, extraction | met, 1.13 ps of margin at ss |
| model_agreement | at most 20 % | 18.50 (tt), 15.48 (ss), 6.94 % (ff) | loop bench (model over its ten cycles), CI, extraction | met |
| bring-up and flow rows | | | | not built (pending) |

The sampler's kick on the tank comes at every reference edge and needs no loop: the main and dummy switches open
and close, their boosted gates couple to the tank, and each hold node joins the tank at a voltage of its own. The
spur bench reads only vctrl, so it cannot see this path. The runs of the whole PLL that show it read the phase of
the tank's rising crossings in lock at 100 MHz with the extracted pair. They were made outside CI, and no bench of
the project measures the spur on the tank or the outputs.

The static error grew at tt and ss and fell at ff when the pair's differential nets and the pump's output were
routed between ground shields. The drawing had coupled the pump output 3.60 fF to one steering line and 1.84 fF to
the other, which swing in opposite directions at every steering edge, and that charge had offset part of the
tracking lag. On the extraction the sampler bench at ff read 6.82 ps worst in the CI at e4dbc3f and 2.86 ps now,
while ss went from 5.28 to 8.53 ps, so the settled error at ss (8.87 ps) and the mismatch samples at ss
(doc/mismatch_ss.txt: 7.02 ps mean, σ 1.49 ps, 10.16 ps worst of 30) now rest on the sampler's tracking lag, 3.4 to
3.6 ps at tt, 4.6 to 4.7 ps at ss and 2.8 ps at ff (sampler bench, same CI; pending sampler-lag, mismatch-ff).

At 102 MHz the trim leaves the bandwidth just over its 2.25 MHz limit at ss and ff. At ss the model bench locks
in band 3 at 0.70 V with pw code 4, and Kpd·Kvco is 132 µA/rad·MHz/V with
R at 12.0 kΩ; at ff it locks in band 8 at 1.017 V, where Kpd·Kvco is 193 against the 210 that the trim aims at,
because the register block's Kvco table, from one tt run, gives 99 MHz/V where the band has 94 (doc/failures.rst,
Loop bandwidth at ff and 102 MHz near its lower limit; pending bandwidth-margin). In the CI at e4dbc3f the same
points read 2.58 and 3.05 MHz, with the model then reading the far band before it had settled and, at ff, taking
band 7. How little margin there is showed when a small latch on the tank was added to phase_comp to reject the
falling zero crossing: its input gates, on the tank while the sampler closes, lowered Kpd at ff and 102 MHz from
2.054 to 1.970 µA/rad and the bandwidth to 2.180 MHz (ss: 2.241 MHz) in the clean-clone CI at 0c754bd, so it was
taken out again (doc/failures.rst, Falling zero crossing not rejected).

All four planted faults are caught in the same CI: the inverted band-search comparison fails logic_bench (9
failures), the dead sampling pump (ss_en_low) fails lock_correction_tt (0.933 and 1.047), the loop filter's C1 at
10 of its 39 tiles fails loop_peaking in all six model runs (3.09 to 4.43 dB against at most 1.5), and the missing
via in the sampler layout fails lvs (same CI: 9 failures, 0.934 and 1.047, 3.08 to 4.43 dB). The C1 fault replaces the pump's half-width transconductor, which moved Kpd
only 13 to 18 % and was caught in 1 of 6 runs.

`make loop-case CORNER=tt` (by hand, not in CI) starts the transistor runs 5 mV above the refined preset; its
step_error_pct read 26.93 %, above 20 % as it must, with the earlier sine detector and the schematic, and it has
not been rerun with the measured detector or the extraction.

CPU minutes of each bench in the same CI, from the CPU seconds each bench logs (eight jobs on eight cores, so each
ngspice run shares the machine), against the budgets of the architecture's CPU table:

| Bench | Runs | CPU minutes | Budget | A run |
|---|---|---|---|---|
| loop | 3 corners | 47.6 | 36 | 846 (tt), 889 (ss), 1122 s (ff) |
| loop under ss_en_low | tt | 14.6 | 12 | 873 s |
| settle | 3 corners | 40.7 | 15 | 614 (tt), 947 (ss), 882 s (ff) |
| model | 3 corners × 2 fref | 28.1 | 18 | 259 to 340 s |
| model under loop_filter_c1_quarter | 3 corners × 2 fref | 31.1 | 18 | |
| sampler | 3 corners, 30 samples | 28.5 | 24 | 152 to 190 s a corner, 34 to 48 s a sample |
| spur | 3 corners | 9.4 | 9 | 174 (tt), 180 (ss), 209 s (ff) |
| vco | 3 corners | 7.7 | 12 | 143 (tt), 140 (ss), 182 s (ff) |
| pair | 3 corners | 7.0 | 4.5 | 133 to 146 s |
| logic, and under band_search_inverted | 2 | 3.6 | 4 | 69 and 143 s |
| bias | 12 | 0.2 | 1 | about 1 s |

The benches sum to 218 CPU minutes, and the whole run to 223 (200 in the CI at 5d0ef5e, 308 at d27e47d), against
the 160 that everything existing may cost, and a 2-core machine would take close to CI's 120 minutes. The loop bench
no longer runs a probe of the whole PLL, fll_pfd's replica line rests while fll_en is low, and the spur bench's
ripple run uses KLU, but the model bench now measures its detector tables (about 40 s a run) and runs the retry
case (about 8 s), and the same transient steps took up to 40 % more CPU seconds than in the CI at 5d0ef5e (the
loop bench's ten-cycle runs 237 to 393 s for the 22,955 to 22,994 steps that took 204 to 244 s there), so the CPU
seconds of one run on a loaded machine move by more than the cuts. The vco bench and the logic and bias benches
are within budget; the others are pending (loop-cpu, settle-budget, model, sampler-codes, pair-budget,
loop-budget), each with its recorded attempts in
doc/failures.rst. Starting the tank from a kick near its amplitude did not shorten the start as hoped: the swing
settles in a few ns, but the tail, the tank's common mode, the peak detector and the bank's and varactors' bias
nodes take 20 to 30 ns, so the gains came from reading the vco bench's runs from a neighbour's settled state and
in one ngspice process, from a shorter start and end in the loop bench, and from fits cut to what the model reads.

A clean-clone CI at a5d4c27 on a slower host (8 cores of a 2.0 GHz Xeon under KVM) took 7072 s and 509 CPU minutes
(30,257 s user and 272 s system under `/usr/bin/time -v bash .ci/run`) and failed. The spur and settle benches at
every corner and the model bench at ss at both reference frequencies ran past their time-outs, so
loop_filter_c1_quarter could not be judged either, and every row that gave a value was met, kpd_spread aside. On
the same host, otherwise idle, the spur bench at tt (`signoff sim`, extracted pair as in CI) took 470.8 CPU s
against 183.1 (Design failures, Spur bench over its CPU budget, attempt 5), its ripple run 275.7 s against 102.0
for the same 24,475 time points, and it read the same −81.71 dBc. The same decks cost about 2.6 times the CPU
seconds on that host.

Each bench's `minutes` in signoff/diasp.toml and signoff/sampler.toml was set on the faster host as a guard
against a hung run, so both files now set `patience = 3`, which triples every time-out, and the CPU seconds each
bench spends stay held to the budgets above through signoff/pending. The loop bench now runs its pump-off run beside
the ring run, and its two ten-cycle runs beside the detector run, each an ngspice run of one thread. At tt on the
slower host, otherwise idle (`signoff sim`, extracted pair as in CI), it took 1096 s of wall time for 1794 CPU s in
ngspice and read the same figures as the CI at a5d4c27 (error ratio 0.349 and 0.233, 22.57 mW, step error 18.50 %).

With both changes a clean-clone CI at edc9689 on the slower host passed (exit 0) in 6275 s and 546 CPU minutes
(32,491 s user and 276 s system under `/usr/bin/time -v bash .ci/run`). diasp gave SIGNOFF OPEN: 24 of its 30
rows were met, the 6 others (kpd_spread and the bring-up and flow rows not built yet) are on signoff/pending, and
all 3 faults were caught. sampler gave SIGNOFF PASS. The spec check took 3981 s and the faults 1856 s. The CPU
seconds the benches logged sum to 554 minutes: loop 125.8 and 30.9 more under ss_en_low, settle 105.5, sampler
83.3, model 82.2 and 59.2 more under loop_filter_c1_quarter, spur 28.3, vco 18.5, pair 14.9, logic and under
band_search_inverted 5.5, bias 0.5. The loop bench's wall time was 1443 (tt), 1479 (ss) and 1739 s (ff), and
1164 s under ss_en_low, against 2372 to 2693 s in the CI at a5d4c27. A 2-core host would need about 270 minutes,
so CI within 120 minutes on 2 cores waits on the CPU cuts in signoff/pending.

Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Getting started

The sign-off tool `signoff` must be on the PATH, with ngspice 45, OpenVAF and the sky130A PDK under
`$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. On a fresh machine two commands
do all the set-up and checking:

| Command | What it does |
|---|---|
| `make test` | makes a virtual environment `.venv` from the system Python with the pinned packages, builds the Verilog-A oscillator and runs the Python tests (measurements, loop equations and bench helpers) |
| `make check` | runs what CI runs: the tests, then `signoff run -j $(nproc)` on every configuration in `signoff/`, then prints `signoff/pending` |

`make layout` draws the sampler pair's GDS into build/gds, which `make check` and CI do before signoff. `make
lock` runs the loop bench at tt through `signoff sim`, and `make sim BENCH=vco CORNER=ss` any bench at one corner.
`make mismatch CORNER=ss VCTRL=0.45` runs the sampler bench's 30 mismatch samples at a named corner and vctrl
outside CI and writes doc/mismatch_<corner>.txt with its command, commit and each sample's static error and Kpd.
`.ci/run` also installs make, patch, Icarus and python3-venv where they are missing. Block benches outside signoff
run by hand at a named corner, for example `SIGNOFF_CORNER=ss .venv/bin/python3 benches/outbuf.py`; a bench fails
without SIGNOFF_CORNER or PDK_ROOT. `make corners` runs them all at every corner and writes the record
doc/corners.txt.

## Design

Each block is one file in `circuits/`. The levels `vco.spice`, `divider.spice` and `pll.spice` hold only
instances. Currents are at tt from the block benches, on the schematic.

| Block | Design | Current |
|---|---|---|
| coil | pi model, 1.2 nH, Q = 10 at 3.2 GHz, 35 fF to substrate at each end | |
| vco_core | lvt NMOS pair W=480 and pfet pair W=155 L=0.15 under a 39 Ω common-mode resistor, over an NMOS tail whose gate sits behind an 8 MΩ res_xhigh_po and 2 pF MIM low-pass (about 5 kHz with the tail's own gate capacitance), bypassed for about 1 µs after en rises so that the start-up charge settles in nanoseconds | 4.0 mA |
| vco_varactor | three pfet_01v8 sections, body on vctrl, gates AC-coupled and biased from a 300 µA tap ladder | 0.3 mA |
| vco_bank | 4-bit binary MIM bank, 110 fF units, NMOS switches, off nodes held at vdd/2 | |
| ref_buffer | inverter chain to a 20 ps sampling edge, ref_clk driver | 0.6 mA |
| sspd | lvt NMOS switches W=24 with gates boosted to about 1.2 vdd by a 110 fF bootstrap, about 45 fF on each hold counted whole with the drawn wiring, lift devices against the pedestal, dummy sampler with its own booster; drawn | |
| pulse_gen | constant-current delay line, 0.30 to 1.73 ns over pw 0 to 15, ring and divide-by-16 in cal mode | 0.25 mA with pump |
| ss_pump | lvt PMOS pair with a 50 kΩ res_high_po degeneration (Gm 28.5 µA/V at tt) on long 20 µA tails, folded into long NMOS sinks fed from a copy of the tail, one PMOS mirror in the signal path, steered by overlapping transmission gates to vctrl or a dump follower; drawn | 0.17 mA |
| phase_comp | lvt PMOS followers on the held sides, each shifted up by 20 µA through a matched 15 kΩ res_high_po, and two long-tailed StrongARM latches that compare each side with the other side shifted, so the window (±0.28 to ±0.31 V of held difference over the corners) follows the held common mode; clocked 2.9 ns after ref_clk | 0.08 mA |
| fll_pfd | PFD whose dead zone filters a skew pulse by a ramp charged through a res_high_po and constant-gm units (88 to 119 ps half-width at the corners), replica of the divider latency within 40 ps, outputs gated by fll_en; a clock gate latched while ref_clk is low holds the replica line and the core at rest while fll_en is low, so the helper compares from the second reference edge after fll_en rises | 0.25 mA in its ramps, 0.31 mA in all with fll_en low at 100 MHz (0.37 before the gate) |
| fll_pump | 200 µA up and down, steered, enabled by fll_en | 0.5 mA while enabled |
| loop_filter | res_high_po 10 kΩ, MIM C1 70.9 pF and C2 2.2 pF, with 0.9 to 2.0 pF more on vctrl from the varactor wells and the other blocks | |
| vctrl_preset | transmission gate to a gated 0.85 V divider | 0.1 mA in preset |
| div_cml2 | CML master-slave divider, 1.5 kΩ loads | 1.2 mA |
| cml2cmos | AC-coupled self-biased inverter chain with a 6/3 first stage; divider converter and both output buffers | 2.4 mA as a buffer |
| div_tspc2, div_static8 | TSPC divide-by-2, three transmission-gate flip-flops | 0.3 mA |
| bias | beta multiplier, K = 4, res_high_po resistor, nbias and pbias lines, start-up kick from pcore to vss | 0.2 mA |
| peak_det, level_comp | lvt followers onto a hold node, read against a follower of the tank common mode as a current into a res_high_po; StrongARM latches with tracked and held inputs against a 16-level res_high_po ladder | 0.05 mA |

### Sampling loop

In lock the sampler's switches open at the reference's rising edge. Their gates are boosted to about 1.2 vdd
while they track, so narrow switches follow the tank with 2.7 to 4.4 ps of lag into about 45 fF a side
(extraction, every corner). A pulse of
0.3 to 1.7 ns (pw code 0 to 15 at tt) then gates a degenerated transconductor onto vctrl, so the charge per cycle
is proportional to the held differential voltage. The pulse opens about 0.6 ns after the sampling instant,
because the held sides step about 0.3 V in common mode as the switches close and the pump's mirrored half needs
that long to settle. The loop locks the rising zero crossing of vco_p − vco_n onto
the sampling instant. The pump's resistor is a res_high_po, like the filter's, and the bias is a beta multiplier
on the same resistor, so gm·R holds within 5 % over corners (pump bench).

The filter is R 10 kΩ in series with C1 70.9 pF, plus C2 2.2 pF. The varactor wells sit on vctrl and add 0.76 to
1.91 pF there (varactor bench, every corner), so C2 was chosen with them. With Kpd·Kvco 210 µA/rad·MHz/V the loop
crosses over at 1.86 MHz with 61° of margin and the closed loop is 2.98 MHz wide with 0.90 dB of peaking at tt,
and 2.34 to 3.59 MHz with at most 1.37 dB over gain ±20 %, RC 0.75 to 1.3 and the whole capacitance range
(`diasp/loopcalc.py`, equations with the measured capacitance).

### Layout of the sampler pair

sspd and ss_pump are drawn by `layout/sampler.py` (gdstk), which reads each device's kind and size from the
schematic and places it by hand-written rows, so the drawing follows the schematic and lvs compares the two. `make
layout` writes build/gds/sspd.gds and build/gds/ss_pump.gds, and `make layout-plot` draws doc/sampler_layout.png
from them. Every device has vertical fingers with its drains strapped above and its sources below, and its gate
strapped below those so that no gate strap runs beside a drain strap. Each group of devices sits in its own guard
ring (p+ in the substrate, n+ in each n-well; the thick-oxide boosters and the pump's input devices each in a well
of their own). Matched devices are split in two and placed ABBA with a dummy at each end of the array: the
switches and the dummy switches, the pump's tails, sinks, cascodes and mirrors. Under each row runs a channel of
met3 tracks, one for each net, that met2 stubs from the pins reach through vias; a net with more than one track is
joined by a met4 riser near the middle of its pins, and the differential nets of the detector (hold, tank, dummy
hold) get tracks of equal length side by side. The pump's steering gates sit one row under its transmission gates,
so the steering lines stay short. The pump's 50 kΩ resistor is ten 30 µm segments in series through met1. Each
port is labelled on its track or riser in the top cell.

The benches of `signoff/diasp.toml` that include the pair simulate its extraction (capacitance only), and
`signoff/sampler.toml` checks the pair alone: drc with KLayout's and Magic's decks, lvs with netgen, and the
pair bench (both cells from sources with real edges, a tank of the coil's R, L and C, the filter and
phase_comp as loads), whose static error is judged by pair_static_error. A planted missing via must fail lvs.

### Measurements

The phase error is the time from the sampling instant to the nearest rising zero crossing of vco_p − vco_n. The
sampling instant is where the switch gate falls through the tank common mode plus the switch threshold at that
corner. The threshold is the gate voltage at which the switch, its source at the tank common mode, carries
100 nA a square. count is the number of rising crossings in each reference period, in windows shifted half an
oscillator period after the sampling instant. It is taken on the tank and on each output, where an output cycle
counts only when it crosses 20 % and 80 % of vdd both ways, and every value is printed. div_count is the number
of oscillator cycles in each divider period.

The detector's charge per cycle is the pump's output current integrated from just before one sampling instant to
just before the next, with both window edges on rising tank crossings. The tank's ripple on vctrl drives about
100 µA peak through the pump's input capacitance, and over whole tank periods that current integrates to nothing.
Kpd is the slope of that charge against phase error where it falls through zero, and the static error is the
zero itself.

### Loop and settle benches

Both benches start from the same preset (`benches/preset.py`): runs of the oscillator leaves with their loads in
the PLL, the sampler clocked by the reference, at 50 steps an oscillator cycle, pick the band and set vctrl by
Newton steps until the oscillator is within 50 kHz of 32·fref, with Kvco from vctrl ±50 mV in that band. A slope
that is not finite, below 10 MHz/V or of the wrong sign fails the run.

The loop bench runs the whole PLL on transistors. The sampler's load on the tank depends on where the reference
samples it, so one run with the pump off reads the oscillator's offset in the PLL over four reference cycles and
vctrl moves by Kvco. The oscillator then starts with vctrl held at that value by a start-in-lock stimulus, a bench
source at the refined lock voltage behind 400 Ω and a small gate that lets go 5 ns before the first reference
edge. It stands for no block of the product: vctrl_preset has one tap (0.816 V at ss, 0.896 V at ff) behind
12.8 kΩ and is off from band search on. Every run starts the tank with a kick sized from the swing the preset
measured, 30 ns before the first reference edge, and fails unless the swing of its last eight cycles before that
edge lies within 3 %. Its preset runs start from a kick for 1.0 V of swing and open their first window at 30 ns,
where the settle bench's open theirs at 40 ns. Two runs of ten reference cycles then start from +50 ps and from −50 ps of
phase error. count, div_count, error_ratio and power_mw are printed for both. The pw code is the one pw_trim
picks at that corner, from the ring widths, the ladder, the peak detector and the register constants, with the
logic's own arithmetic. Every transient bench of the oscillator starts with the tail filter's timer at zero, as in
the product just after en rises, held there through the operating point by a small bench switch that lets go at
1 ns (an .ic is dropped where ngspice falls back to its transient start, as the whole PLL does at ff).

After the two runs, one sampler run at the loop's band, vctrl and code steps the phase over about −60 to +60 ps
and gives the detector's charge a cycle against phase error, Kpd, the static error and the gate pulse's timing.
The phase-domain model of `benches/step_model.py` then runs the same ten cycles from the same start: the
oscillator from Kvco, the filter's R, C1 and C2 from its admittance plus the wells, and the detector as that
measured charge against the held error (piecewise linear, periodic in phase) over the gate pulse, on the
oscillator, filter, detector and pump lines of the cold-start deck with the codes fixed. The runs
start 50 ps out, where the drawn pump's input pair runs short of headroom at ff, so a sine fitted at the middle
(Kpd·sin(2π·f·(e − e0)), which the model bench's .ac form still uses) would overstate the gain there. step_error_pct is the largest
difference between the model's and the transistors' errors over the first transistor error, the worse of the two
starts. `make loop-case CORNER=tt` runs the same bench with the transistors 5 mV above the refined preset and the
model at the preset, a case that must read above 20 %.

The settle bench runs at least 3·R·C1 at that corner (R·C1 measured by one .ac point) with a Verilog-A tank
(`model/vco_window.va`) that is exact only within one oscillator period of each sampling instant and rests at
its common mode elsewhere, anchored where f0 was measured and carrying the wells' capacitance, and dividers
driven from its phase (`model/divider_phase.spice`). Every other block is on transistors. settled_ps is the
largest phase error over the last ten cycles.

### Model and logic benches

The model bench fits the blocks at its corner and reference frequency: oscillator runs (code 7 at the preset
point for the band walk, the far band at three levels across the control window for the bank and the window, and
the lock band at two levels for Kvco and the capacitance on vctrl), the ladder, the ring widths of every pw code, one
sampler run for Kpd at the code the trim picks, and the extra fits of the cold start (vctrl_preset, the helper's
charge against skew, the phase window and the pump headroom). Only the first oscillator run starts from rest.
Each later one starts from an `.ic` at the state of the nearest run settled before it, kicked to that run's
amplitude, and fails if the `.ic` was dropped or it still drifts in its first window. The oscillator and the loop
filter of the model are Verilog-A (`model/phase_oscillator.va`: the phase ahead of 32 reference cycles from the
band's frequency error and Kvco, and
`model/loop_filter.va`: R, C1 and C2 fitted to the kit filter's admittance, and the capacitance measured on
vctrl). The .ac form closes the loop through both among the blocks' transistor loads and gives bandwidth_mhz and
peaking_db, checked against the closed form. The cold start runs the phase-domain deck of `benches/phase_run.py`
on the same models, with pll_ctrl in ngspice's d_cosim through Verilator, from the CTRL write to the first STATUS
read with lock set. Its detector is the sampling pump's charge a reference cycle against phase over a whole
oscillator period, measured by one stepped sampler run at the trimmed pw code and at a code three steps toward
the middle of the range, and interpolated between them in ring width for the code the logic picks. The div16
output is a square wave of the divided phase, bridged once, and an XSPICE d_fdiv counts its bridged edges into
clk_div; the helper works in the phase domain on the fll_pfd curve measured at the corner. A second cold start
offsets the band search so that it keeps a band whose lock point lies outside LOCKCFG's vctrl window, and must
lock after one band retry on the measured bands and helper curve (retry_locked). In the loop bench at tt of the
same CI the model's ten cycles took 0.21 CPU s (about 0.02 s a reference cycle) and the transistor PLL's 16.6 CPU s
a reference cycle.
At ss the noise budget (`benches/noise.py`) estimates the integrated jitter from the oscillator's impulse
sensitivity and .noise of each block, shaped by the loop; it is an estimate from simulated sensitivities and
device noise.

The logic bench closes pll_ctrl around the same phase-domain deck with the architecture's design values as its
stimulus, and checks lock at 98 and 102 MHz, a calibration that must end in CAL_FAIL, a target 35 MHz below the
searched band, trim targets beyond each end of the codes, and lock and lol read over APB after the reference or
the oscillator stops. The trim constants in the register block's reset values come from one tt run of
`benches/trim_constants.py`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and the levels vco.spice, divider.spice and pll.spice (instances only) |
| benches/ | the signoff benches (vco, sampler, loop, settle, bias, model, logic, pair, spur), the shared preset, the phase-domain runs (phase_run, coldstart_fits, noise), the trim-constant generator, and block benches run by hand (pump, varactor, fll, peak, divider, outbuf, record for make corners and make crossings) |
| layout/ | the gdstk script that draws sspd and ss_pump (GDS goes to build/gds, never into git) |
| model/ | windowed Verilog-A tank and phase-driven dividers of the settle bench, the Verilog-A oscillator and loop filter of the model, and the .ac loop's detector |
| rtl/, tb/ | pll_ctrl in SystemVerilog with its generated trim constants (rtl/trim_defaults.svh), its unit bench, the Icarus reset test and the d_cosim top with its APB master |
| diasp/ | measurements and loop equations, in Python |
| signoff/ | the signoff configurations (diasp.toml for the PLL, sampler.toml for the drawn pair), their locked limits and the pending list |
| tests/ | pytest tests, and planted faults in tests/faults/ |
| doc/ | design review, design failures, plots and the scripts that draw them (doc/plots.py, doc/phase_noise.py, doc/layout_plot.py) |
