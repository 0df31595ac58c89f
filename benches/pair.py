#!/usr/bin/env python3
"""Pair bench: sspd and ss_pump driven by ref_buffer and pulse_gen, phase stepped each reference cycle."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import preset  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from sampler import switch_threshold  # noqa: E402
from diasp import sampler, settle, spicelog, trim, waveform  # noqa: E402

NAME = "pair"
PAIR = ["sspd", "ss_pump"]
DRIVERS = ["bias", "ref_buffer", "pulse_gen", "phase_comp", "loop_filter"]
RING_CELLS = ["ref_buffer", "pulse_gen", "level_comp"]
PEAK_CELLS = ["bias", "peak_det"]

N = 32
FREF = 100e6
TREF = 1 / FREF
F_OSC = N * FREF
T_OSC = 1 / F_OSC
VCTRLS = (0.45, 0.85, 1.25)
STEP_S = 5e-12
REF_EDGE = 300e-12 / 0.8

# The tank is a stimulus, the same at every corner: the low end of the amplitude range at a low
# common mode and the high end at a high one. The crossing record (make crossings at fc852bc, vco
# bench, schematic) puts the oscillator's amplitude at 0.90 to 1.20 V peak differential over the
# four crossings, with its common mode at 0.66 to 0.90 V and rising with the amplitude, so the pair
# must hold its static error over that whole span at each corner.
TANK_ENDS = ((0.90, 0.70), (1.20, 0.90))

# Each side is a sine current into its half of the tank. The coil's Q of 10 at 3.2 GHz puts
# Q*w*L = 241 ohm across the tank, so 120 ohm a side, beside half the 1.2 nH coil and the capacitance
# that tunes it to 3.2 GHz, less the sampler's own 66 fF a side (one switch tracking into its hold,
# the other's junctions and the wire). With the 120 ohm alone this bench read 1.5 times the Kpd of
# the sampler bench at tt, because the switch edges then move the pins, which the tank's
# capacitance holds still.
TANK_SIDE_OHM = 120
TANK_SIDE_H = 0.6e-9
SAMPLER_SIDE_F = 66e-15
TANK_SIDE_F = 1 / ((2 * np.pi * F_OSC) ** 2 * TANK_SIDE_H) - SAMPLER_SIDE_F

# A short first reference pulse precharges the boosters, and a whole cycle from the second edge
# settles the holds and the pump with vctrl held and times the sampling instant after the edge.
# The low end of the tank's range then runs at its code with the phase stepped to the targets
# (fractions of an oscillator period) around zero, and the high end follows in the same run: the
# tank and the code step once the last gate pulse of the low end is over, and the tank settles
# (about 1 ns at a Q of 10) well before the next instant. Each cycle's charge runs to the next
# instant, through the tracking that precedes it, so the last target gets a whole reference period.
WARM_EDGE = 1e-9
WARM_HIGH = 1.5e-9
SECOND_EDGE = 3.5e-9
FIRST_INSTANT = 45 * T_OSC
TARGETS = (2 / 32, -2 / 32)
STEP_AFTER = 4e-9
STEP_SETTLE = 3e-9
CODE_RAMP = 200e-12
RELEASE_BEFORE = 1.5e-9
PAUSE_AFTER_FALL = 0.6e-9
CHARGE_LEAD = 0.2e-9
HOLD_CM_DELAY = 0.3e-9
HOLD_CM_SPAN = 1e-9
LAG_SPAN = 150e-12
LAG_GUARD = 40e-12

# Peak detector on the tank alone, each point held until the output settles
PEAK_SEGMENT = 40e-9
PEAK_WINDOW = 5e-9
PEAK_SETTLED_V = 2e-3
PEAK_RAMP = 1e-9


def pwl_steps(values, switches, ramp):
    """PWL from values[0], stepping to each next value over RAMP at each switch time."""
    points = [(0.0, values[0])]
    for at, before, after in zip(switches, values[:-1], values[1:]):
        points += [(at, before), (at + ramp, after)]
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def tank(points, switches, sampler_stand_in):
    """The tank stimulus: sine currents whose amplitude and common mode step at the switch times."""
    amplitudes = [amplitude for amplitude, _ in points]
    commons = [common for _, common in points]
    drive = f"v(envelope) / {2 * TANK_SIDE_OHM} * sin({2 * np.pi * F_OSC:.10g} * time)"
    text = f"""VENV envelope 0 {pwl_steps(amplitudes, switches, PEAK_RAMP)}
VCM tank_cm 0 {pwl_steps(commons, switches, PEAK_RAMP)}
BTP tank_cm vco_p I = {drive}
BTN tank_cm vco_n I = -{drive}
RTP vco_p tank_cm {TANK_SIDE_OHM}
RTN vco_n tank_cm {TANK_SIDE_OHM}
LTP vco_p tank_cm {TANK_SIDE_H:.6g}
LTN vco_n tank_cm {TANK_SIDE_H:.6g}
CTP vco_p tank_cm {TANK_SIDE_F:.6g}
CTN vco_n tank_cm {TANK_SIDE_F:.6g}
"""
    if sampler_stand_in:
        text += (f"CSP vco_p tank_cm {SAMPLER_SIDE_F:.6g}\n"
                 f"CSN vco_n tank_cm {SAMPLER_SIDE_F:.6g}\n")
    return text


def pair_includes(folder, others):
    """Header, the pair from signoff's netlist (or circuits/), and OTHERS from circuits/ where the netlist lacks them."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
        missing = [cell for cell in PAIR if cell not in defined]
        if missing:
            raise SpiceError(f"{netlist} does not define {', '.join(missing)}")
    return spicerun.leaf_includes(PAIR + others, folder)


def logic_load(node, tag):
    return (f"XLP{tag} {tag}_in {node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"XLN{tag} {tag}_in {node} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
            f"CW{tag} {node} 0 15f\n")


# Trim

def ring_run(folder):
    """Ring widths of every pw code and the ladder taps, from preset's ring deck."""
    text = preset.ring_deck(folder, FREF)
    own = spicerun.includes(RING_CELLS, folder)
    if text.count(own) != 1:
        raise SpiceError("the ring deck's include lines are not where expected")
    text = text.replace(own, spicerun.leaf_includes(RING_CELLS, folder))
    log = spicerun.run(text, "ring", folder)
    data = spicerun.read_wrdata(folder / "ring.dat")
    t = data["time"]
    edges = waveform.crossings(t, data[f"v({preset.RING_NODE})"], spicerun.vdd() / 2, rising=True)
    starts = [preset.RING_START + code * preset.RING_SLOT for code in range(16)]
    try:
        widths = trim.ring_widths(edges, starts, preset.RING_SLOT, TREF)
    except ValueError as error:
        raise SpiceError(f"ring: {error}") from None
    taps = [float(data[f"v(xcomp.tap{k})"][-1]) for k in range(16)]
    return widths, taps, spicelog.cpu_seconds(log)


def peak_deck(folder, points):
    supply = spicerun.vdd()
    switches = [PEAK_SEGMENT * (k + 1) for k in range(len(points) - 1)]
    stop = PEAK_SEGMENT * len(points) + PEAK_RAMP
    return f"""* {NAME} bench, peak detector on the tank stimulus
{spicerun.leaf_includes(PEAK_CELLS, folder)}
.option method=trap
VDD vdd 0 {supply}
VEN en 0 {supply}
XBIAS vdd 0 en nbias pbias bias

* tank, the sampler's own capacitance standing in for it
{tank(points, switches, True)}
XPEAK vdd 0 vco_p vco_n amp nbias peak_det
* a gate standing in for level_comp's input
XMAMP 0 amp 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
tran {STEP_S:.4g} {stop:.6g} 0 {STEP_S:.4g}
{spicerun.stats_lines()}wrdata peak.txt v(amp)
.endc
.end
"""


def peak_run(folder, points):
    """The peak detector's settled level at each tank point."""
    log = spicerun.run(peak_deck(folder, points), "peak", folder)
    data = spicerun.read_wrdata(folder / "peak.txt")
    t, amp = data["time"], data["v(amp)"]
    ends = [PEAK_SEGMENT * (k + 1) for k in range(len(points))]
    try:
        levels = trim.settled_levels(t, amp, ends, PEAK_WINDOW, PEAK_SETTLED_V)
    except ValueError as error:
        raise SpiceError(f"peak detector: {error}") from None
    return levels, spicelog.cpu_seconds(log)


# Stepped run

def nominal_instants(points):
    return FIRST_INSTANT + TREF * np.arange(points * len(TARGETS))


def step_time():
    return nominal_instants(1)[-1] + STEP_AFTER


def cycle_control(nominal, target, level, supply):
    """Control lines that time the last instant and place the next reference edge on NOMINAL plus TARGET."""
    return f"""let vd = v(vco_p) - v(vco_n)
meas tran ts when v(xsspd.boost)={level:.6f} fall=last
let delay = ts - edge
meas tran tz when vd=0 rise=last
let next = tz + floor(({nominal:.6e} - tz) / {T_OSC:.6e} + 0.5) * {T_OSC:.6e} + {target:.6f} * {T_OSC:.6e} - delay
alter @vref[pulse] = [ 0 {supply} $&next {REF_EDGE:.4g} {REF_EDGE:.4g} {TREF / 2 - REF_EDGE:.6g} 1 ]
print delay next
let edge = next
let pause = next + {TREF / 2 + PAUSE_AFTER_FALL:.4g}
delete all
stop when time > $&pause
resume
"""


def deck(folder, vctrl, points, codes, levels):
    supply = spicerun.vdd()
    nominal = nominal_instants(len(points))
    release = nominal[0] - RELEASE_BEFORE
    switch = step_time()
    # each cycle's control times the instant before it, so it takes that instant's tank end
    before = [levels[0]] + list(np.repeat(levels, len(TARGETS)))[:-1]
    control = "".join(cycle_control(instant, target, level, supply)
                      for instant, target, level in zip(nominal, TARGETS * len(points), before))
    bits = "".join(f"VPW{bit} pw{bit} 0 {pwl_steps([supply * ((code >> bit) & 1) for code in codes], [switch], CODE_RAMP)}\n"
                   for bit in range(4))
    stop_max = nominal[-1] + 2 * TREF
    ends = " then ".join(f"tank {amplitude:.3f} V at {common:.3f} V, pw code {code}"
                         for (amplitude, common), code in zip(points, codes))
    return f"""* {NAME} bench, vctrl {vctrl} V, {ends}
{pair_includes(folder, DRIVERS)}
* at the default reltol, the end of a samp edge at ff and vctrl 0.45 V stopped the run on a time step too small
.option method=trap rshunt=1e10 reltol=1e-4
VDD vdd 0 {supply}
VEN en 0 {supply}
VSSEN ss_en 0 {supply}
VCAL cal 0 0
{bits}XBIAS vdd 0 en nbias pbias bias

* tank
{tank(points, [switch], False)}
* reference, 50 ohm source with 300 ps edges into the 1 pF pad, placed edge by edge
VREF refsrc 0 PULSE(0 {supply} {WARM_EDGE:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} {WARM_HIGH - REF_EDGE:.6g} 1)
RREF refsrc refin 50
CPAD refin 0 1p
XREF vdd 0 refin samp sampb ref_clk ref_buffer
{logic_load("ref_clk", "lref")}XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{logic_load("ring_div", "lring")}
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPUMP vdd 0 hold_p hold_n gate gateb ss_en pump_out nbias pbias ss_pump
VPROBE pump_out vctrl 0
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
{logic_load("phase_ok", "lok")}XFILTER vctrl 0 loop_filter

* vctrl held through the warm-up cycles, then left on the filter
VHOLD vhold 0 {vctrl}
VHN holdg 0 PWL(0 {supply} {release:.6g} {supply} {release + 100e-12:.6g} 0)
VHP holdgb 0 PWL(0 0 {release:.6g} 0 {release + 100e-12:.6g} {supply})
XHN vctrl holdg vhold 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP vctrl holdgb vhold vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl}

.control
set wr_singlescale
set wr_vecnames
stop when time > {WARM_EDGE + WARM_HIGH + PAUSE_AFTER_FALL:.6g}
tran {STEP_S:.4g} {stop_max:.6g} 0 {STEP_S:.4g}
alter @vref[pulse] = [ 0 {supply} {SECOND_EDGE:.6g} {REF_EDGE:.4g} {REF_EDGE:.4g} {TREF / 2 - REF_EDGE:.6g} 1 ]
let edge = {SECOND_EDGE:.6g}
delete all
stop when time > {SECOND_EDGE + TREF / 2 + PAUSE_AFTER_FALL:.6g}
resume
{control}let finish = edge + delay + {TREF + 0.1e-9:.4g}
delete all
stop when time > $&finish
resume
{spicerun.stats_lines()}wrdata pair.txt v(vco_p) v(vco_n) v(xsspd.boost) v(hold_p) v(hold_n) i(vprobe) v(vctrl) v(gate)
.endc
.end
"""


def run_vctrl(folder, vctrl, points, picks):
    """One stepped run over both tank ends, each at its code: static error, Kpd and lag for each end."""
    tag = f"v{vctrl:.2f}"
    supply = spicerun.vdd()
    levels = [common + switch_threshold(folder, common) for _, common in points]
    log = spicerun.run(deck(folder, vctrl, points, [entry["code"] for entry in picks], levels), f"pair_{tag}", folder)
    path = folder / f"pair_{tag}.txt"
    (folder / "pair.txt").rename(path)
    data = spicerun.read_wrdata(path)
    t = data["time"]
    tank_diff = data["v(vco_p)"] - data["v(vco_n)"]
    tank_cm = 0.5 * (data["v(vco_p)"] + data["v(vco_n)"])
    rising = waveform.crossings(t, tank_diff, 0.0, rising=True)
    switch = step_time()
    spans = [(FIRST_INSTANT - 2e-9, switch), (switch + STEP_SETTLE, t[-1])]
    cpu = spicelog.cpu_seconds(log)
    print(f"# {tag}: {cpu:.1f} CPU s, {t.size} time points")

    results = []
    for index, ((start, stop), point, entry) in enumerate(zip(spans, points, picks)):
        shape = settle.tank_shape(t, tank_diff, tank_cm, start, stop)
        threshold = shape["vcm"] + switch_threshold(folder, shape["vcm"])
        instants = waveform.sampling_instants(t, data["v(xsspd.boost)"], threshold, falling=True)
        instants = instants[(instants > start) & (instants < stop)]
        if instants.size != len(TARGETS):
            raise SpiceError(f"{tag}, tank end {index}: {instants.size} sampling instants, expected {len(TARGETS)}")
        later = rising[rising > start]
        period = float(np.median(np.diff(later[later < stop])))

        errors = waveform.phase_errors(instants, rising)
        charges = sampler.cycle_charges(t, data["i(vprobe)"], instants, CHARGE_LEAD, TREF, rising)
        static, slope = sampler.static_error(errors, charges, period)
        gain = sampler.kpd(slope, TREF, period)
        lags = sampler.tracking_lag(t, tank_diff, data["v(hold_p)"] - data["v(hold_n)"], instants, LAG_SPAN, LAG_GUARD)
        delays, widths = sampler.pulse_timing(t, data["v(gate)"], supply / 2, instants, TREF / 2)
        commons = sampler.held_common_modes(t, data["v(hold_p)"], data["v(hold_n)"], instants, HOLD_CM_DELAY,
                                            HOLD_CM_SPAN)

        name = f"{tag}_{index}"
        for error, charge, lag in zip(errors, charges, lags):
            print(f"# {name}: phase error {error * 1e12:7.2f} ps, charge {charge * 1e15:8.3f} fC, "
                  f"tracking lag {lag * 1e12:.2f} ps")
        print(f"# {name}: tank {point[0]:.3f} V at {point[1]:.3f} V asked, {shape['amplitude']:.3f} V peak "
              f"differential at {shape['vcm']:.3f} V at the pins; pw code {entry['code']} (band {entry['band']}, "
              f"amplitude code {entry['amp_code']}, vctrl code {entry['vctrl_code']}, Kvco {entry['kvco']}, "
              f"target {entry['target']}, W {entry['width']}{', out of range' if entry['out_of_range'] else ''})")
        print(f"# {name}: switch gate threshold {threshold:.3f} V; gate pulse {np.mean(widths) * 1e9:.3f} ns from "
              f"{np.mean(delays) * 1e9:.3f} ns after the instant; hold common mode {commons.min():.3f} to "
              f"{commons.max():.3f} V")
        print(f"# {name}: static error {static * 1e12:+.2f} ps (signed), charge slope {slope * 1e3:.4f} fC/ps, "
              f"Kpd {gain * 1e6:.3f} uA/rad, tracking lag {np.mean(lags) * 1e12:.2f} ps")
        results.append({"static": static, "gain": gain, "lag": float(np.mean(lags))})
    print(f"# {tag}: vctrl at the end {data['v(vctrl)'][-1]:.4f} V")
    return results, cpu


def main():
    folder = spicerun.workdir(NAME)
    corner = spicerun.corner()
    points = list(TANK_ENDS)
    print(f"# corner {corner}, pair from {os.environ.get('SIGNOFF_NETLIST') or 'circuits/'}, tank stimulus "
          + " and ".join(f"{amplitude:.3f} V peak differential at {common:.3f} V" for amplitude, common in points)
          + f", {TANK_SIDE_OHM} ohm, {TANK_SIDE_H * 1e9:.2f} nH and {TANK_SIDE_F * 1e12:.3f} pF a side")

    widths, taps, cpu_ring = ring_run(folder)
    levels, cpu_peak = peak_run(folder, points)
    print("# ring widths W " + " ".join(map(str, widths)) + "; ladder taps " + " ".join(f"{tap:.3f}" for tap in taps)
          + " V; peak detector " + " and ".join(f"{level:.3f} V" for level in levels))

    # the low end of the range with the longest code it can get, the high end with the shortest
    results, cpu_runs = {}, 0.0
    for vctrl in VCTRLS:
        try:
            picks = trim.reach(widths, taps, levels, vctrl)
        except ValueError as error:
            raise SpiceError(f"trim at vctrl {vctrl} V: {error}") from None
        results[vctrl], cpu_run = run_vctrl(folder, vctrl, points, picks)
        cpu_runs += cpu_run
    cpu = cpu_ring + cpu_peak + cpu_runs

    for parts in results.values():
        for part in parts:
            spicerun.figure("static_error_ps", abs(part["static"]) * 1e12)
    for vctrl, parts in results.items():
        tag = f"{vctrl:.2f}".replace(".", "p")
        for part in parts:
            spicerun.figure(f"kpd_ua_rad_{tag}", part["gain"] * 1e6)
            spicerun.figure(f"lag_ps_{tag}", part["lag"] * 1e12)
    worst = sampler.worst([part["static"] for parts in results.values() for part in parts])
    print(f"# worst static error {worst * 1e12:+.2f} ps (signed); CPU {cpu_ring:.1f} s ring, {cpu_peak:.1f} s peak "
          f"detector, {cpu:.1f} s in all")
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
