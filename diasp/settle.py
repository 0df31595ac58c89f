"""Preset, fitting and settling measurements for the fitted settling run."""

import re

import numpy as np

from diasp import waveform as wf

# bank step, only to choose the next code and to end the band walk within half a step
BAND_STEP_HZ = 40e6
# a slope below this is taken as a flat record
KVCO_FLOOR = 10e6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _finite(*values):
    for value in values:
        if value is None or not np.isfinite(value):
            raise ValueError(f"value {value!r} is not finite")


def spice_number(text):
    """A SPICE number with its scale suffix (1.2n, 10k, 3meg)."""
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def inductance(subckt):
    """Total inductance of the L elements in a subcircuit's text."""
    total = 0.0
    for line in subckt.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "lL" and len(words) >= 4:
            total += spice_number(words[3])
    if total <= 0:
        raise ValueError("no inductor in the subcircuit")
    return total


def run_cost(log):
    """CPU seconds and time points of the last transient in an ngspice log."""
    cpu = re.findall(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)", log)
    points = re.findall(r"Transient timepoints\s*=\s*(\d+)", log)
    if not cpu or not points:
        raise ValueError("no analysis time or time point count in the ngspice log")
    return {"cpu_s": float(cpu[-1]), "steps": int(points[-1])}


def run_iterations(log):
    """Newton iterations of the last transient in an ngspice log, rejected time points included."""
    found = re.findall(r"Transient iterations\s*=\s*(\d+)", log)
    if not found:
        raise ValueError("no transient iteration count in the ngspice log")
    return int(found[-1])


def band_step(miss):
    """Codes to move for a frequency MISS (Hz above target): a higher code adds capacitance."""
    _finite(miss)
    step = int(round(miss / BAND_STEP_HZ))
    if step == 0:
        step = 1 if miss > 0 else -1
    return step


def kvco_from_points(v_a, f_a, v_b, f_b, sign):
    """Slope between two forced points; a flat, garbled or wrong-signed slope raises."""
    _finite(v_a, f_a, v_b, f_b)
    if sign not in (-1, 1):
        raise ValueError("sign must be +1 or -1")
    if abs(v_b - v_a) < 1e-3:
        raise ValueError(f"points {v_a} and {v_b} V are too close for a slope")
    if f_a <= 0 or f_b <= 0:
        raise ValueError("a frequency at or below zero")
    slope = (f_b - f_a) / (v_b - v_a)
    if abs(slope) < KVCO_FLOOR:
        raise ValueError(f"flat tuning: {slope / 1e6:.3g} MHz/V")
    if np.sign(slope) != sign:
        raise ValueError(f"tuning slope {slope / 1e6:.3g} MHz/V has the wrong sign")
    return float(slope)


def next_vctrl(v, f, target, kvco, low, high):
    """Newton step towards TARGET, kept within the control window."""
    _finite(v, f, target, kvco)
    if kvco == 0:
        raise ValueError("zero slope")
    step = v - (f - target) / kvco
    if not low <= step <= high:
        raise ValueError(f"target needs vctrl {step:.3f} V, outside {low} to {high} V")
    return float(step)


def step_capacitance(t, i_source, vdiff, t_start, t_stop, dv):
    """Capacitance from the charge a forced source delivers between T_START and T_STOP over a step DV.

    The wells carry a large ripple at twice the tank frequency, so the charge is read at the
    tank's rising crossings, whole periods apart. ngspice gives a delivering source a negative
    current, so a positive step draws a negative one.
    """
    t, i_source = wf._trace(t, i_source)
    _finite(t_start, t_stop, dv)
    if abs(dv) < 1e-3:
        raise ValueError("step too small")
    marks = wf.crossings(t, vdiff, 0.0, rising=True)
    before = marks[marks <= t_start]
    after = marks[marks <= t_stop]
    if before.size == 0 or after.size == 0 or after[-1] <= before[-1]:
        raise ValueError("no tank crossing to read the charge at")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (i_source[1:] + i_source[:-1]) * np.diff(t))])
    moved = -(np.interp(after[-1], t, charge) - np.interp(before[-1], t, charge))
    cap = moved / dv
    if cap <= 0:
        raise ValueError(f"step of {dv:.3g} V drew {moved:.3g} C: the current sign looks swapped")
    return float(cap)


def tank_shape(t, vdiff, vcm, t_start, t_stop):
    """Differential peak and mean common mode of the tank over a window."""
    t, vdiff = wf._trace(t, vdiff)
    _, vcm = wf._trace(t, vcm)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("window holds fewer than 10 points")
    amplitude = 0.5 * (vdiff[inside].max() - vdiff[inside].min())
    if amplitude <= 0:
        raise ValueError("no tank swing in the window")
    return {"amplitude": float(amplitude), "vcm": float(np.mean(vcm[inside]))}


def divider_latency(t, vdiff, div, vdd, t_start, t_stop):
    """Delay from the tank's rising crossing before each div edge to that edge, median over a window."""
    rising = wf.crossings(t, vdiff, 0.0, rising=True)
    edges = wf.crossings(t, div, 0.5 * vdd, rising=True)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size == 0 or rising.size < 2:
        raise ValueError("no div edge or too few tank crossings in the window")
    index = np.searchsorted(rising, edges) - 1
    if np.any(index < 0):
        raise ValueError("a div edge before the first tank crossing")
    return float(np.median(edges - rising[index]))


def filter_rc(frequency, v_port, v_zero):
    """R*C1 from one .ac point: the zero node is v_port / (1 + j w R C1)."""
    _finite(frequency)
    v_port, v_zero = complex(v_port), complex(v_zero)
    if frequency <= 0 or v_zero == 0 or not (np.isfinite(v_port) and np.isfinite(v_zero)):
        raise ValueError("need a positive frequency and finite, nonzero voltages")
    ratio = v_port / v_zero
    if abs(ratio.real - 1) > 0.05:
        raise ValueError(f"v_port/v_zero = {ratio:.4g}, not 1 + j w R C1")
    rc = ratio.imag / (2 * np.pi * frequency)
    if rc <= 0:
        raise ValueError(f"R*C1 {rc:.3g} s is not positive")
    return float(rc)


def settle_cycles(rc, fref, multiple=3.0):
    """Reference cycles that cover MULTIPLE times R*C1."""
    _finite(rc, fref, multiple)
    if rc <= 0 or fref <= 0 or multiple <= 0:
        raise ValueError("R*C1, fref and multiple must be positive")
    return int(np.ceil(multiple * rc * fref))


def windowed_rising(t, v, window, level=0.5):
    """Rising zero crossings of v where the window signal is above LEVEL (and only there)."""
    t, v = wf._trace(t, v)
    _, window = wf._trace(t, window)
    edges = wf.crossings(t, v, 0.0, rising=True)
    open_ = np.interp(edges, t, window) > level
    # a crossing counts only if the whole step around it lies inside the window
    index = np.clip(np.searchsorted(t, edges), 1, t.size - 1)
    inside = open_ & (window[index] > level) & (window[index - 1] > level)
    return edges[inside]


def phase_errors(t_sample, t_rising, period):
    """Sampling instant minus the nearest rising crossing, within half a PERIOD (positive: oscillator leads)."""
    t_sample = wf._times(t_sample, "sampling instants", 1)
    t_rising = wf._times(t_rising, "rising crossings", 1)
    _finite(period)
    if period <= 0:
        raise ValueError("period must be positive")
    after = np.clip(np.searchsorted(t_rising, t_sample), 0, t_rising.size - 1)
    before = np.clip(after - 1, 0, None)
    error_before = t_sample - t_rising[before]
    error_after = t_sample - t_rising[after]
    errors = np.where(np.abs(error_before) <= np.abs(error_after), error_before, error_after)
    # a crossing more than half a period away is not this instant's
    far = np.abs(errors) > 0.55 * period
    if np.any(far):
        bad = np.flatnonzero(far)[0]
        raise ValueError(f"sampling instant {t_sample[bad]:.6g} s has no rising crossing within half a period")
    return errors


def settled(errors, last=10):
    """Largest phase error magnitude over the last LAST reference cycles."""
    return wf.settle_metric(errors, last)


def start_phase(measured, wanted, period):
    """Tank phase (cycles) to add so that an error MEASURED at an instant becomes WANTED.

    Adding d cycles moves every crossing d periods earlier, so the error grows by d periods.
    """
    _finite(measured, wanted, period)
    if period <= 0:
        raise ValueError("period must be positive")
    shift = (wanted - measured) / period
    return float((shift + 0.5) % 1.0 - 0.5)


def tank_error(t_instant, f0, phase0):
    """Phase error at an instant of a tank whose rising crossings fall where f0*t + phase0 is whole."""
    _finite(t_instant, f0, phase0)
    if f0 <= 0:
        raise ValueError("f0 must be positive")
    cycles = f0 * t_instant + phase0
    return float(((cycles + 0.5) % 1.0 - 0.5) / f0)


def sampling_instants(t, v_gate, threshold):
    """Times where the sampling switch gate falls through THRESHOLD: the switch opens."""
    return wf.sampling_instants(t, v_gate, threshold, falling=True)


def check_windows(instants, window, period):
    """Every instant must sit on the flat top of its window (START, WIDTH, RAMP repeating every PERIOD)."""
    instants = wf._times(instants, "sampling instants", 1)
    start, width, ramp = window
    _finite(start, width, ramp, period)
    offset = np.mod(instants - start - ramp, period)
    outside = offset > width
    if np.any(outside):
        bad = np.flatnonzero(outside)[0]
        raise ValueError(f"sampling instant {instants[bad]:.6g} s lies outside its window")


def window_level(t, window, period):
    """The window's level at times T: zero before START, then ramps of RAMP either side of a flat top of WIDTH, every PERIOD."""
    t = np.asarray(t, dtype=float)
    start, width, ramp = window
    _finite(start, width, ramp, period)
    if width <= 0 or ramp <= 0 or period < width + 2 * ramp:
        raise ValueError(f"window {window} does not fit a period of {period:.6g} s")
    since = np.mod(t - start, period)
    level = np.clip(np.minimum(since / ramp, (width + 2 * ramp - since) / ramp), 0.0, 1.0)
    return np.where(t < start, 0.0, level)


def check_window_trace(t, recorded, window, period, tolerance=1e-3):
    """The recorded window must be the one asked for, at every time point."""
    t, recorded = wf._trace(t, recorded)
    expected = window_level(t, window, period)
    miss = np.abs(recorded - expected)
    if miss.max() > tolerance:
        bad = int(np.argmax(miss))
        raise ValueError(f"window reads {recorded[bad]:.4g} at {t[bad]:.6g} s, not {expected[bad]:.4g}")


def subckt(text, name):
    """The text of subcircuit NAME in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined, re.S | re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return found.group(0)


def switch_gate(text, tank="vco_p", hold="hold_p"):
    """Gate node of the MOS switch between TANK and HOLD in a subcircuit's text; an extracted switch
    comes as parallel fingers, which must share that gate."""
    gates = set()
    for line in text.splitlines()[1:]:
        words = line.split("$")[0].split()
        if len(words) >= 6 and words[0][0] in "xXmM" and {words[1], words[3]} == {tank, hold}:
            gates.add(words[2])
    if len(gates) != 1:
        raise ValueError(f"{len(gates)} switch gates between {tank} and {hold}, need exactly one")
    return gates.pop()


def instance_net(subckt_text, instance_line, node):
    """The net that NODE of a subcircuit reaches through INSTANCE_LINE, or None if NODE is internal."""
    ports = subckt_text.splitlines()[0].split()[2:]
    ports = [p for p in ports if "=" not in p and p.lower() != "params:"]
    nets = instance_line.split()[1:1 + len(ports)]
    if len(nets) != len(ports):
        raise ValueError("instance and subcircuit port counts differ")
    return nets[ports.index(node)] if node in ports else None
