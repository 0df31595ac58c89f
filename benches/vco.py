#!/usr/bin/env python3
"""Oscillator bench: every bank code with vctrl ramped across the control window, on real loads."""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import tuning, waveform  # noqa: E402

NAME = "vco"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias",
         "div_cml2", "cml2cmos", "sspd", "peak_det"]
CODES = range(16)
WINDOW = (0.35, 1.35)
RAMP = (0.3, 1.4)
# The tank common mode rises about 0.14 V as the oscillation grows, and the varactor's coupling
# nodes follow it back with a 7 ns time constant, so vctrl is held at the bottom until they settle.
START = 16e-9
RAMP_TIME = 80e-9
STEP = 5e-12
AMPLITUDE_VCTRL = 0.85
BIN = 0.05
F_CENTRE = 3.2e9


def deck(folder, code, supply, ramp_time=RAMP_TIME):
    bits = "".join(f"Vband{i} band{i} 0 {supply if code >> i & 1 else 0}\n" for i in range(4))
    stop = START + ramp_time
    return f"""* vco bench, code {code}
{spicerun.includes(CELLS, folder, levels=["vco"])}
.option method=trap

* supplies, the oscillator level on its own source
Vosc vdd_osc 0 {supply}
Vload vdd 0 {supply}
Ven en 0 {supply}
{bits}
* control ramp
Vctrl vctrl 0 pwl(0 {RAMP[0]} {START} {RAMP[0]} {stop} {RAMP[1]})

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

* The sampler is held tracking (samp high), so its dummy holds. The dummy tracks whenever
* the main switch holds, so this is the tank load at every point of the reference cycle.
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
let iosc = -i(Vosc)
let vcm = 0.5 * (v(vco_p) + v(vco_n))
wrdata code{code}.dat vdiff vcm v(vctrl) iosc
.endc
.end
"""


def tuning_curve(folder, code, supply, ramp_time=RAMP_TIME):
    spicerun.run(deck(folder, code, supply, ramp_time), f"code{code}", folder)
    data = spicerun.read_wrdata(folder / f"code{code}.dat")
    t = data["time"]
    t_mid, freq = waveform.frequency_track(t, data["vdiff"])
    ramping = t_mid > START
    t_mid, freq = t_mid[ramping], freq[ramping]
    vctrl = np.interp(t_mid, t, data["v(vctrl)"])
    return data, vctrl, freq


def binned(vctrl, freq):
    """Mean frequency in vctrl bins, so the gain is not taken from cycle-to-cycle ripple."""
    edges = np.arange(RAMP[0], RAMP[1] + BIN / 2, BIN)
    index = np.digitize(vctrl, edges)
    centres, means = [], []
    for i in np.unique(index):
        inside = index == i
        if np.count_nonzero(inside) >= 3:
            centres.append(vctrl[inside].mean())
            means.append(freq[inside].mean())
    return np.array(centres), np.array(means)


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()
    f_min, f_max, curves = [], [], {}
    rows = []
    for code in CODES:
        data, vctrl, freq = tuning_curve(folder, code, supply)
        low, high = tuning.band_edges(vctrl, freq, *WINDOW)
        f_min.append(low)
        f_max.append(high)
        curves[code] = (data, vctrl, freq)
        rows += [(code, f"{v:.5f}", f"{f:.6e}") for v, f in zip(vctrl, freq)]
        print(f"# code {code}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_hz"])
        writer.writerows(rows)

    f_min, f_max = np.array(f_min), np.array(f_max)
    centre = 0.5 * (f_min + f_max)
    steps = np.diff(np.sort(centre))

    # The centre code is the one whose band centre lies nearest 3.2 GHz at this corner
    centre_code = int(np.argmin(np.abs(centre - F_CENTRE)))
    data, vctrl, freq = curves[centre_code]
    v_bins, f_bins = binned(vctrl, freq)
    v_gain, gain = tuning.kvco(v_bins, f_bins)
    inside = (v_gain >= WINDOW[0]) & (v_gain <= WINDOW[1])
    if np.count_nonzero(inside) < 5:
        raise spicerun.SpiceError("too few gain points inside the control window")

    # Differential peak and tank common mode over the cycles around vctrl = 0.85 V
    t = data["time"]
    t_amp = waveform.crossings(t, data["v(vctrl)"] - AMPLITUDE_VCTRL)[0]
    near = np.abs(t - t_amp) < 2e-9
    amplitude = 0.5 * (data["vdiff"][near].max() - data["vdiff"][near].min())
    tank_cm = np.trapezoid(data["vcm"][near], t[near]) / (t[near][-1] - t[near][0])
    ramping = t > START
    i_osc = np.trapezoid(data["iosc"][ramping], t[ramping]) / (t[ramping][-1] - t[ramping][0])

    print(f"# centre code {centre_code}")
    spicerun.figure("f_low_ghz", f_min.min() / 1e9)
    spicerun.figure("f_high_ghz", f_max.max() / 1e9)
    spicerun.figure("overlap_steps", tuning.overlap_steps(f_min, f_max))
    spicerun.figure("kvco_min_mhz_v", gain[inside].min() / 1e6)
    spicerun.figure("kvco_max_mhz_v", gain[inside].max() / 1e6)
    spicerun.figure("amplitude_v", amplitude)
    spicerun.figure("tank_cm_v", tank_cm)
    spicerun.figure("step_mhz_min", steps.min() / 1e6)
    spicerun.figure("step_mhz_max", steps.max() / 1e6)
    spicerun.figure("i_vco_ma", i_osc * 1e3)


if __name__ == "__main__":
    main()
