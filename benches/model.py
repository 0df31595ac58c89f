#!/usr/bin/env python3
"""Model bench: block fits at the corner, the gain trim, and the sampling loop's .ac form in ngspice."""
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import coldstart_fits as cf  # noqa: E402
import phase_run  # noqa: E402
import preset as pr  # noqa: E402
import sampler as sb  # noqa: E402
import spicerun as sr  # noqa: E402
import varactor as vb  # noqa: E402
from diasp import coldfit  # noqa: E402
from diasp import coldstart  # noqa: E402
from diasp import detector  # noqa: E402
from diasp import loopcalc  # noqa: E402
from diasp import model as md  # noqa: E402
from diasp import sampler  # noqa: E402
from diasp import settle as st  # noqa: E402
from diasp import waveform as wf  # noqa: E402

NAME = "model"
ROOT = Path(__file__).resolve().parent.parent
LOOP_MODEL = ROOT / "model" / "loop_ac.spice"
N = 32

# oscillator leaves: the band search keeps the band nearest the target at the preset vctrl
VCTRL_PRESET = pr.VCTRL_START
VCTRL_LOW, VCTRL_HIGH = pr.VCTRL_LOW, pr.VCTRL_HIGH
OSCILLATOR_RUNS = 5
# Two levels 0.1 V apart about the expected lock point give Kvco and the capacitance. A lock point
# more than LOCK_REACH past them gets a run of its own.
LEVEL_SPAN = 0.1
LOCK_REACH = 0.05

# ring run: each code for one segment, timed over its last part
RING_SEGMENT = 12e-9
RING_SETTLE = 4e-9
RING_STEP = 20e-12
# The code bits switch line capacitors while the ring runs. With 50 ps edges at the sources the
# run at ss stopped on a time step too small where pw0 falls as pw1 rises, so they ramp over 200 ps.
CODE_EDGE = 200e-12

# detector run: phase and pw code stepped each reference cycle
# The trimmed code first runs the sampler bench's four phases near zero, which alone give Kpd and
# the static error as the gain run did, then the two far phases. The other code runs four of those
# phases only, to hold down the run's CPU time. The last cycle repeats the third after the code step.
# The first cycle follows the start's own edges and reads apart from later ones at ss, so it is not
# the one repeated. A cycle's charge follows the charge of the cycle before it by 5 to 8 % (tt,
# 98 MHz), so the repeat follows a cycle whose charge has the sign of the one before its first pass.
TABLE_TARGETS = (0.4, -0.4)
OTHER_TARGETS = (3 / 32, -3 / 32, 0.4, -0.4)
REPEAT_TARGET = 1 / 32
CODE_REACH = 3
WIDTH_SETTLED = 0.02
REPEAT_SETTLED_S = 1.5e-12


# loop .ac
AC_POINTS = 50
AC_START, AC_STOP = 1e4, 1e8
FILTER_POINTS = (1e3, 1e4, 1e5, 3e5, 1e6, 3e6, 1e7, 1e8)
ADDED_AT = 1e6
# The closed form leaves out the conductance of the blocks beside the filter, which is why the two
# may part by this much.
AGREE_BANDWIDTH = 0.03
AGREE_PEAKING_DB = 0.15


def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def bench_cpu():
    """User and system seconds of this bench and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reference_frequency():
    value = os.environ.get("SIGNOFF_FREF")
    if not value:
        raise SystemExit("SIGNOFF_FREF must give the reference frequency (98e6 to 102e6)")
    fref = float(value)
    if not 90e6 <= fref <= 110e6:
        raise SystemExit(f"SIGNOFF_FREF {value} is not a reference frequency of this PLL")
    return fref


def bits(code):
    return [(code >> k) & 1 for k in range(4)]


# oscillator leaves

def with_slopes(run):
    """RUN with the slope between each pair of neighbouring levels."""
    run["slopes"] = [st.kvco_from_points(v_low, f_low, v_high, f_high, pr.KVCO_SIGN) for v_low, v_high, f_low, f_high
                     in zip(run["levels"][:-1], run["levels"][1:], run["freqs"][:-1], run["freqs"][1:])]
    return run


def check_levels(levels):
    if min(levels) < VCTRL_LOW or max(levels) > VCTRL_HIGH:
        raise sr.SpiceError(f"levels {min(levels):.3f} to {max(levels):.3f} V leave the control window")


def tuning_run(folder, name, band, levels, fref, states, session=None):
    """An oscillator run started from the nearest settled state, with the slope between its levels."""
    check_levels(levels)
    run = cf.oscillator_run(folder, name, band, levels, fref, cf.nearest_state(states, band, levels[0]),
                            session=session)
    states += run["states"]
    return with_slopes(run)


def level_runs(folder, name, band, levels, fref, states, session=None):
    """One run a level, each started from the nearest settled state, as one run's record. The first
    level is run first, so the others start from its state.

    These runs are read before their peak detector settles, so their states serve their own later
    levels but are not added to STATES."""
    check_levels(levels)
    own, runs = list(states), {}
    for level in [levels[0], *sorted(levels[1:], key=lambda v: abs(v - levels[0]))]:
        run = cf.oscillator_run(folder, f"{name}_{level:.2f}", band, [level], fref,
                                cf.nearest_state(own, band, level), reads_level=False, session=session)
        own += run["states"]
        runs[level] = run
    ordered = [runs[level] for level in sorted(runs)]
    return with_slopes({"band": band, "levels": sorted(runs), "freqs": [r["freqs"][0] for r in ordered],
                        "vcms": [r["vcm"] for r in ordered], "cpu_s": sum(r["cpu_s"] for r in ordered)})


def at_vctrl(run, vctrl):
    """Frequency of a run's band at vctrl, on the slope of the nearest pair of levels."""
    centres = 0.5 * (np.array(run["levels"][:-1]) + np.array(run["levels"][1:]))
    index = int(np.argmin(np.abs(centres - vctrl)))
    return run["freqs"][index] + run["slopes"][index] * (vctrl - run["levels"][index])


def pair_levels(centre):
    """Two levels LEVEL_SPAN apart about centre, moved inside the control window."""
    centre = float(np.clip(centre, VCTRL_LOW + LEVEL_SPAN / 2, VCTRL_HIGH - LEVEL_SPAN / 2))
    return [centre - LEVEL_SPAN / 2, centre + LEVEL_SPAN / 2]


def oscillator_fit(folder, fref):
    """Band, lock vctrl, Kvco, the oscillator's capacitance on vctrl and the amplitude, near lock, and
    the far band's run for the cold start's bank and control window."""
    target = N * fref
    # the one run from rest; every later run starts from the nearest state settled before it
    probe = cf.oscillator_run(folder, "probe", pr.BAND_FIRST, [VCTRL_PRESET], fref)
    f_probe = probe["freqs"][0]
    states = list(probe["states"])

    with cf.StartSession(folder, fref) as session:
        # The far band lies across the bank from the band the nominal step points to. With the probe's
        # code and the far code, the bank's law and the far band's slope give the band and its lock point.
        miss = f_probe - target
        guess = pr.BAND_FIRST if abs(miss) <= st.BAND_STEP_HZ / 2 else pr.BAND_FIRST + st.band_step(miss)
        far = level_runs(folder, "far_band", cf.far_band(guess), [VCTRL_PRESET, VCTRL_LOW, VCTRL_HIGH], fref,
                         states, session)
        bank = coldfit.bank_frequencies(pr.BAND_FIRST, f_probe, far["band"], at_vctrl(far, VCTRL_PRESET))
        band = int(np.argmin(np.abs(bank - target)))
        slope = far["slopes"][int(np.argmin(np.abs(np.array(far["levels"][1:]) - VCTRL_PRESET)))]
        kvco = slope * (bank[band] / bank[far["band"]]) ** 3
        runs, measured = [probe, far], {}

        # lock band, with a run of its own where the lock point or the nearest band moves
        while True:
            if len(runs) >= OSCILLATOR_RUNS:
                raise sr.SpiceError(f"no band within half a step of {target / 1e9:.4f} GHz after {len(runs)} runs")
            centre = VCTRL_PRESET + (target - bank[band]) / kvco
            run = tuning_run(folder, f"oscillator{len(runs) - 1}", band, pair_levels(centre), fref, states, session)
            runs.append(run)
            measured[band] = run
            f_band = at_vctrl(run, VCTRL_PRESET)
            step = (bank[0] - bank[-1]) / (len(bank) - 1) if band == pr.BAND_FIRST else None
            if not md.band_is_nearest(f_probe, pr.BAND_FIRST, f_band, band, target, step=step):
                # a higher code is slower, so the neighbour on the target's side is nearer
                beside = band + (1 if f_band > target else -1)
                other = measured.get(beside)
                if other is not None and (at_vctrl(other, VCTRL_PRESET) - target) * (f_band - target) < 0:
                    # with the target between two neighbouring bands, each can miss half of an uneven step; the nearer serves
                    run = min([run, other], key=lambda r: abs(at_vctrl(r, VCTRL_PRESET) - target))
                    band, f_band = run["band"], at_vctrl(run, VCTRL_PRESET)
                else:
                    if not 0 <= beside <= 15:
                        raise sr.SpiceError(f"the band walk leaves the bank at code {beside}")
                    bank = coldfit.bank_frequencies(band, f_band, far["band"], at_vctrl(far, VCTRL_PRESET))
                    kvco = run["slopes"][0] * (bank[beside] / bank[band]) ** 3
                    band = beside
                    continue
            try:
                vctrl, index = md.lock_point(run["levels"], run["freqs"], target, LOCK_REACH)
            except ValueError:
                bank[band] = f_band
                kvco = run["slopes"][0]
                continue
            break
    if not VCTRL_LOW <= vctrl <= VCTRL_HIGH:
        raise sr.SpiceError(f"lock needs vctrl {vctrl:.3f} V, outside the control window")

    fit = {"band": band, "vctrl": vctrl, "kvco": run["slopes"][index], "f0": f_band,
           "c_oscillator": run["caps"][index], "amplitude": run["amplitude"], "vcm": run["vcm"],
           "v_amp": run["v_amp"], "div_latency": run["div_latency"], "far": far,
           "cpu_s": sum(r["cpu_s"] for r in runs)}
    span = f"{run['levels'][index]:.3f} to {run['levels'][index + 1]:.3f} V"
    log(f"oscillator: band {band}, lock at vctrl {vctrl:.4f} V for {target / 1e9:.4f} GHz, Kvco "
        f"{fit['kvco'] / 1e6:.1f} MHz/V and {fit['c_oscillator'] * 1e12:.3f} pF on vctrl over {span}, "
        f"{fit['f0'] / 1e9:.4f} GHz at {VCTRL_PRESET} V, tank {fit['amplitude']:.3f} V peak differential at "
        f"{fit['vcm']:.3f} V, peak detector {fit['v_amp']:.3f} V, divider latency {fit['div_latency'] * 1e12:.0f} ps; "
        f"{len(runs)} runs (code {pr.BAND_FIRST} probe, far code {far['band']}), {fit['cpu_s']:.1f} CPU s")
    return fit


# comparator ladder and pulse ring

def ladder_taps(folder):
    """The level_comp ladder's 16 taps at this corner, from the operating point."""
    vdd = sr.vdd()
    deck = f"""* {NAME} bench, comparator ladder
{sr.includes(["level_comp"], folder)}
VDD vdd 0 {vdd}
VAMP amp 0 {0.5 * vdd}
VCTRL vctrl 0 0.85
VSEL sel 0 0
VCLK clk 0 0
{"".join(f"VTHR{k} thr{k} 0 0{chr(10)}" for k in range(4))}XCOMP vdd 0 amp vctrl sel thr0 thr1 thr2 thr3 clk amp_hi level_comp
CHI amp_hi 0 15f
.control
op
{"".join(f"print v(xcomp.tap{k}){chr(10)}" for k in range(md.CODES))}{sr.stats_lines()}.endc
.end
"""
    text = sr.run(deck, "ladder", folder)
    return np.array([sr.printed(text, f"v(xcomp.tap{k})") for k in range(md.CODES)])


def ring_widths(folder, fref):
    """pulse_gen in cal mode, one code a segment: ring period and the trim's width units for each code."""
    vdd = sr.vdd()
    changes = [RING_SEGMENT * code for code in range(1, md.CODES)]

    def steps(levels):
        points = [f"0 {levels[0]}"]
        for at, before, after in zip(changes, levels[:-1], levels[1:]):
            points += [f"{at:.6g} {before}", f"{at + CODE_EDGE:.6g} {after}"]
        return "PWL(" + " ".join(points) + ")"

    codes = "".join(f"VPW{k} pw{k}s 0 {steps([vdd * bits(code)[k] for code in range(md.CODES)])}\n"
                    for k in range(4))
    stop = RING_SEGMENT * md.CODES
    deck = f"""* {NAME} bench, pulse ring in cal mode
{sr.includes(["pulse_gen"], folder)}
.option method=trap
VDD vdd 0 {vdd}
VCAL cal 0 {vdd}
* cal holds the line's start input low, so the reference clock input is left quiet
VREFCLK ref_clk 0 0
{codes}{"".join(sr.buffered(f"P{k}", f"pw{k}") for k in range(4))}
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{sb.logic_load("ring_div", "lring")}
* pump switch gates
CG gate 0 10f
CGB gateb 0 10f
.control
set wr_singlescale
set wr_vecnames
tran {RING_STEP:.3g} {stop:.6g} 0 {RING_STEP:.3g}
{sr.stats_lines()}wrdata ring.dat v(xpulse.ring0) v(ring_div)
.endc
.end
"""
    cost = st.run_cost(sr.run(deck, "ring", folder))
    data = sr.read_wrdata(folder / "ring.dat")
    t = data["time"]
    windows = [(code * RING_SEGMENT + RING_SETTLE, (code + 1) * RING_SEGMENT) for code in range(md.CODES)]
    periods = md.mean_periods(t, data["v(xpulse.ring0)"], 0.5 * vdd, windows)

    # the divider inside the block must give one ring_div period for every 16 ring periods
    ring = wf.crossings(t, data["v(xpulse.ring0)"], 0.5 * vdd)
    divided = wf.crossings(t, data["v(ring_div)"], 0.5 * vdd)
    if abs(divided.size - ring.size / md.RING_DIVIDE) > 1.5:
        raise sr.SpiceError(f"ring_div rose {divided.size} times for {ring.size} ring periods")

    widths = np.array([md.width_units(period, 1 / fref) for period in periods])
    log(f"ring: periods {periods.min() * 1e9:.3f} to {periods.max() * 1e9:.3f} ns, widths "
        + " ".join(f"{w:.1f}" for w in widths) + f" (Tref/4096); {cost['cpu_s']:.1f} CPU s, {cost['steps']} steps")
    return periods, widths, cost["cpu_s"]


# detector gain

def detector_gain(folder, fit, code, fref, targets=None):
    """One sampler run at the band, lock vctrl, trimmed code and reference period, phase stepped each cycle."""
    # The sampler bench's deck reads its band and reference period from these module settings; the
    # pw code goes to the run itself.
    sb.BAND, sb.TREF = fit["band"], 1 / fref
    offset = sb.switch_threshold(folder, fit["vcm"])
    vctrl = round(fit["vctrl"], 4)
    result = sb.run_vctrl(folder, vctrl, offset, sb.NEAR_TARGETS if targets is None else targets, code)

    # The run places each edge on a phase target, so its reference periods are not 1/fref. The
    # charge a cycle is what holds, and the loop sees it fref times a second.
    tag = f"v{vctrl:.2f}"
    cycles = sampler.read_cycles(folder / f"cycles_{tag}.csv")
    data = sr.read_wrdata(folder / f"main_{tag}.txt")
    t = data["time"]
    rising = wf.crossings(t, data["v(vco_p)"] - data["v(vco_n)"], 0.0)
    period = float(np.median(np.diff(rising[rising > sb.STOP])))
    static, slope = sampler.static_error(cycles["error_s"], cycles["charge_c"], period)
    kpd = sampler.kpd(slope, 1 / fref, period)

    hold = 0.5 * (data["v(hold_p)"] + data["v(hold_n)"])
    hold_cm = float(np.mean(hold[t > t[-1] - 0.5 / fref]))
    log(f"detector: Kpd {kpd * 1e6:.3f} uA/rad at code {code} and {fref / 1e6:.3f} MHz, static error "
        f"{static * 1e12:+.2f} ps, hold common mode {hold_cm:.3f} V; {result['cpu']:.1f} CPU s")
    return {"kpd": kpd, "hold_cm": hold_cm, "static": static, "pulse_delay": result["pulse_delay"],
            "pulse_width": result["pulse_width"], "cpu_s": result["cpu"], "period": period,
            "errors": np.asarray(cycles["error_s"]), "charges": np.asarray(cycles["charge_c"])}


def other_code(code):
    """The table's second code, CODE_REACH codes from the trimmed one toward the middle of the range."""
    return code + CODE_REACH if code < md.CODES // 2 else code - CODE_REACH


def detector_tables(folder, fit, code, fref):
    """One sampler run at the band, lock vctrl and reference period, stepping phase and pw code each
    cycle: Kpd and the static error at the trimmed code, and the detector tables of two codes."""
    sb.BAND, sb.TREF = fit["band"], 1 / fref
    offset = sb.switch_threshold(folder, fit["vcm"])
    vctrl = round(fit["vctrl"], 4)
    other = other_code(code)
    own = list(sb.NEAR_TARGETS) + list(TABLE_TARGETS)
    targets = own + list(OTHER_TARGETS) + [REPEAT_TARGET]
    codes = [code] * len(own) + [other] * len(OTHER_TARGETS) + [code]
    run = sb.run_stepped(folder, vctrl, offset, targets, codes)
    errors, charges, period = run["errors"], run["charges"], run["period"]

    # gain and static error from the four cycles near zero, as the gain run reads them
    near = slice(0, len(sb.NEAR_TARGETS))
    static, slope = sampler.static_error(errors[near], charges[near], period)
    kpd = sampler.kpd(slope, 1 / fref, period)

    # both steps must settle within a cycle
    detector.check_widths(run["widths"], codes, WIDTH_SETTLED)
    phase = detector.phases(errors, period)
    first = detector.code_curve(phase[:len(own)], charges[:len(own)])
    repeat = detector.repeat_error(*first, phase[-1], charges[-1])
    repeat_s = repeat / abs(slope)
    log(f"detector: the repeated cycle at code {code} and {phase[-1]:+.4f} of a period reads "
        f"{repeat * 1e15:+.3f} fC off the first pass ({repeat_s * 1e12:+.2f} ps of phase at Kpd)")
    if abs(repeat_s) > REPEAT_SETTLED_S:
        raise sr.SpiceError(f"the repeated cycle lies {repeat_s * 1e12:.2f} ps off the first pass, so a step has "
                            f"not settled within a cycle")

    table = detector.table(phase[:-1], charges[:-1], codes[:-1], code)
    log("detector table phases " + " ".join(f"{x:+.4f}" for x in table["phase"]) + " of a period")
    for entry, row in zip(table["codes"], table["charge"]):
        log(f"detector table code {entry:2d}: " + " ".join(f"{q * 1e15:+.3f}" for q in row) + " fC")

    t, data = run["t"], run["data"]
    hold = 0.5 * (data["v(hold_p)"] + data["v(hold_n)"])
    hold_cm = float(np.mean(hold[t > t[-1] - 0.5 / fref]))
    mine = np.array(codes) == code
    log(f"detector: Kpd {kpd * 1e6:.3f} uA/rad at code {code} and {fref / 1e6:.3f} MHz, static error "
        f"{static * 1e12:+.2f} ps, hold common mode {hold_cm:.3f} V; tables at codes {table['codes']}; "
        f"{run['cpu']:.1f} CPU s")
    return {"kpd": kpd, "hold_cm": hold_cm, "static": static,
            "pulse_delay": float(np.mean(run["delays"][mine])), "pulse_width": float(np.mean(run["widths"][mine])),
            "cpu_s": run["cpu"], "period": period, "errors": errors[near], "charges": charges[near],
            "table": table}


# loop .ac

def vctrl_loads(node, tag, fit, gain, code_amp, kit_filter=True):
    """Everything on vctrl beside the pump's gain and the oscillator, as the blocks sit in lock, with the
    kit's loop filter unless the caller puts the model's in its place."""
    vdd = sr.vdd()
    thr = "".join(f"V{tag}thr{k} {tag}thr{k} 0 {vdd * bits(code_amp)[k]}\n" for k in range(4))
    kit = f"X{tag}filter {node} 0 loop_filter\n" if kit_filter else ""
    return f"""{kit}X{tag}bias vdd 0 en {tag}nbias {tag}pbias bias
V{tag}hp {tag}hold_p 0 {gain['hold_cm']:.4f}
V{tag}hn {tag}hold_n 0 {gain['hold_cm']:.4f}
X{tag}pump vdd 0 {tag}hold_p {tag}hold_n gate_off gateb_off ss_en {node} {tag}nbias {tag}pbias ss_pump
X{tag}fll vdd 0 gate_off gateb_off gate_off gateb_off gate_off {node} {tag}nbias {tag}pbias fll_pump
X{tag}preset vdd 0 gate_off {node} vctrl_preset
V{tag}amp {tag}amp 0 {fit['v_amp']:.4f}
{thr}X{tag}comp vdd 0 {tag}amp {node} gate_off {tag}thr0 {tag}thr1 {tag}thr2 {tag}thr3 gate_off {tag}amp_hi level_comp
C{tag}hi {tag}amp_hi 0 15f
V{tag}well {node} {tag}well 0
D{tag}well 0 {tag}well sky130_fd_pr__model__parasitic__diode_ps2nw area={vb.WELL_AREA_UM2} pj={vb.WELL_EDGE_UM}
"""


def filter_deck(folder, vctrl):
    """The kit's loop filter alone, its admittance printed at FILTER_POINTS."""
    probes = "".join(f"ac lin 1 {f:g} {f:g}\nprint real(-i(Vyfilter)) imag(-i(Vyfilter))\n"
                     for f in FILTER_POINTS)
    return f"""* {NAME} bench, the kit's loop filter alone
{sr.includes(["loop_filter"], folder)}
VYFILTER yfilter 0 dc {vctrl:.6f} ac 1
XFILTERONLY yfilter 0 loop_filter

.control
option numdgt=12
op
{probes}{sr.stats_lines()}.endc
.end
"""


def ac_deck(folder, fit, gain, code_amp, elements, fref):
    """The closed loop with the model's oscillator and filter (the kit filter's R, C1 and C2, and the
    oscillator's capacitance on vctrl) among the blocks' transistor loads, and the admittances that give
    the capacitance beside the filter."""
    vdd = sr.vdd()
    r, c1, c2 = elements
    oscillator = f"kvco={fit['kvco']:.6e} vlock={fit['vctrl']:.6f}"
    return f"""* {NAME} bench, sampling loop in the phase domain
{sr.includes(["loop_filter", "bias", "ss_pump", "fll_pump", "vctrl_preset", "level_comp"], folder)}{vb.well_lines()}
.include {LOOP_MODEL}
.model loop_filter_fitted loop_filter_model r={r:.9g} c1={c1:.9g} c2={c2:.9g} cvctrl={fit['c_oscillator']:.9g}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSSEN ss_en 0 {vdd}
VOFF gate_off 0 0
VON gateb_off 0 {vdd}

* closed loop, with the phases in oscillator cycles, so the detector gives 2 pi Kpd a cycle
.model oscillator_fitted phase_oscillator_model target={N * fref:.12g} vpreset={fit['vctrl']:.6f} vlow={VCTRL_LOW} vhigh={VCTRL_HIGH}
VPHI phi_ref 0 dc 0 ac 1
XPD phi_ref phi_out vctrl sampling_detector kpd={2 * np.pi * gain['kpd']:.6e}
VERROR error 0 0
VKVCO kvco 0 {fit['kvco']:.6e}
VRUN on 0 1
VPRESET preset 0 0
NVCO vctrl error kvco on preset phi_out rate oscillator_fitted
NFILTER vctrl loop_filter_fitted
{vctrl_loads("vctrl", "l", fit, gain, code_amp, kit_filter=False)}
* the kit filter with the same loads and the oscillator's capacitance, driven alone
VYALL yall 0 dc {fit['vctrl']:.6f} ac 1
XYVCO yall phi_spare phase_oscillator {oscillator} cvar={fit['c_oscillator']:.6e}
{vctrl_loads("yall", "y", fit, gain, code_amp)}
* the kit filter alone
VYFILTER yfilter 0 dc {fit['vctrl']:.6f} ac 1
XFILTERONLY yfilter 0 loop_filter
.nodeset v(vctrl)={fit['vctrl']:.6f}

.control
pre_osdi {phase_run.build_filter()}
pre_osdi {phase_run.build_oscillator()}
set wr_singlescale
set wr_vecnames
option numdgt=12
op
print v(vctrl)
ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}
let h_re = real(v(phi_out))
let h_im = imag(v(phi_out))
let all_re = real(-i(Vyall))
let all_im = imag(-i(Vyall))
let filter_re = real(-i(Vyfilter))
let filter_im = imag(-i(Vyfilter))
wrdata loop_ac.dat h_re h_im all_re all_im filter_re filter_im
{sr.stats_lines()}.endc
.end
"""


def loop_response(folder, fit, gain, code_amp, fref):
    elements = loopcalc.filter_from_admittance(FILTER_POINTS, filter_points(
        sr.run(filter_deck(folder, fit["vctrl"]), "filter_ac", folder)))
    text = sr.run(ac_deck(folder, fit, gain, code_amp, elements, fref), "loop_ac", folder)
    data = sr.read_wrdata(folder / "loop_ac.dat")
    f = data["frequency"]
    if f.size != AC_POINTS * round(np.log10(AC_STOP / AC_START)) + 1:
        raise sr.SpiceError(f"the .ac record holds {f.size} frequencies")
    vctrl = sr.printed(text, "v(vctrl)")
    if abs(vctrl - fit["vctrl"]) > 1e-3:
        raise sr.SpiceError(f"the loop's operating point has vctrl at {vctrl:.4f} V, not {fit['vctrl']:.4f} V")
    return {"f": f, "h": data["h_re"] + 1j * data["h_im"], "y_all": data["all_re"] + 1j * data["all_im"],
            "y_filter": data["filter_re"] + 1j * data["filter_im"], "elements": elements}


def filter_points(text):
    """Admittance of the filter alone at FILTER_POINTS, in the order the deck printed them."""
    real, imag = [], []
    for line in text.splitlines():
        words = line.split("=")
        if len(words) != 2:
            continue
        name = words[0].strip().lower()
        if name == "real(-i(vyfilter))":
            real.append(float(words[1]))
        elif name == "imag(-i(vyfilter))":
            imag.append(float(words[1]))
    if len(real) != len(FILTER_POINTS) or len(imag) != len(FILTER_POINTS):
        raise sr.SpiceError(f"{len(real)} and {len(imag)} filter admittance values for {len(FILTER_POINTS)} points")
    return np.array(real) + 1j * np.array(imag)


# cold start and jitter

# LOCKCFG's reset vctrl_low and vctrl_high: a vctrl read under the first or over the second asks a band retry
RETRY_LOW_CODE, RETRY_HIGH_CODE = 2, 13

def cold_start_params(fits):
    """The cold-start model's parameters that this bench fits; the others are left out."""
    if "detector" not in fits:
        raise sr.SpiceError("the fits hold no detector tables (the sampler's charge against phase at two or three "
                            "pw codes), which the cold start needs")
    return {"fref": fits["fref"], "detector": fits["detector"],
            "ring_period": list(md.RING_DIVIDE * fits["ring_periods"]),
            "filter": {"r": fits["r"], "c1": fits["c1"], "c2": fits["c2"], "varactor": fits["c_vctrl"]},
            "divider_latency": fits["div_latency"], "amplitude": fits["v_amp"], "vdd": sr.vdd()}


def retry_run(folder, params):
    """The cold start with the band search offset so that it keeps a band one retry from lock, on the
    measured bands and helper curve. Prints retry_locked and, when it locks after one retry, its time.
    Returns the CPU seconds."""
    step = params["vdd"] / phase_run.LADDER_UNITS
    below, above = (5 + RETRY_LOW_CODE) * step, (6 + RETRY_HIGH_CODE) * step
    try:
        band, offset, point, retried = coldfit.retry_case(params["band_f0"], params["band_kvco"], params["fref"] * N,
                                                          params["preset"]["v"], below, above)
    except coldfit.FitError as error:
        log(f"retry case: no band fits it, so retry_locked is not printed ({error})")
        return 0.0
    log(f"retry case: the search sees the oscillator {offset / 1e6:+.1f} MHz off and keeps band {band}, which locks "
        f"at {point:.3f} V against the retry thresholds {below:.3f} and {above:.3f} V; the retried band locks at "
        f"{retried:.3f} V")
    run = {**params, "search_offset": offset, "stop": phase_run.COLD_START_STOP, "stop_on": ("lock", "fail")}
    try:
        result = phase_run.run(run, folder / "retry", "retry")
    except phase_run.PhaseRunError as error:
        log(f"retry case: the run lost its record ({error}), so retry_locked is 0")
        sr.figure("retry_locked", 0, "{:d}")
        return 0.0
    locked, detail = coldstart.judge_lock(result["record"], phase_run.COLD_START_STOP, retries=1)
    log(f"retry case: {detail}; {result['cpu_s']:.1f} CPU s")
    sr.figure("retry_locked", int(locked), "{:d}")
    if locked:
        sr.figure("retry_lock_time_us", coldstart.lock_time(result["record"]) * 1e6)
    return result["cpu_s"]


def other_rows(folder, fits):
    """lock_time_us from the phase-domain cold start and its band retry case, and jitter_ps at ss from the
    noise budget. Returns their CPU seconds."""
    cpu = 0.0

    # cold start
    params = cold_start_params(fits)
    extra, extra_cpu = cf.extra_fits(folder / "coldfit", fits)
    params.update(extra)
    cpu += extra_cpu
    missing = [key for key in phase_run.REQUIRED if key not in params]
    if missing:
        raise sr.SpiceError(f"cold start parameters missing: {', '.join(missing)}")

    # a part that never reads lock has no lock time: the row then fails for want of a value
    try:
        result = phase_run.cold_start(params, folder / "cold_start")
    except phase_run.PhaseRunError as error:
        log(f"cold start did not lock, so lock_time_us is not printed: {error}")
        sr.figure("cold_start_locked", 0, "{:d}")
    else:
        sr.figure("lock_time_us", result["lock_time_us"])
        sr.figure("cold_start_locked", 1, "{:d}")
        cpu += result["cpu_s"]

    cpu += retry_run(folder, params)

    # jitter at the slow corner: benches/noise.py
    if sr.corner() != "ss":
        return cpu
    try:
        import noise
    except ModuleNotFoundError as error:
        if error.name != "noise":
            raise
        log("benches/noise.py is not there, so jitter_ps is not printed")
        return cpu

    # by hand there is no signoff netlist, and the noise decks then take every cell from circuits/
    netlist = os.environ.get("SIGNOFF_NETLIST") or str(ROOT / "circuits" / "coil.spice")
    loop = {key: fits[key] for key in ("kpd", "kvco", "r", "c1", "c2", "fref", "band", "vctrl")}
    loop["cvar"] = fits["c_vctrl"]
    result = noise.noise_budget(folder / "noise", sr.header(folder), netlist, sr.corner(), loop)
    noise.report(result)
    sr.figure("jitter_ps", result["total_ps"])
    return cpu + result["cpu_s"]


def main():
    fref = reference_frequency()
    folder = sr.workdir(NAME)
    log(f"corner {sr.corner()}, fref {fref / 1e6:.3f} MHz, schematic")

    fit = oscillator_fit(folder, fref)

    taps = ladder_taps(folder)
    code_amp = md.ladder_code(fit["v_amp"], taps)
    periods, widths, ring_cpu = ring_widths(folder, fref)
    code_vctrl = md.ladder_code(fit["vctrl"], taps)
    kvco_entry = md.kvco_entry(fit["band"], code_vctrl)
    target = md.trim_target(code_amp, kvco_entry)
    code, out_of_range = md.trim_code(widths, target)
    log(f"trim: peak detector {fit['v_amp']:.3f} V between taps {taps[code_amp]:.3f} and "
        f"{taps[min(code_amp + 1, md.CODES - 1)]:.3f} V, amplitude code {code_amp} (floor {md.AMP_FLOOR}), "
        f"vctrl code {code_vctrl}, table Kvco {kvco_entry} MHz/V, target {target} (Tref/4096), code {code} at "
        f"{widths[code]:.1f}" + (", beyond the codes' range" if out_of_range else ""))

    gain = detector_tables(folder, fit, code, fref)

    response = loop_response(folder, fit, gain, code_amp, fref)
    bandwidth, peaking = md.response_figures(response["f"], response["h"])

    # closed form of the same loop
    r, c1, c2 = response["elements"]
    added = md.added_capacitance(response["f"], response["y_all"], response["y_filter"], ADDED_AT)
    loop = dict(kpd=gain["kpd"], r=r, c1=c1, c2=c2 + added, kvco=fit["kvco"])
    expected_bandwidth = loopcalc.bandwidth_hz(**loop)
    expected_peaking = loopcalc.peaking_db(**loop)
    log(f"loop: R {r / 1e3:.2f} kohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF and {added * 1e12:.3f} pF "
        f"beside it, Kpd {gain['kpd'] * 1e6:.3f} uA/rad, Kvco {fit['kvco'] / 1e6:.1f} MHz/V, Kpd*Kvco "
        f"{gain['kpd'] * fit['kvco']:.1f} uA/rad*MHz/V; closed form {expected_bandwidth / 1e6:.3f} MHz, "
        f"{expected_peaking:.3f} dB, phase margin {loopcalc.phase_margin_deg(**loop):.1f} deg")
    # the code whose gain lies nearest the loop budget, for the log
    scaled = gain["kpd"] * widths / widths[code] * fit["kvco"]
    nearest = int(np.argmin(np.abs(scaled - md.DESIGN_GAIN)))
    other = dict(loop, kpd=gain["kpd"] * widths[nearest] / widths[code])
    log(f"for comparison, code {nearest} would give {loopcalc.bandwidth_hz(**other) / 1e6:.3f} MHz and "
        f"{loopcalc.peaking_db(**other):.3f} dB in the closed form, with Kpd scaled by ring width")
    md.agree("bandwidth", bandwidth / expected_bandwidth, 1.0, AGREE_BANDWIDTH)
    md.agree("peaking", peaking, expected_peaking, AGREE_PEAKING_DB)

    cpu = fit["cpu_s"] + ring_cpu + gain["cpu_s"]
    log(f"CPU {fit['cpu_s']:.1f} s oscillator, {ring_cpu:.1f} s ring, {gain['cpu_s']:.1f} s sampler, "
        f"{cpu:.1f} s in the transient fits")
    sr.figure("bandwidth_mhz", bandwidth / 1e6)
    sr.figure("peaking_db", peaking)
    sr.figure("kvco_mhz_v", fit["kvco"] / 1e6)
    sr.figure("c_vctrl_pf", (c2 + added) * 1e12)
    sr.figure("kpd_ua_rad", gain["kpd"] * 1e6)
    sr.figure("pw_code", code, "{:d}")
    sr.figure("amp_code", code_amp, "{:d}")
    sr.figure("amp_over_floor", code_amp - md.AMP_FLOOR, "{:d}")
    sr.figure("trim_out_of_range", int(out_of_range), "{:d}")

    fits = {"fref": fref, "band": fit["band"], "vctrl": fit["vctrl"], "f0": fit["f0"], "kvco": fit["kvco"],
            "r": r, "c1": c1, "c2": c2, "c_vctrl": added, "kpd": gain["kpd"], "pw_code": code,
            "kpd_codes": gain["kpd"] * widths / widths[code], "ring_periods": periods,
            "div_latency": fit["div_latency"], "amplitude": fit["amplitude"], "v_amp": fit["v_amp"],
            "amp_code": code_amp, "far": fit["far"], "detector": gain["table"]}
    cpu += other_rows(folder, fits)
    log(f"CPU {cpu:.1f} s in the fits and the cold start")
    sr.figure("cpu_s", bench_cpu())


if __name__ == "__main__":
    main()
