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
# Tank run: the sampler, pump and phase_comp on a sine at the sampler run's tank, with each
# reference edge placed so that its instant lands at a chosen phase about the held zero or half a
# period on.
TANK_CELLS = ["bias", "ref_buffer", "sspd", "ss_pump", "pulse_gen", "phase_comp", "loop_filter"]
# about the reactance of each tank side's 4 pF at 3.2 GHz
TANK_R = 12
TANK_STEP = 5e-12
TANK_START = 14e-9
BOOSTER_EDGES = (1e-9, 7e-9)
TANK_REF = 10e-9
TANK_REF_EDGE = 300e-12 / 0.8
# One cycle at the held zero shows phase_ok passing there, and three about the falling one
# (held differences of about -0.16, 0 and +0.16 V) show it rejected where the window alone passes.
# Each placed cycle costs about 6.5 CPU s on the drawn pair at tt.
RISING_STEPS = range(0, 1)
FALLING_STEPS = range(-1, 2)
PHASE_STEP = 8e-12
# largest distance of an instant from its target
PLACED = 3e-12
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

* the tank's sign at the rising crossing, and samp with the hold edge
VTP vco_p 0 {common + 0.25:.5f}
VTN vco_n 0 {common - 0.25:.5f}
XCOMP vddc 0 vco_p vco_n track hold_p hold_n ref_clk phase_ok phase_comp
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


def ac_deck(folder, hold_common, tank_common, node, samp):
    """Admittance of the hold_p or vco_p input, ref_clk low as while the sampler tracks, and
    vco_p above vco_n, so the tank's latch decides when samp is low."""
    vdd = sr.vdd()
    return f"""* phase_comp input capacitance at {node}
{sr.leaf_includes(CELLS, folder)}
VDD vdd 0 {vdd}
VCLK ref_clk 0 0
VHP hold_p 0 DC {hold_common:.5f}{" AC 1" if node == "hold_p" else ""}
VHN hold_n 0 {hold_common:.5f}
VTP vco_p 0 DC {tank_common:.5f}{" AC 1" if node == "vco_p" else ""}
VTN vco_n 0 {tank_common - 0.3:.5f}
VSAMP samp 0 {samp * vdd}
XCOMP vdd 0 vco_p vco_n samp hold_p hold_n ref_clk phase_ok phase_comp
.control
ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}
print imag(i(v{"hp" if node == "hold_p" else "tp"}))
{sr.stats_lines()}
.endc
.end
"""


def tank_crossings(targets, frequency):
    """For each target, a rising crossing of the sine tank about one reference period after
    the last, from TANK_START on; the crossings fall on whole periods from time zero."""
    cycles = round(TANK_REF * frequency)
    first = np.ceil(TANK_START * frequency)
    return [(first + k * cycles) / frequency for k in range(len(targets))]


def tank_deck(folder, tank, targets, level, vctrl, code):
    """The sampler, pump and phase_comp on a sine tank. After two edges that charge the boosters,
    each reference edge is placed from the delay of the last instant, where the switch gate falls
    through LEVEL, so that its own instant lands TARGET after a rising crossing."""
    vdd = sr.vdd()
    amplitude, common, frequency = tank
    rise = TANK_REF_EDGE
    high = TANK_REF / 2 - rise
    codes = "".join(f"VPW{k} pw{k} 0 {vdd * ((code >> k) & 1)}\n" for k in range(4))
    cycles, last = "", BOOSTER_EDGES[-1]
    for crossing, target in zip(tank_crossings(targets, frequency), targets):
        cycles += f"""meas tran ts when v(xsspd.boost)={level:.5f} fall=last
let delay = ts - {last}
let next = {crossing + target:.9g} - delay
alter @vref[pulse] = [ 0 {vdd} $&next {rise:.4g} {rise:.4g} {high:.6g} 1 ]
let pause = next + {TANK_REF / 2 + 0.6e-9:.4g}
delete all
stop when time > $&pause
resume
"""
        last = "next"
    stop = tank_crossings(targets, frequency)[-1] + 2 * TANK_REF
    return f"""* phase_comp on a sine tank, {amplitude:.4f} V peak at {common:.4f} V and {frequency / 1e9:.5f} GHz
{sr.leaf_includes(TANK_CELLS, folder)}
.option method=trap rshunt=1e10 klu
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSSEN ss_en 0 {vdd}
VCAL cal 0 0
{codes}XBIAS vdd 0 en nbias pbias bias

* tank, each side from its own source
VTP tank_p 0 SIN({common:.5f} {amplitude / 2:.5f} {frequency:.9g} 0 0 0)
VTN tank_n 0 SIN({common:.5f} {amplitude / 2:.5f} {frequency:.9g} 0 0 180)
RTP tank_p vco_p {TANK_R}
RTN tank_n vco_n {TANK_R}

* reference from 50 ohm with 300 ps edges into the pad, two edges and then placed one by one
VREF refsrc 0 PULSE(0 {vdd} {BOOSTER_EDGES[0]:.6g} {rise:.4g} {rise:.4g} {high:.6g} {BOOSTER_EDGES[1] - BOOSTER_EDGES[0]:.6g})
RREF refsrc refin 50
CPAD refin 0 1p
XREF vdd 0 refin samp sampb ref_clk ref_buffer
XLPR ref_in ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNR ref_in ref_clk 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
XLPG ring_in ring_div vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNG ring_in ring_div 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP vdd 0 hold_p hold_n gate gateb ss_en vctrl nbias pbias ss_pump
XFILTER vctrl 0 loop_filter
.ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl}
XCOMP vdd 0 vco_p vco_n samp hold_p hold_n ref_clk phase_ok phase_comp
XLP ok_in phase_ok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN ok_in phase_ok 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CW phase_ok 0 15f

.control
set wr_singlescale
set wr_vecnames
stop when time > {BOOSTER_EDGES[1] + TANK_REF / 2 + 0.6e-9:.6g}
tran {TANK_STEP:.4g} {stop:.9g} 0 {TANK_STEP:.4g}
{cycles}let finish = next + {TANK_REF:.6g}
delete all
stop when time > $&finish
resume
{sr.stats_lines()}
wrdata tank_window.txt v(vco_p) v(vco_n) v(xsspd.boost) v(hold_p) v(hold_n) v(phase_ok)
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


def input_capacitance(folder, hold_common, tank_common, node, samp):
    name = f"phase_window_ac_{node}_{samp}"
    log = sr.run(ac_deck(folder, hold_common, tank_common, node, samp), name, folder)
    column = "imag(i(vhp))" if node == "hold_p" else "imag(i(vtp))"
    return abs(sr.printed(log, column)) / (2 * np.pi * AC_FREQUENCY), spicelog.cpu_seconds(log)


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


def tank_run(folder, tank, targets, vctrl, code):
    """Phase error, held difference and phase_ok of each placed cycle of the sine tank run, and
    the CPU seconds."""
    import sampler as sampler_bench

    amplitude, common, frequency = tank
    level = common + sampler_bench.switch_threshold(Path(folder), common)
    log = sr.run(tank_deck(folder, tank, targets, level, vctrl, code), "tank_window", folder)
    data = sr.read_wrdata(Path(folder) / "tank_window.txt")
    t = data["time"]
    instants = wf.crossings(t, data["v(xsspd.boost)"], level, rising=False)
    instants = instants[instants > BOOSTER_EDGES[-1] + TANK_REF / 2]
    if instants.size != len(targets):
        raise sr.SpiceError(f"tank run: {instants.size} instants for {len(targets)} placed edges")
    rising = wf.crossings(t, data["v(vco_p)"] - data["v(vco_n)"], 0.0)
    errors = wf.phase_errors(instants, rising)
    placed = np.abs((errors - np.asarray(targets) + 0.5 / frequency) % (1 / frequency) - 0.5 / frequency)
    if placed.max() > PLACED:
        raise sr.SpiceError(f"tank run: an instant landed {placed.max() * 1e12:.1f} ps from its target")
    held, _ = win.held_levels(t, data["v(hold_p)"], data["v(hold_n)"], instants + SAMPLER_HELD_AT,
                              SAMPLER_HELD_SPAN)
    inside = win.readings(t, data["v(phase_ok)"], instants + SAMPLER_READ_AT, sr.vdd())
    return errors, held, inside, spicelog.cpu_seconds(log)


def report(folder, results, start):
    """phase_window_ps, the widest side of the window over the held common modes and tanks of the
    sampler's runs; the share of phases where phase_ok is true; phase_ok in a sine tank run about
    both zero crossings. Returns the CPU seconds."""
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

    # phase_ok in the sampler runs against the staircase's window
    checked_in = checked_out = 0
    for vctrl, (errors, held, _, inside, frequency) in samples.items():
        wrong, expect_in, expect_out = win.disagreements(errors, held, inside, windows, frequency, EDGE_GUARD)
        if wrong.any():
            k = int(np.flatnonzero(wrong)[0])
            raise sr.SpiceError(f"vctrl {vctrl} V: phase_ok reads {int(inside[k])} at {errors[k] * 1e12:+.1f} ps "
                                f"with {held[k]:+.3f} V held, against the window")
        checked_in += expect_in
        checked_out += expect_out
    if not (checked_in and checked_out):
        raise sr.SpiceError(f"phase_ok checked in {checked_in} cycles inside and {checked_out} outside the window")
    print(f"# phase_ok in the sampler runs agrees with the window in {checked_in} cycles inside and "
          f"{checked_out} outside, clear of its edges")

    # The sine tank run takes the smallest held swing, where the window is widest, and places its
    # instants about the held zero of that run and half a period on.
    vctrl = min(tanks, key=lambda v: tanks[v][0])
    frequency = tanks[vctrl][1]
    data = sr.read_wrdata(Path(folder) / f"main_v{vctrl:.2f}.txt")
    swing, tank_common = sm.tank_state(data["time"], data["v(vco_p)"], data["v(vco_n)"], start, data["time"][-1])
    centre = results[vctrl]["static"] - locks[vctrl]
    targets = ([centre + k * PHASE_STEP for k in RISING_STEPS]
               + [centre + 0.5 / frequency + k * PHASE_STEP for k in FALLING_STEPS])
    errors, held, inside, spent = tank_run(folder, (swing, tank_common, frequency), targets, vctrl,
                                           results[vctrl]["code"])
    cpu += spent
    for error, level, reading in zip(errors, held, inside):
        print(f"# tank run: phase error {error * 1e12:+7.1f} ps, held difference {level:+.3f} V, phase_ok {int(reading)}")
    (rising_in, rising_cycles), (falling_in, falling_cycles) = win.crossing_readings(errors, inside, frequency)
    wrong, _, _ = win.disagreements(errors, held, inside, windows, frequency, EDGE_GUARD)
    near_rising = np.abs(errors * frequency - np.round(errors * frequency)) < 0.25
    if (wrong & near_rising).any():
        k = int(np.flatnonzero(wrong & near_rising)[0])
        raise sr.SpiceError(f"tank run: phase_ok reads {int(inside[k])} at {errors[k] * 1e12:+.1f} ps "
                            f"with {held[k]:+.3f} V held, against the window")
    print(f"# tank run at vctrl {vctrl} V ({swing:.3f} V peak, {tank_common:.3f} V common mode): phase_ok "
          f"inside in {rising_in} of {rising_cycles} cycles near the rising zero crossing and {falling_in} of "
          f"{falling_cycles} near the falling one, {spent:.1f} CPU s")

    from_lock = 0.0
    for vctrl, tank in tanks.items():
        widths = [w * 1e12 for window in windows for w in win.half_widths(window, *tank)]
        print(f"# vctrl {vctrl} V: window {widths[0]:.2f} and {widths[1]:.2f} ps at {lowest:.3f} V, "
              f"{widths[2]:.2f} and {widths[3]:.2f} ps at {highest:.3f} V held common mode")
        for window in windows:
            below, above = win.half_widths(window, *tank)
            from_lock = max(from_lock, below + locks[vctrl], above - locks[vctrl])
    loads = {}
    for node, samp, common in (("hold_p", 1, 0.5 * (lowest + highest)), ("vco_p", 1, tank_common),
                               ("vco_p", 0, tank_common)):
        loads[node, samp], spent = input_capacitance(folder, common, tank_common, node, samp)
        cpu += spent
    print(f"# phase_comp: {loads['hold_p', 1] * 1e15:.2f} fF on each hold and {loads['vco_p', 1] * 1e15:.2f} fF "
          f"on each tank side with samp high, {loads['vco_p', 0] * 1e15:.2f} fF with samp low and the tank's "
          f"latch decided, at {AC_FREQUENCY / 1e9:g} GHz; window decks {cpu:.1f} CPU s")
    sr.figure("phase_window_ps", win.widest(windows, list(tanks.values())) * 1e12)
    # the same window seen from the static error, where the loop holds the phase
    sr.figure("phase_window_from_lock_ps", from_lock * 1e12)
    sr.figure("phase_ok_fraction", max(win.fraction_inside(window, amplitude)
                                       for window in windows for amplitude, _ in tanks.values()))
    # placed phases about the falling zero crossing that phase_ok passed
    sr.figure("phase_ok_falling", falling_in)
    return cpu
