#!/usr/bin/env python3
"""Pair bench: sspd and ss_pump alone, driven from sources, phase stepped each reference cycle."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from sampler import switch_threshold  # noqa: E402
from diasp import sampler, settle, spicelog, waveform  # noqa: E402

NAME = "pair"
PAIR = ["sspd", "ss_pump"]
NEIGHBOURS = ["bias", "phase_comp", "loop_filter"]

N = 32
FREF = 100e6
TREF = 1 / FREF
F_OSC = N * FREF
T_OSC = 1 / F_OSC
VCTRLS = (0.45, 0.85, 1.25)
STEP_S = 5e-12

# Tank peak differential swing and common mode at 3.2 GHz, from the loop bench's preset runs of
# the oscillator leaves with the sampler on them (clean-clone CI at fc852bc).
TANK = {"tt": (1.081, 0.831), "ss": (1.018, 0.748), "ff": (1.146, 0.930)}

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

# Varactor wells on vctrl, from the same preset runs
WELLS_F = {"tt": 1.412e-12, "ss": 0.882e-12, "ff": 1.310e-12}

# Clock lines as ref_buffer and pulse_gen drive them into sspd, ss_pump and phase_comp, printed by
# benches/pair_clocks.py at each corner with pulse_gen at the code the trim picks there. Each
# transition is its 50 % crossing after samp falls, its 10 to 90 % time (both in ps) and the level
# it goes to.
CLOCKS = {
    "tt": {"samp": ((0, 32, 0), (5027, 37, 1)),
           "sampb": ((87, 35, 1), (5111, 34, 0)),
           "ref_clk": ((102, 61, 1), (5128, 51, 0)),
           "gateb": ((837, 69, 0), (1688, 96, 1)),
           "gate": ((889, 71, 1), (1737, 52, 0))},
    "ss": {"samp": ((0, 40, 0), (5011, 48, 1)),
           "sampb": ((108, 45, 1), (5117, 42, 0)),
           "ref_clk": ((125, 77, 1), (5139, 65, 0)),
           "gateb": ((1211, 100, 0), (1897, 120, 1)),
           "gate": ((1276, 87, 1), (1967, 73, 0))},
    "ff": {"samp": ((0, 26, 0), (5040, 30, 1)),
           "sampb": ((74, 30, 1), (5101, 27, 0)),
           "ref_clk": ((87, 50, 1), (5116, 40, 0)),
           "gateb": ((604, 51, 0), (1670, 83, 1)),
           "gate": ((647, 62, 1), (1707, 41, 0))},
}
# Sampling instant after samp's 50 % crossing in the same runs, used only to aim the targets
INSTANT_DELAY = {"tt": 55e-12, "ss": 71e-12, "ff": 40e-12}

# Driver on-resistance: ref_buffer's W=24/48 samp and sampb inverters, its W=8/16 ref_clk
# inverter and pulse_gen's W=1/2 gate and gateb inverters
SOURCE_OHM = {"samp": 50, "sampb": 50, "ref_clk": 100, "gate": 1000, "gateb": 1000}

# Two cycles charge the boosters and settle the holds and the dump with vctrl held, then the
# measured cycles step the phase (fractions of an oscillator period) around zero.
WARMUP = 2
TARGETS = (3 / 32, -3 / 32, 1 / 32, -1 / 32)
FIRST_INSTANT = 7 * T_OSC
RELEASE_BEFORE = 1.5e-9
CHARGE_LEAD = 0.2e-9
HOLD_CM_DELAY = 0.3e-9
HOLD_CM_SPAN = 1e-9


def pair_includes(folder):
    """Header, the pair from signoff's netlist (or circuits/), and its neighbours from circuits/."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
        missing = [cell for cell in PAIR if cell not in defined]
        if missing:
            raise SpiceError(f"{netlist} does not define {', '.join(missing)}")
    text = spicerun.includes(PAIR, folder)
    return text + "".join(f".include {spicerun.ROOT / 'circuits' / f'{cell}.spice'}\n" for cell in NEIGHBOURS)


def logic_load(node, tag):
    return (f"XLP{tag} {tag}_in {node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"XLN{tag} {tag}_in {node} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
            f"CW{tag} {node} 0 15f\n")


def clock_pwl(transitions, falls, supply):
    """PWL points of one clock line: the cycle's transitions repeated after each fall of samp."""
    level = 1 - transitions[0][2]
    points = [(0.0, supply * level)]
    for fall in falls:
        for offset_ps, edge_ps, level in transitions:
            # a linear ramp spends 80 % of its length between 10 and 90 %
            middle, ramp = fall + offset_ps * 1e-12, edge_ps * 1e-12 / 0.8
            points += [(middle - ramp / 2, points[-1][1]), (middle + ramp / 2, supply * level)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("clock transitions overlap")
    return "PWL(" + " ".join(f"{time:.6e} {value:.4g}" for time, value in points) + ")"


def schedule():
    """Wanted sampling instants, each on a whole reference period plus its phase target."""
    targets = (0.0,) * WARMUP + TARGETS
    return np.array([FIRST_INSTANT + k * TREF + target * T_OSC for k, target in enumerate(targets)])


def deck(folder, vctrl):
    supply = spicerun.vdd()
    corner = spicerun.corner()
    amplitude, common = TANK[corner]
    instants = schedule()
    falls = instants - INSTANT_DELAY[corner]
    release = instants[WARMUP] - RELEASE_BEFORE
    stop = instants[-1] + TREF + 0.5e-9
    clocks = "".join(f"V{line.upper()} {line}_src 0 {clock_pwl(transitions, falls, supply)}\n"
                     f"R{line.upper()} {line}_src {line} {SOURCE_OHM[line]}\n"
                     for line, transitions in CLOCKS[corner].items())
    return f"""* {NAME} bench, vctrl {vctrl} V
{pair_includes(folder)}
* at the default reltol, the end of a samp edge at ff and vctrl 0.45 V stopped the run on a time step too small
.option method=trap rshunt=1e10 reltol=1e-4
VDD vdd 0 {supply}
VEN en 0 {supply}
VSSEN ss_en 0 {supply}
XBIAS vdd 0 en nbias pbias bias

* tank
VCM tank_cm 0 {common}
ITP tank_cm vco_p SIN(0 {amplitude / 2 / TANK_SIDE_OHM:.6g} {F_OSC:.6g} 0 0 0)
ITN tank_cm vco_n SIN(0 {amplitude / 2 / TANK_SIDE_OHM:.6g} {F_OSC:.6g} 0 0 180)
RTP vco_p tank_cm {TANK_SIDE_OHM}
RTN vco_n tank_cm {TANK_SIDE_OHM}
LTP vco_p tank_cm {TANK_SIDE_H:.6g}
LTN vco_n tank_cm {TANK_SIDE_H:.6g}
CTP vco_p tank_cm {TANK_SIDE_F:.6g}
CTN vco_n tank_cm {TANK_SIDE_F:.6g}

* clock lines
{clocks}
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPUMP vdd 0 hold_p hold_n gate gateb ss_en pump_out nbias pbias ss_pump
VPROBE pump_out vctrl 0
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
{logic_load("ref_clk", "lref")}{logic_load("phase_ok", "lok")}XFILTER vctrl 0 loop_filter
CWELLS vctrl 0 {WELLS_F[corner]:.4g}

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
tran {STEP_S:.4g} {stop:.6g} 0 {STEP_S:.4g}
{spicerun.stats_lines()}wrdata pair.txt v(vco_p) v(vco_n) v(xsspd.boost) v(hold_p) v(hold_n) i(vprobe) v(vctrl) v(samp) v(sampb) v(ref_clk) v(gate) v(gateb)
.endc
.end
"""


def edges(t, data, supply, start):
    """Mean 10 to 90 % rise and fall of each clock line at its pin, after START."""
    later = t > start
    result = {}
    for line in SOURCE_OHM:
        trace = data[f"v({line})"][later]
        result[line] = tuple(float(np.mean(waveform.transition_times(t[later], trace, 0.1 * supply, 0.9 * supply,
                                                                      rising=rising)))
                             for rising in (True, False))
    return result


def run_vctrl(folder, vctrl):
    """One stepped run: phase error and charge each cycle, then the static error and Kpd."""
    tag = f"v{vctrl:.2f}"
    supply = spicerun.vdd()
    log = spicerun.run(deck(folder, vctrl), f"pair_{tag}", folder)
    path = folder / f"pair_{tag}.txt"
    (folder / "pair.txt").rename(path)
    data = spicerun.read_wrdata(path)
    t = data["time"]
    tank = data["v(vco_p)"] - data["v(vco_n)"]

    start = schedule()[WARMUP] - TREF / 2
    shape = settle.tank_shape(t, tank, 0.5 * (data["v(vco_p)"] + data["v(vco_n)"]), start, t[-1])
    threshold = shape["vcm"] + switch_threshold(folder, shape["vcm"])
    instants = waveform.sampling_instants(t, data["v(xsspd.boost)"], threshold, falling=True)
    instants = instants[instants > start]
    if instants.size != len(TARGETS):
        raise SpiceError(f"{tag}: {instants.size} sampling instants after the warm-up, expected {len(TARGETS)}")
    rising = waveform.crossings(t, tank, 0.0, rising=True)
    period = float(np.median(np.diff(rising[rising > start])))
    tref = float(np.mean(np.diff(instants)))

    errors = waveform.phase_errors(instants, rising)
    charges = sampler.cycle_charges(t, data["i(vprobe)"], instants, CHARGE_LEAD, TREF, rising)
    static, slope = sampler.static_error(errors, charges, period)
    gain = sampler.kpd(slope, tref, period)
    delays, widths = sampler.pulse_timing(t, data["v(gate)"], supply / 2, instants, TREF / 2)
    commons = sampler.held_common_modes(t, data["v(hold_p)"], data["v(hold_n)"], instants, HOLD_CM_DELAY, HOLD_CM_SPAN)
    cpu = spicelog.cpu_seconds(log)

    for error, charge in zip(errors, charges):
        print(f"# {tag}: phase error {error * 1e12:7.2f} ps, charge {charge * 1e15:8.3f} fC")
    print(f"# {tag}: tank at the pins {shape['amplitude']:.3f} V peak differential at {shape['vcm']:.3f} V, "
          f"{1 / period / 1e9:.5f} GHz; switch gate threshold {threshold:.3f} V; gate pulse "
          f"{np.mean(widths) * 1e9:.3f} ns from {np.mean(delays) * 1e9:.3f} ns after the instant; "
          f"hold common mode {commons.min():.3f} to {commons.max():.3f} V; vctrl at the end {data['v(vctrl)'][-1]:.4f} V")
    print(f"# {tag}: 10 to 90 % rise and fall at the pins, " + ", ".join(
        f"{line} {rise * 1e12:.0f}/{fall * 1e12:.0f} ps" for line, (rise, fall) in edges(t, data, supply, start).items()))
    print(f"# {tag}: static error {static * 1e12:+.2f} ps (signed), charge slope {slope * 1e3:.4f} fC/ps, "
          f"Kpd {gain * 1e6:.3f} uA/rad, {cpu:.1f} CPU s, {t.size} time points")
    return {"static": static, "gain": gain, "cpu": cpu}


def main():
    folder = spicerun.workdir(NAME)
    corner = spicerun.corner()
    amplitude, common = TANK[corner]
    print(f"# corner {corner}, pair from {os.environ.get('SIGNOFF_NETLIST') or 'circuits/'}, tank driven to "
          f"{amplitude} V peak differential at {common} V, {TANK_SIDE_OHM} ohm, {TANK_SIDE_H * 1e9:.2f} nH and "
          f"{TANK_SIDE_F * 1e12:.3f} pF a side")

    results = {vctrl: run_vctrl(folder, vctrl) for vctrl in VCTRLS}
    cpu = sum(result["cpu"] for result in results.values())

    for result in results.values():
        spicerun.figure("static_error_ps", abs(result["static"]) * 1e12)
    for vctrl, result in results.items():
        spicerun.figure(f"kpd_ua_rad_{vctrl:.2f}".replace(".", "p"), result["gain"] * 1e6)
    worst = sampler.worst([result["static"] for result in results.values()])
    print(f"# worst static error {worst * 1e12:+.2f} ps (signed), CPU {cpu:.1f} s in all")
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
