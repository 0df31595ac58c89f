"""Window of a clocked comparator on the held sample: levels, readings and half-widths in time."""
import numpy as np

from diasp import waveform as wf
from diasp.coldfit import FitError

# a reading between these fractions of the supply is neither high nor low
LOW, HIGH = 0.2, 0.8
# largest rms misfit of a held sine, as a share of its amplitude
RESIDUAL = 0.05


def held_levels(t, hold_p, hold_n, times, span=0.0):
    """Held difference hold_p - hold_n and common mode at each of TIMES, or their means over
    [time, time + SPAN], which averages out a ripple when SPAN holds whole periods of it."""
    t, hold_p = wf._trace(t, hold_p)
    _, hold_n = wf._trace(t, hold_n)
    times = wf._times(times, "read times", 1)
    if not (np.isfinite(span) and span >= 0):
        raise FitError("the span must not be negative")
    if times[0] < t[0] or times[-1] + span > t[-1]:
        raise FitError("a read time lies outside the record")
    grid = times[:, None] + np.linspace(0, span, 120 if span > 0 else 1, endpoint=False)[None, :]
    p = np.interp(grid, t, hold_p).mean(axis=1)
    n = np.interp(grid, t, hold_n).mean(axis=1)
    return p - n, 0.5 * (p + n)


def readings(t, signal, times, supply):
    """Logic level of SIGNAL at each of TIMES; a level between 20 and 80 % of the supply fails."""
    t, signal = wf._trace(t, signal)
    times = wf._times(times, "read times", 1)
    if not supply > 0:
        raise FitError("the supply must be positive")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise FitError("a read time lies outside the record")
    level = np.interp(times, t, signal) / supply
    unsettled = (level > LOW) & (level < HIGH)
    if unsettled.any():
        k = int(np.flatnonzero(unsettled)[0])
        raise FitError(f"reading {k} at {times[k]:.4e} s is {level[k] * supply:.3f} V, neither high nor low")
    return level >= HIGH


def window_edges(levels, inside):
    """Lower and upper edges of the window from a staircase of rising levels, each midway between
    the outermost level read inside and its neighbour outside, and the number of levels between
    them that read outside. Near an edge the decision can depend on the one before, so the widest
    edges are kept; a level read outside in the middle half of the window fails."""
    levels = np.asarray(levels, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if levels.ndim != 1 or levels.size < 3 or inside.shape != levels.shape:
        raise FitError("one reading is needed for each of at least three levels")
    if not np.all(np.isfinite(levels)) or np.any(np.diff(levels) <= 0):
        raise FitError("the levels must be finite and rise")
    if inside[0] or inside[-1] or not inside.any():
        raise FitError("the staircase must start and end outside the window and pass through it")
    first = int(np.argmax(inside))
    last = levels.size - 1 - int(np.argmax(inside[::-1]))
    low = 0.5 * (levels[first - 1] + levels[first])
    high = 0.5 * (levels[last] + levels[last + 1])
    middle = 0.5 * (low + high)
    outside = ~inside[first:last + 1]
    if np.any(outside & (np.abs(levels[first:last + 1] - middle) < 0.25 * (high - low))):
        raise FitError("a level in the middle of the window reads outside")
    return (float(low), float(high)), int(outside.sum())


def half_widths(window, amplitude, frequency):
    """Time from the zero crossing of A*sin(2*pi*f*t) to each edge: (below, above), both positive."""
    low, high = window
    if not (np.isfinite(low) and np.isfinite(high)) or not low < 0 < high:
        raise FitError(f"window {low:.3f} to {high:.3f} V does not hold zero")
    if not amplitude > 0 or not frequency > 0:
        raise FitError("amplitude and frequency must be positive")
    if max(-low, high) >= amplitude:
        raise FitError(f"window {low:.3f} to {high:.3f} V reaches the amplitude {amplitude:.3f} V")
    scale = 1 / (2 * np.pi * frequency)
    return float(np.arcsin(-low / amplitude) * scale), float(np.arcsin(high / amplitude) * scale)


def widest(windows, tanks):
    """Largest half-width over every window (low, high) and every tank (amplitude, frequency)."""
    if len(windows) == 0 or len(tanks) == 0:
        raise FitError("no window or no tank")
    return max(max(half_widths(window, *tank)) for window in windows for tank in tanks)


def held_sine(errors, held, frequency):
    """Peak amplitude and lag of the held difference against the phase error, fitted as
    A*sin(2*pi*f*(error - lag)); the difference must rise through zero near zero error."""
    errors = np.asarray(errors, dtype=float)
    held = np.asarray(held, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or held.shape != errors.shape:
        raise FitError("at least three phase errors are needed, one held difference each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(held))):
        raise FitError("a phase error or held difference is not finite")
    if not frequency > 0:
        raise FitError("the frequency must be positive")
    angle = 2 * np.pi * frequency * errors
    basis = np.column_stack([np.sin(angle), np.cos(angle)])
    (a, b), *_ = np.linalg.lstsq(basis, held, rcond=None)
    amplitude = float(np.hypot(a, b))
    if not a > 0:
        raise FitError("the held difference falls with the phase error")
    residual = float(np.sqrt(np.mean((basis @ (a, b) - held) ** 2)))
    if residual > RESIDUAL * amplitude:
        raise FitError(f"the held difference is {residual:.3f} V rms off its sine of {amplitude:.3f} V")
    return amplitude, float(np.arctan2(-b, a) / (2 * np.pi * frequency))


def fraction_inside(window, amplitude):
    """Share of a whole period for which A*sin lies inside the window, counting both crossings."""
    low, high = window
    if not low < 0 < high or not amplitude > max(-low, high):
        raise FitError(f"window {low:.3f} to {high:.3f} V does not fit inside +-{amplitude:.3f} V")
    return float((np.arcsin(high / amplitude) + np.arcsin(-low / amplitude)) / np.pi)
