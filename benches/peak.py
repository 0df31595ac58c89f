#!/usr/bin/env python3
"""Peak detector and level comparator from a differential tank-like sine."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp.waveform import crossings  # noqa: E402

NAME = "peak"
CELLS = ["bias", "peak_det", "level_comp"]
FREQUENCY = 3.2e9
COMMON_MODE = 0.8
SOURCE_OHMS = 120
# peak differential amplitude and common mode a segment; the lock amplitude is 0.98 to 1.19 V
# over corners, at a common mode of 0.75 (ss) to 0.93 V (ff)
SEGMENTS = ((0.9, COMMON_MODE), (1.1, COMMON_MODE), (1.3, COMMON_MODE), (1.1, 0.7), (1.1, 0.9))
SEGMENT = 60e-9
PERIOD = 10e-9
VCTRL_LEVELS = (0.45, 0.75, 1.05, 1.3)
VCTRL_SEGMENT = 20e-9
SEED = 7
MARGIN = 0.015

def pwl_steps(values, step, edge=0.1e-9):
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        points += [(k * step - edge, values[k - 1]), (k * step, values[k])]
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def deck(folder, supply, codes, stop):
    cycles = len(codes)
    bits = [[supply * ((code >> bit) & 1) for code in codes] for bit in range(4)]
    amplitude_phase = len(SEGMENTS) * SEGMENT
    sel = [0.0 if (k + 0.5) * PERIOD < amplitude_phase else supply for k in range(cycles)]
    amplitudes = [a for a, _ in SEGMENTS] + [SEGMENTS[-1][0]]
    common_modes = [c for _, c in SEGMENTS] + [SEGMENTS[-1][1]]
    vctrl = [VCTRL_LEVELS[0]] * int(round(amplitude_phase / VCTRL_SEGMENT)) + list(VCTRL_LEVELS)
    sources = "\n".join(f"Vthr{bit} thr{bit}s 0 {pwl_steps(bits[bit], PERIOD)}" for bit in range(4))
    logic = "".join(spicerun.buffered(f"T{bit}", f"thr{bit}") for bit in range(4))
    return f"""* peak detector and comparator
{spicerun.includes(CELLS, folder)}
.option method=trap
Vsupply vdd 0 {supply}
Xbias vdd 0 vdd nbias pbias bias

* tank stand-in, amplitude and common mode stepped a segment at a time
Vamp amp_set 0 {pwl_steps(amplitudes, SEGMENT)}
Vcm cm_set 0 {pwl_steps(common_modes, SEGMENT)}
Bp src_p 0 V = v(cm_set) + 0.5 * v(amp_set) * sin(2 * pi * {FREQUENCY} * time)
Bn src_n 0 V = v(cm_set) - 0.5 * v(amp_set) * sin(2 * pi * {FREQUENCY} * time)
Rp src_p vco_p {SOURCE_OHMS}
Rn src_n vco_n {SOURCE_OHMS}
Xpeak vdd 0 vco_p vco_n amp nbias peak_det

* comparator controls
Vclk clks 0 pulse(0 {supply} {PERIOD / 2 - 0.15e-9} 0.3n 0.3n {PERIOD / 2 - 0.3e-9} {PERIOD})
Vsel sels 0 {pwl_steps(sel, PERIOD, edge=0.2e-9).replace(' 0 ', ' 0 ')}
Vvctrl vctrl 0 {pwl_steps(vctrl, VCTRL_SEGMENT)}
{sources}
{spicerun.buffered("C", "clk")}{spicerun.buffered("S", "sel")}{logic}
Xcomp vdd 0 amp vctrl sel thr0 thr1 thr2 thr3 clk amp_hi level_comp
XMLP hi_load amp_hi vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN hi_load amp_hi 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set wr_singlescale
set wr_vecnames
tran 5p {stop:.6e} 0 5p
{spicerun.stats_lines()}let ivdd = -i(Vsupply)
wrdata peak.dat v(amp) v(clk) v(amp_hi) v(xcomp.vin) v(xcomp.vth) ivdd {' '.join(f'v(xcomp.tap{k})' for k in range(16))}
op
let ipeak = -i(Vsupply)
print ipeak
.endc
.end
"""


def cap_deck(folder, supply):
    """Small-signal input capacitance of one detector input at its operating point."""
    return f"""* peak detector input capacitance
{spicerun.includes(CELLS, folder)}
Vsupply vdd 0 {supply}
Xbias vdd 0 vdd nbias pbias bias
Vp vco_p 0 dc {COMMON_MODE} ac 1
Vn vco_n 0 dc {COMMON_MODE}
Xpeak vdd 0 vco_p vco_n amp nbias peak_det

.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let cin = imag(-i(Vp)) / (2 * pi * {FREQUENCY})
print cin
.endc
.end
"""


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()
    cycles = int(round((len(SEGMENTS) * SEGMENT + len(VCTRL_LEVELS) * VCTRL_SEGMENT) / PERIOD))
    codes = np.random.default_rng(SEED).integers(0, 16, cycles).tolist()
    stop = cycles * PERIOD

    spicerun.run(deck(folder, supply, codes, stop), "peak", folder)
    wave = spicerun.read_wrdata(folder / "peak.dat")
    t = wave["time"]

    # settled detector output, last 5 ns of each segment
    settled = []
    for k in range(len(SEGMENTS)):
        end = (k + 1) * SEGMENT
        window = (t > end - 5e-9) & (t < end - 0.5e-9)
        if not window.any():
            raise spicerun.SpiceError(f"no samples at the end of segment {k}")
        settled.append(np.mean(wave["v(amp)"][window]))
    for (amplitude, _), level in zip(SEGMENTS[:3], settled[:3]):
        spicerun.figure(f"amp_v_{amplitude:.1f}".replace(".", "p"), level)
    spicerun.figure("amp_gain", (settled[2] - settled[0]) / (SEGMENTS[2][0] - SEGMENTS[0][0]))
    spicerun.figure("amp_cm_mv", (settled[4] - settled[3]) * 1e3)
    ripple = np.ptp(wave["v(amp)"][(t > SEGMENT - 5e-9) & (t < SEGMENT - 0.5e-9)])

    # every decision against the sampled input and threshold
    edges = crossings(t, wave["v(clk)"], supply / 2, rising=True)
    if edges.size != cycles:
        raise spicerun.SpiceError(f"{edges.size} clock edges, {cycles} expected")
    wrong, margin_skipped, highs = 0, 0, 0
    for edge in edges:
        difference = np.interp(edge, t, wave["v(xcomp.vin)"]) - np.interp(edge, t, wave["v(xcomp.vth)"])
        decision = np.interp(edge + 4e-9, t, wave["v(amp_hi)"]) > supply / 2
        highs += int(decision)
        if abs(difference) < MARGIN:
            margin_skipped += 1
        elif decision != (difference > 0):
            wrong += 1
    print(f"# comparator: {cycles} decisions, {wrong} wrong, {margin_skipped} within {MARGIN * 1e3:.0f} mV, {highs} high")
    taps = [np.interp(edges[0], t, wave[f"v(xcomp.tap{k})"]) for k in range(16)]
    print("# thresholds, V: " + " ".join(f"{v:.3f}" for v in taps))
    comparator_ok = wrong == 0 and 0 < highs < cycles and np.all(np.diff(taps) > 0)

    log = spicerun.run(cap_deck(folder, supply), "peak_cap", folder)
    spicerun.figure("comparator_ok", 1.0 if comparator_ok else 0.0)
    spicerun.figure("amp_ripple_mv", ripple * 1e3)
    spicerun.figure("input_cap_ff", spicerun.printed(log, "cin") * 1e15)
    spicerun.figure("threshold_lsb_mv", np.mean(np.diff(taps)) * 1e3)
    spicerun.figure("threshold_0_v", taps[0])
    spicerun.figure("threshold_15_v", taps[15])


if __name__ == "__main__":
    main()
