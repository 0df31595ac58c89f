"""vctrl preset on the oscillator leaves alone, with Kvco and the wells' capacitance on vctrl."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun as sr  # noqa: E402
from diasp import settle as st  # noqa: E402
from diasp import spicelog  # noqa: E402
from diasp import model, tankstart, tankswing, tuning  # noqa: E402
from diasp import waveform as wf  # noqa: E402

CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias", "div_cml2", "cml2cmos",
         "div_tspc2", "div_static8", "ref_buffer", "sspd", "peak_det"]
LEVELS = ["vco", "divider"]

N = 32
STEPS_PER_CYCLE = 50
TOLERANCE = 50e3
BAND_FIRST = 7
VCTRL_START = 0.85
VCTRL_LOW, VCTRL_HIGH = 0.35, 1.35
# Kvco from vctrl 50 mV either side of the preset point
KVCO_SPAN = 0.05
# frequency rises with vctrl: the varactor wells sit on vctrl, as in the vco bench
KVCO_SIGN = +1

# The tank common mode and the varactor coupling nodes settle with about 7 ns after start-up,
# and the coupling nodes again after each vctrl step, so each level waits before its window.
STARTUP = 40e-9
# A kicked start sets the tank's swing at once, but the frequency still settles with the bank's switch
# nodes and the varactors' gates and taps, over about 8 ns. With the windows from 20 ns Kvco read 8 % high
# at tt, because the drift differed between its two windows.
KICKED_STARTUP = 30e-9
# Peak differential swing the kick assumes, a stimulus. The oscillator swings about 0.9 to 1.2 V over the
# corners and crossings, and each run checks that the tank has settled to its own swing.
KICK_AMPLITUDE = {"tt": 1.0, "ss": 1.0, "ff": 1.0}
STEP_SETTLE = 20e-9
STEP_RAMP = 1e-9
# two reference periods, so the sampler's load on the tank averages out of each reading
WINDOW = 20e-9
MAX_RUNS = 10
# 300 ps from 10 to 90 %, the reference source of every bench
REF_EDGE = 0.3e-9 / 0.8

# Ring widths: the pw code stepped every RING_SLOT with cal high, the ring timed at the divider's input
RING_START = 2e-9
# four ring periods of the longest code at ss fit a slot
RING_SLOT = 10e-9
RING_NODE = "xpulse.ring0"
RING_DIVIDE = 16


def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def staircase(levels, startup=STARTUP, window=WINDOW, settle=STEP_SETTLE):
    """vctrl levels and their measuring windows after STARTUP: (pwl text, windows, steps, stop)."""
    points, windows, steps = [(0.0, levels[0])], [(startup, startup + window)], []
    t = startup + window
    for previous, level in zip(levels[:-1], levels[1:]):
        points += [(t, previous), (t + STEP_RAMP, level)]
        steps.append((t, t + STEP_RAMP + settle + window, level - previous))
        t += STEP_RAMP + settle
        windows.append((t, t + window))
        t += window
    points.append((t + 0.1e-9, levels[-1]))
    pwl = " ".join(f"{time:.6g} {value:.6f}" for time, value in points)
    return pwl, windows, steps, t + 0.1e-9


def kicked_start(folder, fref, amplitude=None):
    """A kick across the tank that starts it at AMPLITUDE, the corner's assumed swing when not given."""
    if amplitude is None:
        amplitude = KICK_AMPLITUDE[sr.corner()]
    charge = tankstart.kick_charge(coil_inductance(folder), N * fref, amplitude)
    return {"startup": KICKED_STARTUP, "amplitude": amplitude, "charge": charge}


def deck(folder, title, band, levels, fref, start=None):
    """Oscillator level and its loads in the PLL, vctrl forced through a staircase of LEVELS.

    Without START the tank starts from a 0.44 pC kick and the first window opens at STARTUP; with a
    kicked start it begins near its swing and the first window opens after the start's own time.
    """
    if start is None:
        kick = "* start-up kick, 2 mA across the tank for 0.2 ns\nIkick vco_n vco_p PULSE(0 2m 0 20p 20p 200p 1)\n"
        pwl, windows, steps, stop = staircase(levels)
    else:
        kick = (f"* start-up kick to {start['amplitude']:.3f} V of swing\n"
                + sr.tank_kick("vco_p", "vco_n", start["charge"]))
        pwl, windows, steps, stop = staircase(levels, start["startup"])
    return circuit(folder, title, band, pwl, stop, fref, kick), windows, steps


def circuit(folder, title, band, pwl, stop, fref, start, saves=()):
    """The deck of the oscillator level and its loads in the PLL: vctrl follows PWL, START holds the
    start-up lines, and SAVES names vectors written beside the tank's."""
    vdd = sr.vdd()
    tmax = 1.0 / (N * fref) / STEPS_PER_CYCLE
    bits = "".join(f"Vband{k} band{k} 0 {vdd * ((band >> k) & 1)}\n" for k in range(4))
    text = f"""* {title}: oscillator leaves at band {band}, vctrl forced
{sr.includes(CELLS, folder, levels=LEVELS)}
.option method=trap klu
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{bits}Vvctrl vctrl 0 PWL({pwl})

Xbias vdd 0 en nbias pbias bias
Xvco vdd 0 vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco

* loads on the tank in the PLL
Xdiv vdd 0 vco_p vco_n div16 div nbias divider
Xoutp vdd 0 vco_p vco_n outp nbias cml2cmos
Xoutn vdd 0 vco_n vco_p outn nbias cml2cmos
Xpeak vdd 0 vco_p vco_n amp nbias peak_det

* ADC sampler loads: 100 um of wire and 200 fF each
Coutp_near outp 0 10f
Routp_wire outp outp_far 25
Coutp_far outp_far 0 210f
Coutn_near outn 0 10f
Routn_wire outn outn_far 25
Coutn_far outn_far 0 210f

* logic clock inputs and the comparator input, a minimum gate and 100 um of wire each
XLDP div_b div vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLDN div_b div 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CLD div 0 15f
XL16P div16_b div16 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL16N div16_b div16 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CL16 div16 0 15f
XMAMP 0 amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The boosted sampler loads the tank differently while it tracks and holds, so it is clocked by the
* reference through its receiver as in the PLL. Its hold nodes carry the pump and comparator input gates.
Vref refsrc 0 PULSE(0 {vdd} 1n {REF_EDGE:.4g} {REF_EDGE:.4g} {0.5 / fref - REF_EDGE:.6g} {1.0 / fref:.6g})
Rref refsrc refin 50
Cpad refin 0 1p
Xref vdd 0 refin samp sampb ref_clk ref_buffer
XLRP ref_clk_b ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLRN ref_clk_b ref_clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CLR ref_clk 0 15f
Xsspd vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XMHP 0 hold_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN 0 hold_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

{start}* tail filter bypassed at the start, as for the first microsecond after en rises in the product
{sr.tail_timer_reset('xvco.xcore.delay', vdd)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}
{sr.stats_lines()}let vdiff = v(vco_p) - v(vco_n)
let vcm = 0.5 * (v(vco_p) + v(vco_n))
wrdata {title}.dat vdiff vcm v(div) i(Vvctrl) v(amp){"".join(" " + name for name in saves)}
.endc
.end
"""
    return text


def run_levels(folder, name, band, levels, fref, start=None):
    """Frequencies at each level, with the record and the wells' charge at each step."""
    text, windows, steps = deck(folder, name, band, levels, fref, start)
    log_text = sr.run(text, name, folder)
    data = sr.read_wrdata(folder / f"{name}.dat")
    t = data["time"]
    swing = None
    if start is not None:
        swing = tankswing.settled_amplitude(t, data["vdiff"], windows[0][0], 1.0 / (N * fref))
    freqs = [wf.mean_frequency(t, data["vdiff"], begin, end) for begin, end in windows]
    caps = [st.step_capacitance(t, data["i(Vvctrl)"], data["vdiff"], begin, end, dv) for begin, end, dv in steps]
    cost = st.run_cost(log_text)
    return {"levels": list(levels), "freqs": freqs, "caps": caps, "windows": windows, "data": data,
            "swing": swing, "cpu_s": cost["cpu_s"], "steps": cost["steps"]}


def measure(folder, runs, band, levels, fref, start=None):
    """One staircase run at BAND, logged against N*fref and kept in RUNS."""
    target = N * fref
    run = run_levels(folder, f"preset{len(runs)}", band, levels, fref, start)
    runs.append(run)
    text = ", ".join(f"{v:.5f} V {f / 1e9:.6f} GHz ({(f - target) / 1e3:+.1f} kHz)"
                     for v, f in zip(run["levels"], run["freqs"]))
    settled = "" if run["swing"] is None else f"; swing settled at {run['swing']:.3f} V before the first window"
    log(f"preset run {len(runs)}: band {band}: {text}; {run['cpu_s']:.1f} CPU s, {run['steps']} steps{settled}")
    return run


def find_band(folder, fref, runs, start=None):
    """Band whose frequency at the start vctrl lies nearest N*fref, that frequency and a first Kvco."""
    target = N * fref
    # walk to the code whose frequency at the start vctrl lies nearest the target, as the
    # band search keeps the nearer of its code and the neighbour
    band = BAND_FIRST
    run = measure(folder, runs, band, [VCTRL_START - KVCO_SPAN, VCTRL_START + KVCO_SPAN], fref, start)
    # Newton runs on this first slope: the final Kvco is measured again at the preset point
    kvco = st.kvco_from_points(run["levels"][0], run["freqs"][0], run["levels"][1], run["freqs"][1], KVCO_SIGN)
    for _ in range(15):
        miss = float(np.mean(run["freqs"])) - target
        neighbour = band + st.band_step(miss)
        if abs(miss) <= st.BAND_STEP_HZ / 2 or not 0 <= neighbour <= 15:
            break
        other = measure(folder, runs, neighbour, [VCTRL_START], fref, start)
        if abs(float(np.mean(other["freqs"])) - target) >= abs(miss):
            break
        band, run = neighbour, other
    return band, float(np.mean(run["freqs"])), kvco


def preset(folder, fref, start=None):
    """Band and vctrl with the oscillator within TOLERANCE of N*fref, Kvco and C on vctrl there."""
    target = N * fref
    runs = []

    def measure_here(band, levels):
        return measure(folder, runs, band, levels, fref, start)

    band, f_start, kvco = find_band(folder, fref, runs, start)
    v = st.next_vctrl(VCTRL_START, f_start, target, kvco, VCTRL_LOW, VCTRL_HIGH)

    # vctrl: Newton steps
    f0 = f_start
    while True:
        if len(runs) >= MAX_RUNS:
            raise sr.SpiceError(f"preset missed: {(f0 - target) / 1e3:.1f} kHz off after {len(runs)} runs")
        centre = measure_here(band, [v])
        f0 = centre["freqs"][0]
        if abs(f0 - target) < TOLERANCE:
            break
        v = st.next_vctrl(v, f0, target, kvco, VCTRL_LOW, VCTRL_HIGH)

    # Kvco and the wells' capacitance on vctrl from two forced points either side
    run = measure_here(band, [v - KVCO_SPAN, v + KVCO_SPAN])
    kvco = st.kvco_from_points(run["levels"][0], run["freqs"][0], run["levels"][1], run["freqs"][1], KVCO_SIGN)
    c_wells = float(run["caps"][0])
    data, window = centre["data"], centre["windows"][0]
    shape = st.tank_shape(data["time"], data["vdiff"], data["vcm"], *window)
    result = {"band": band, "vctrl": v, "f0": f0, "kvco": kvco, "c_wells": c_wells, "runs": runs,
              "amplitude": shape["amplitude"], "vcm": shape["vcm"],
              "peak_level": tuning.window_mean(data["time"], data["v(amp)"], *window),
              "div_latency": st.divider_latency(data["time"], data["vdiff"], data["v(div)"], sr.vdd(), *window),
              "cpu_s": sum(r["cpu_s"] for r in runs), "steps": sum(r["steps"] for r in runs)}
    log(f"preset: band {band}, vctrl {v:.5f} V, {(f0 - target) / 1e3:+.1f} kHz from {target / 1e9:.4f} GHz "
        f"after {len(runs)} runs, Kvco {kvco / 1e6:.1f} MHz/V over vctrl {v:.3f} +-{KVCO_SPAN:.2f} V, "
        f"wells {c_wells * 1e12:.3f} pF on vctrl, tank {shape['amplitude']:.3f} V peak differential "
        f"at {shape['vcm']:.3f} V common mode, divider latency {result['div_latency'] * 1e12:.0f} ps; "
        f"{result['cpu_s']:.0f} CPU s, {result['steps']} steps")
    return result


def coil_inductance(folder):
    """Differential inductance of the coil subcircuit in the netlist the run simulates."""
    for path in sr.cells(["coil"], folder):
        text = Path(path).read_text()
        found = re.search(r"^\.subckt\s+coil\b.*?^\.ends", text, re.S | re.M | re.I)
        if found:
            return st.inductance(found.group(0))
    raise sr.SpiceError("no coil subcircuit in the netlist")


def ring_deck(folder, fref):
    """pulse_gen in ring mode and the comparator's ladder, with their loads in the PLL."""
    vdd = sr.vdd()
    lines = ["* ring widths and ladder taps", sr.includes(["ref_buffer", "pulse_gen", "level_comp"], folder),
             ".option method=trap klu", f"Vdd vdd 0 {vdd}",
             "* cal rises after the operating point, so the ring starts from a known state",
             f"Vcal cal 0 PULSE(0 {vdd} 1n 100p 100p 1 2)"]
    for k in range(4):
        points = ["0", "0"]
        for code in range(1, 16):
            at = RING_START + code * RING_SLOT
            points += [f"{at:.6g}", f"{vdd * ((code - 1) >> k & 1)}", f"{at + 100e-12:.6g}", f"{vdd * (code >> k & 1)}"]
        lines.append(f"Vpw{k} pw{k} 0 PWL({' '.join(points)})")
    lines += [
        "* reference from 50 ohm, 300 ps edges, 1 pF of pad and wire",
        f"Vref refsrc 0 PULSE(0 {vdd} 1n {REF_EDGE:.4g} {REF_EDGE:.4g} {0.5 / fref - REF_EDGE:.6g} {1.0 / fref:.6g})",
        "Rref refsrc refin 50",
        "Cpad refin 0 1p",
        "Xref vdd 0 refin samp sampb ref_clk ref_buffer",
        "* the sampler's booster inputs with their wire",
        "Csamp samp 0 20f",
        "Csampb sampb 0 20f",
        "Xpulse vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen",
        "* pump switch gates and their wire, as in ss_pump",
        "Cgate gate 0 10f",
        "Cgateb gateb 0 10f",
        "* comparator reading a mid-scale level, its ladder is what the trim needs",
        f"Vamp amp 0 {vdd / 2}",
        "Vsel sel 0 0",
        "Xcomp vdd 0 amp amp sel 0 0 0 0 ref_clk amp_hi level_comp",
        "* logic inputs, a minimum gate and 100 um of wire each",
    ]
    for k, net in enumerate(("ref_clk", "ring_div", "amp_hi")):
        lines += [f"XL{k}P {net}_b {net} vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
                  f"XL{k}N {net}_b {net} 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
                  f"CL{k} {net} 0 15f"]
    taps = [f"v(xcomp.tap{k})" for k in range(16)]
    lines += [".save v(" + RING_NODE + ") " + " ".join(taps),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran 10p {RING_START + 16 * RING_SLOT:.6g} 0 20p",
              f"wrdata ring.dat v({RING_NODE}) " + " ".join(taps), sr.stats_lines(), ".endc", ".end", ""]
    return "\n".join(lines)


def trim(folder, result, fref):
    """The pw code that pw_trim picks at this corner, from the ring widths, the ladder and the preset."""
    text = sr.run(ring_deck(folder, fref), "ring", folder)
    data = sr.read_wrdata(folder / "ring.dat")
    t = data["time"]
    edges = wf.crossings(t, data[f"v({RING_NODE})"], sr.vdd() / 2, rising=True)
    widths, halves = [], []
    for code in range(16):
        begin = RING_START + code * RING_SLOT
        inside = edges[(edges > begin) & (edges < begin + RING_SLOT)]
        # the first whole period after the change belongs to the new code
        if inside.size < 4:
            raise sr.SpiceError(f"ring: {inside.size} edges at code {code}")
        period = float(np.mean(np.diff(inside[1:])))
        halves.append(period / 2)
        widths.append(tuning.ring_width(RING_DIVIDE * period, 1.0 / fref))
    taps = [float(data[f"v(xcomp.tap{k})"][-1]) for k in range(16)]

    # the register block's arithmetic: amplitude and vctrl codes from the ladder, Kvco from its table
    amp_code = model.ladder_code(result["peak_level"], taps)
    vctrl_code = model.ladder_code(result["vctrl"], taps)
    kvco_code = model.kvco_entry(result["band"], vctrl_code)
    target = model.trim_target(amp_code, kvco_code)
    code, width, out_of_range = tuning.trim_search(widths, target)
    cpu = spicelog.cpu_seconds(text)
    log("ring half periods " + " ".join(f"{h * 1e12:.0f}" for h in halves) + " ps, W " + " ".join(map(str, widths)))
    log(f"trim: peak detector {result['peak_level']:.3f} V is amplitude code {amp_code} (taps {taps[0]:.3f} to "
        f"{taps[-1]:.3f} V), vctrl code {vctrl_code}, Kvco table entry {kvco_code}, target {target}, pw code {code} at W {width}"
        + (", out of range" if out_of_range else "") + f"; {cpu:.1f} CPU s")
    return {"pw_code": code, "width": width, "target": target, "amp_code": amp_code, "kvco_code": kvco_code,
            "out_of_range": out_of_range, "cpu_s": cpu}
