#!/usr/bin/env python3
"""Varactor bench: the capacitance vctrl sees from the oscillating tank, at loop frequencies."""
import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import varactor, waveform  # noqa: E402

NAME = "varactor"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias",
         "div_cml2", "cml2cmos", "sspd", "peak_det"]
TABLE = (0.35, 0.6, 0.85, 1.1, 1.35)
GRID = np.round(np.arange(0.35, 1.35 + 1e-9, 0.05), 3)
HALF_WIDTH = 0.02

# vctrl runs once up and once down between the rails below. A slope change starts a transient in the
# varactor gate nodes (5 kohm into the coupling MIM, about 7 ns), so both ends lie 0.3 V, four time
# constants, outside the control window, and the cycle-averaged current is then the low-frequency
# capacitance times the slope. The gate nodes lag by about 70 mV, which the two passes cancel to
# first order, as does any leakage. At tt a run at 7.5 mV/ns read within 0.5% of this one.
RAIL = (0.05, 1.65)
SLOPE = 10e6
START = 40e-9
STEP = 6.25e-12
BAND_FIRST = 7
F_TARGET = 3.2e9
BAND_STEP = 40e6
BAND_TOLERANCE = 35e6
BAND_RUNS = 3

# The pfet model carries the varactors' source and drain junctions and gate overlap, but not the nwell
# to substrate junction. It is added from the kit's diode for one shared well under the six varactors:
# 71 x 7.6 um (four 12.2 um and two 9.8 um devices with tap and spacing), 157 um of edge.
WELL_AREA_UM2 = 540
WELL_EDGE_UM = 157
WELL_MODEL = "parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
WELL_PARAMS = ("sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult",
               "sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult")


def well_lines():
    """The kit's nwell diode and its corner multipliers."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice"
    process = spicerun.CORNERS[spicerun.corner()][0]
    text = (kit / "corners" / process / "nonfet.spice").read_text()
    lines = [f".include {kit / WELL_MODEL}"]
    for name in WELL_PARAMS:
        found = re.search(rf"{name}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise spicerun.SpiceError(f"{name} not in the {process} corner file")
        lines.append(f".param {name} = {found.group(1)}")
    return "\n".join(lines)


def stimulus():
    ramp = (RAIL[1] - RAIL[0]) / SLOPE
    points = [(0, RAIL[0]), (START, RAIL[0]), (START + ramp, RAIL[1]), (START + 2 * ramp, RAIL[0])]
    return points, START + 2 * ramp


def deck(folder, code, supply):
    bits = "".join(f"Vband{i} band{i} 0 {supply if code >> i & 1 else 0}\n" for i in range(4))
    points, stop = stimulus()
    pwl = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return f"""* varactor bench, code {code}
{spicerun.includes(CELLS, folder, levels=["vco"])}{well_lines()}
.option method=trap

* supplies, the oscillator level on its own source
Vosc vdd_osc 0 {supply}
Vload vdd 0 {supply}
Ven en 0 {supply}
{bits}
* vctrl triangle, its current measured in the source
Vctrl vctrl 0 pwl({pwl})
Vwell vctrl well 0
Dwell 0 well sky130_fd_pr__model__parasitic__diode_ps2nw area={WELL_AREA_UM2} pj={WELL_EDGE_UM}

Xbias vdd 0 en nbias pbias bias
Xvco vdd_osc 0 vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco

* divider input stage and its converter, TSPC clock input as an inverter stand-in
Xdiv vdd 0 vco_p vco_n half_p half_n nbias div_cml2
Xconv vdd 0 half_p half_n half nbias cml2cmos
XMTP half_b half vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN half_b half 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Chalf half_b 0 2f

* output buffers into the ADC sampler, 200 fF and 100 um of wire each
Xoutp vdd 0 vco_p vco_n outp nbias cml2cmos
Xoutn vdd 0 vco_n vco_p outn nbias cml2cmos
Coutp outp 0 215f
Coutn outn 0 215f

* sampler held tracking, so its dummy holds: the tank load of every point of the reference cycle
Vsamp samp 0 {supply}
Vsampb sampb 0 0
Xsspd vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XMHP 0 hold_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN 0 hold_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* peak detector, comparator input as a gate stand-in
Xpeak vdd 0 vco_p vco_n amp nbias peak_det
XMAMP 0 amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up kick, 2 mA across the tank for 0.2 ns
Ikick vco_n vco_p pulse(0 2m 0 20p 20p 200p 1)

.control
set wr_singlescale
set wr_vecnames
tran {STEP} {stop} 0 {STEP}
{spicerun.stats_lines()}let vdiff = v(vco_p) - v(vco_n)
let ictrl = -i(Vctrl)
let iwell = i(Vwell)
wrdata code{code}.dat vdiff v(vctrl) ictrl iwell
.endc
.end
"""


def run(folder, code, supply):
    text = spicerun.run(deck(folder, code, supply), f"code{code}", folder)
    data = spicerun.read_wrdata(folder / f"code{code}.dat")
    cpu = re.findall(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", text)
    if not cpu:
        raise spicerun.SpiceError(f"code {code}: no CPU time in the log")
    return data, float(cpu[-1])


def frequency_at(data, level):
    """Oscillator frequency on the upward pass where vctrl crosses LEVEL."""
    t = data["time"]
    t_mid, freq = waveform.frequency_track(t, data["vdiff"])
    t_cross = waveform.crossings(t, data["v(vctrl)"], level)
    if t_cross.size != 1:
        raise spicerun.SpiceError(f"vctrl crosses {level} V upward {t_cross.size} times")
    near = np.abs(t_mid - t_cross[0]) < 1.5e-9
    if np.count_nonzero(near) < 3:
        raise spicerun.SpiceError(f"too few oscillator cycles near vctrl {level} V")
    return float(freq[near].mean())


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()
    started = time.process_time()
    cpu_total, steps = 0.0, 0

    # preset band: the code whose 0.85 V point lies within 35 MHz of 3.2 GHz, as the loop's preset
    code = BAND_FIRST
    for attempt in range(BAND_RUNS):
        data, cpu = run(folder, code, supply)
        cpu_total += cpu
        steps += data["time"].size
        f_preset = frequency_at(data, 0.85)
        miss = f_preset - F_TARGET
        print(f"# code {code}: {f_preset / 1e9:.4f} GHz at vctrl 0.85 V, {miss / 1e6:+.1f} MHz from target")
        if abs(miss) < BAND_TOLERANCE:
            break
        code = int(np.clip(code + round(miss / BAND_STEP), 0, 15))
    else:
        raise spicerun.SpiceError(f"no band within {BAND_TOLERANCE / 1e6:.0f} MHz after {BAND_RUNS} runs")

    t = data["time"]
    total = varactor.ramp_capacitance(t, data["ictrl"], data["v(vctrl)"], data["vdiff"], GRID, HALF_WIDTH)
    well = varactor.ramp_capacitance(t, data["iwell"], data["v(vctrl)"], data["vdiff"], GRID, HALF_WIDTH)

    with open(folder / "c_vctrl.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl", "c_f", "c_well_f", "c_rising_f", "c_falling_f", "cycles_up", "cycles_down"])
        for row, junction in zip(total, well):
            writer.writerow([f"{row.level:.3f}", f"{row.capacitance:.6e}", f"{junction.capacitance:.6e}",
                             f"{row.rising:.6e}", f"{row.falling:.6e}", row.cycles_up, row.cycles_down])

    print(f"# corner {spicerun.corner()}, band code {code}")
    print("# vctrl V   C on vctrl pF   of it nwell junction pF   rising and falling passes alone pF")
    for row, junction in zip(total, well):
        if np.any(np.isclose(row.level, TABLE)):
            print(f"# {row.level:6.3f}   {row.capacitance * 1e12:8.4f}   {junction.capacitance * 1e12:8.4f}"
                  f"   {row.rising * 1e12:8.4f} {row.falling * 1e12:8.4f}")

    c_min, c_max = varactor.extremes(total, TABLE[0], TABLE[-1])
    print(f"# grid of {GRID.size} points every 50 mV from 0.35 to 1.35 V, windows +-{HALF_WIDTH * 1e3:.0f} mV")
    print(f"# cpu_s {cpu_total:.1f} in ngspice, {time.process_time() - started:.1f} in python, "
          f"{steps} time points")
    spicerun.figure("c_vctrl_min_pf", c_min * 1e12)
    spicerun.figure("c_vctrl_max_pf", c_max * 1e12)
    spicerun.figure("c_vctrl_085_pf", total[int(np.argmin(np.abs(GRID - 0.85)))].capacitance * 1e12)
    spicerun.figure("f_preset_ghz", f_preset / 1e9)
    spicerun.figure("cpu_s", cpu_total)


if __name__ == "__main__":
    main()
