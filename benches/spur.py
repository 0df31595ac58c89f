#!/usr/bin/env python3
"""Spur bench: Kvco on the oscillator leaves, then the ripple on vctrl with the detector and pump held at their static error."""
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import preset as pr  # noqa: E402
import sampler as sampler_bench  # noqa: E402
import spicerun as sr  # noqa: E402
from diasp import sampler as detector  # noqa: E402
from diasp import settle as st  # noqa: E402
from diasp import spicelog, spur, tankstart, tuning  # noqa: E402
from diasp import waveform as wf  # noqa: E402

NAME = "spur"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias", "ref_buffer", "sspd", "ss_pump",
         "pulse_gen", "phase_comp", "loop_filter", "fll_pump", "vctrl_preset"]
LEVELS = ["vco"]

N = 32
FREF = 100e6
TREF = 1 / FREF
STEP_S = 5e-12
REF_EDGE = 0.3e-9 / 0.8
HARMONICS = 5

# The run starts as the sampler bench's: vctrl held while the oscillator starts and two
# reference edges charge the boosters. Then each reference edge is placed from the tank's last
# crossings. Two cycles at a thirty-second of a period either side of zero give the pump's
# charge against phase, and the control script puts the next instant where that line crosses
# zero. Each held cycle with the pump on then moves the next by its own charge, as the loop
# would, and the last held cycles keep that phase with ss_en low.
STEPPED = (1 / 32, -1 / 32)
HELD_ON = 5
HELD_OFF = 4
WINDOW = 3
# DC current from vctrl into each block at the lock point; the pump's ammeter points the other way
LEAKS = [("ss_pump", "i(vprobe)"), ("varactor wells", "i(vpvco)"), ("fll_pump", "i(vpfll)"),
         ("vctrl_preset", "i(vppreset)")]
# ss_en falls just after the first pump-off instant, before that cycle's gate pulse
SWITCH_AFTER = 50e-12
# The run pauses this long before each next instant to place its edge. The pump's charge moves
# again when the sampler starts to track, 4 to 7 ns after the instant, so a pause any earlier
# would leave that part out of the charge the control script reads.
PAUSE_BEFORE = 1.2e-9
# Limits on the held cycles: net charge in the pump-on window (about 1 ps of phase at code 9,
# tt) and the step from cycle to cycle inside each window. The sampling instant lands up to
# 0.4 ps either side of where its edge was aimed, which is the solver's timing at 5 ps steps,
# so the charge wanders by about 0.2 fC.
CHARGE_TOLERANCE = 0.5e-15
STEADY_TOLERANCE = 1e-12


def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def leaf_includes(folder):
    return sr.leaf_includes(CELLS, folder, levels=LEVELS)


def switch_gate():
    """The sspd node that drives the sampling switches, as the netlist names it."""
    for path in sr.cells(["sspd"], None) + [sr.ROOT / "circuits" / "sspd.spice"]:
        try:
            return st.switch_gate(st.subckt(Path(path).read_text(), "sspd"))
        except ValueError:
            continue
    raise sr.SpiceError("no sspd subcircuit in the netlist")


# Lock point runs: the preset's oscillator leaves and loads with vctrl forced through a staircase.
# From rest the tank common mode and the tail settle over about 40 ns and pull the frequency with
# them, so every run after the first starts those nodes, and the peak detector's, at the values
# the run before settled to, with a kick to its amplitude. The peak detector's output still dips
# and takes about 20 ns to come back to its level (tt), so the first window opens 20 ns after
# either start. The runs of the band walk only choose the band and a first slope, so they read one
# reference period a level, 10 ns after a step.
STARTUP = 20e-9
WALK_WINDOW = 10e-9
WALK_SETTLE = 10e-9
TAIL = "xvco.xcore.tail"
HELD = {"tail": f"v({TAIL})", "peak": "v(xpeak.peak)", "amp": "v(amp)"}
# the cycles before the end of a run's last window that give the next run its start
START_CYCLES = 10


def start_lines(start, inductance):
    if start is None:
        return ("* start-up kick, 2 mA across the tank for 0.2 ns\n"
                "Ikick vco_n vco_p PULSE(0 2m 0 20p 20p 200p 1)\n")
    charge = tankstart.kick_charge(inductance, start["frequency"], start["amplitude"])
    # both tank nodes start at one voltage, so the coil carries no current at the start
    return (f"* start near the last run's settled state: kick to {start['amplitude']:.4f} V\n"
            + sr.tank_kick("vco_p", "vco_n", charge)
            + f".ic v(vco_p)={start['vcm']:.6f} v(vco_n)={start['vcm']:.6f} "
            + " ".join(f"{column}={start[name]:.6f}" for name, column in HELD.items()) + "\n")


def lock_deck(folder, title, band, levels, start, inductance, walk=False):
    """Oscillator level and its loads in the PLL, vctrl forced through a staircase of LEVELS."""
    timing = (WALK_WINDOW, WALK_SETTLE) if walk else ()
    pwl, windows, steps, stop = pr.staircase(levels, STARTUP, *timing)
    text = pr.circuit(folder, title, band, pwl, stop, FREF, start_lines(start, inductance),
                      saves=(f"v({TAIL})", "v(xpeak.peak)"))
    return text, windows, steps


def measure(folder, runs, band, levels, inductance, walk=False):
    """One staircase run at BAND, started from the last run in RUNS (or from rest), logged and kept in RUNS.

    WALK takes the band walk's shorter windows."""
    target = N * FREF
    name = f"lock{len(runs)}"
    start = runs[-1]["settled"] if runs else None
    deck_text, windows, steps = lock_deck(folder, name, band, levels, start, inductance, walk)
    log_text = sr.run(deck_text, name, folder)
    data = sr.read_wrdata(folder / f"{name}.dat")
    t = data["time"]
    freqs = [wf.mean_frequency(t, data["vdiff"], *window) for window in windows]
    caps = [st.step_capacitance(t, data["i(Vvctrl)"], data["vdiff"], begin, end, dv) for begin, end, dv in steps]
    settled = tuning.held_state(data, windows[-1][1], START_CYCLES, ["vcm", *HELD.values()])
    cost = st.run_cost(log_text)
    run = {"levels": list(levels), "freqs": freqs, "caps": caps, "windows": windows, "data": data,
           "settled": dict(settled, **{key: settled[column] for key, column in HELD.items()}),
           "cpu_s": cost["cpu_s"], "steps": cost["steps"]}
    runs.append(run)
    readings = ", ".join(f"{v:.5f} V {f / 1e9:.6f} GHz ({(f - target) / 1e3:+.1f} kHz)"
                         for v, f in zip(levels, freqs))
    log(f"lock run {len(runs)}: band {band}{' from rest' if start is None else ''}: {readings}; "
        f"{run['cpu_s']:.1f} CPU s, {run['steps']} steps")
    return run


def find_band(folder, runs, inductance):
    """Band whose frequency at the start vctrl lies nearest N*fref, that frequency and a first Kvco,
    walked as the preset walks it."""
    target = N * FREF
    band = pr.BAND_FIRST
    run = measure(folder, runs, band, [pr.VCTRL_START - pr.KVCO_SPAN, pr.VCTRL_START + pr.KVCO_SPAN], inductance,
                  walk=True)
    kvco = st.kvco_from_points(run["levels"][0], run["freqs"][0], run["levels"][1], run["freqs"][1], pr.KVCO_SIGN)
    for _ in range(15):
        miss = float(np.mean(run["freqs"])) - target
        neighbour = band + st.band_step(miss)
        if abs(miss) <= st.BAND_STEP_HZ / 2 or not 0 <= neighbour <= 15:
            break
        other = measure(folder, runs, neighbour, [pr.VCTRL_START], inductance, walk=True)
        if abs(float(np.mean(other["freqs"])) - target) >= abs(miss):
            break
        band, run = neighbour, other
    return band, float(np.mean(run["freqs"])), kvco


def lock_point(folder):
    """Band, the vctrl where the leaves run at N*fref, Kvco there, and the peak detector's level.

    The band walk is the preset's, and Kvco comes from its two forced points 50 mV either side.
    The lock vctrl is read between those two points rather than refined by more runs, because a
    few mV of vctrl does not change the ripple while each run costs 20 to 40 CPU s."""
    target = N * FREF
    inductance = pr.coil_inductance(folder)
    runs = []
    band, f_start, slope = find_band(folder, runs, inductance)
    centre = st.next_vctrl(pr.VCTRL_START, f_start, target, slope, pr.VCTRL_LOW, pr.VCTRL_HIGH)
    for _ in range(2):
        pair = measure(folder, runs, band, [centre - pr.KVCO_SPAN, centre + pr.KVCO_SPAN], inductance)
        (v_low, v_high), (f_low, f_high) = pair["levels"], pair["freqs"]
        kvco = st.kvco_from_points(v_low, f_low, v_high, f_high, pr.KVCO_SIGN)
        vctrl = v_low + (target - f_low) / kvco
        if v_low <= vctrl <= v_high:
            break
        if not pr.VCTRL_LOW <= vctrl <= pr.VCTRL_HIGH:
            raise sr.SpiceError(f"N*fref needs vctrl {vctrl:.3f} V, outside the control window")
        centre = vctrl
    else:
        raise sr.SpiceError(f"N*fref lies outside both Kvco pairs (last {v_low:.3f} to {v_high:.3f} V)")

    data, weight = pair["data"], (vctrl - v_low) / (v_high - v_low)
    levels = [tuning.window_mean(data["time"], data["v(amp)"], *window) for window in pair["windows"]]
    cpu = sum(run["cpu_s"] for run in runs)
    result = {"band": band, "vctrl": float(vctrl), "kvco": kvco, "c_wells": float(pair["caps"][0]),
              "peak_level": float(levels[0] + weight * (levels[1] - levels[0])), "cpu_s": cpu,
              "settled": pair["settled"], "inductance": inductance}
    log(f"lock point: band {band}, vctrl {vctrl:.5f} V between the forced points, Kvco {kvco / 1e6:.2f} MHz/V "
        f"over {v_low:.3f} to {v_high:.3f} V, wells {result['c_wells'] * 1e12:.3f} pF on vctrl, peak detector "
        f"{result['peak_level']:.3f} V; {len(runs)} runs, {cpu:.1f} CPU s")
    return result


def cycle_lines(target, aim, vdd, charge=None, switch=False, last=False):
    """Control lines for one reference cycle.

    The next edge is placed so that its sampling instant falls TARGET oscillator periods after a
    tank crossing (a number or a control variable) and as near AIM as whole periods allow, so the
    held cycles are exactly 32 tank periods apart. CHARGE names a measure of the pump's charge in
    that cycle, over whole tank periods. SWITCH takes ss_en low just after the instant."""
    high = TREF / 2 - REF_EDGE
    lines = f"""let vd = v(vco_p) - v(vco_n)
meas tran tz when vd=0 rise=last
let tfrom = tz - {sampler_bench.PERIOD_WINDOW:.4g}
meas tran ta when vd=0 rise=1 from=$&tfrom
let tosc = (tz - ta) / floor((tz - ta) / tosc + 0.5)
let ahead = floor(({aim} - tz) / tosc - {target} + 0.5)
let instant = tz + (ahead + {target}) * tosc
let next = instant - delay
alter @vref[pulse] = [ 0 {vdd} $&next {REF_EDGE:.4g} {REF_EDGE:.4g} {high:.6g} 1 ]
"""
    if switch:
        lines += f"""let toff = instant + {SWITCH_AFTER:.4g}
alter @vssen[pulse] = [ {vdd} 0 $&toff 100p 100p 1 2 ]
"""
    stop = "instant + " + (f"{TREF + 0.3e-9:.6g}" if last else f"{TREF - PAUSE_BEFORE:.6g}")
    lines += f"""print tosc instant
let pause = {stop}
delete all
stop when time > $&pause
resume
"""
    if charge:
        lines += f"""let vd = v(vco_p) - v(vco_n)
let qfrom = instant - {sampler_bench.CHARGE_LEAD:.4g} - tosc / 2
meas tran qa when vd=0 rise=1 from=$&qfrom
meas tran qz when vd=0 rise=last
meas tran {charge} integ i(vprobe) from=$&qa to=$&qz
"""
    return lines


def tank_start(lock):
    """The tank started at the last lock run's settled common mode, tail and amplitude.

    Started from rest, the tank common mode and tail pull the frequency up over about 40 ns, which the
    held cycles then have to follow, and at ff they still rang by 0.4 fC a cycle against the 0.5 allowed.
    """
    start = lock["settled"]
    charge = tankstart.kick_charge(lock["inductance"], start["frequency"], start["amplitude"])
    # both tank nodes start at one voltage, so the coil carries no current at the start
    return (f"* tank started near the lock point's settled state, kick to {start['amplitude']:.4f} V\n"
            + sr.tank_kick("vco_p", "vco_n", charge)
            + f".ic v(vco_p)={start['vcm']:.6f} v(vco_n)={start['vcm']:.6f} v({TAIL})={start['tail']:.6f}\n")


def circuit(folder, lock, pw_code, shunt=True):
    """Oscillator leaves, sampler, pump, pulse generator, comparator and filter, with the helper pump
    and the preset switch on vctrl as in the PLL, each block's vctrl pin through its own ammeter."""
    vdd = sr.vdd()
    vctrl = lock["vctrl"]
    codes = "".join(f"VB{k} band{k} 0 {vdd * b}\n" for k, b in enumerate(sampler_bench.bits(lock["band"])))
    codes += "".join(f"VPW{k} pw{k} 0 {vdd * b}\n" for k, b in enumerate(sampler_bench.bits(pw_code)))
    option = ".option method=trap rshunt=1e10 klu" if shunt else ".option method=trap"
    return f"""* {NAME} bench, band {lock['band']}, vctrl {vctrl:.5f} V, pw code {pw_code}
{leaf_includes(folder)}
{option}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
* ss_en falls once, when the control script moves its edge into the run
VSSEN ss_en 0 PULSE({vdd} 0 1 100p 100p 1 2)
VCAL cal 0 0
{codes}
XBIAS vdd 0 en nbias pbias bias
XVCO vdd 0 vco_p vco_n vctrl_vco band0 band1 band2 band3 nbias en vco
VPVCO vctrl vctrl_vco 0
{tank_start(lock)}* tail filter bypassed at the start, as for the first microsecond after en rises in the product
{sr.tail_timer_reset('xvco.xcore.delay', vdd)}
* reference, two start-up edges, then placed cycle by cycle
{sampler_bench.reference(vdd, sampler_bench.FIRST_EDGE, sampler_bench.START_PERIOD, sampler_bench.START_HIGH)}
XREF vdd 0 refin samp sampb ref_clk ref_buffer
{sampler_bench.logic_load("ref_clk", "lref")}
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{sampler_bench.logic_load("ring_div", "lring")}
XPUMP vdd 0 hold_p hold_n gate gateb ss_en pump_out nbias pbias ss_pump
VPROBE pump_out vctrl 0
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
{sampler_bench.logic_load("phase_ok", "lok")}
XFILTER vctrl 0 loop_filter

* the helper pump and the preset switch hang on vctrl, both off as in lock
VFLLEN fll_en 0 0
VPRESET preset 0 0
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
XFLLCP vdd 0 up upb dn dnb fll_en vctrl_fll nbias pbias fll_pump
VPFLL vctrl vctrl_fll 0
XPRESET vdd 0 preset vctrl_pre vctrl_preset
VPPRESET vctrl vctrl_pre 0

* vctrl held while the oscillator starts, then left on the filter
VHOLD vhold 0 {vctrl:.6f}
VHN holdg 0 PWL(0 {vdd} {sampler_bench.RELEASE:.6g} {vdd} {sampler_bench.RELEASE + 100e-12:.6g} 0)
VHP holdgb 0 PWL(0 0 {sampler_bench.RELEASE:.6g} 0 {sampler_bench.RELEASE + 100e-12:.6g} {vdd})
XHN vctrl holdg vhold 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP vctrl holdgb vhold vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ic v(vctrl)={vctrl:.6f} v(xfilter.zero)={vctrl:.6f}
"""


def leakage_deck(folder, lock, pw_code):
    """The same circuit at its operating point, vctrl held at the lock point: each block's DC current."""
    return circuit(folder, lock, pw_code, shunt=False) + f"""
.control
op
print {" ".join(column for _, column in LEAKS)}
.endc
.end
"""


def deck(folder, lock, pw_code, offset, gate):
    """The circuit and the control script of the ripple run."""
    vdd = sr.vdd()
    first, second = STEPPED
    cycles = cycle_lines(first, f"{sampler_bench.STOP + 1e-9:.6g} + delay", vdd, charge="q1")
    cycles += cycle_lines(second, f"instant + {TREF:.6g}", vdd, charge="q2")
    cycles += f"let gain = ({second} - {first}) / (q2 - q1)\nlet held = {first} - q1 * gain\nprint q1 q2 held\n"
    for k in range(HELD_ON + HELD_OFF):
        pump_on = k < HELD_ON
        cycles += cycle_lines("held", f"instant + {TREF:.6g}", vdd, charge="qheld" if pump_on else None,
                              switch=k == HELD_ON, last=k == HELD_ON + HELD_OFF - 1)
        # each held cycle with the pump on moves the next by its own charge, as the loop would
        if k < HELD_ON - 1:
            cycles += "let held = held - qheld * gain\nprint qheld held\n"
    stop = sampler_bench.STOP + 5e-9 + (len(STEPPED) + HELD_ON + HELD_OFF + 1) * (TREF + 0.35e-9)
    last_edge = sampler_bench.FIRST_EDGE + sampler_bench.START_PERIOD
    return circuit(folder, lock, pw_code) + f"""
.control
set wr_singlescale
set wr_vecnames
stop when time > {sampler_bench.STOP:.6g}
tran {STEP_S:.4g} {stop:.6g} 0 {STEP_S:.4g}
let vd = v(vco_p) - v(vco_n)
let vcm = 0.5 * (v(vco_p) + v(vco_n))
meas tran cm avg vcm from={sampler_bench.STOP - sampler_bench.PERIOD_WINDOW:.6g} to={sampler_bench.STOP:.6g}
meas tran ta when vd=0 rise=1 from={sampler_bench.STOP - sampler_bench.PERIOD_WINDOW:.6g}
meas tran tz when vd=0 rise=last
let tosc = (tz - ta) / floor((tz - ta) / {1 / (N * FREF):.6g} + 0.5)
let level = cm + {offset:.6f}
meas tran ts when v(xsspd.{gate})=$&level fall=last
let delay = ts - {last_edge:.6g}
print tosc delay
{cycles}{sr.stats_lines()}
wrdata {NAME}.txt v(vco_p) v(vco_n) v(xsspd.{gate}) i(vprobe) v(vctrl) v(ss_en)
.endc
.end
"""


def ripple(folder, lock, pw_code):
    """The run at the lock point (static error, held phase, the ripple's harmonics) and the leakage at DC."""
    gate = switch_gate()
    offset = sampler_bench.switch_threshold(folder, sampler_bench.THRESHOLD_GUESS_CM)
    text = sr.run(deck(folder, lock, pw_code, offset, gate), NAME, folder)
    cpu = spicelog.cpu_seconds(text)
    data = sr.read_wrdata(folder / f"{NAME}.txt")
    t = data["time"]
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    placed = t > sampler_bench.STOP
    common = float(np.mean(0.5 * (data["v(vco_p)"] + data["v(vco_n)"])[placed]))
    threshold = common + sampler_bench.switch_threshold(folder, common)

    # every placed cycle: instant, phase error and the pump's charge over whole tank periods
    instants = wf.sampling_instants(t, data[f"v(xsspd.{gate})"], threshold, falling=True)
    instants = instants[instants > sampler_bench.STOP]
    count = len(STEPPED) + HELD_ON + HELD_OFF
    if instants.size != count:
        raise sr.SpiceError(f"{instants.size} sampling instants after the start, expected {count}")
    rising = wf.crossings(t, tank, 0.0, rising=True)
    period = float(np.median(np.diff(rising[rising > sampler_bench.STOP])))
    tref = float(np.mean(np.diff(instants[len(STEPPED):])))
    errors = wf.phase_errors(instants, rising)
    charges = detector.cycle_charges(t, data["i(vprobe)"], instants, sampler_bench.CHARGE_LEAD, tref, rising)
    for k, (instant, error, charge) in enumerate(zip(instants, errors, charges)):
        kind = "stepped" if k < len(STEPPED) else "held, pump on" if k < len(STEPPED) + HELD_ON else "held, ss_en low"
        log(f"cycle {k + 1} ({kind}): instant {instant * 1e9:.4f} ns, phase error {error * 1e12:+.2f} ps, "
            f"charge {charge * 1e15:+.3f} fC")

    # The held phase must carry no net charge and stay put, and it is then the static error. The
    # stepped pair gives the slope and its sign, but not the zero: at ss the charge bends between
    # them, and their line crosses zero 4.6 ps away from where the held cycles settle.
    ends = {"on": len(STEPPED) + HELD_ON, "off": count}
    on_window = slice(ends["on"] - WINDOW, ends["on"])
    secant, slope = detector.static_error(errors[:len(STEPPED)], charges[:len(STEPPED)], period)
    static = float(np.mean(errors[on_window]) + np.mean(charges[on_window]) / -slope)
    log(f"static error {static * 1e12:+.2f} ps from the held cycles with the pump on, which carry "
        f"{np.mean(charges[on_window]) * 1e15:+.3f} fC a cycle on average; the stepped pair gives Kpd "
        f"{detector.kpd(slope, tref, period) * 1e6:.3f} uA/rad at code {pw_code} and a line through zero at "
        f"{secant * 1e12:+.2f} ps")
    if np.max(np.abs(charges[on_window])) > CHARGE_TOLERANCE:
        raise sr.SpiceError(f"the held cycles with the pump on still carry up to "
                            f"{np.max(np.abs(charges[on_window])) * 1e15:.3f} fC a cycle")
    if not min(errors[:len(STEPPED)]) < static < max(errors[:len(STEPPED)]):
        raise sr.SpiceError(f"the held phase {static * 1e12:+.2f} ps lies outside the stepped cycles")
    for end in ends.values():
        if np.max(np.abs(np.diff(errors[end - WINDOW:end]))) > STEADY_TOLERANCE:
            raise sr.SpiceError("the held phase moves from cycle to cycle inside a ripple window")

    # ripple: the last WINDOW cycles with the pump on and with ss_en low, from a tank crossing
    starts = {name: float(rising[np.argmin(np.abs(rising - (instants[end - WINDOW] - sampler_bench.CHARGE_LEAD)))])
              for name, end in ends.items()}
    vctrl = data["v(vctrl)"]
    on = spur.harmonics(t, vctrl, starts["on"], tref, WINDOW, HARMONICS)
    off = spur.harmonics(t, vctrl, starts["off"], tref, WINDOW, HARMONICS)
    pump = on - off
    fref = 1 / tref
    orders = range(1, HARMONICS + 1)
    dbcs = [spur.sideband_dbc(lock["kvco"], abs(value), n, fref) for n, value in zip(orders, on)]
    index, worst = spur.worst(dbcs)
    kickback = spur.worst([spur.sideband_dbc(lock["kvco"], abs(value), n, fref) for n, value in zip(orders, off)])
    pumped = spur.worst([spur.sideband_dbc(lock["kvco"], abs(value), n, fref) for n, value in zip(orders, pump)])
    for n in orders:
        log(f"harmonic {n} ({n * fref / 1e6:.1f} MHz): {abs(on[n - 1]) * 1e6:7.2f} uV, {dbcs[n - 1]:7.2f} dBc; "
            f"ss_en low {abs(off[n - 1]) * 1e6:7.2f} uV; pump's share (difference) {abs(pump[n - 1]) * 1e6:7.2f} uV")

    # leakage, put back by the pump once a cycle, leaves a sawtooth on the capacitance at vctrl.
    # The wells are only part of that capacitance, so the sawtooth on them alone is a bound.
    text = sr.run(leakage_deck(folder, lock, pw_code), "leakage", folder)
    drawn = {name: sr.printed(text, column) * (-1 if column == "i(vprobe)" else 1) for name, column in LEAKS}
    leakage = sum(drawn.values())
    saw = spur.sawtooth_amplitude(leakage, lock["c_wells"], 1, fref)
    bound = spur.sideband_dbc(lock["kvco"], saw, 1, fref) if saw > 0 else -np.inf
    log("DC current drawn from vctrl at the lock point: " + ", ".join(f"{name} {value * 1e12:+.3f} pA"
                                                                     for name, value in drawn.items())
        + f"; {leakage * 1e12:+.3f} pA in all, a sawtooth of at most {saw * 1e6:.4f} uV at fref on the wells "
          f"alone ({bound:.1f} dBc)")
    share = "the pump at zero input" if abs(pump[index]) > abs(off[index]) else "the sampler's kickback"
    log(f"worst sideband {worst:.2f} dBc at harmonic {index + 1}, mostly {share}; ss_en low alone gives "
        f"{kickback[1]:.2f} dBc (harmonic {kickback[0] + 1}), the pump's share alone {pumped[1]:.2f} dBc "
        f"(harmonic {pumped[0] + 1}), leakage at most {bound:.1f} dBc")
    log(f"ripple run: {cpu:.1f} CPU s, {t.size} time points, {cpu / (t[-1] / tref):.2f} CPU s a reference "
        f"cycle over {t[-1] / tref:.1f} cycles")
    return {"spur_dbc": worst, "harmonic": index + 1, "static": static, "cpu_s": cpu, "kickback_dbc": kickback[1],
            "pump_dbc": pumped[1], "leakage": leakage, "per_cycle": cpu / (t[-1] / tref)}


def main():
    folder = sr.workdir(NAME)
    log(f"corner {sr.corner()}, fref {FREF / 1e6:.1f} MHz")

    lock = lock_point(folder)
    trim = pr.trim(folder, lock, FREF)
    result = ripple(folder, lock, trim["pw_code"])
    cost = {"kvco": lock["cpu_s"], "ring": trim["cpu_s"], "ripple": result["cpu_s"]}
    # every ngspice process, start-up and the small threshold and leakage decks included
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = children.ru_utime + children.ru_stime
    own = resource.getrusage(resource.RUSAGE_SELF)
    log("ngspice analysis CPU s: " + ", ".join(f"{name} {value:.1f}" for name, value in cost.items())
        + f"; {total:.1f} CPU s in all ngspice processes, {own.ru_utime + own.ru_stime:.1f} in Python")

    sr.figure("spur_dbc", result["spur_dbc"])
    sr.figure("spur_harmonic", result["harmonic"])
    sr.figure("kickback_dbc", result["kickback_dbc"])
    sr.figure("pump_dbc", result["pump_dbc"])
    sr.figure("leakage_pa", result["leakage"] * 1e12)
    sr.figure("kvco_mhz_v", lock["kvco"] / 1e6)
    sr.figure("band", lock["band"])
    sr.figure("vctrl_v", lock["vctrl"])
    sr.figure("pw_code", trim["pw_code"])
    sr.figure("static_error_ps", result["static"] * 1e12)
    sr.figure("cpu_s_per_ref_cycle", result["per_cycle"])
    sr.figure("cpu_s", total)


if __name__ == "__main__":
    main()
