#!/usr/bin/env python3
"""Divider chain from a tank-like sine: division ratio, latency and current."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun as sr  # noqa: E402
from diasp import waveform as wf  # noqa: E402

NAME = "divider"
LEAVES = ["bias", "div_cml2", "cml2cmos", "div_tspc2", "div_static8"]
FREQUENCIES = (3.136e9, 3.264e9, 3.6e9)
IN_BAND = (3.136e9, 3.264e9)
COMMON_MODE = 0.8
AMPLITUDE = 0.4
SOURCE_OHMS = 120
SETTLE = 3e-9
DIV_PERIODS = 3

# Each output stage and the signal that clocks it, with the edge that clocks it
CHAIN = [
    ("v(div)", "v(xdiv.xstatic.q3)", True),
    ("v(xdiv.xstatic.q3)", "v(xdiv.xstatic.q2)", True),
    ("v(xdiv.xstatic.q2)", "v(xdiv.xstatic.q1)", True),
    ("v(xdiv.xstatic.q1)", "v(xdiv.quarter)", True),
    ("v(xdiv.quarter)", "v(xdiv.half)", True),
    ("v(xdiv.half)", "half", True),
    ("half", "tank", True),
]


def deck(folder, frequency):
    vdd = sr.vdd()
    period = 1 / frequency
    t_stop = SETTLE + DIV_PERIODS * 32 * period + 2 * period
    saved = ["v(vco_p)", "v(vco_n)", "v(xdiv.half_p)", "v(xdiv.half_n)", "v(xdiv.half)",
             "v(xdiv.quarter)", "v(xdiv.xstatic.q1)", "v(xdiv.xstatic.q2)", "v(xdiv.xstatic.q3)",
             "v(div)", "v(div16)", "i(vdiv)", "i(vp)"]
    return f"""* divider chain at {frequency / 1e9:.4g} GHz
{sr.includes(LEAVES, folder, levels=["divider"])}
.option method=trap
Vdiv vdd_div 0 {vdd}
Vaux vdd 0 {vdd}
Xbias vdd 0 vdd nbias pbias bias

* tank stand-in, the tank's parallel resistance at Q = 10 split between the sides
Vp src_p 0 SIN({COMMON_MODE} {AMPLITUDE} {frequency} 0 0 0)
Vn src_n 0 SIN({COMMON_MODE} {AMPLITUDE} {frequency} 0 0 180)
Rp src_p vco_p {SOURCE_OHMS}
Rn src_n vco_n {SOURCE_OHMS}

Xdiv vdd_div 0 vco_p vco_n div16 div nbias divider

* div into a NAND input, 100 um of wire
Cd1 div 0 10f
Rd div div_far 10
Cd2 div_far 0 10f
XMNA1 nand div_far nand_s 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA2 nand_s vdd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA1 nand div_far vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPA2 nand vdd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* div16 into a flop clock input, 100 um of wire
Cs1 div16 0 10f
Rs div16 div16_far 10
Cs2 div16_far 0 10f
XMPF clkb div16_far vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNF clkb div16_far 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPG d1 div16_far d2 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG d1 div16_far d2 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.tran {period / 200:.4g} {t_stop:.6g} {SETTLE - period:.6g} {period / 200:.4g}
.control
run
{sr.stats_lines()}set wr_singlescale
set wr_vecnames
wrdata {folder / 'divider.dat'} {' '.join(saved)}
.endc
.end
"""


def causing_edge(t_effect, t_causes, upstream_period):
    """Latest upstream edge before an output edge, which must lie within one upstream period."""
    index = np.searchsorted(t_causes, t_effect) - 1
    if index < 0:
        raise sr.SpiceError(f"no upstream edge before {t_effect:.4g} s")
    delay = t_effect - t_causes[index]
    if not 0 < delay < upstream_period:
        raise sr.SpiceError(f"stage delay {delay:.4g} s exceeds the upstream period {upstream_period:.4g} s")
    return t_causes[index]


def measure(data, frequency):
    vdd = sr.vdd()
    t = data["time"]
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    half = data["v(xdiv.half_p)"] - data["v(xdiv.half_n)"]
    signals = {"tank": (tank, 0.0), "half": (half, 0.0)}
    for name in ("v(xdiv.half)", "v(xdiv.quarter)", "v(xdiv.xstatic.q1)", "v(xdiv.xstatic.q2)",
                 "v(xdiv.xstatic.q3)", "v(div)", "v(div16)"):
        signals[name] = (data[name], vdd / 2)

    # Division ratio over whole div periods
    tank_edges = wf.crossings(t, tank, 0.0, rising=True)
    div_edges = wf.crossings(t, data["v(div)"], vdd / 2, rising=True)
    div16_edges = wf.crossings(t, data["v(div16)"], vdd / 2, rising=True)
    if div_edges.size < DIV_PERIODS or div16_edges.size < 2 * DIV_PERIODS:
        raise sr.SpiceError(f"only {div_edges.size} div and {div16_edges.size} div16 edges")
    div_counts = wf.divided_counts(tank_edges, div_edges, 1 / frequency)
    div16_counts = wf.divided_counts(tank_edges, div16_edges, 1 / frequency)
    print(f"# {frequency / 1e9:.4g} GHz: div periods {div_counts.tolist()}, div16 periods {div16_counts.tolist()}")
    ok = bool(np.all(div_counts == 32) and np.all(div16_counts == 16))

    # Latency, traced back stage by stage to the tank crossing that clocked the chain
    latencies = []
    for t_div in div_edges:
        t_edge = t_div
        try:
            for _, upstream, rising in CHAIN:
                wave, level = signals[upstream]
                if rising is None:
                    causes = np.sort(np.concatenate([wf.crossings(t, wave, level, True),
                                                     wf.crossings(t, wave, level, False)]))
                else:
                    causes = wf.crossings(t, wave, level, rising)
                if causes.size < 2:
                    raise sr.SpiceError(f"{upstream} does not toggle")
                period = np.median(np.diff(wf.crossings(t, wave, level, True)))
                t_edge = causing_edge(t_edge, causes, period)
        except sr.SpiceError:
            if t_div - t[0] < 40 / frequency:
                continue
            raise
        latencies.append(t_div - t_edge)
    if not latencies:
        raise sr.SpiceError("no div edge could be traced to the tank")
    latency = float(np.mean(latencies))
    print(f"# {frequency / 1e9:.4g} GHz: latency {', '.join(f'{x * 1e12:.1f}' for x in latencies)} ps")

    window = t > t[-1] - DIV_PERIODS * 32 / frequency
    current = -float(np.mean(data["i(vdiv)"][window]))

    # Effective input capacitance at the fundamental, in_p pin; ngspice's source current flows into its + node
    cycles = int(np.floor((t[-1] - t[0]) * frequency)) - 1
    grid = t[-1] - np.arange(64 * cycles) / (64 * frequency)
    rotate = np.exp(-2j * np.pi * frequency * grid)
    v_pin = np.mean(np.interp(grid, t, data["v(vco_p)"]) * rotate)
    i_pin = -np.mean(np.interp(grid, t, data["i(vp)"]) * rotate)
    capacitance = (i_pin / v_pin).imag / (2 * np.pi * frequency)
    return ok, latency, current, capacitance


def main():
    folder = sr.workdir(NAME)
    results = {}
    for frequency in FREQUENCIES:
        run = f"divider_{frequency / 1e6:.0f}"
        sr.run(deck(folder, frequency), run, folder)
        data = sr.read_wrdata(folder / "divider.dat")
        results[frequency] = measure(data, frequency)
        ok, latency, current, capacitance = results[frequency]
        print(f"# {run}: div_ok {int(ok)}, latency {latency * 1e12:.1f} ps, current {current * 1e3:.3f} mA, "
              f"input {capacitance * 1e15:.1f} fF")

    sr.figure("div_ok", float(all(r[0] for r in results.values())))
    sr.figure("latency_ps", 1e12 * np.mean([results[f][1] for f in IN_BAND]))
    sr.figure("latency_3600_ps", 1e12 * results[3.6e9][1])
    sr.figure("i_divider_ma", 1e3 * max(results[f][2] for f in IN_BAND))
    sr.figure("input_cap_ff", 1e15 * max(results[f][3] for f in IN_BAND))


if __name__ == "__main__":
    main()
