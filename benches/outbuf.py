#!/usr/bin/env python3
"""Output buffer off a tank-like sine into the ADC sampler's load."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun as sr  # noqa: E402
from diasp import waveform as wf  # noqa: E402

NAME = "outbuf"
LEAVES = ["bias", "cml2cmos"]
FREQUENCY = 3.264e9
COMMON_MODE = 0.8
AMPLITUDE = 0.4
SOURCE_OHMS = 120
SETTLE = 3e-9
CYCLES = 30


def deck(folder):
    vdd = sr.vdd()
    period = 1 / FREQUENCY
    t_stop = SETTLE + (CYCLES + 1) * period
    saved = ["v(vco_p)", "v(vco_n)", "v(out)", "v(load)", "i(vp)", "i(vbuf)"]
    return f"""* output buffer at {FREQUENCY / 1e9:.4g} GHz
{sr.includes(LEAVES, folder)}
.option method=trap
Vbuf vdd_buf 0 {vdd}
Vaux vdd 0 {vdd}
Xbias vdd 0 vdd nbias pbias bias

* tank stand-in, the tank's parallel resistance at Q = 10 split between the sides
Vp src_p 0 SIN({COMMON_MODE} {AMPLITUDE} {FREQUENCY} 0 0 0)
Vn src_n 0 SIN({COMMON_MODE} {AMPLITUDE} {FREQUENCY} 0 0 180)
Rp src_p vco_p {SOURCE_OHMS}
Rn src_n vco_n {SOURCE_OHMS}

Xbuf vdd_buf 0 vco_p vco_n out nbias cml2cmos

* 100 um of wire, then the sampler
Cw1 out 0 10f
Rw out load 10
Cw2 load 0 10f
Cload load 0 200f

.tran {period / 200:.4g} {t_stop:.6g} {SETTLE - period:.6g} {period / 200:.4g}
.control
run
{sr.stats_lines()}set wr_singlescale
set wr_vecnames
wrdata {folder / 'outbuf.dat'} {' '.join(saved)}
.endc
.end
"""


def transition_times(t, v, vdd, rising):
    """20 to 80% times of every edge that passes both levels."""
    low = wf.crossings(t, v, 0.2 * vdd, rising)
    high = wf.crossings(t, v, 0.8 * vdd, rising)
    first, second = (low, high) if rising else (high, low)
    times = []
    for start in first:
        after = second[second > start]
        if after.size:
            times.append(after[0] - start)
    if not times:
        raise sr.SpiceError("no edge passes both 20 and 80%")
    return np.array(times)


def fundamental(t, v):
    """Complex amplitude at FREQUENCY over whole cycles at the end of the record."""
    period = 1 / FREQUENCY
    start = t[-1] - (CYCLES - 2) * period
    grid = np.linspace(start, start + (CYCLES - 2) * period, 64 * (CYCLES - 2), endpoint=False)
    samples = np.interp(grid, t, v)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * FREQUENCY * grid))


def main():
    folder = sr.workdir(NAME)
    vdd = sr.vdd()
    sr.run(deck(folder), NAME, folder)
    data = sr.read_wrdata(folder / "outbuf.dat")
    t = data["time"]
    load = data["v(load)"]

    # Every tank cycle must hold one full rise and one full fall at the sampler
    tank_edges = wf.crossings(t, data["v(vco_p)"] - data["v(vco_n)"], 0.0, rising=True)
    rises = wf.full_swing_edges(t, load, vdd)
    falls = wf.full_swing_edges(t, vdd - load, vdd)
    rise_counts = wf.period_counts(rises, tank_edges)
    fall_counts = wf.period_counts(falls, tank_edges)
    if tank_edges.size < CYCLES - 2:
        raise sr.SpiceError(f"only {tank_edges.size} tank cycles")
    swing_ok = bool(np.all(rise_counts == 1) and np.all(fall_counts == 1))
    print(f"# {tank_edges.size - 1} tank cycles, full rises {rise_counts.sum()}, full falls {fall_counts.sum()}, "
          f"load {load.min():.3f} to {load.max():.3f} V")

    window = t >= tank_edges[0]
    t_window, v_window = t[window], load[window]
    above = np.trapezoid((v_window > vdd / 2).astype(float), t_window) / (t_window[-1] - t_window[0])
    current = -float(np.mean(data["i(vbuf)"][window]))

    # Effective input capacitance at the fundamental, in_p pin; ngspice's source current flows into its + node
    v_pin = fundamental(t, data["v(vco_p)"])
    i_pin = -fundamental(t, data["i(vp)"])
    capacitance = (i_pin / v_pin).imag / (2 * np.pi * FREQUENCY)

    sr.figure("swing_ok", float(swing_ok))
    sr.figure("rise_ps", 1e12 * float(np.max(transition_times(t, load, vdd, True))))
    sr.figure("fall_ps", 1e12 * float(np.max(transition_times(t, load, vdd, False))))
    sr.figure("duty_pct", 100 * above)
    sr.figure("i_outbuf_ma", 1e3 * current)
    sr.figure("input_cap_ff", 1e15 * capacitance)


if __name__ == "__main__":
    main()
