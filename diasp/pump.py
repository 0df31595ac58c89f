"""Sampling pump measurements: charge per reference cycle, transconductance, gain per code."""

import numpy as np


def _vector(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    return values


def _increasing(values, name, minimum=1):
    values = _vector(values, name, minimum)
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def cycle_charges(t, current, edges, lead):
    """Charge of CURRENT in each window [edge - lead, next edge - lead), one per pair of edges."""
    t = _increasing(t, "time", 2)
    current = _vector(current, "current", 2)
    edges = _increasing(edges, "edges", 2)
    if current.size != t.size:
        raise ValueError(f"time has {t.size} points, current has {current.size}")
    if not np.isfinite(lead) or lead < 0:
        raise ValueError("lead must be finite and not negative")
    bounds = edges - lead
    if bounds[0] < t[0] or bounds[-1] > t[-1]:
        raise ValueError("a cycle window lies outside the record")

    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    return np.diff(np.interp(bounds, t, cumulative))


def pulse_widths(t, v, level, starts):
    """Width of the first pulse through LEVEL after each start time."""
    t = _increasing(t, "time", 2)
    v = _vector(v, "waveform", 2)
    starts = _increasing(starts, "start times")
    if v.size != t.size:
        raise ValueError(f"time has {t.size} points, waveform has {v.size}")
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    above = v > level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])

    def crossing(index):
        return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])

    rise_times, fall_times = crossing(rises), crossing(falls)
    widths = []
    for start in starts:
        after = rise_times[rise_times >= start]
        if after.size == 0:
            raise ValueError(f"no pulse after {start:.6g} s")
        ends = fall_times[fall_times > after[0]]
        if ends.size == 0:
            raise ValueError(f"pulse at {after[0]:.6g} s never ends")
        widths.append(ends[0] - after[0])
    return np.array(widths)


def transconductance(q_plus, q_minus, step):
    """Charge per volt of held difference from runs at +step and -step.

    The pump draws charge from vctrl for a positive hold_p - hold_n, so the slope is negative;
    the magnitude is returned and a positive slope raises.
    """
    q_plus = _vector(q_plus, "charges at +step")
    q_minus = _vector(q_minus, "charges at -step")
    if q_plus.size != q_minus.size:
        raise ValueError("charges at +step and -step differ in number")
    if not np.isfinite(step) or step <= 0:
        raise ValueError("step must be positive")
    slope = (q_plus - q_minus) / (2 * step)
    if np.any(slope >= 0):
        raise ValueError("charge rises with hold_p - hold_n: pump polarity swapped")
    return -slope


def worst_magnitude(values):
    """Value of largest magnitude, with its sign, and its index."""
    values = _vector(values, "values")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def spread_pct(values):
    """Largest over smallest, less one, in percent; all values must share one sign."""
    values = _vector(values, "values", 2)
    if not (np.all(values > 0) or np.all(values < 0)):
        raise ValueError("values change sign or hold zero")
    magnitudes = np.abs(values)
    return float((magnitudes.max() / magnitudes.min() - 1) * 100)


def kpd_per_rad(charge_per_volt, fref, amplitude):
    """Average pump current per radian of oscillator phase: charge per volt, times the tank's
    differential amplitude (the held slope per radian at the crossing), times fref."""
    charge_per_volt = _vector(charge_per_volt, "charge per volt")
    if np.any(charge_per_volt <= 0):
        raise ValueError("charge per volt must be positive")
    if not (np.isfinite(fref) and fref > 0 and np.isfinite(amplitude) and amplitude > 0):
        raise ValueError("fref and amplitude must be positive")
    return charge_per_volt * amplitude * fref


def code_for_gain(kpd, target):
    """Fractional pw code giving TARGET, interpolated in log gain between neighbouring codes."""
    kpd = _increasing(kpd, "gain per code", 2)
    if np.any(kpd <= 0):
        raise ValueError("gain per code must be positive")
    if not (np.isfinite(target) and target > 0):
        raise ValueError("target must be positive")
    if target < kpd[0] or target > kpd[-1]:
        raise ValueError(f"target {target:.4g} lies outside the codes' {kpd[0]:.4g} to {kpd[-1]:.4g}")
    return float(np.interp(np.log(target), np.log(kpd), np.arange(kpd.size)))
