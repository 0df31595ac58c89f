"""Edge, frequency, phase and power measurements on simulated waveforms."""

import numpy as np


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("waveform must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, values have {v.size}")
    if t.size < 2:
        raise ValueError("waveform needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _times(values, name, minimum=0):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or inf")
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return values


def crossings(t, v, level=0.0, rising=True):
    """Times where v crosses level, interpolated linearly between samples."""
    t, v = _trace(t, v)
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    # A sample exactly on the level belongs to the far side, so it is found once
    if rising:
        side = v < level
    else:
        side = v > level
    index = np.flatnonzero(side[:-1] & ~side[1:])

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_track(t, v):
    """Frequency of each period between rising zero crossings, at its midpoint."""
    edges = crossings(t, v)
    if edges.size < 2:
        raise ValueError("fewer than 2 rising crossings")
    return 0.5 * (edges[:-1] + edges[1:]), 1.0 / np.diff(edges)


def mean_frequency(t, v, t_start, t_stop):
    """Mean frequency over the rising zero crossings inside [t_start, t_stop]."""
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError("window must be finite with t_stop after t_start")
    edges = crossings(t, v)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 3:
        raise ValueError(f"only {edges.size} rising crossings in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(t_sample, t_rising):
    """Sampling instant minus the nearest rising crossing (positive: oscillator leads)."""
    t_sample = _times(t_sample, "sampling instants", 1)
    t_rising = _times(t_rising, "rising crossings", 2)
    period = np.median(np.diff(t_rising))

    after = np.clip(np.searchsorted(t_rising, t_sample), 1, t_rising.size - 1)
    before = after - 1
    error_before = t_sample - t_rising[before]
    error_after = t_sample - t_rising[after]
    errors = np.where(np.abs(error_before) <= np.abs(error_after), error_before, error_after)

    # Past either end of the record the true nearest crossing may be missing
    outside = (t_sample < t_rising[0] - 0.5 * period) | (t_sample > t_rising[-1] + 0.5 * period)
    if np.any(outside) or np.any(np.abs(errors) > period):
        bad = np.flatnonzero(outside | (np.abs(errors) > period))[0]
        raise ValueError(f"sampling instant {t_sample[bad]:.6g} s has no crossing within a period")
    return errors


def sampling_instants(t, v_gate, threshold, falling=False):
    """Times where the switch gate passes the tank common mode plus the switch threshold."""
    return crossings(t, v_gate, threshold, rising=not falling)


def _count_between(t_edges, bounds):
    index = np.searchsorted(t_edges, bounds, side="left")
    return np.diff(index)


def window_counts(t_edges, t_sample, shift):
    """Edges in [t_sample[i] + shift, t_sample[i+1] + shift) for each pair of instants."""
    t_edges = _times(t_edges, "edges")
    t_sample = _times(t_sample, "sampling instants", 2)
    if not np.isfinite(shift):
        raise ValueError("shift must be finite")
    return _count_between(t_edges, t_sample + shift)


def period_counts(t_edges, t_div_edges):
    """Edges inside each divider period [d_i, d_{i+1})."""
    t_edges = _times(t_edges, "edges")
    t_div_edges = _times(t_div_edges, "divider edges", 2)
    return _count_between(t_edges, t_div_edges)


def _circular_offset(t_edges, t_marks, period):
    """Mean delay of the edges after the marks, modulo one period."""
    index = np.clip(np.searchsorted(t_edges, t_marks) - 1, 0, None)
    offset = np.mod(t_marks - t_edges[index], period)
    # circular mean, so offsets just either side of an edge do not average to half a period
    return period / (2 * np.pi) * np.angle(np.mean(np.exp(2j * np.pi * offset / period)))


def midway_shift(t_edges, t_sample, period):
    """Shift from the sampling instants to the point midway between two edges."""
    t_edges = _times(t_edges, "edges", 2)
    t_sample = _times(t_sample, "sampling instants", 1)
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    return np.mod(0.5 * period - _circular_offset(t_edges, t_sample, period), period)


def divided_counts(t_edges, t_div_edges, period):
    """Edges in each divider period, the divider edges first moved midway between edges.

    A divider edge that lands on an oscillator crossing would swing the count by one on
    sub-ps noise. A common shift keeps a lost or extra cycle visible.
    """
    t_edges = _times(t_edges, "edges", 2)
    t_div_edges = _times(t_div_edges, "divider edges", 2)
    if not np.isfinite(period) or period <= 0:
        raise ValueError("period must be positive")
    phase = _circular_offset(t_edges, t_div_edges, period)
    bounds = t_div_edges + 0.5 * period - phase

    # Only periods with oscillator edges on both sides count; a divider period that runs past
    # the record's last edge would read short
    inside = np.flatnonzero((bounds >= t_edges[0]) & (bounds <= t_edges[-1]))
    if inside.size < 2:
        raise ValueError("no whole divider period inside the oscillator's edges")
    return _count_between(t_edges, bounds[inside[0]:inside[-1] + 1])


def full_swing_edges(t, v, vdd, low=0.2, high=0.8):
    """Rising edges through high*vdd that follow a fall through low*vdd."""
    t, v = _trace(t, v)
    if not (np.isfinite(vdd) and vdd > 0 and 0 < low < high < 1):
        raise ValueError("need vdd > 0 and 0 < low < high < 1")

    # Each rise past the upper level counts once the output has been below the lower one
    low_falls = crossings(t, v, low * vdd, rising=False)
    high_rises = crossings(t, v, high * vdd, rising=True)
    events = np.concatenate([low_falls, high_rises])
    kinds = np.concatenate([np.zeros(low_falls.size, bool), np.ones(high_rises.size, bool)])
    order = np.argsort(events, kind="stable")

    armed = v[0] < low * vdd
    edges = []
    for time, is_rise in zip(events[order], kinds[order]):
        if not is_rise:
            armed = True
        elif armed:
            edges.append(time)
            armed = False
    return np.array(edges)


def transition_times(t, v, low, high, rising=True):
    """Time of each whole transition from LOW to HIGH (rising) or from HIGH to LOW (falling).

    A runt that turns back across its starting level before it reaches the far one is skipped."""
    t, v = _trace(t, v)
    if not (np.isfinite(low) and np.isfinite(high) and low < high):
        raise ValueError("need finite levels with low below high")
    start, end = (low, high) if rising else (high, low)
    starts = crossings(t, v, start, rising)
    ends = crossings(t, v, end, rising)
    returns = crossings(t, v, start, not rising)

    durations = []
    for begin in starts:
        finish = ends[ends > begin]
        back = returns[returns > begin]
        if finish.size and (back.size == 0 or finish[0] < back[0]):
            durations.append(finish[0] - begin)
    if not durations:
        raise ValueError("no whole transition between the levels")
    return np.array(durations)


def supply_power(t, i_supply, vdd, t_start, t_stop):
    """Average power drawn from a vdd source over [t_start, t_stop]."""
    t, i_supply = _trace(t, i_supply)
    if not (np.isfinite(vdd) and np.isfinite(t_start) and np.isfinite(t_stop)):
        raise ValueError("vdd and window must be finite")
    if t_stop <= t_start or t_start < t[0] or t_stop > t[-1]:
        raise ValueError("window must lie inside the record with t_stop after t_start")

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    current = np.interp(times, t, i_supply)
    mean_current = np.trapezoid(current, times) / (t_stop - t_start)
    mean_magnitude = np.trapezoid(np.abs(current), times) / (t_stop - t_start)

    # ngspice gives a delivering source a negative current
    power = -vdd * mean_current
    if power < -0.01 * abs(vdd) * mean_magnitude:
        raise ValueError(f"supply delivers {power:.4g} W, the current sign looks swapped")
    return power


def settle_metric(errors, last=10):
    """Largest magnitude among the last few errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < last or last < 1:
        raise ValueError(f"need at least {last} errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or inf")
    return float(np.max(np.abs(errors[-last:])))


def error_ratio(errors):
    """Last error over the first."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise ValueError("need at least 2 errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or inf")
    if errors[0] == 0:
        raise ValueError("first error is zero")
    return float(errors[-1] / errors[0])


def frequency_offset(errors, tref, f_target):
    """Oscillator offset from f_target, from the drift of phase errors taken once a reference period.

    An oscillator fast by df moves its crossings earlier by tref*df/f each period, so the errors
    (sampling instant minus crossing) grow by that much. Errors wrapped by one oscillator period are
    unwrapped first.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise ValueError("need at least 3 errors")
    if not np.all(np.isfinite(errors)):
        raise ValueError("errors hold NaN or inf")
    if not (tref > 0 and f_target > 0):
        raise ValueError("tref and f_target must be positive")
    period = 1.0 / f_target
    unwrapped = np.unwrap(errors * 2 * np.pi / period) * period / (2 * np.pi)
    slope = np.polyfit(np.arange(errors.size), unwrapped, 1)[0]
    return float(f_target * slope / (tref - slope))


def error_after_retune(error, instant, offset, f_target):
    """Phase error at INSTANT once an oscillator OFFSET fast from the start (t = 0) is retuned to f_target.

    The retuned oscillator gains offset*t fewer cycles by time t, so the crossing at t_c comes
    offset*t_c/f_target later, and the error (instant minus crossing) falls by that much, wrapped into
    one oscillator period.
    """
    values = (error, instant, offset, f_target)
    if not all(np.isfinite(value) for value in values):
        raise ValueError("error, instant, offset and target must be finite")
    if not (instant > 0 and f_target > 0):
        raise ValueError("the instant and the target frequency must be positive")
    period = 1.0 / f_target
    if abs(error) > period / 2:
        raise ValueError(f"error {error:.4g} s lies beyond half an oscillator period")
    moved = error - offset * (instant - error) / f_target
    return float((moved + period / 2) % period - period / 2)
