"""Block fits at the corner for the phase-domain cold start, beside the model bench's own."""
import sys
from pathlib import Path

import re

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import fll  # noqa: E402
import phase_run  # noqa: E402
import preset as pr  # noqa: E402
import spicerun as sr  # noqa: E402
from diasp import coldfit  # noqa: E402
from diasp import coldstart  # noqa: E402
from diasp import model as md  # noqa: E402
from diasp import window as win  # noqa: E402
from diasp import settle as st  # noqa: E402
from diasp import spicelog  # noqa: E402
from diasp import tankstart  # noqa: E402
from diasp import tuning  # noqa: E402
from diasp import waveform as wf  # noqa: E402

N = 32
KEYS = ("band_f0", "band_kvco", "vctrl_range", "preset", "fll", "phase_window", "pump_headroom")

# the far band's levels: both ends of the control window and the preset point
WINDOW_LEVELS = (pr.VCTRL_LOW, pr.VCTRL_START, pr.VCTRL_HIGH)

# preset source against forced vctrl
PRESET_SWEEP = (0.75, 0.95, 0.05)

# helper sweep, div offsets in ps from the replica delay; the first and last cycles hold fll_en low
HELPER_OFFSETS = [None, -400, -340, -280, -220, -180, -150, -125, -100, 0,
                  100, 125, 150, 180, 220, 280, 340, 400, None]
# the cycle's charge is read from 1 ns before its ref edge, as in the fll bench
CHARGE_LEAD = 1e-9
# the fll bench's own step; at 20 ps the charge near the zone's edges moved by 4 to 13 fC
HELPER_STEP = 10e-12
CHECK_SPAN = 20e-12
HANDOVER_CYCLES = 200

# phase_comp staircase of held differences, one a reference cycle
HOLD_STEPS = np.round(np.arange(-1.2, 1.2001, 0.04), 4)
HOLD_SOURCE_R = 1e3
LEVEL_CHANGE = 0.7
LEVEL_EDGE = 0.2e-9
# phase_ok is read 4.5 ns after the edge that evaluated the level, before the next level
READ_AFTER = 1.45

# pumps driven to full current while vctrl is swept across the supply
HEADROOM_POINTS = 37
HOLD_DRIVE = 0.2


def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def cpu(text):
    return spicelog.cpu_seconds(text)


def column(data, name):
    found = [key for key in data if key.lower() == name]
    if len(found) != 1:
        raise sr.SpiceError(f"no single {name} column in the record")
    return data[found[0]]


# oscillator runs

# The kick starts the tank near its amplitude within a few ns, but the tail bias, the tank common
# mode and the peak detector settle for about 30 ns more (tt, bands 7 and 9), so the first window
# of a run from rest opens at 35 ns. Off lock the sampler's beat moves the readings by about
# 0.3 MHz and 4 mV, so a run fails only when its first window drifts by more than these limits.
STARTUP = 35e-9
KICK_AMPLITUDE = 1.0
DRIFT_HZ = 1e6
DRIFT_LEVEL = 10e-3

# Only the first run starts from rest. Every later run starts its tank common mode, tail and peak
# detector from an .ic at the values a neighbouring run settled to, with a kick to the neighbour's
# amplitude. Its frequency then settles within a few ns (tt, bands 7 to 9 and 7 to 0), but the peak
# detector's output follows a neighbour of another amplitude with a time constant of about 6 ns, so
# a run whose peak detector level is read holds LEVEL_HOLD before its first window.
HOLD = 5e-9
LEVEL_HOLD = 20e-9
TAIL = "xvco.xcore.tail"
PEAK = "xpeak.peak"
MIRROR = "xpeak.dp"
# ngspice drops an .ic where its operating point falls back, so the first sample must show it
IC_TOLERANCE = 2e-3


def staircase(levels, startup=STARTUP):
    """vctrl levels after the start: (pwl text, windows, steps, stop), with the preset bench's timing."""
    return pr.staircase(levels, startup)


def _replace_line(text, pattern, line):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise sr.SpiceError(f"the preset deck has {len(found)} lines matching {pattern!r}, one expected")
    return re.sub(pattern, lambda _: line, text, flags=re.M)


def start_lines(start):
    """.ic of the tank common mode (both tank nodes, so the coil starts without current), the tail and the
    peak detector's hold, mirror and output nodes at a neighbour's settled STATE."""
    for key in ("vcm", "tail", "peak", "mirror", "amp"):
        if not np.isfinite(start.get(key, np.nan)):
            raise sr.SpiceError(f"the start state has no finite {key}")
    return (f".ic v(vco_p)={start['vcm']:.6f} v(vco_n)={start['vcm']:.6f} v({TAIL})={start['tail']:.6f} "
            f"v({PEAK})={start['peak']:.6f} v({MIRROR})={start['mirror']:.6f} v(amp)={start['amp']:.6f}\n")


def oscillator_deck(folder, name, band, levels, fref, start=None, hold=HOLD):
    """The preset bench's oscillator deck, from rest with a kick near its amplitude and measured from
    STARTUP, or from a neighbour's settled START and measured from HOLD."""
    text, _, _ = pr.deck(folder, name, band, levels, fref)
    pwl, windows, steps, stop = staircase(levels, STARTUP if start is None else hold)
    inductance = pr.coil_inductance(folder)
    if start is None:
        charge = tankstart.kick_charge(inductance, N * fref, KICK_AMPLITUDE)
        kick = sr.tank_kick("vco_p", "vco_n", charge)
    else:
        charge = tankstart.kick_charge(inductance, start["frequency"], start["amplitude"])
        kick = sr.tank_kick("vco_p", "vco_n", charge) + start_lines(start)
    text = _replace_line(text, r"^Vvctrl vctrl 0 PWL\(.*\)$", f"Vvctrl vctrl 0 PWL({pwl})")
    text = _replace_line(text, r"^Ikick .*$", kick.strip())
    tran = re.search(r"^tran (\S+) \S+ 0 (\S+)$", text, flags=re.M)
    if tran is None:
        raise sr.SpiceError("the preset deck has no tran line with a maximum step")
    text = _replace_line(text, r"^tran .*$", f"tran {tran.group(1)} {stop:.6g} 0 {tran.group(2)}")
    written = re.search(r"^wrdata .*$", text, flags=re.M)
    if written is None or " v(amp)" not in written.group(0):
        raise sr.SpiceError("the preset deck no longer writes v(amp)")
    text = _replace_line(text, r"^wrdata .*$", f"{written.group(0)} v({TAIL}) v({PEAK}) v({MIRROR})")
    return text, windows, steps


class StartSession:
    """One ngspice process for every run from a neighbour's state, at most two levels a run. Each run
    sets its band, levels and start as parameters, which saves parsing the models again."""

    PARAMS = ("band0", "band1", "band2", "band3", "level0", "level1", "step_at", "step_end", "kick",
              "start_cm", "start_tail", "start_peak", "start_mirror", "start_amp")

    def __init__(self, folder, fref):
        self.folder = Path(folder)
        text, _, _ = pr.deck(self.folder, "starts", 0, [pr.VCTRL_START], fref)
        for k in range(4):
            text = _replace_line(text, rf"^Vband{k} band{k} 0 .*$", f"Vband{k} band{k} 0 {{band{k}}}")
        text = _replace_line(text, r"^Vvctrl vctrl 0 PWL\(.*\)$",
                             "Vvctrl vctrl 0 PWL(0 {level0} {step_at} {level0} {step_end} {level1})")
        # the values below only let the deck parse: every run sets them all before its reset
        start = (".param " + " ".join(f"{name}=0" for name in self.PARAMS if not name.startswith("step"))
                 + " step_at=1n step_end=2n\n" + sr.tank_kick_param("vco_p", "vco_n", "kick")
                 + f".ic v(vco_p)={{start_cm}} v(vco_n)={{start_cm}} v({TAIL})={{start_tail}} v({PEAK})={{start_peak}} "
                 f"v({MIRROR})={{start_mirror}} v(amp)={{start_amp}}")
        text = _replace_line(text, r"^Ikick .*$", start)
        control = re.search(r"^\.control\n.*?^\.endc\n", text, flags=re.M | re.S)
        tran = re.search(r"^tran (\S+) \S+ 0 (\S+)$", control.group(0) if control else "", flags=re.M)
        written = re.search(r"^wrdata \S+ (.*)$", control.group(0) if control else "", flags=re.M)
        if tran is None or written is None or " v(amp)" not in f" {written.group(1)}":
            raise sr.SpiceError("the preset deck no longer has a control block with its tran and wrdata lines")
        self.step, self.max_step = tran.group(1), tran.group(2)
        self.columns = f"{written.group(1)} v({TAIL}) v({PEAK}) v({MIRROR})"
        self.session = sr.Session(text.replace(control.group(0), ""), "starts", self.folder)
        self.session.command("set wr_singlescale\nset wr_vecnames\noption numdgt=12")

    def run(self, name, band, levels, start, hold):
        """One run; returns its windows, steps and its own CPU seconds and time steps."""
        if not 1 <= len(levels) <= 2:
            raise sr.SpiceError(f"a run of the session holds one or two levels, not {len(levels)}")
        _, windows, steps, stop = staircase(levels, hold)
        step_at, step_end = (steps[0][0], steps[0][0] + pr.STEP_RAMP) if steps else (stop + 1e-9, stop + 2e-9)
        charge = tankstart.kick_charge(pr.coil_inductance(self.folder), start["frequency"], start["amplitude"])
        # checks the state, with the deck's own formats below
        start_lines(start)
        values = [f"band{k}={sr.vdd() * ((band >> k) & 1)}" for k in range(4)]
        values += [f"level0={levels[0]:.6f}", f"level1={levels[-1]:.6f}", f"step_at={step_at:.6g}",
                   f"step_end={step_end:.6g}", f"kick={sr.kick_current(charge):.6g}"]
        values += [f"start_{key}={start[name]:.6f}" for key, name in
                   (("cm", "vcm"), ("tail", "tail"), ("peak", "peak"), ("mirror", "mirror"), ("amp", "amp"))]
        text = self.session.command(
            "".join(f"alterparam {value}\n" for value in values) + "reset\n"
            + f"tran {self.step} {stop:.6g} 0 {self.max_step}\n{sr.stats_lines()}"
            + "let vdiff = v(vco_p) - v(vco_n)\nlet vcm = 0.5 * (v(vco_p) + v(vco_n))\n"
            + f"wrdata {name}.dat {self.columns}")
        # reset starts ngspice's counts again, so each report is the run's own
        cost = st.run_cost(text)
        print(f"# {name}: cpu_s {cost['cpu_s']:.4f}, tran_steps {cost['steps']}")
        return windows, steps, cost

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.session.close()
        else:
            self.session.process.kill()
            self.session.process.wait()
        return False


def check_start(data, start):
    """Fails unless the record's first sample holds START's common mode, tail and peak detector nodes."""
    first = {"vcm": data["vcm"][0], "tail": column(data, f"v({TAIL})")[0], "peak": column(data, f"v({PEAK})")[0],
             "mirror": column(data, f"v({MIRROR})")[0], "amp": data["v(amp)"][0]}
    off = {key: value - start[key] for key, value in first.items() if not abs(value - start[key]) <= IC_TOLERANCE}
    if off:
        raise sr.SpiceError("the run did not start from its .ic (" + ", ".join(
            f"{key} {value * 1e3:+.1f} mV off" for key, value in off.items()) + ")")


def oscillator_run(folder, name, band, levels, fref, start=None, reads_level=True, session=None):
    """Frequency, capacitance step, tank shape and peak detector level at each level of vctrl, and the
    state settled in each window for the next run's start. A run whose peak detector level is not
    read (READS_LEVEL false) is judged on its frequency drift alone. A run from START goes to SESSION
    where one is given."""
    hold = LEVEL_HOLD if reads_level else HOLD
    if session is not None and start is not None:
        windows, steps, cost = session.run(name, band, levels, start, hold)
        folder = session.folder
    else:
        text, windows, steps = oscillator_deck(folder, name, band, levels, fref, start, hold)
        cost = st.run_cost(sr.run(text, name, folder))
    data = sr.read_wrdata(folder / f"{name}.dat")
    if start is not None:
        check_start(data, start)
    t = data["time"]
    drift, moved = md.start_drift(t, data["vdiff"], data["v(amp)"], *windows[0], 1 / fref)
    if abs(drift) > DRIFT_HZ or (reads_level and abs(moved) > DRIFT_LEVEL):
        raise sr.SpiceError(f"{name}: the oscillator is still settling in its first window (frequency "
                            f"{drift / 1e6:+.2f} MHz, peak detector {moved * 1e3:+.1f} mV across it)")
    freqs = [wf.mean_frequency(t, data["vdiff"], begin, stop) for begin, stop in windows]
    caps = [st.step_capacitance(t, data["i(Vvctrl)"], data["vdiff"], begin, stop, dv) for begin, stop, dv in steps]
    shapes = [st.tank_shape(t, data["vdiff"], data["vcm"], begin, stop) for begin, stop in windows]
    amps = [float(np.mean(data["v(amp)"][(t >= begin) & (t <= stop)])) for begin, stop in windows]
    latency = st.divider_latency(t, data["vdiff"], data["v(div)"], sr.vdd(), *windows[-1])
    states = [{"band": band, "level": level, "frequency": f, "amplitude": shape["amplitude"], "vcm": shape["vcm"],
               "tail": tuning.window_mean(t, column(data, f"v({TAIL})"), begin, stop),
               "peak": tuning.window_mean(t, column(data, f"v({PEAK})"), begin, stop),
               "mirror": tuning.window_mean(t, column(data, f"v({MIRROR})"), begin, stop), "amp": amp}
              for level, f, shape, amp, (begin, stop) in zip(levels, freqs, shapes, amps, windows)]
    origin = "rest" if start is None else f"code {start['band']} at {start['level']:.3f} V"
    log(f"{name}: band {band} from {origin}: " + ", ".join(f"{v:.4f} V {f / 1e9:.5f} GHz" for v, f in zip(levels, freqs))
        + f"; first window drifts {drift / 1e6:+.2f} MHz and {moved * 1e3:+.1f} mV; {cost['cpu_s']:.1f} CPU s, "
        f"{cost['steps']} steps")
    return {"band": band, "levels": list(levels), "freqs": freqs, "caps": caps, "v_amp": float(np.mean(amps)),
            "amplitude": float(np.mean([s["amplitude"] for s in shapes])),
            "vcm": float(np.mean([s["vcm"] for s in shapes])), "vcms": [s["vcm"] for s in shapes],
            "div_latency": latency, "states": states, "cpu_s": cost["cpu_s"]}


def nearest_state(states, band, level):
    """The settled state nearest a run's band, then its first level."""
    if not states:
        raise sr.SpiceError("no settled state to start from")
    return min(states, key=lambda state: (abs(state["band"] - band), abs(state["level"] - level)))


# bank and control window

def far_band(band):
    """The code across the bank from the model bench's band, for the bank step."""
    return 15 if band < 8 else 0


# preset

def preset_deck(folder):
    vdd = sr.vdd()
    low, high, step = PRESET_SWEEP
    return f"""* vctrl_preset against forced vctrl
{sr.includes(["vctrl_preset"], folder)}
VDD vdd 0 {vdd}
VPRESET presets 0 {vdd}
{sr.buffered("P", "preset")}
XPRESET vdd 0 preset vctrl vctrl_preset
VCTRL vctrl 0 0.85

.control
set wr_singlescale
set wr_vecnames
dc VCTRL {low} {high} {step}
wrdata preset_source.dat i(VCTRL)
rusage time
.endc
.end
"""


def preset_fit(folder):
    text = sr.run(preset_deck(folder), "preset_source", folder)
    data = sr.read_wrdata(folder / "preset_source.dat")
    # the current the preset drives into vctrl flows on into the forcing source
    voltage, resistance = coldfit.thevenin(data["v-sweep"], column(data, "i(vctrl)"))
    return {"v": voltage, "r": resistance}, cpu(text)


# helper

def replica_fit(folder):
    """Delay of fll_pfd's replica: ref_clk to the core against div to the core, fll_en high."""
    supply = sr.vdd()
    text = sr.run(fll.pfd_deck(folder, supply, [0, 0], 0.0, "helper replica",
                               "v(ref_clk) v(div) v(xpfd.refn) v(xpfd.divn)"), "helper_replica", folder)
    data = sr.read_wrdata(folder / "helper_replica.dat")
    t = data["time"]
    edges = [wf.crossings(t, data[name], supply / 2, rising=rising) for name, rising in
             (("v(ref_clk)", True), ("v(xpfd.refn)", False), ("v(div)", True), ("v(xpfd.divn)", False))]
    return coldfit.replica_delay(*edges), cpu(text)


def helper_run(folder, offsets, delay, title, name):
    """The fll bench's sweep deck at the helper step: its time, pump current and ref and div edges."""
    supply = sr.vdd()
    deck = fll.pfd_deck(folder, supply, offsets, delay, title, "ipump v(ref_clk) v(div)")
    transient = " 0 10p\n"
    if deck.count(transient) != 1:
        raise sr.SpiceError("the fll bench's sweep deck no longer ends its tran line with a 10p step")
    text = sr.run(deck.replace(transient, f" 0 {HELPER_STEP:g}\n"), name, folder)
    data = sr.read_wrdata(folder / f"{name}.dat")
    t = data["time"]
    ref = wf.crossings(t, data["v(ref_clk)"], supply / 2, rising=True)
    div = wf.crossings(t, data["v(div)"], supply / 2, rising=True)
    if ref.size != len(offsets) or div.size != len(offsets):
        raise sr.SpiceError(f"{ref.size} ref and {div.size} div edges, {len(offsets)} expected")
    return t, data["ipump"], ref, div, cpu(text)


def helper_fit(folder, replica):
    """fll_pfd and fll_pump into the filter, one cycle a skew about the replica delay."""
    t, ipump, ref, div, spent = helper_run(folder, HELPER_OFFSETS, replica, "helper sweep", "helper_sweep")
    swept = [k for k, offset in enumerate(HELPER_OFFSETS) if offset is not None]
    skew = (div - ref)[swept]
    charge = coldfit.cycle_charges(t, ipump, ref[swept], fll.PERIOD, CHARGE_LEAD)
    log("helper: " + ", ".join(f"{s * 1e12:.0f} ps {q * 1e15:.1f} fC" for s, q in zip(skew, charge)))
    return coldfit.helper_curve(skew, charge), spent


# phase window

def window_deck(folder, vcm, fref):
    vdd = sr.vdd()
    period = 1 / fref
    edge = pr.REF_EDGE
    pwl_p, pwl_n = [f"0 {vcm + HOLD_STEPS[0] / 2:.4f}"], [f"0 {vcm - HOLD_STEPS[0] / 2:.4f}"]
    for k, (before, after) in enumerate(zip(HOLD_STEPS[:-1], HOLD_STEPS[1:])):
        # each level settles 3 ns before the reference edge that evaluates it
        at = (k + LEVEL_CHANGE) * period
        pwl_p += [f"{at:.6g} {vcm + before / 2:.4f}", f"{at + LEVEL_EDGE:.6g} {vcm + after / 2:.4f}"]
        pwl_n += [f"{at:.6g} {vcm - before / 2:.4f}", f"{at + LEVEL_EDGE:.6g} {vcm - after / 2:.4f}"]
    stop = (len(HOLD_STEPS) + 0.5) * period
    return f"""* phase_comp window against a staircase of held differences
{sr.includes(["phase_comp"], folder)}
VDD vdd 0 {vdd}
VREF ref_clks 0 PULSE(0 {vdd} {period:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})
{sr.buffered("R", "ref_clk")}
VHP hold_ps 0 PWL({" ".join(pwl_p)})
VHN hold_ns 0 PWL({" ".join(pwl_n)})
RHP hold_ps hold_p {HOLD_SOURCE_R:g}
RHN hold_ns hold_n {HOLD_SOURCE_R:g}
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
XLP ok_in phase_ok vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN ok_in phase_ok 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CW phase_ok 0 15f

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran 20p {stop:.6g} 0 100p
rusage time
wrdata phase_window.dat v(phase_ok) v(ref_clk)
.endc
.end
"""


def window_fit(folder, vcm, amplitude, fref):
    text = sr.run(window_deck(folder, vcm, fref), "phase_window", folder)
    data = sr.read_wrdata(folder / "phase_window.dat")
    t = data["time"]
    period = 1 / fref

    # phase_ok after each evaluation, read just before the level changes
    reads = (np.arange(len(HOLD_STEPS)) + READ_AFTER) * period
    inside = np.interp(reads, t, data["v(phase_ok)"]) > 0.5 * sr.vdd()
    # near an edge a level can read either way, so the widest edges are kept, as in the sampler bench
    edges, unsure = win.window_edges(HOLD_STEPS, inside)
    half = coldfit.phase_window(edges, amplitude, N * fref)
    log(f"phase window: held difference {edges[0]:.3f} to {edges[1]:.3f} V at {vcm:.3f} V common mode, "
        f"{half * 1e12:.1f} ps against a {amplitude:.3f} V tank; {unsure} levels within it read outside")
    return half, cpu(text)


# pump headroom

def headroom_deck(folder, vcm):
    vdd = sr.vdd()
    sweep = f"dc VCTRL 0 {vdd:.4g} {vdd / (HEADROOM_POINTS - 1):.6g}"
    return f"""* helper and sampling pumps at full current against vctrl across the supply
{sr.includes(["bias", "fll_pump", "ss_pump"], folder)}
VDD vdd 0 {vdd}
VEN en 0 {vdd}
XBIAS vdd 0 en nbias pbias bias

* helper pump, up or down held on
VUP ups 0 {vdd}
VUPB upbs 0 0
VDN dns 0 0
VDNB dnbs 0 {vdd}
VFEN fll_ens 0 {vdd}
{sr.buffered("U", "up")}{sr.buffered("V", "upb")}{sr.buffered("W", "dn")}{sr.buffered("X", "dnb")}{sr.buffered("E", "fll_en")}
XFLL vdd 0 up upb dn dnb fll_en fll_out nbias pbias fll_pump
VFLL fll_out vctrl 0

* sampling pump, gate held open with a large held difference
VHP hold_p 0 {vcm + HOLD_DRIVE / 2:.4f}
VHN hold_n 0 {vcm - HOLD_DRIVE / 2:.4f}
VG gates 0 {vdd}
VGB gatebs 0 0
VSSEN ss_ens 0 {vdd}
{sr.buffered("G", "gate")}{sr.buffered("H", "gateb")}{sr.buffered("S", "ss_en")}
XSS vdd 0 hold_p hold_n gate gateb ss_en ss_out nbias pbias ss_pump
VSS ss_out vctrl 0
VCTRL vctrl 0 0.85

.control
set wr_singlescale
set wr_vecnames
{sweep}
wrdata headroom_a.dat i(VFLL) i(VSS)
alter VUP dc=0
alter VUPB dc={vdd}
alter VDN dc={vdd}
alter VDNB dc=0
alter VHP dc={vcm - HOLD_DRIVE / 2:.4f}
alter VHN dc={vcm + HOLD_DRIVE / 2:.4f}
{sweep}
wrdata headroom_b.dat i(VFLL) i(VSS)
rusage time
.endc
.end
"""


def headroom_fit(folder, vcm):
    text = sr.run(headroom_deck(folder, vcm), "headroom", folder)
    vdd = sr.vdd()
    values = {}
    for case in ("a", "b"):
        data = sr.read_wrdata(folder / f"headroom_{case}.dat")
        for pump, name in (("helper", "i(vfll)"), ("sampling", "i(vss)")):
            # the sense source's current runs from the pump into vctrl
            current = column(data, name)
            side = "up" if np.interp(0.5 * vdd, data["v-sweep"], current) > 0 else "down"
            values[f"{pump} {side}"] = coldfit.headroom(data["v-sweep"], current, vdd)
    if len(values) != 4:
        raise sr.SpiceError(f"both pumps must source in one sweep and sink in the other, got {sorted(values)}")
    log("pump headroom: " + ", ".join(f"{name} {value:.3f} V" for name, value in values.items()))
    return coldfit.worst_headroom(list(values.values())), cpu(text)


def extra_fits(folder, fits):
    """band_f0, band_kvco, vctrl_range, preset, fll, phase_window and pump_headroom at the corner.

    FITS are the model bench's: fref, band, f0 (at the preset point), kvco (at lock), div_latency,
    amplitude (tank peak differential) and far, its run of a far band at WINDOW_LEVELS. Returns those
    parameters and the CPU seconds spent."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fref = fits["fref"]
    spent = {}

    # bank from the model bench's band and the far band it ran, Kvco by f^3 from the lock point
    far = fits["far"]
    if far["band"] != far_band(fits["band"]):
        log(f"the far band run is at code {far['band']}, on the same side of the bank as code {fits['band']}")
    f_far = far["freqs"][1]
    band_f0 = coldfit.bank_frequencies(fits["band"], fits["f0"], far["band"], f_far)
    band_kvco = coldfit.band_gains(fits["kvco"], fits["band"], band_f0)
    vctrl_range = coldfit.equivalent_window(WINDOW_LEVELS, far["freqs"], pr.VCTRL_START, band_kvco[far["band"]])
    log(f"bank: code {fits['band']} {fits['f0'] / 1e9:.4f} GHz, code {far['band']} {f_far / 1e9:.4f} GHz, "
        f"mean step {(band_f0[0] - band_f0[-1]) / 15 / 1e6:.1f} MHz; Kvco {band_kvco.min() / 1e6:.1f} to "
        f"{band_kvco.max() / 1e6:.1f} MHz/V; code {far['band']} "
        + ", ".join(f"{v:.2f} V {f / 1e9:.4f} GHz" for v, f in zip(WINDOW_LEVELS, far["freqs"]))
        + f", so the linear window is {vctrl_range[0]:.3f} to {vctrl_range[1]:.3f} V")

    preset, spent["preset"] = preset_fit(folder)
    log(f"preset: {preset['v']:.4f} V through {preset['r'] / 1e3:.2f} kohm")

    replica, spent["replica"] = replica_fit(folder)
    helper, spent["helper"] = helper_fit(folder, replica)
    log(f"helper: zone {helper['zone'][0] * 1e12:.0f} to {helper['zone'][1] * 1e12:.0f} ps about a "
        f"{replica * 1e12:.0f} ps replica, step {helper['charge_min'][0] * 1e15:.2f} "
        f"and {helper['charge_min'][1] * 1e15:.2f} fC, {helper['current'][0] * 1e6:.0f} uA up and "
        f"{helper['current'][1] * 1e6:.0f} uA down")

    # the far band's common mode at the preset point
    vcm = far["vcms"][WINDOW_LEVELS.index(pr.VCTRL_START)]
    window, spent["window"] = window_fit(folder, vcm, fits["amplitude"], fref)
    headroom, spent["headroom"] = headroom_fit(folder, vcm)

    log("cold-start fits CPU " + ", ".join(f"{name} {value:.1f} s" for name, value in spent.items())
        + f", {sum(spent.values()):.1f} s in all")
    params = {"band_f0": [float(f) for f in band_f0], "band_kvco": [float(k) for k in band_kvco],
              "vctrl_range": vctrl_range, "preset": preset, "fll": helper, "phase_window": window,
              "pump_headroom": headroom}
    return params, sum(spent.values())


# checks of the model's helper against the transistors

def helper_check(folder, helper):
    """The model's helper charge against fll_pfd and fll_pump at 20 ps either side of each zone edge.

    Returns the skews, the charges of both and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    low, high = helper["zone"]
    targets = [low - CHECK_SPAN, low + CHECK_SPAN, high - CHECK_SPAN, high + CHECK_SPAN]
    # the sweep deck places div at its delay plus the offset in ps, so a zero delay gives the skews
    offsets = [None] + [round(target * 1e12) for target in targets] + [None]
    t, ipump, ref, div, spent = helper_run(folder, offsets, 0.0, "helper check", "helper_check")
    skew = (div - ref)[1:-1]
    measured = coldfit.cycle_charges(t, ipump, ref[1:-1], fll.PERIOD, CHARGE_LEAD)
    model = coldfit.helper_charge(skew, helper)
    log("helper check: " + ", ".join(f"{s * 1e12:.0f} ps {q * 1e15:.1f} fC against {m * 1e15:.1f} fC in the model"
                                      for s, q, m in zip(skew, measured, model)))
    return {"skew": skew, "measured": measured, "model": model, "cpu_s": spent}


def handover_check(params):
    """Lock skews after a handover at each end of the dead zone, and their margin inside it."""
    period = 1 / (N * params["fref"])
    zone = params["fll"]["zone"]
    locks = coldfit.handover_locks(zone, params["divider_latency"], period)
    margin = coldfit.handover_margin(zone, locks)
    log("handover: " + ", ".join(f"from {end * 1e12:.0f} ps to {lock * 1e12:.0f} ps" for end, lock in locks)
        + f" with the zone {zone[0] * 1e12:.0f} to {zone[1] * 1e12:.0f} ps, margin {margin * 1e12:.0f} ps")
    return margin


def handover_run(params, folder, side):
    """A cold start run on past lock, with the bank moved a quarter step "slow" or "fast" of the target.

    Where the helper hands over is left to the loop, so the skew at handover is reported with the skew at
    the lock read and the cycles of the HANDOVER_CYCLES after lock in which the helper would fire and in
    which it delivers charge. The zone's ends are covered by handover_check."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = N * params["fref"]
    offset = coldfit.bank_offset(params["band_f0"], target, side)
    run = {**params, "band_f0": [f + offset for f in params["band_f0"]], "stop": phase_run.COLD_START_STOP,
           "stop_on": ()}
    name = f"handover_{side}"
    (folder / "apb_writes.hex").write_text(phase_run._writes_hex([]))
    text = phase_run.deck(run, phase_run.build_library(), f"{name}.vcd", phase_run.build_filter(),
                          phase_run.build_oscillator())
    if text.count(".endc") != 1:
        raise sr.SpiceError("the phase-domain deck no longer has one control block")
    text = text.replace(".endc", f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.dat v(charge) v(fll_en) "
                                 "v(ref) v(skew)\n.endc")
    log_text = sr.run(text, name, folder)
    record = {key.removeprefix("d_"): changes
              for key, changes in coldstart.read_vcd((folder / f"{name}.vcd").read_text()).items()}
    if not coldstart.reads_follow_states(record):
        raise sr.SpiceError(f"{name}: STATUS reads do not follow the sequencer")
    lock = coldstart.lock_time(record)
    handover = max(moment for moment, level in coldstart.signal(record, "fll_en") if level == 0 and moment < lock)

    data = sr.read_wrdata(folder / f"{name}.dat")
    t = data["time"]
    fired, delivered = coldfit.helper_after(t, data["v(charge)"], data["v(fll_en)"], data["v(ref)"], lock,
                                            HANDOVER_CYCLES)
    skews = [float(np.interp(moment, t, data["v(skew)"])) for moment in (handover, lock)]
    log(f"handover from a {side} bank ({offset / 1e6:+.1f} MHz): skew {skews[0] * 1e12:.0f} ps at "
        f"handover ({handover * 1e6:.2f} us) and {skews[1] * 1e12:.0f} ps at the lock read ({lock * 1e6:.2f} us), "
        f"zone {params['fll']['zone'][0] * 1e12:.0f} to {params['fll']['zone'][1] * 1e12:.0f} ps; over "
        f"{HANDOVER_CYCLES} cycles the helper would fire in {fired} and delivers in {delivered}")
    return {"skew_handover": skews[0], "skew_lock": skews[1], "fired": fired, "delivered": delivered,
            "cpu_s": cpu(log_text)}


def review_checks(folder, params):
    """The helper check at the zone edges, the handover lock points and a handover run from either
    side of the target. Returns the figures and the CPU seconds."""
    folder = Path(folder)
    check = helper_check(folder / "helper_check", params["fll"])
    runs = [handover_run(params, folder / "handover", side) for side in ("slow", "fast")]
    figures = {"helper_check_fc": float(np.max(np.abs(check["measured"] - check["model"]))) * 1e15,
               "handover_margin_ps": handover_check(params) * 1e12,
               "handover_fired": max(run["fired"] for run in runs),
               "handover_delivered": max(run["delivered"] for run in runs)}
    return figures, check["cpu_s"] + sum(run["cpu_s"] for run in runs)
