"""Capacitance on vctrl from a slow triangle, averaged over whole oscillator cycles."""

from dataclasses import dataclass

import numpy as np

from diasp import waveform


@dataclass(frozen=True)
class Point:
    level: float
    capacitance: float
    rising: float
    falling: float
    cycles_up: int
    cycles_down: int


def integral(t, y, t_start, t_stop):
    """Trapezoidal integral of y over [t_start, t_stop], the ends interpolated."""
    t, y = waveform._trace(t, y)
    if not (t[0] <= t_start < t_stop <= t[-1]):
        raise ValueError("integration window must lie inside the record")
    inside = (t > t_start) & (t < t_stop)
    t_part = np.concatenate(([t_start], t[inside], [t_stop]))
    y_part = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.trapezoid(y_part, t_part))


def _pass_window(t, vctrl, low, high, rising):
    """Times where one pass of vctrl enters and leaves [low, high]."""
    if rising:
        enter, leave = waveform.crossings(t, vctrl, low), waveform.crossings(t, vctrl, high)
    else:
        enter = waveform.crossings(t, vctrl, high, rising=False)
        leave = waveform.crossings(t, vctrl, low, rising=False)
    direction = "upward" if rising else "downward"
    if enter.size != 1 or leave.size != 1:
        raise ValueError(f"vctrl must pass {low:.4g} to {high:.4g} V {direction} exactly once, "
                         f"got {enter.size} and {leave.size} crossings")
    if leave[0] <= enter[0]:
        raise ValueError(f"vctrl leaves {low:.4g} to {high:.4g} V before it enters, {direction}")
    return enter[0], leave[0]


def _cycle_mean(t, current, vctrl, edges, window, min_cycles):
    """Mean current and mean slope of vctrl over the whole cycles inside WINDOW."""
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    cycles = inside.size - 1
    if cycles < min_cycles:
        raise ValueError(f"{max(cycles, 0)} whole oscillator cycles in the window, need {min_cycles}")
    t0, t1 = inside[0], inside[-1]
    span = t1 - t0
    mean_current = integral(t, current, t0, t1) / span
    slope = (np.interp(t1, t, vctrl) - np.interp(t0, t, vctrl)) / span
    return mean_current, slope, cycles


def ramp_capacitance(t, current, vctrl, tank, levels, half_width, min_cycles=3):
    """Capacitance seen at each level of a record with one rise and one fall of vctrl.

    current is the current delivered into vctrl and tank the differential oscillator voltage, whose
    rising zero crossings bound the cycles. On each pass the current is averaged over the whole
    cycles within half_width of the level, and C = (I_up - I_down) / (slope_up - slope_down), so a
    constant leakage drops out. rising and falling are I / slope of each pass alone; their
    difference shows how far the record lags the quasi-static capacitance.
    """
    t, current = waveform._trace(t, current)
    _, vctrl = waveform._trace(t, vctrl)
    _, tank = waveform._trace(t, tank)
    levels = np.atleast_1d(np.asarray(levels, dtype=float))
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty list of finite voltages")
    if not (np.isfinite(half_width) and half_width > 0):
        raise ValueError("half_width must be finite and positive")
    edges = waveform.crossings(t, tank)
    if edges.size < 2:
        raise ValueError("the tank does not oscillate")

    points = []
    for level in levels:
        low, high = level - half_width, level + half_width
        up = _cycle_mean(t, current, vctrl, edges, _pass_window(t, vctrl, low, high, True), min_cycles)
        down = _cycle_mean(t, current, vctrl, edges, _pass_window(t, vctrl, low, high, False), min_cycles)
        if not (up[1] > 0 > down[1]):
            raise ValueError(f"vctrl does not rise and then fall through {level:.4g} V")
        capacitance = (up[0] - down[0]) / (up[1] - down[1])
        points.append(Point(float(level), float(capacitance), float(up[0] / up[1]),
                            float(down[0] / down[1]), up[2], down[2]))
    return points


def extremes(points, low, high):
    """Smallest and largest capacitance among the points with low <= level <= high."""
    if not (np.isfinite(low) and np.isfinite(high) and low <= high):
        raise ValueError("the range must be finite and ordered")
    chosen = [p.capacitance for p in points if low <= p.level <= high]
    if not chosen:
        raise ValueError(f"no point between {low} and {high} V")
    values = np.array(chosen)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("capacitances must be finite and positive")
    return float(values.min()), float(values.max())


COLUMNS = ("vctrl", "c_f", "c_rest_f")


def read_table(path):
    """Levels, oscillator capacitance and the rest of vctrl from a varactor bench table."""
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows")
    names = lines[0].strip().split(",")
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {', '.join(missing)}")
    try:
        rows = np.array([[float(field) for field in line.strip().split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns")
    table = {name: rows[:, names.index(name)] for name in COLUMNS}
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise ValueError(f"{path}: holds NaN or inf")
    if np.any(np.diff(table["vctrl"]) <= 0):
        raise ValueError(f"{path}: vctrl is not increasing")
    if np.any(table["c_f"] <= 0) or np.any(table["c_rest_f"] <= 0):
        raise ValueError(f"{path}: capacitances must be positive")
    return table


def on_vctrl(table, low=0.35, high=1.35):
    """Smallest and largest of oscillator plus rest over the control window."""
    inside = (table["vctrl"] >= low - 1e-9) & (table["vctrl"] <= high + 1e-9)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 rows between {low} and {high} V")
    total = table["c_f"][inside] + table["c_rest_f"][inside]
    return float(total.min()), float(total.max())


def read_admittance(path):
    """Frequencies and complex admittance from a varactor bench filter table."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["f_hz", "y_real_s", "y_imag_s"]:
        raise ValueError(f"{path}: not a filter admittance table")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 3 or rows.shape[1] != 3:
        raise ValueError(f"{path}: needs at least three rows of three columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: holds NaN or inf")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]
