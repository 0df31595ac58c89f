"""phase_comp's window in time, from a staircase of held levels and the held sample of a sampler run."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun as sr  # noqa: E402
from diasp import spicelog  # noqa: E402
from diasp import sampler as sm  # noqa: E402
from diasp import waveform as wf  # noqa: E402
from diasp import window as win  # noqa: E402

CELLS = ["phase_comp"]
PERIOD = 10e-9
EDGE = 50e-12
# held differences from -SPAN to +SPAN of the held amplitude, 1 % of it a step
SPAN = 0.45
LEVELS = 91
# each level arrives while the bench's switches track, 0.4 periods before the edge that holds it
LEVEL_AT = 0.6 * PERIOD
LEVEL_EDGE = 0.2e-9
# after each edge: the held level once the switches are open, just before phase_comp evaluates at
# ff, and phase_ok late in the period, because at ss and -40 C evaluation starts 4.3 ns after the edge
HELD_AT = 0.5e-9
EVALUATED_AT = 1.8e-9
READ_AT = 7.5e-9
# the sampler's hold capacitance a side, switch, wiring, pump and comparator inputs
HOLD_C = "45f"
AC_FREQUENCY = 3.2e9

# In the sampler run the held difference is averaged over three oscillator periods from 1.8 ns
# after the hold edge, because the tank couples a ripple of about 25 mV through the open switches.
# The span can take in the end of the pump pulse (ss) and phase_comp's evaluation (ff). phase_ok is
# read once it has latched that sample.
SAMPLER_HELD_AT = 1.8e-9
SAMPLER_HELD_SPAN = 0.9375e-9
SAMPLER_READ_AT = 7.5e-9
# held differences within this of a window edge are not compared with phase_ok
EDGE_GUARD = 0.03
# the phases that fit the held sine: the targets within a tenth of a period of zero
NEAR = 0.1


def staircase(common, amplitude):
    differences = np.linspace(-SPAN, SPAN, LEVELS) * amplitude
    points_p, points_n = [f"0 {common + differences[0] / 2:.5f}"], [f"0 {common - differences[0] / 2:.5f}"]
    for k, (before, after) in enumerate(zip(differences[:-1], differences[1:])):
        at = (k + 1) * PERIOD + LEVEL_AT
        points_p += [f"{at:.6g} {common + before / 2:.5f}", f"{at + LEVEL_EDGE:.6g} {common + after / 2:.5f}"]
        points_n += [f"{at:.6g} {common - before / 2:.5f}", f"{at + LEVEL_EDGE:.6g} {common - after / 2:.5f}"]
    return " ".join(points_p), " ".join(points_n)


def deck(folder, common, amplitude, name):
    """phase_comp on two holds, which bench switches set to the next level while ref_clk is low."""
    vdd = sr.vdd()
    points_p, points_n = staircase(common, amplitude)
    stop = (LEVELS + 0.9) * PERIOD
    return f"""* phase_comp window, held common mode {common:.4f} V, held amplitude {amplitude:.4f} V
{sr.leaf_includes(CELLS, folder)}
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}

* ref_clk and the bench's track clock, through bench inverters
VREF ref_clks 0 PULSE(0 {vdd} {PERIOD:.6g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
VTRACK tracks 0 PULSE({vdd} 0 {PERIOD:.6g} {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
{sr.buffered("R", "ref_clk")}{sr.buffered("T", "track")}
CREF ref_clk 0 30f

* held levels: a transmission gate a side onto the hold capacitance, open while ref_clk is low
VHP level_p 0 PWL({points_p})
VHN level_n 0 PWL({points_n})
XSNP level_p track hold_p 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPP level_p ref_clk hold_p vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNN level_n track hold_n 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPN level_n ref_clk hold_n vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CHP hold_p 0 {HOLD_C}
CHN hold_n 0 {HOLD_C}

XCOMP vddc 0 hold_p hold_n ref_clk phase_ok phase_comp
XLP ok_in phase_ok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN ok_in phase_ok 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6g} 0 100p
{sr.stats_lines()}
wrdata {name}.txt v(phase_ok) v(hold_p) v(hold_n) i(vddc)
.endc
.end
"""


def ac_deck(folder, common):
    """Admittance of one hold input at the common mode, ref_clk low as while the sampler tracks."""
    vdd = sr.vdd()
    return f"""* phase_comp input capacitance at {common:.4f} V
{sr.leaf_includes(CELLS, folder)}
VDD vdd 0 {vdd}
VCLK ref_clk 0 0
VHP hold_p 0 DC {common:.5f} AC 1
VHN hold_n 0 {common:.5f}
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
.control
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
print imag(i(vhp))
{sr.stats_lines()}
.endc
.end
"""


def measure(folder, common, amplitude, name):
    """Edges of the window in held difference at one common mode, and the CPU seconds."""
    log = sr.run(deck(folder, common, amplitude, name), name, folder)
    data = sr.read_wrdata(Path(folder) / f"{name}.txt")
    t = data["time"]
    edge_times = (np.arange(LEVELS) + 1) * PERIOD
    held, commons = win.held_levels(t, data["v(hold_p)"], data["v(hold_n)"], edge_times + HELD_AT)
    evaluated, _ = win.held_levels(t, data["v(hold_p)"], data["v(hold_n)"], edge_times + EVALUATED_AT)
    inside = win.readings(t, data["v(phase_ok)"], edge_times + READ_AT, sr.vdd())
    (low, high), unsure = win.window_edges(held, inside)
    run = (t >= edge_times[0]) & (t <= edge_times[-1])
    current = -float(np.trapezoid(data["i(vddc)"][run], t[run]) / (t[run][-1] - t[run][0]))
    print(f"# {name}: held difference {low:+.4f} to {high:+.4f} V at {commons.mean():.4f} V common mode "
          f"(aimed at {common:.4f} V), {inside.sum()} of {LEVELS} levels inside, {unsure} outside between them, drift before evaluation at most "
          f"{np.abs(evaluated - held).max() * 1e3:.2f} mV, {current * 1e6:.1f} uA from vdd")
    return (low, high), spicelog.cpu_seconds(log)


def input_capacitance(folder, common):
    log = sr.run(ac_deck(folder, common), "phase_window_ac", folder)
    return abs(sr.printed(log, "imag(i(vhp))")) / (2 * np.pi * AC_FREQUENCY), spicelog.cpu_seconds(log)


def held_sample(folder, vctrl, start):
    """Phase error, held difference, held common mode and phase_ok of each cycle of a sampler run
    after START, and the oscillator frequency."""
    tag = f"v{vctrl:.2f}"
    data = sr.read_wrdata(Path(folder) / f"main_{tag}.txt")
    errors = sm.read_cycles(Path(folder) / f"cycles_{tag}.csv")["error_s"]
    t = data["time"]
    instants = wf.crossings(t, data["v(xsspd.boost)"], sr.vdd() / 2, rising=False)
    instants = instants[instants > start]
    if instants.size != errors.size:
        raise sr.SpiceError(f"{tag}: {instants.size} hold edges for {errors.size} cycles")
    held, commons = win.held_levels(t, data["v(hold_p)"], data["v(hold_n)"], instants + SAMPLER_HELD_AT,
                                     SAMPLER_HELD_SPAN)
    inside = win.readings(t, data["v(phase_ok)"], instants + SAMPLER_READ_AT, sr.vdd())
    frequency = wf.mean_frequency(t, data["v(vco_p)"] - data["v(vco_n)"], start, t[-1])
    return errors, held, commons, inside, frequency


def report(folder, results, start):
    """phase_window_ps, the widest side of the window over the held common modes and tanks of the
    sampler's runs, and the share of phases where phase_ok is true; returns the CPU seconds."""
    samples = {vctrl: held_sample(folder, vctrl, start) for vctrl in results}
    tanks, locks = {}, {}
    for vctrl, (errors, held, _, _, frequency) in samples.items():
        near = np.abs(errors) * frequency < NEAR
        amplitude, lag = win.held_sine(errors[near], held[near], frequency)
        tanks[vctrl] = (amplitude, frequency)
        locks[vctrl] = results[vctrl]["static"] - lag
        at_lock = amplitude * np.sin(2 * np.pi * frequency * (results[vctrl]["static"] - lag))
        print(f"# vctrl {vctrl} V: held difference {amplitude:.3f} V peak at {frequency / 1e9:.4f} GHz, "
              f"zero {lag * 1e12:+.2f} ps from the tank's, {at_lock:+.3f} V at the static error, "
              f"over {near.sum()} cycles")
    lowest = min(commons.min() for _, _, commons, _, _ in samples.values())
    highest = max(commons.max() for _, _, commons, _, _ in samples.values())
    smallest = min(amplitude for amplitude, _ in tanks.values())

    windows, cpu = [], 0.0
    for common, name in ((lowest, "phase_window_low_cm"), (highest, "phase_window_high_cm")):
        window, spent = measure(folder, common, smallest, name)
        windows.append(window)
        cpu += spent

    # phase_ok in the sampler run against the staircase's window
    checked_in = checked_out = 0
    for vctrl, (errors, held, _, inside, _) in samples.items():
        for error, level, reading in zip(errors, held, inside):
            clear_in = all(low + EDGE_GUARD < level < high - EDGE_GUARD for low, high in windows)
            clear_out = all(level < low - EDGE_GUARD or level > high + EDGE_GUARD for low, high in windows)
            if (clear_in and not reading) or (clear_out and reading):
                raise sr.SpiceError(f"vctrl {vctrl} V: phase_ok reads {int(reading)} at {error * 1e12:+.1f} ps "
                                    f"with {level:+.3f} V held, against the window")
            checked_in += clear_in
            checked_out += clear_out
    if not (checked_in and checked_out):
        raise sr.SpiceError(f"phase_ok checked in {checked_in} cycles inside and {checked_out} outside the window")
    print(f"# phase_ok in the sampler runs agrees with the window in {checked_in} cycles inside and "
          f"{checked_out} outside, clear of its edges")

    from_lock = 0.0
    for vctrl, tank in tanks.items():
        widths = [w * 1e12 for window in windows for w in win.half_widths(window, *tank)]
        print(f"# vctrl {vctrl} V: window {widths[0]:.2f} and {widths[1]:.2f} ps at {lowest:.3f} V, "
              f"{widths[2]:.2f} and {widths[3]:.2f} ps at {highest:.3f} V held common mode")
        for window in windows:
            below, above = win.half_widths(window, *tank)
            from_lock = max(from_lock, below + locks[vctrl], above - locks[vctrl])
    capacitance, spent = input_capacitance(folder, 0.5 * (lowest + highest))
    cpu += spent
    print(f"# phase_comp: {capacitance * 1e15:.2f} fF on each hold at {AC_FREQUENCY / 1e9:g} GHz, "
          f"window decks {cpu:.1f} CPU s")
    sr.figure("phase_window_ps", win.widest(windows, list(tanks.values())) * 1e12)
    # the same window seen from the static error, where the loop holds the phase
    sr.figure("phase_window_from_lock_ps", from_lock * 1e12)
    # both zero crossings lie inside, since the held sample alone cannot tell them apart
    sr.figure("phase_ok_fraction", max(win.fraction_inside(window, amplitude)
                                       for window in windows for amplitude, _ in tanks.values()))
    return cpu
