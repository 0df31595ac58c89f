# DIASP

DIASP is a 3.2 GHz sub-sampling PLL for SKY130 at 1.8 V. It multiplies a 98 to 102 MHz reference by 32 and
clocks the sampler of a high-speed ADC with a differential CMOS clock of 3.136 to 3.264 GHz. In lock the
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
         │ pll_ctrl (not built yet)  │   outp/outn◄─[cml2cmos ×2]◄──────────────┘
         └───────────────────────────┘   [bias] feeds every analog block
```

## Results

RESULTS_TABLE

Rows that are not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints.

## Getting started

The sign-off tool `signoff` must be on the PATH, with ngspice 45, OpenVAF and the sky130A PDK under
`$PDK_ROOT`. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. On a fresh machine two commands
do all the set-up and checking:

| Command | What it does |
|---|---|
| `make lock` | builds the Verilog-A oscillator and runs the loop bench at tt through `signoff sim` |
| `make test` | builds the Verilog-A oscillator and runs the Python tests (measurements, loop equations, bench helpers and the dead-pump loop case) |

`make check` runs what CI runs: the tests, then `signoff run -j 8` on every configuration in `signoff/`, then
prints `signoff/pending`. `.ci/run` installs the Python packages first. Block benches outside signoff run by hand
at a corner, for example `SIGNOFF_CORNER=ss python3 benches/outbuf.py`, and `make corners` runs them all.

## Design

BLOCK_TABLE

### Sampling loop

In lock the sampler's switches open at the reference's rising edge and hold the tank voltage on about 25 fF.
A pulse of 0.3 to 1.7 ns (pw code 0 to 15) then gates a degenerated transconductor onto vctrl, so the charge per
cycle is proportional to the held differential voltage. The loop locks the rising zero crossing of
vco_p − vco_n onto the sampling instant. The pump's resistor is a res_high_po, like the filter's, and the bias is
a beta multiplier on the same resistor, so gm·R stays constant over corners.

The filter is R 10 kΩ in series with C1 60 pF, plus C2 3 pF. With Kpd 2.1 µA/rad and Kvco 100 MHz/V the loop
crosses over at 1.9 MHz with 63° of margin and the closed loop is 3.0 MHz wide with 1.0 dB of peaking
(`diasp/loopcalc.py`, equations only).

### Measurements

The phase error is the time from the sampling instant to the nearest rising zero crossing of vco_p − vco_n. The
sampling instant is where the switch gate falls through the tank common mode plus the switch threshold at that
corner. The threshold is the gate voltage at which the switch, its source at the tank common mode, carries
100 nA a square. count is the number of rising crossings in each reference period, in windows shifted half an
oscillator period after the sampling instant. It is taken on the tank and on each output, where an output cycle
counts only when it crosses 20 % and 80 % of vdd both ways, and every value is printed. div_count is the number
of oscillator cycles in each divider period.

### Loop bench

The loop bench runs the whole PLL on transistors at one corner:

1. Open-loop runs with vctrl forced by the bench pick the band and refine vctrl by secant steps until the
   oscillator is within 50 kHz of 32·fref. The offset is printed as preset_offset_khz.
2. Ten reference cycles of the whole transistor PLL start from that vctrl, with the reference delayed so that the
   first sampling instant sees +50 ps of phase error. The oscillator and bias start during the first 40 ns, before
   the first reference edge. count, div_count, error_ratio and power_mw come from this run.
3. The settling run starts from the same state and runs 30 reference cycles. settled_ps is the largest phase error
   over its last ten. The bench logs the CPU seconds a reference cycle of the whole transistor deck. When 30 cycles
   of that deck fit in 30 minutes, the settling run is that deck and the log says so. Otherwise it uses the
   Verilog-A oscillator (`model/vco_behav.va`, integrating frequency with idt) and the XSPICE dividers
   (`model/divider_behav.spice`), fitted to the open-loop runs at that corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and the levels vco.spice, divider.spice and pll.spice (instances only) |
| benches/ | the signoff benches (vco, sampler, loop) and block benches run by hand |
| model/ | Verilog-A oscillator and behavioural dividers |
| diasp/ | measurements and loop equations, in Python |
| signoff/ | the signoff configuration, its locked limits and the pending list |
| tests/ | pytest tests, and planted faults in tests/faults/ |
| doc/ | design review, design failures, plots and the script that draws them |
