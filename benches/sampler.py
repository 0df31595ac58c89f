#!/usr/bin/env python3
"""Sampling detector and pump against a sine through the tank impedance: static phase error and gain."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from diasp import waveform  # noqa: E402

NAME = "sampler"
CELLS = ["coil", "bias", "ref_buffer", "sspd", "ss_pump", "pulse_gen", "phase_comp", "loop_filter"]

FREF = 100e6
FOSC = 32 * FREF
TREF = 1 / FREF
REF_DELAY = 2e-9
CYCLES = 3
AVERAGED = 1
NOMINAL_CODE = 8
VCTRL = 0.85

# Tank drive: each side from 0.8 V plus a sine through 200 ohm, with 2.02 pF across the coil so
# that the coil, its pads and the sampler load resonate at 3.2 GHz. The source amplitude gives
# about 1 V differential peak at the tank.
TANK_CM = 0.8
TANK_SOURCE_OHM = 200
TANK_SOURCE_AMPLITUDE = 2.7
TANK_CAP = "2.02p"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def reference_source(node, vdd, delay):
    full_ramp = 300e-12 / 0.8
    return (f"VREF refsrc 0 PULSE(0 {vdd} {delay} {full_ramp} {full_ramp} {TREF / 2 - full_ramp} {TREF})\n"
            f"RREF refsrc {node} 50\n"
            f"CPAD {node} 0 1p\n")


def logic_load(node, tag):
    return (f"XLP{tag} {tag}_in {node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"XLN{tag} {tag}_in {node} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
            f"CW{tag} {node} 0 15f\n")


def main_deck(folder, sine_delay, code=NOMINAL_CODE, ss_en=True):
    """Tank, reference, detector, pump and comparator for CYCLES reference periods."""
    vdd = spicerun.vdd()
    bits = code_bits(code)
    amplitude = TANK_SOURCE_AMPLITUDE / 2
    stop = REF_DELAY + CYCLES * TREF
    deck = f"* {NAME} bench, sine delay {sine_delay * 1e12:.3f} ps\n"
    deck += spicerun.includes(CELLS, folder)
    deck += f"""
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VEN en 0 {vdd}
VSSEN ss_en 0 {vdd if ss_en else 0}
VCAL cal 0 0
""" + "".join(f"VPW{i} pw{i} 0 {vdd * b}\n" for i, b in enumerate(bits)) + f"""
XBIAS vdd 0 en nbias pbias bias

* tank
VTP tank_src_p 0 SIN({TANK_CM} {amplitude} {FOSC} {sine_delay} 0 0)
VTN tank_src_n 0 SIN({TANK_CM} {-amplitude} {FOSC} {sine_delay} 0 0)
RTP tank_src_p vco_p {TANK_SOURCE_OHM}
RTN tank_src_n vco_n {TANK_SOURCE_OHM}
XCOIL vco_p vco_n 0 coil
CTANK vco_p vco_n {TANK_CAP}

* reference
{reference_source("refin", vdd, REF_DELAY)}
XREF vdds 0 refin samp sampb ref_clk ref_buffer
{logic_load("ref_clk", "lref")}
XSSPD vdds 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPULSE vdds 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{logic_load("ring_div", "lring")}
XPUMP vdds 0 hold_p hold_n gate gateb ss_en vctrl nbias pbias ss_pump
XCOMP vdds 0 hold_p hold_n ref_clk phase_ok phase_comp
{logic_load("phase_ok", "lok")}
VCTRL vctrl 0 {VCTRL}

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 1.5p
{spicerun.stats_lines()}
wrdata main.txt v(vco_p) v(vco_n) v(samp) v(hold_p) v(hold_n) v(gate) v(phase_ok) i(vctrl) i(vdds)
.endc
.end
"""
    return deck


def run_main(folder, sine_delay, tag, **options):
    spicerun.run(main_deck(folder, sine_delay, **options), f"main_{tag}", folder)
    data = spicerun.read_wrdata(folder / "main.txt")
    (folder / "main.txt").rename(folder / f"main_{tag}.txt")
    return data


def analyse(data, threshold):
    """Phase error, pump charge per cycle, lag and held difference over the last cycles."""
    t = data["time"]
    diff = data["v(vco_p)"] - data["v(vco_n)"]
    common = 0.5 * (data["v(vco_p)"] + data["v(vco_n)"])
    held = data["v(hold_p)"] - data["v(hold_n)"]

    instants = waveform.sampling_instants(t, data["v(samp)"], threshold, falling=True)
    instants = instants[instants > REF_DELAY + (CYCLES - AVERAGED) * TREF - 0.5e-9]
    if instants.size != AVERAGED:
        raise SpiceError(f"expected {AVERAGED} sampling instants, found {instants.size}")
    rising = waveform.crossings(t, diff)
    errors = waveform.phase_errors(instants, rising)

    # Charge per reference cycle, integrated from each sampling instant to the next
    current = data["i(vctrl)"]
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    starts = instants - 0.2e-9
    charges = np.diff(np.interp(np.append(starts, starts[-1] + TREF), t, cumulative))

    # Lag: how long before the sampling instant the tank held the value that the sampler holds
    lags = []
    for instant in instants:
        value = np.interp(instant + 0.15e-9, t, held)
        window = (t > instant - 40e-12) & (t < instant + 40e-12)
        tw, dw = t[window], diff[window]
        order = np.argsort(dw)
        if not (dw.min() < value < dw.max()):
            raise SpiceError(f"held value {value:.4f} V lies outside the tank swing near {instant:.4e} s")
        lags.append(instant - np.interp(value, dw[order], tw[order]))

    span = (t > REF_DELAY + (CYCLES - AVERAGED) * TREF) & (t < REF_DELAY + CYCLES * TREF)
    amplitude = 0.5 * (diff[span].max() - diff[span].min())
    supply = waveform.supply_power(t, data["i(vdds)"], 1.0, REF_DELAY + (CYCLES - AVERAGED) * TREF,
                                   REF_DELAY + CYCLES * TREF)
    return {"error": float(np.mean(errors)), "charge": float(np.mean(charges)),
            "lag": float(np.mean(lags)), "amplitude": float(amplitude),
            "common": float(np.mean(common[span])), "supply_a": float(supply),
            "phase_ok": float(data["v(phase_ok)"][-1] > 0.5 * spicerun.vdd()),
            "hold_common": float(np.mean(0.5 * (data["v(hold_p)"] + data["v(hold_n)"])[span]))}


def switch_threshold(folder, common):
    """Gate voltage at which the sampling switch, source at the tank common mode, starts to conduct."""
    deck = f"* {NAME} switch threshold\n" + spicerun.includes([], folder) + f"""
VG g 0 0
VS s 0 {common}
VD d 0 {common + 0.05}
XM d g s 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.control
set wr_singlescale
set wr_vecnames
dc VG 0 {spicerun.vdd()} 0.002
wrdata threshold.txt i(vd)
.endc
.end
"""
    spicerun.run(deck, "threshold", folder)
    data = spicerun.read_wrdata(folder / "threshold.txt")
    # Constant-current threshold, 100 nA per square, above the source
    level = 100e-9 * 40 / 0.15
    sweep = data["v-sweep"]
    gate = waveform.crossings(sweep, -data["i(vd)"], level)
    if gate.size != 1:
        raise SpiceError("switch threshold not found")
    return float(gate[0]) - common


def pulse_deck(folder, ring):
    """Gate pulses at codes 0 and 15, or the same codes as rings in cal mode."""
    vdd = spicerun.vdd()
    mode = "high" if ring else "low"
    stop = REF_DELAY + (8 if ring else 1.5) * TREF
    deck = f"* {NAME} pulse {'ring' if ring else 'widths'}\n" + spicerun.includes(CELLS, folder) + f"""
VDD vdd 0 {vdd}
{reference_source("refin", vdd, REF_DELAY)}
XREF vdd 0 refin samp sampb ref_clk ref_buffer
{logic_load("ref_clk", "lref")}
CSAMP samp 0 150f
CSAMPB sampb 0 150f
VLOW low 0 0
VHIGH high 0 {vdd}
XSHORT vdd 0 ref_clk low low low low {mode} gate0 gateb0 div0 pulse_gen
XLONG vdd 0 ref_clk high high high high {mode} gate15 gateb15 div15 pulse_gen
{logic_load("div0", "ld0")}
{logic_load("div15", "ld15")}
CG0 gate0 0 10f
CGB0 gateb0 0 10f
CG15 gate15 0 10f
CGB15 gateb15 0 10f
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1.5p {stop:.6e} 0 {4 if ring else 1.5}p
{spicerun.stats_lines()}
wrdata pulse.txt v(gate0) v(gate15) v(div0) v(div15)
.endc
.end
"""
    return deck


def pulse_widths(data, vdd):
    t = data["time"]
    widths = []
    for node in ("v(gate0)", "v(gate15)"):
        rises = waveform.crossings(t, data[node], vdd / 2, rising=True)
        falls = waveform.crossings(t, data[node], vdd / 2, rising=False)
        rises = rises[rises > REF_DELAY]
        if rises.size < 1:
            raise SpiceError(f"no gate pulse on {node}")
        falls = falls[falls > rises[0]]
        if falls.size < 1:
            raise SpiceError(f"gate pulse on {node} never ends")
        widths.append(falls[0] - rises[0])
    return widths


def ring_frequencies(data, vdd):
    t = data["time"]
    rings = []
    for node in ("v(div0)", "v(div15)"):
        rises = waveform.crossings(t, data[node], vdd / 2, rising=True)
        rises = rises[rises > REF_DELAY]
        if rises.size < 2:
            raise SpiceError(f"ring divider {node} rises fewer than 2 times")
        rings.append((rises.size - 1) / (rises[-1] - rises[0]))
    return rings


def main():
    folder = spicerun.workdir(NAME)
    vdd = spicerun.vdd()

    spicerun.run(pulse_deck(folder, ring=False), "width", folder)
    widths = pulse_widths(spicerun.read_wrdata(folder / "pulse.txt"), vdd)
    spicerun.run(pulse_deck(folder, ring=True), "ring", folder)
    rings = ring_frequencies(spicerun.read_wrdata(folder / "pulse.txt"), vdd)

    # First guess puts a rising crossing near the sampling edge, about 0.15 ns after the reference
    period = 1 / FOSC
    delay = (REF_DELAY + 0.15e-9) % period
    data = run_main(folder, delay, "0")
    common = float(np.mean(0.5 * (data["v(vco_p)"] + data["v(vco_n)"])[data["time"] > REF_DELAY]))
    threshold = common + switch_threshold(folder, common)
    print(f"# tank common {common:.3f} V, switch gate threshold {threshold:.3f} V")

    # Centre the crossing on the sampling instant, then secant on the sine delay; a later sine
    # delay lowers the phase error by the same amount
    delay += analyse(data, threshold)["error"]
    points = []
    for index in range(1, 6):
        result = analyse(run_main(folder, delay, str(index)), threshold)
        points.append(result)
        print(f"# run {index}: delay {delay * 1e12:.2f} ps, error {result['error'] * 1e12:.3f} ps, "
              f"charge {result['charge'] * 1e15:.4f} fC, lag {result['lag'] * 1e12:.3f} ps, "
              f"amplitude {result['amplitude']:.3f} V, hold common {result['hold_common']:.3f} V")
        if len(points) == 1:
            delay += 4e-12
            continue
        a, b = points[-2], points[-1]
        if abs(b["charge"]) < 0.02e-15:
            break
        slope = (b["charge"] - a["charge"]) / (b["error"] - a["error"])
        delay += b["charge"] / slope
        if len(points) >= 3 and abs(b["charge"] / slope) < 0.05e-12:
            break

    if len(points) < 2:
        raise SpiceError("secant needs two runs")
    a, b = sorted(points, key=lambda p: abs(p["charge"]))[:2]
    slope = (b["charge"] - a["charge"]) / (b["error"] - a["error"])
    static = a["error"] - a["charge"] / slope
    gain = -slope / TREF / (2 * np.pi * FOSC)

    spicerun.figure("static_error_ps", abs(static) * 1e12)
    spicerun.figure("static_error_signed_ps", static * 1e12)
    spicerun.figure("lag_ps", a["lag"] * 1e12)
    spicerun.figure("kpd_ua_rad", gain * 1e6)
    spicerun.figure("amplitude_v", a["amplitude"])
    spicerun.figure("phase_ok_locked", a["phase_ok"])
    spicerun.figure("pulse_ns_min", widths[0] * 1e9)
    spicerun.figure("pulse_ns_max", widths[1] * 1e9)
    spicerun.figure("ring_div_mhz_code0", rings[0] / 1e6)
    spicerun.figure("ring_div_mhz_code15", rings[1] / 1e6)
    spicerun.figure("i_sampler_ma", a["supply_a"] * 1e3)


if __name__ == "__main__":
    main()
