"""Sampler bench measurements: charge per cycle, static phase error, Kpd, tracking lag and widths."""
from pathlib import Path

import numpy as np

from diasp import waveform


def _finite(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: values are not all finite")
    return array


def _trace(t, v, name):
    t = _finite(t, f"{name} time", 2)
    v = _finite(v, name, 2)
    if t.size != v.size:
        raise ValueError(f"{name}: {v.size} values for {t.size} time points")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: time does not increase")
    return t, v


def wrap(errors, period):
    """Phase errors folded into [-period/2, period/2)."""
    return (np.asarray(errors, dtype=float) + period / 2) % period - period / 2


def cycle_charges(t, current, instants, lead, tail, marks):
    """Charge from LEAD before each sampling instant to LEAD before the next, the last window TAIL long.

    Each window edge moves to the nearest of MARKS, the tank's rising zero crossings, so every window
    spans whole oscillator periods. The tank's ripple on vctrl drives a displacement current of about
    100 uA peak through the pump's input capacitance at the tank's frequency; over whole periods it
    integrates to nothing, where over a window cut at an arbitrary tank phase it left several fC."""
    t, current = _trace(t, current, "current")
    instants = _finite(instants, "sampling instants")
    marks = _finite(marks, "tank crossings", 2)
    if np.any(np.diff(instants) <= 0):
        raise ValueError("sampling instants do not increase")
    if np.any(np.diff(marks) <= 0):
        raise ValueError("tank crossings do not increase")
    starts = instants - lead
    stops = np.append(starts[1:], starts[-1] + tail)
    edges = np.append(starts, stops[-1])
    nearest = marks[np.abs(marks[None, :] - edges[:, None]).argmin(axis=1)]
    spacing = float(np.median(np.diff(marks)))
    if np.any(np.abs(nearest - edges) > 0.6 * spacing):
        raise ValueError("a charge window edge has no tank crossing within half a period")
    if nearest[0] < t[0] or nearest[-1] > t[-1]:
        raise ValueError("a charge window runs outside the record")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    return np.diff(np.interp(nearest, t, cumulative))


def static_error(errors, charges, period):
    """Phase error where the charge per cycle falls through zero, and the slope there (C/s).

    The points are sorted by phase error, the falling zero nearest zero error is bracketed, and a
    polynomial through up to two points each side gives the root and the slope."""
    errors = wrap(_finite(errors, "phase errors", 2), period)
    charges = _finite(charges, "charges", 2)
    if errors.size != charges.size:
        raise ValueError(f"{errors.size} phase errors for {charges.size} charges")
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise ValueError("two cycles share a phase error")
    falls = [i for i in range(errors.size - 1) if charges[i] > 0 >= charges[i + 1]]
    if not falls:
        raise ValueError("the charge never falls through zero across the phase errors")
    index = min(falls, key=lambda i: abs(errors[i] + errors[i + 1]))
    low, high = max(index - 1, 0), min(index + 3, errors.size)
    x, y = errors[low:high], charges[low:high]
    scale = period / 8
    poly = np.polynomial.Polynomial.fit(x, y, min(x.size - 1, 3), domain=[-scale, scale], window=[-1, 1])
    roots = [r.real for r in poly.roots() if abs(r.imag) < 1e-9 * scale
             and errors[index] <= r.real <= errors[index + 1]]
    if len(roots) != 1:
        raise ValueError(f"{len(roots)} roots of the local fit inside the bracketing pair")
    slope = float(poly.deriv()(roots[0]))
    if not slope < 0:
        raise ValueError(f"the charge does not fall at its zero (slope {slope:.3g} C/s)")
    return float(roots[0]), slope


def kpd(slope, tref, period):
    """Detector and pump gain in A/rad from the charge slope per cycle (C/s of phase error)."""
    if not (np.isfinite(slope) and tref > 0 and period > 0):
        raise ValueError("slope, reference period and oscillator period must be finite and positive")
    return -slope / tref * period / (2 * np.pi)


def tracking_lag(t, tank, held, instants, span, guard):
    """Delay of the held value behind the tank while tracking, fitted over [instant - guard - span, instant - guard].

    held(t) = tank(t - lag) is taken to first order, held = tank - lag * dtank/dt, and lag is its
    least-squares solution over the window, which ends before the switch gate starts to fall."""
    t, tank = _trace(t, tank, "tank")
    _, held = _trace(t, held, "held")
    lags = []
    for instant in _finite(instants, "sampling instants"):
        grid = np.linspace(instant - guard - span, instant - guard, 301)
        if grid[0] < t[0] or grid[-1] > t[-1]:
            raise ValueError(f"the tracking window before {instant:.4e} s lies outside the record")
        x, y = np.interp(grid, t, tank), np.interp(grid, t, held)
        slope = np.gradient(x, grid)
        if np.sum(slope ** 2) * (grid[1] - grid[0]) ** 2 < 1e-12 * np.sum(x ** 2 + 1e-30):
            raise ValueError(f"the tank does not move before {instant:.4e} s")
        lags.append(-np.sum((y - x) * slope) / np.sum(slope ** 2))
    return np.array(lags)


def held_lows(t, hold_p, hold_n, instants, span):
    """Lowest voltage of either held side over SPAN after each sampling instant."""
    t, hold_p = _trace(t, hold_p, "hold_p")
    _, hold_n = _trace(t, hold_n, "hold_n")
    lows = []
    for instant in _finite(instants, "sampling instants"):
        inside = (t >= instant) & (t <= instant + span)
        if instant + span > t[-1] or np.count_nonzero(inside) < 2:
            raise ValueError(f"the hold after {instant:.4e} s lies outside the record")
        lows.append(min(hold_p[inside].min(), hold_n[inside].min()))
    return np.array(lows)


def held_common_modes(t, hold_p, hold_n, instants, delay, span):
    """Mean of (hold_p + hold_n) / 2 over [instant + delay, instant + delay + span] after each sampling instant."""
    t, hold_p = _trace(t, hold_p, "hold_p")
    _, hold_n = _trace(t, hold_n, "hold_n")
    if not (np.isfinite(delay) and delay >= 0 and np.isfinite(span) and span > 0):
        raise ValueError("delay must not be negative and span must be positive")
    means = []
    for instant in _finite(instants, "sampling instants"):
        start = instant + delay
        if start < t[0] or start + span > t[-1]:
            raise ValueError(f"the hold after {instant:.4e} s lies outside the record")
        grid = np.linspace(start, start + span, 201)
        means.append(float(np.mean(0.5 * (np.interp(grid, t, hold_p) + np.interp(grid, t, hold_n)))))
    return np.array(means)


def tank_state(t, tank_p, tank_n, start, stop):
    """Peak differential swing and mean common mode of the tank over [start, stop]."""
    t, tank_p = _trace(t, tank_p, "tank_p")
    _, tank_n = _trace(t, tank_n, "tank_n")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError("the tank window must have a start before its stop")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the tank window {start:.4e} to {stop:.4e} s lies outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"fewer than 8 time points in the tank window from {start:.4e} s")
    difference = (tank_p - tank_n)[inside]
    grid = np.linspace(start, stop, 401)
    common = 0.5 * (np.interp(grid, t, tank_p) + np.interp(grid, t, tank_n))
    return float(0.5 * (difference.max() - difference.min())), float(np.mean(common))


def check_settled(early, late, relative, volts):
    """Raise unless the swing and common mode of EARLY lie within RELATIVE and VOLTS of LATE's."""
    (swing, common), (final_swing, final_common) = early, late
    if not (final_swing > 0 and np.isfinite(swing) and np.isfinite(common) and np.isfinite(final_common)):
        raise ValueError("the tank does not swing")
    if abs(swing - final_swing) > relative * final_swing:
        raise ValueError(f"the tank swing {swing:.4f} V is not within {relative:.0%} of its final {final_swing:.4f} V")
    if abs(common - final_common) > volts:
        raise ValueError(f"the tank common mode {common:.4f} V is not within {volts * 1e3:.0f} mV "
                         f"of its final {final_common:.4f} V")


def pulse_widths(t, gate, level):
    """Width of each whole high pulse of GATE through LEVEL."""
    t, gate = _trace(t, gate, "gate")
    above = gate > level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])

    def at(i):
        return t[i] + (level - gate[i]) * (t[i + 1] - t[i]) / (gate[i + 1] - gate[i])

    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(at(later[0]) - at(rise))
    if not widths:
        raise ValueError("no whole gate pulse in the record")
    return np.array(widths)


def pulse_timing(t, gate, level, instants, within):
    """Delay from each sampling instant to the next rise of GATE through LEVEL, and that pulse's width.

    The rise must come within WITHIN of its instant, so a missing pulse never borrows the next cycle's."""
    t, gate = _trace(t, gate, "gate")
    instants = _finite(instants, "sampling instants")
    if not (np.isfinite(within) and within > 0):
        raise ValueError("within must be positive")
    rises = waveform.crossings(t, gate, level, rising=True)
    falls = waveform.crossings(t, gate, level, rising=False)
    delays, widths = [], []
    for instant in instants:
        after = rises[rises > instant]
        if after.size == 0 or after[0] - instant > within:
            raise ValueError(f"no gate pulse within {within:.3g} s of the instant at {instant:.6g} s")
        ends = falls[falls > after[0]]
        if ends.size == 0:
            raise ValueError(f"the gate pulse at {after[0]:.6g} s never ends")
        delays.append(after[0] - instant)
        widths.append(ends[0] - after[0])
    return np.array(delays), np.array(widths)


def kpd_table(gain, widths, code):
    """Kpd of every code from the gain measured at CODE, scaled by each code's pulse width."""
    widths = _finite(widths, "pulse widths", 2)
    if not 0 <= code < widths.size or np.any(widths <= 0):
        raise ValueError("the measured code has no positive width")
    return gain * widths / widths[code]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _finite(values, "values")
    return float(values[np.argmax(np.abs(values))])


def held_low_at(errors, lows, period, at):
    """Lower held side at a phase error of +AT and -AT, the smaller of the two (linear between cycles)."""
    errors = wrap(_finite(errors, "phase errors", 2), period)
    lows = _finite(lows, "held lows", 2)
    if errors.size != lows.size:
        raise ValueError(f"{errors.size} phase errors for {lows.size} held values")
    order = np.argsort(errors)
    errors, lows = errors[order], lows[order]
    if not (errors[0] <= -at and at <= errors[-1]):
        raise ValueError(f"the phase errors do not reach {at:.3g} s on both sides")
    return float(min(np.interp(-at, errors, lows), np.interp(at, errors, lows)))


CYCLE_COLUMNS = ["error_s", "charge_c", "held_low_v", "lag_s"]


def read_cycles(path):
    """A cycle table written by the sampler bench: one row a reference cycle."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no cycle rows")
    header = [name.strip() for name in lines[0].split(",")]
    if header != CYCLE_COLUMNS:
        raise ValueError(f"{path}: columns {header}, expected {CYCLE_COLUMNS}")
    try:
        rows = np.array([[float(value) for value in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(CYCLE_COLUMNS) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: rows are not {len(CYCLE_COLUMNS)} finite numbers each")
    return {name: rows[:, i] for i, name in enumerate(CYCLE_COLUMNS)}
