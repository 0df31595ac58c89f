"""Block fits of the model bench, the gain trim's arithmetic and the closed loop's figures."""

import numpy as np

from diasp import waveform

# trim registers at reset (TNOM, TCONST and the Kvco table)
TNOM = 256
AMP_REF = 27
KVCO_REF = 100
KVCO_TABLE = 100

# ring_div is the line's ring divided by 16, and W = 128 * n_ref / n_ring
RING_DIVIDE = 16
WIDTH_COUNT = 128
CODES = 16


def _positive(*values):
    for value in values:
        if value is None or not np.isfinite(value) or value <= 0:
            raise ValueError(f"value {value!r} must be finite and positive")


def _vector(values, name, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: need at least {minimum} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: values are not all finite")
    return array


def mean_periods(t, v, level, windows, minimum=2):
    """Mean period of v in each (start, stop) window, over the whole periods between rising crossings."""
    edges = waveform.crossings(t, v, level, rising=True)
    periods = []
    for start, stop in windows:
        if not start < stop:
            raise ValueError(f"window {start:.4g} to {stop:.4g} s is empty")
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < minimum + 1:
            raise ValueError(f"{max(inside.size - 1, 0)} whole periods from {start:.4g} to {stop:.4g} s, "
                             f"need {minimum}")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))
    return np.array(periods)


def width_units(ring_period, tref, divide=RING_DIVIDE):
    """Pulse width as the trim counts it, 128 reference counts over ring_div periods (Tref/4096 a unit)."""
    _positive(ring_period, tref, divide)
    return WIDTH_COUNT * divide * ring_period / tref


def ladder_code(v_amp, taps):
    """Comparator code the sequencer's four comparisons give: the highest tap below v_amp, else 0."""
    taps = _vector(taps, "ladder taps", CODES)
    if taps.size != CODES or np.any(np.diff(taps) <= 0):
        raise ValueError("the ladder needs 16 rising taps")
    if not np.isfinite(v_amp):
        raise ValueError("the amplitude voltage is not finite")
    below = np.flatnonzero(taps < v_amp)
    return int(below[-1]) if below.size else 0


def trim_target(amp_code, kvco=KVCO_TABLE, tnom=TNOM, amp_ref=AMP_REF, kvco_ref=KVCO_REF):
    """Target width in Tref/4096 units, T = Tnom*A0*Kvco0 // (A*K) saturating at 16 bits.

    A is the amplitude code's bin middle in half ladder units (2*code + 11)."""
    values = (amp_code, kvco, tnom, amp_ref, kvco_ref)
    if not all(isinstance(value, (int, np.integer)) and value >= 0 for value in values):
        raise ValueError("trim inputs are non-negative register values")
    if amp_code >= CODES:
        raise ValueError(f"amplitude code {amp_code} is not four bits")
    denominator = (2 * amp_code + 11) * kvco
    if denominator == 0:
        return 65535
    return min(65535, tnom * amp_ref * kvco_ref // denominator)


def trim_code(widths, target):
    """The code whose width is nearest the target, and whether the target lies over half a step outside."""
    widths = _vector(widths, "code widths", 2)
    if widths.size != CODES:
        raise ValueError(f"{widths.size} widths for {CODES} codes")
    if np.any(widths <= 0) or np.any(np.diff(widths) <= 0):
        raise ValueError("code widths must be positive and rise with the code")
    if not (np.isfinite(target) and target > 0):
        raise ValueError("the target must be finite and positive")
    code = int(np.argmin(np.abs(widths - target)))
    low_end = widths[0] - 0.5 * (widths[1] - widths[0])
    high_end = widths[-1] + 0.5 * (widths[-1] - widths[-2])
    return code, bool(target < low_end or target > high_end)


def lock_point(levels, freqs, target, reach):
    """vctrl where the tuning curve through the forced points meets the target, and the index of the
    pair of neighbouring points it uses. The curve is straight between points and is carried at most
    REACH volts past either end; beyond that the points do not cover the target."""
    levels = _vector(levels, "levels", 2)
    freqs = _vector(freqs, "frequencies", 2)
    if levels.size != freqs.size or np.any(np.diff(levels) <= 0):
        raise ValueError("need one frequency for each of the rising levels")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("the frequency does not rise with vctrl")
    _positive(target)
    index = int(np.clip(np.searchsorted(freqs, target) - 1, 0, levels.size - 2))
    slope = (freqs[index + 1] - freqs[index]) / (levels[index + 1] - levels[index])
    vctrl = float(levels[index] + (target - freqs[index]) / slope)
    if not levels[0] - reach <= vctrl <= levels[-1] + reach:
        raise ValueError(f"the target lies at vctrl {vctrl:.3f} V, beyond {levels[0]:.3f} to {levels[-1]:.3f} V")
    return vctrl, index


def band_is_nearest(f_first, band_first, f_band, band, target, step=None):
    """Whether BAND's frequency at the preset vctrl lies within half a bank step of the target.

    A higher code adds capacitance. The step is measured between the two bands, or given when the
    band did not change."""
    for value in (f_first, f_band, target):
        _positive(value)
    if band != band_first:
        step = (f_first - f_band) / (band - band_first)
        if not step > 0:
            raise ValueError(f"bands {band_first} and {band} do not step the frequency down "
                             f"({f_first / 1e9:.4f} and {f_band / 1e9:.4f} GHz)")
    _positive(step)
    return bool(abs(f_band - target) <= 0.5 * step)


def response_figures(f, h, flat_db=0.05):
    """-3 dB frequency and peaking of a closed-loop record, both against its low-frequency value.

    The record must start flat, so its first point is the low-frequency value, and the -3 dB point
    is the first crossing above the peak, interpolated in log frequency."""
    f = _vector(f, "frequencies", 3)
    h = np.asarray(h, dtype=complex)
    if h.shape != f.shape or not np.all(np.isfinite(h)):
        raise ValueError("need one finite response value for each frequency")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if np.any(np.abs(h) == 0):
        raise ValueError("the response falls to zero")
    db = 20 * np.log10(np.abs(h))
    if abs(db[1] - db[0]) > flat_db:
        raise ValueError(f"the record does not start flat ({db[0]:.3f} then {db[1]:.3f} dB)")
    reference = db[0]
    top = int(np.argmax(db))
    peaking = max(float(db[top] - reference), 0.0)
    level = reference - 20 * np.log10(np.sqrt(2))
    below = np.flatnonzero(db[top:] < level)
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its low-frequency value")
    index = top + int(below[0])
    x0, x1 = np.log10(f[index - 1]), np.log10(f[index])
    y0, y1 = db[index - 1], db[index]
    bandwidth = 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return float(bandwidth), peaking


def added_capacitance(f, y_all, y_filter, at):
    """Capacitance that everything beside the filter adds on vctrl, from two admittance records."""
    f = _vector(f, "frequencies", 2)
    y_all = np.asarray(y_all, dtype=complex)
    y_filter = np.asarray(y_filter, dtype=complex)
    if y_all.shape != f.shape or y_filter.shape != f.shape:
        raise ValueError("need one admittance of each kind for each frequency")
    if not (np.all(np.isfinite(y_all)) and np.all(np.isfinite(y_filter))):
        raise ValueError("admittances must be finite")
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"{at:g} Hz lies outside the record")
    index = int(np.argmin(np.abs(np.log(f / at))))
    added = (y_all[index] - y_filter[index]).imag / (2 * np.pi * f[index])
    if not added > 0:
        raise ValueError(f"the loads beside the filter add {added:.3g} F")
    return float(added)


def agree(name, value, expected, tolerance):
    """Raise when the simulated figure and its closed form part by more than tolerance."""
    if not (np.isfinite(value) and np.isfinite(expected)):
        raise ValueError(f"{name}: {value} against {expected}")
    if abs(value - expected) > tolerance:
        raise ValueError(f"{name}: the ngspice loop gives {value:.4g}, its closed form {expected:.4g}")
