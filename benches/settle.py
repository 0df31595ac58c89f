#!/usr/bin/env python3
"""Settle bench: preset on the oscillator leaves, then 3 R*C1 of the loop on the fitted tank and dividers."""
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import preset as pr  # noqa: E402
import spicerun as sr  # noqa: E402
from sampler import switch_threshold  # noqa: E402
from diasp import settle as st  # noqa: E402

CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "ref_buffer", "sspd", "ss_pump", "pulse_gen",
         "phase_comp", "fll_pfd", "fll_pump", "loop_filter", "vctrl_preset", "div_cml2", "cml2cmos",
         "div_tspc2", "div_static8", "bias", "peak_det", "level_comp"]
SAMPLE_CELLS = [c for c in CELLS if c not in ("coil", "vco_core", "vco_varactor", "vco_bank", "div_cml2",
                                               "div_tspc2", "div_static8")]

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "osdi" / "vco_window.osdi"
DIVIDER = ROOT / "model" / "divider_phase.spice"

FREF = float(os.environ.get("SIGNOFF_FREF", "100e6"))
N = 32
TREF = 1.0 / FREF
START_ERROR = 50e-12
FIRST_EDGE = 2e-9
LAST = 10
RC_MULTIPLE = 3.0
THR_CODE = 8
# preset_code holds pw_trim's preset code, for comparison with runs made before the trim was modelled
CASE = os.environ.get("SETTLE_CASE", "nominal")
CASES = ("nominal", "preset_code")
PRESET_CODE = 8

# The switch tracks with a few ps, so the tank is driven exactly only for WINDOW_PERIODS
# either side of each sampling instant, at STEPS_OPEN a period; elsewhere it rests at its
# common mode and the solver steps by up to TMAX_REST.
WINDOW_PERIODS = 1.0
WINDOW_RAMP_PERIODS = 0.25
STEPS_OPEN = 20
TMAX_REST = 200e-12
# The switch gates fall through their threshold in 30 to 40 ps, so steps of STEP_FINE within
# FINE_SPAN of each instant time the opening (and the charge it injects) within a fraction of a ps.
STEP_FINE = 2e-12
FINE_SPAN = 60e-12
DIVIDER_EDGE = 50e-12


def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def bits(code, width=4):
    return [(code >> k) & 1 for k in range(width)]


def filter_rc(folder):
    """R*C1 of the loop filter at this corner from one .ac point at the zero node."""
    frequency = 250e3
    text = f"""* loop filter R*C1 at one frequency
{sr.includes(["loop_filter"], folder)}
Vport vctrl 0 DC 0.85 AC 1
Xfilter vctrl 0 loop_filter
.control
ac lin 1 {frequency:g} {frequency:g}
let zr = real(v(xfilter.zero))
let zi = imag(v(xfilter.zero))
print zr zi
.endc
.end
"""
    log_text = sr.run(text, "filter_rc", folder)
    zero = complex(sr.printed(log_text, "zr"), sr.printed(log_text, "zi"))
    return st.filter_rc(frequency, 1.0, zero)


def fitted_top():
    """pll.spice with the tank and dividers on their fitted models and the output buffers dropped."""
    text = (ROOT / "circuits" / "pll.spice").read_text()
    out, swapped, header = [], set(), False
    for line in text.splitlines():
        words = line.split()
        name = words[0].lower() if words else ""
        if header and not line.startswith("+"):
            # the window comes in from the bench
            out.append("+ window")
            header = False
        if line.startswith(".subckt pll "):
            line = line.replace(".subckt pll ", ".subckt pll_fitted ", 1)
            header = True
        elif line.startswith(".ends pll"):
            line = ".ends pll_fitted"
        elif name == "xvco":
            line = "Nvco vco_p vco_n vctrl window excess tank_fitted"
            swapped.add(name)
        elif name == "xdiv":
            line = "xdiv vdd vss excess div16 div divider_fitted"
            swapped.add(name)
        elif name in ("xoutp", "xoutn"):
            # the output buffers drive only the ADC side, and the fitted tank barely feels their inputs
            line = "* " + line
            swapped.add(name)
        out.append(line)
    if swapped != {"xvco", "xdiv", "xoutp", "xoutn"}:
        raise sr.SpiceError(f"pll.spice: swapped only {sorted(swapped)} of xvco, xdiv, xoutp, xoutn")
    return "\n".join(out) + "\n"


def deck(folder, name, fit, *, t_stop, window):
    """The PLL with the fitted tank and dividers, vctrl and the filter starting at the preset."""
    vdd = sr.vdd()
    codes = {f"band{k}": b for k, b in enumerate(bits(fit["band"]))}
    codes.update({f"pw{k}": b for k, b in enumerate(bits(fit["pw_code"]))})
    codes.update({f"thr{k}": b for k, b in enumerate(bits(THR_CODE))})
    codes.update(en=1, preset=0, fll_en=0, ss_en=1, cal=0, sel=0)
    tank = {k: fit[k] for k in ("f0", "v0", "kvco", "amplitude", "vcm", "rout", "phase0", "cwells")}
    tank.update(step_open=1.0 / fit["f0"] / STEPS_OPEN, step_fine=STEP_FINE, t_ref=TREF,
                t_sample=fit.get("t_sample", 0.0), fine_span=FINE_SPAN if "t_sample" in fit else 0.0)
    rise = 0.3e-9 / 0.8
    lines = [f"* {name}: loop on the fitted tank and dividers", sr.includes(SAMPLE_CELLS, folder),
             f".include {DIVIDER}",
             ".model tank_fitted vco_window " + " ".join(f"{k}={v:.12g}" for k, v in tank.items()),
             ".subckt divider_fitted vdd vss excess div16 div",
             f"xphase vdd vss excess div16 div divider_phase f0={fit['f0']:.12g} phase0={fit['phase0']:.12g} "
             f"latency={fit['div_latency']:.6g} edge={DIVIDER_EDGE:g}",
             ".ends divider_fitted",
             fitted_top(),
             # KLU gives the default solver's phase errors within 0.02 ps, in about 70% of the time
             ".option method=trap rshunt=1e10 klu",
             f"Vdd vdd 0 {vdd}",
             "* reference from 50 ohm, 300 ps edges, 1 pF of pad and wire",
             f"Vref refsrc 0 PULSE(0 {vdd} {FIRST_EDGE:.6g} {rise:.4g} {rise:.4g} {TREF / 2 - rise:.6g} {TREF:.6g})",
             "Rref refsrc refin 50",
             "Cpad refin 0 1p",
             "* sampling window of the fitted tank, locked to the reference"]
    # Keep the window's corners as breakpoints. A window made inside the tank without them saved
    # 2 % of the steps but took longer steps just after each closing, which moved settled_ps from
    # 0.85 to 1.19 ps at tt.
    if window is None:
        lines.append("Vwindow window 0 0")
    else:
        start, width, ramp = window
        lines.append(f"Vwindow window 0 PULSE(0 1 {start:.6g} {ramp:.4g} {ramp:.4g} {width:.6g} {TREF:.6g})")
    lines += ["* codes and enables from the logic"]
    lines += [f"V{code} {code} 0 {vdd * value}" for code, value in codes.items()]
    lines += ["* logic inputs on the clocks and flags"]
    for k, net in enumerate(("ref_clk", "div", "div16", "ring_div", "amp_hi", "phase_ok", "fll_act")):
        lines.append(f"xlogic{k} vdd {net} logic_load")
    lines += [f"xpll vdd 0 refin outp outn ref_clk div div16 ring_div band0 band1 band2 band3 pw0 pw1 pw2 pw3 "
              f"thr0 thr1 thr2 thr3 en preset fll_en ss_en cal sel amp_hi phase_ok fll_act vctrl window pll_fitted",
              f".ic v(vctrl)={fit['v0']:.6f} v(xpll.xfilter.zero)={fit['v0']:.6f}",
              """.subckt logic_load vdd in
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN out in 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire in 0 15f
.ends logic_load""",
              ".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {TMAX_REST:.4g} {t_stop:.6g} 0 {TMAX_REST:.4g}",
              f"wrdata {name}.dat v(xpll.vco_p) v(xpll.vco_n) v({fit['gate']}) v(vctrl) v(window) "
              "v(xpll.excess) v(div)",
              sr.stats_lines(), ".endc", ".end", ""]
    return "\n".join(lines)


def sampling_gate(folder):
    """The node that drives the sampling switch gates, as seen from the bench."""
    cell = None
    for path in sr.cells(["sspd"], folder):
        try:
            cell = st.subckt(Path(path).read_text(), "sspd")
            break
        except ValueError:
            continue
    if cell is None:
        raise sr.SpiceError("no sspd subcircuit in the netlist")
    gate = st.switch_gate(cell)
    top = re.sub(r"\n\+", " ", (ROOT / "circuits" / "pll.spice").read_text())
    instances = [line for line in top.splitlines() if line.split() and line.split()[-1] == "sspd"]
    if len(instances) != 1:
        raise sr.SpiceError("pll.spice needs exactly one sspd instance")
    net = st.instance_net(cell, instances[0], gate)
    return f"xpll.{net}" if net else f"xpll.{instances[0].split()[0]}.{gate}"


def simulate(folder, name, fit, **kwargs):
    log_text = sr.run(deck(folder, name, fit, **kwargs), name, folder)
    data = sr.read_wrdata(folder / f"{name}.dat")
    data.update(st.run_cost(log_text))
    data["iterations"] = st.run_iterations(log_text)
    return data


def errors_of(data, fit, threshold, start):
    """Sampling instants after START and their phase errors."""
    t = data["time"]
    instants = st.sampling_instants(t, data[f"v({fit['gate']})"], threshold)
    instants = instants[instants > start]
    rising = st.windowed_rising(t, data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"], data["v(window)"])
    return instants, st.phase_errors(instants, rising, 1.0 / fit["f0"])


def main():
    if CASE not in CASES:
        raise SystemExit(f"unknown SETTLE_CASE {CASE}")
    folder = sr.workdir("settle" if CASE == "nominal" else f"settle_{CASE}")
    started = time.process_time()
    log(f"corner {sr.corner()}, fref {FREF / 1e6:.3f} MHz")
    if not OSDI.exists() or OSDI.stat().st_mtime < (ROOT / "model" / "vco_window.va").stat().st_mtime:
        raise sr.SpiceError(f"{OSDI} is missing or older than its source: run make osdi")

    gate = sampling_gate(folder)
    rc = filter_rc(folder)
    cycles = st.settle_cycles(rc, FREF, RC_MULTIPLE)
    log(f"loop filter R*C1 {rc * 1e9:.1f} ns at this corner, so the run lasts {cycles} reference cycles")

    preset = pr.preset(folder, FREF)
    period = 1.0 / preset["f0"]
    coil = pr.coil_inductance(folder)
    # the loop runs at the code the trim picks, as in the loop bench
    trim = pr.trim(folder, preset, FREF)
    fit = {"band": preset["band"], "f0": preset["f0"], "v0": preset["vctrl"], "kvco": preset["kvco"],
           "amplitude": preset["amplitude"], "vcm": preset["vcm"], "cwells": preset["c_wells"],
           "div_latency": preset["div_latency"], "phase0": 0.0, "gate": gate,
           "pw_code": PRESET_CODE if CASE == "preset_code" else trim["pw_code"],
           # each side sees half the coil's reactance at f0
           "rout": np.pi * preset["f0"] * coil}
    threshold = fit["vcm"] + switch_threshold(folder, fit["vcm"])
    log("fitted tank: " + ", ".join(f"{k} {fit[k]:.6g}" for k in ("f0", "v0", "kvco", "amplitude", "vcm",
                                                                     "rout", "cwells", "div_latency")))
    log(f"sampling instant: {fit['gate']} falling through {threshold:.3f} V")

    # Probe with the tank at rest: the sampling instants follow the reference, and the booster
    # of the switch gates may need one reference cycle, so the window is anchored on the last one.
    # A second probe times that instant with fine steps and the tank running in its window, as in
    # the settling run. With the tank at rest the instant read 4 to 10 ps off the running one and
    # moved with changes elsewhere in the netlist, which moved the start error by as much.
    half = WINDOW_PERIODS * period
    ramp = WINDOW_RAMP_PERIODS * period
    probe_cpu = 0.0
    window = None
    for name in ("probe_coarse", "probe"):
        probe = simulate(folder, name, fit, t_stop=FIRST_EDGE + 1.5 * TREF, window=window)
        fit["t_sample"] = st.sampling_instants(probe["time"], probe[f"v({gate})"], threshold)[-1]
        fit["phase0"] = st.start_phase(st.tank_error(fit["t_sample"], fit["f0"], 0.0), START_ERROR, period)
        window = (fit["t_sample"] - half - ramp, 2 * half, ramp)
        probe_cpu += probe["cpu_s"]
    anchor = fit["t_sample"]
    log(f"probe: sampling instant {anchor * 1e9:.4f} ns anchors the window; {probe_cpu:.1f} CPU s")

    t_stop = anchor + (cycles + 0.5) * TREF
    data = simulate(folder, "settle", fit, t_stop=t_stop, window=window)
    instants, errors = errors_of(data, fit, threshold, anchor - 0.5 * TREF)
    if instants.size < cycles:
        raise sr.SpiceError(f"only {instants.size} sampling instants for {cycles} cycles")
    st.check_windows(instants, window, TREF)
    st.check_window_trace(data["time"], data["v(window)"], window, TREF)
    np.savetxt(folder / "settle_errors.csv", np.column_stack([instants, errors]), delimiter=",",
               header="t_sample_s,phase_error_s", comments="")
    log("phase error every ten cycles: " + " ".join(f"{e * 1e12:.2f}" for e in errors[::10]) + " ps")
    log("last ten cycles: " + " ".join(f"{e * 1e12:.2f}" for e in errors[-LAST:]) + " ps")
    run_cycles = data["time"][-1] / TREF
    # CPU seconds follow the machine's load, so the iterations are logged as the fixed measure of work
    log(f"settling run: {instants.size} sampling instants, {data['cpu_s']:.0f} CPU s, {data['steps']} steps, "
        f"{data['iterations']} Newton iterations, {data['cpu_s'] / run_cycles:.2f} CPU s, "
        f"{data['steps'] / run_cycles:.0f} steps and {data['iterations'] / run_cycles:.0f} iterations a reference cycle")
    total = preset["cpu_s"] + trim["cpu_s"] + probe_cpu + data["cpu_s"]
    log(f"bench: {total:.0f} CPU s in ngspice ({preset['cpu_s']:.0f} preset, {trim['cpu_s']:.0f} ring, "
        f"{probe_cpu:.0f} probe, {data['cpu_s']:.0f} settling), {time.process_time() - started:.0f} CPU s in Python")

    sr.figure("settled_ps", st.settled(errors, LAST) * 1e12)
    sr.figure("start_error_ps", errors[0] * 1e12)
    sr.figure("settle_cycles", cycles)
    sr.figure("pw_code", fit["pw_code"])
    sr.figure("rc1_ns", rc * 1e9)
    sr.figure("preset_offset_khz", (preset["f0"] - N * FREF) / 1e3)
    sr.figure("kvco_mhz_v", preset["kvco"] / 1e6)
    sr.figure("wells_pf", preset["c_wells"] * 1e12)
    sr.figure("cpu_s_per_ref_cycle", data["cpu_s"] / run_cycles)
    sr.figure("steps_per_ref_cycle", data["steps"] / run_cycles)
    sr.figure("iterations_per_ref_cycle", data["iterations"] / run_cycles)
    sr.figure("cpu_s_total", total)


if __name__ == "__main__":
    main()
