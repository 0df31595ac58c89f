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
from diasp import loopcalc, spicelog, varactor, waveform  # noqa: E402

NAME = "varactor"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias",
         "div_cml2", "cml2cmos", "sspd", "peak_det"]
REST = ["bias", "ss_pump", "fll_pump", "vctrl_preset", "level_comp"]
F_AC = 1e6
F_FILTER = (1e3, 1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 1e8)
TABLE = (0.35, 0.6, 0.85, 1.1, 1.35)
GRID = np.round(np.arange(0.35, 1.35 + 1e-9, 0.05), 3)
HALF_WIDTH = 0.02

# vctrl runs once up and once down between the rails below. A slope change starts a transient in the
# varactor gate nodes (5 kohm into the coupling MIM, about 7 ns), so both ends lie 0.3 V, four time
# constants, outside the control window, and the cycle-averaged current is then the low-frequency
# capacitance times the slope. The gate nodes lag by about 70 mV, which the two passes cancel to
# first order, as does any leakage. At tt a run at 7.5 mV/ns read within 0.5% of this one, and a
# 4 MHz sine of 50 mV about 0.85 V read 0.8% lower, with 1.3 uS of loss (a zero near 100 MHz).
RAIL = (0.05, 1.65)
SLOPE = 10e6
START = 40e-9
STEP = 6.25e-12

# The band is the loop preset's, although the capacitance on vctrl hardly depends on it (ss, codes 5
# and 7 within 0.1%).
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
* the tail filter's timer at zero, as after en rises: the bypass takes up the start-up charge
{spicerun.tail_timer_reset('xvco.xcore.delay', supply)}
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


def rest_deck(folder, supply):
    """Small-signal capacitance of the other blocks on vctrl, in lock: pump gate off, helper and preset off."""
    points = "".join(f"alter Vctrl dc={v:.3f}\nac lin 1 {F_AC:g} {F_AC:g}\n"
                     f"let crest{i} = imag(-i(Vctrl)) / (2 * pi * {F_AC:g})\nprint crest{i}\n"
                     for i, v in enumerate(GRID))
    return f"""* varactor bench, the rest of vctrl
{spicerun.includes(REST, folder)}
Vdd vdd 0 {supply}
Ven en 0 {supply}
Vctrl vctrl 0 dc 0.85 ac 1
Xbias vdd 0 en nbias pbias bias

* sampling pump between pulses, holds at the tank common mode
Vhold_p hold_p 0 0.8
Vhold_n hold_n 0 0.8
Vgate gate 0 0
Vgateb gateb 0 {supply}
Vss_en ss_en 0 {supply}
Xpump vdd 0 hold_p hold_n gate gateb ss_en vctrl nbias pbias ss_pump

* helper pump and preset off
Vup up 0 0
Vupb upb 0 {supply}
Vdn dn 0 0
Vdnb dnb 0 {supply}
Vfll_en fll_en 0 0
Xfll vdd 0 up upb dn dnb fll_en vctrl nbias pbias fll_pump
Vpreset preset 0 0
Xpreset vdd 0 preset vctrl vctrl_preset

* comparator reading vctrl, the heavier of its two inputs
Vamp amp 0 0.5
Vsel sel 0 {supply}
Vclk clk 0 0
Xcomp vdd 0 amp vctrl sel 0 0 0 0 clk amp_hi level_comp

.control
{points}{spicerun.stats_lines()}.endc
.end
"""


def filter_deck(folder):
    points = "".join(f"ac lin 1 {f:g} {f:g}\nlet yre{i} = real(-i(Vctrl))\nlet yim{i} = imag(-i(Vctrl))\n"
                     f"print yre{i}\nprint yim{i}\n" for i, f in enumerate(F_FILTER))
    return f"""* varactor bench, the loop filter alone
{spicerun.includes(["loop_filter"], folder)}
Vctrl vctrl 0 dc 0.85 ac 1
Xfilter vctrl 0 loop_filter
.control
{points}{spicerun.stats_lines()}.endc
.end
"""


def filter_admittance(folder):
    text = spicerun.run(filter_deck(folder), "filter", folder)
    y = np.array([complex(spicerun.printed(text, f"yre{i}"), spicerun.printed(text, f"yim{i}"))
                  for i in range(len(F_FILTER))])
    return y, spicelog.cpu_seconds(text)


def rest(folder, supply):
    text = spicerun.run(rest_deck(folder, supply), "rest", folder)
    return np.array([spicerun.printed(text, f"crest{i}") for i in range(GRID.size)]), spicelog.cpu_seconds(text)


def run(folder, code, supply):
    text = spicerun.run(deck(folder, code, supply), f"code{code}", folder)
    return spicerun.read_wrdata(folder / f"code{code}.dat"), spicelog.cpu_seconds(text)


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
    for _ in range(BAND_RUNS):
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

    c_rest, cpu = rest(folder, supply)
    cpu_total += cpu
    if not np.all(np.isfinite(c_rest)) or np.any(c_rest <= 0):
        raise spicerun.SpiceError("the rest of vctrl reads no positive capacitance")

    y_filter, cpu = filter_admittance(folder)
    cpu_total += cpu
    r, c1, c2 = loopcalc.filter_from_admittance(F_FILTER, y_filter)
    with open(folder / "c_filter.csv", "w", newline="") as handle:
        handle.write(f"# written by benches/varactor.py at {spicerun.corner()}, loop_filter at vctrl 0.85 V, schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["f_hz", "y_real_s", "y_imag_s"])
        writer.writerows([f"{f:g}", f"{y.real:.9e}", f"{y.imag:.9e}"] for f, y in zip(F_FILTER, y_filter))

    t = data["time"]
    total = varactor.ramp_capacitance(t, data["ictrl"], data["v(vctrl)"], data["vdiff"], GRID, HALF_WIDTH)
    well = varactor.ramp_capacitance(t, data["iwell"], data["v(vctrl)"], data["vdiff"], GRID, HALF_WIDTH)

    with open(folder / "c_vctrl.csv", "w", newline="") as handle:
        handle.write(f"# written by benches/varactor.py at {spicerun.corner()}, band code {code}, schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["vctrl", "c_f", "c_well_f", "c_rising_f", "c_falling_f", "cycles_up", "cycles_down",
                         "c_rest_f"])
        for row, junction, other in zip(total, well, c_rest):
            writer.writerow([f"{row.level:.3f}", f"{row.capacitance:.6e}", f"{junction.capacitance:.6e}",
                             f"{row.rising:.6e}", f"{row.falling:.6e}", row.cycles_up, row.cycles_down,
                             f"{other:.6e}"])

    print(f"# corner {spicerun.corner()}, band code {code}")
    print("# vctrl V   oscillator pF   of it nwell junction pF   rising and falling passes alone pF   rest pF")
    for row, junction, other in zip(total, well, c_rest):
        if np.any(np.isclose(row.level, TABLE)):
            print(f"# {row.level:6.3f}   {row.capacitance * 1e12:8.4f}   {junction.capacitance * 1e12:8.4f}"
                  f"   {row.rising * 1e12:8.4f} {row.falling * 1e12:8.4f}   {other * 1e12:8.4f}")

    c_min, c_max = varactor.extremes(total, TABLE[0], TABLE[-1])
    both = dict(vctrl=GRID, c_f=np.array([row.capacitance for row in total]), c_rest_f=c_rest)
    on_min, on_max = varactor.on_vctrl(both, TABLE[0], TABLE[-1])
    print(f"# grid of {GRID.size} points every 50 mV from 0.35 to 1.35 V, windows +-{HALF_WIDTH * 1e3:.0f} mV")
    print(f"# cpu_s {cpu_total:.1f} in ngspice, {time.process_time() - started:.1f} in python, "
          f"{steps} time points")
    spicerun.figure("c_vctrl_min_pf", c_min * 1e12)
    spicerun.figure("c_vctrl_max_pf", c_max * 1e12)
    spicerun.figure("c_rest_min_pf", c_rest.min() * 1e12)
    spicerun.figure("c_rest_max_pf", c_rest.max() * 1e12)
    spicerun.figure("c_on_vctrl_min_pf", on_min * 1e12)
    spicerun.figure("c_on_vctrl_max_pf", on_max * 1e12)
    spicerun.figure("c_vctrl_085_pf", total[int(np.argmin(np.abs(GRID - 0.85)))].capacitance * 1e12)
    spicerun.figure("filter_r_kohm", r / 1e3)
    spicerun.figure("filter_c1_pf", c1 * 1e12)
    spicerun.figure("filter_c2_pf", c2 * 1e12)
    spicerun.figure("f_preset_ghz", f_preset / 1e9)
    spicerun.figure("cpu_s", cpu_total)


if __name__ == "__main__":
    main()
