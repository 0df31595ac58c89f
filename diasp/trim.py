"""The pw codes that the gain trim picks from the ring widths, the ladder and the peak detector's level."""

import numpy as np

from diasp import model, tuning


def ring_widths(edges, starts, slot, tref, divide=model.RING_DIVIDE):
    """W of each code from the ring's rising edges, one code a slot from each of STARTS.

    The first period after a code change still carries the old code, so it is left out."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("ring edges must be finite and strictly increasing")
    if not (np.isfinite(slot) and slot > 0):
        raise ValueError("the slot must be positive")
    widths = []
    for code, begin in enumerate(starts):
        inside = edges[(edges > begin) & (edges < begin + slot)]
        if inside.size < 4:
            raise ValueError(f"{inside.size} ring edges at code {code}, need 4")
        period = float(np.mean(np.diff(inside[1:])))
        widths.append(tuning.ring_width(divide * period, tref))
    return widths


def pick(widths, taps, peak_level, vctrl, band, table=None):
    """The register block's trim at one band: amplitude and vctrl codes, Kvco entry, target and pw code."""
    amp_code = model.ladder_code(peak_level, taps)
    vctrl_code = model.ladder_code(vctrl, taps)
    kvco = model.kvco_entry(band, vctrl_code, table)
    target = model.trim_target(amp_code, kvco)
    code, width, out_of_range = tuning.trim_search(widths, target)
    return {"band": band, "amp_code": amp_code, "vctrl_code": vctrl_code, "kvco": kvco, "target": target,
            "code": code, "width": width, "out_of_range": out_of_range}


def reach(widths, taps, peak_levels, vctrl, table=None):
    """The longest code the trim picks at the lowest peak level and the shortest at the highest, over every band.

    Returns the two picks, longest first, each as pick() gives it."""
    levels = np.asarray(peak_levels, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need at least two finite peak levels")
    if not np.isfinite(vctrl):
        raise ValueError("vctrl must be finite")
    low = [pick(widths, taps, float(levels.min()), vctrl, band, table) for band in range(model.BANDS)]
    high = [pick(widths, taps, float(levels.max()), vctrl, band, table) for band in range(model.BANDS)]
    return max(low, key=lambda entry: entry["code"]), min(high, key=lambda entry: entry["code"])


def settled_levels(t, v, ends, window, tolerance):
    """Mean of V over the last WINDOW before each of ENDS, which must differ by at most TOLERANCE
    from the mean over the window before it."""
    if not (window > 0 and tolerance > 0):
        raise ValueError("the window and the tolerance must be positive")
    levels = []
    for end in ends:
        last = tuning.window_mean(t, v, end - window, end)
        before = tuning.window_mean(t, v, end - 2 * window, end - window)
        if not abs(last - before) <= tolerance:
            raise ValueError(f"still moving {(last - before) * 1e3:.1f} mV before {end * 1e9:.1f} ns")
        levels.append(last)
    return levels
