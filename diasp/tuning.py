"""Band edges, overlap, gain and coverage of the oscillator's tuning curves."""

import numpy as np
from scipy.signal import savgol_filter

SPAN_TOLERANCE = 2e-3


def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or freq.ndim != 1 or vctrl.size != freq.size:
        raise ValueError("vctrl and freq must be one-dimensional and of equal length")
    if vctrl.size < 3:
        raise ValueError("tuning curve needs at least 3 points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("tuning curve holds NaN or inf")
    if np.any(freq <= 0):
        raise ValueError("tuning curve holds a frequency at or below zero")

    # A downward ramp is accepted and turned round
    step = np.diff(vctrl)
    if np.all(step < 0):
        vctrl, freq = vctrl[::-1], freq[::-1]
    elif not np.all(step > 0):
        raise ValueError("vctrl is not monotonic")
    return vctrl, freq


def _bands(f_min, f_max):
    f_min = np.asarray(f_min, dtype=float)
    f_max = np.asarray(f_max, dtype=float)
    if f_min.ndim != 1 or f_min.shape != f_max.shape:
        raise ValueError("f_min and f_max must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(f_min)) and np.all(np.isfinite(f_max))):
        raise ValueError("band edges hold NaN or inf")
    if np.any(f_max < f_min):
        raise ValueError("a band has f_max below f_min")
    return f_min, f_max


def band_edges(vctrl, freq, lo=0.35, hi=1.35):
    """Lowest and highest frequency of one code over the control window [lo, hi]."""
    vctrl, freq = _curve(vctrl, freq)
    if not lo < hi:
        raise ValueError("window needs lo below hi")
    if vctrl[0] > lo + SPAN_TOLERANCE or vctrl[-1] < hi - SPAN_TOLERANCE:
        raise ValueError(f"vctrl spans {vctrl[0]:.4f} to {vctrl[-1]:.4f} V, not {lo} to {hi} V")

    inside = (vctrl > lo) & (vctrl < hi)
    ends = np.interp([lo, hi], vctrl, freq)
    window = np.concatenate([ends, freq[inside]])
    return float(window.min()), float(window.max())


def overlap_steps(f_min, f_max):
    """Smallest overlap of adjacent codes, in band steps."""
    f_min, f_max = _bands(f_min, f_max)
    if f_min.size < 2:
        raise ValueError("need at least 2 codes")

    centre = 0.5 * (f_min + f_max)
    order = np.argsort(centre, kind="stable")
    lower, upper = order[:-1], order[1:]
    step = centre[upper] - centre[lower]
    if np.any(step == 0):
        raise ValueError("two codes share a band centre")
    return float(np.min((f_max[lower] - f_min[upper]) / step))


def kvco(vctrl, freq):
    """Tuning gain df/dv by central differences over a lightly smoothed curve."""
    vctrl, freq = _curve(vctrl, freq)

    # Quadratic Savitzky-Golay keeps a curved tuning law while taking out measurement ripple
    window = min(7, vctrl.size if vctrl.size % 2 else vctrl.size - 1)
    smooth = savgol_filter(freq, window, 2, mode="interp")

    vctrl_mid = 0.5 * (vctrl[:-2] + vctrl[2:])
    gain = (smooth[2:] - smooth[:-2]) / (vctrl[2:] - vctrl[:-2])
    return vctrl_mid, gain


def coverage(f_min_all, f_max_all, f_lo=3.136e9, f_hi=3.264e9):
    """True when the union of the bands covers [f_lo, f_hi] without a gap."""
    f_min, f_max = _bands(f_min_all, f_max_all)
    if f_min.size < 1 or not f_lo < f_hi:
        raise ValueError("need at least one band and f_lo below f_hi")

    reach = f_lo
    for index in np.argsort(f_min, kind="stable"):
        if f_min[index] > reach:
            return False
        reach = max(reach, f_max[index])
        if reach >= f_hi:
            return True
    return False
