"""Block fits of the model bench, the gain trim's arithmetic and the closed loop's figures."""

import re
from pathlib import Path

import numpy as np

from diasp import waveform

# ring_div is the line's ring divided by 16, and W = 128 * n_ref / n_ring
RING_DIVIDE = 16
WIDTH_COUNT = 128
CODES = 16
BANDS = 16
QUARTERS = 4

# Kpd*Kvco the trim aims at, in uA/rad*MHz/V
DESIGN_GAIN = 210.0

TRIM_DEFAULTS = Path(__file__).resolve().parent.parent / "rtl" / "trim_defaults.svh"
_SCALARS = {"tnom": ("TNOM_RESET", 16), "amp_ref": ("AMP_REF_RESET", 8), "kvco_ref": ("KVCO_REF_RESET", 8),
            "amp_floor": ("AMP_FLOOR_RESET", 4)}


def kvco_word(row):
    """A table register from four Kvco bytes, the lowest vctrl quarter in the low byte."""
    if len(row) != QUARTERS or not all(isinstance(v, (int, np.integer)) and 0 <= v <= 255 for v in row):
        raise ValueError(f"a Kvco table row is four bytes, got {row!r}")
    return sum(int(value) << (8 * quarter) for quarter, value in enumerate(row))


def read_trim_defaults(path=TRIM_DEFAULTS):
    """Reset values of the trim registers from the generated include file.

    Returns tnom, amp_ref, kvco_ref, amp_floor and kvco_table (16 bands of four quarters)."""
    text = Path(path).read_text()
    values = {}
    for key, (name, bits) in _SCALARS.items():
        found = re.findall(rf"localparam logic \[{bits - 1}:0\] {name} = {bits}'d(\d+);", text)
        if len(found) != 1:
            raise ValueError(f"{path}: {name} is not given once as a {bits}-bit decimal")
        values[key] = int(found[0])
        if values[key] >= 1 << bits:
            raise ValueError(f"{path}: {name} = {values[key]} does not fit {bits} bits")
    block = re.findall(r"localparam logic \[511:0\] KVCO_TABLE_RESET = \{([^}]*)\};", text)
    if len(block) != 1:
        raise ValueError(f"{path}: KVCO_TABLE_RESET is not given once")
    words = re.findall(r"^\s*32'h([0-9a-fA-F]{8})(,?)\s*//\s*band (\d+)\s*$", block[0], re.MULTILINE)
    if [int(band) for _, _, band in words] != list(reversed(range(BANDS))):
        raise ValueError(f"{path}: KVCO_TABLE_RESET must list bands 15 down to 0, one word a line")
    if [comma for _, comma, _ in words] != [","] * (BANDS - 1) + [""]:
        raise ValueError(f"{path}: KVCO_TABLE_RESET needs a comma after every word but the last")
    words = [(word, band) for word, _, band in words]
    table = [None] * BANDS
    for word, band in words:
        table[int(band)] = [(int(word, 16) >> (8 * quarter)) & 0xFF for quarter in range(QUARTERS)]
    if any(entry == 0 for row in table for entry in row) or values["amp_ref"] == 0 or values["tnom"] == 0:
        raise ValueError(f"{path}: a zero trim constant")
    values["kvco_table"] = table
    return values


DEFAULTS = read_trim_defaults()
TNOM = DEFAULTS["tnom"]
AMP_REF = DEFAULTS["amp_ref"]
KVCO_REF = DEFAULTS["kvco_ref"]
AMP_FLOOR = DEFAULTS["amp_floor"]
KVCO_TABLE = DEFAULTS["kvco_table"]


def kvco_entry(band, vctrl_code, table=None):
    """The table's Kvco for a band and the vctrl code level_comp read, as the register block picks it."""
    table = KVCO_TABLE if table is None else table
    if not (0 <= band < BANDS and 0 <= vctrl_code < CODES):
        raise ValueError(f"band {band} and vctrl code {vctrl_code} must be four-bit codes")
    return table[band][vctrl_code >> 2]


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


def trim_target(amp_code, kvco, tnom=TNOM, amp_ref=AMP_REF, kvco_ref=KVCO_REF):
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


def design_width(kpd, width, kvco, gain=DESIGN_GAIN):
    """Width in Tref/4096 that gives Kpd*Kvco = gain (A/rad*Hz/V), from Kpd measured at WIDTH units."""
    _positive(kpd, width, kvco, gain)
    return gain / (kpd / width * kvco)


def amplitude_reference(v_amp, unit):
    """A0: the peak detector's output in half ladder steps from ground."""
    _positive(v_amp, unit)
    return int(round(2 * v_amp / unit))


def nominal_width(width, amp_code, kvco, amp_ref, kvco_ref):
    """Tnom that makes the trim's target WIDTH at this amplitude code and table entry."""
    _positive(width, kvco, amp_ref, kvco_ref)
    if not 0 <= amp_code < CODES:
        raise ValueError(f"amplitude code {amp_code} is not four bits")
    return int(round(width * (2 * amp_code + 11) * kvco / (amp_ref * kvco_ref)))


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


def start_drift(t, vdiff, level, start, stop, period):
    """How far the oscillator still moves across a window after its start.

    Returns the mean frequency over the window's last PERIOD less that over its first PERIOD, and the
    same difference of the mean of LEVEL (a slow node such as the peak detector's output). PERIOD is
    the reference period, so the sampler's ripple at that period averages out of both. The spans run
    from the first rising crossing in the window and up to the last, and the cycles at their other
    ends are counted with their fractions between crossings."""
    if not all(np.isfinite(value) for value in (start, stop, period)) or not 0 < period <= stop - start:
        raise ValueError(f"window {start!r} to {stop!r} s cannot hold a period of {period!r} s")
    t, level = waveform._trace(t, level)
    if t[0] > start or t[-1] < stop:
        raise ValueError(f"the record does not cover {start:.4g} to {stop:.4g} s")
    edges = waveform.crossings(t, vdiff, 0.0, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 or edges[-1] - edges[0] < period:
        raise ValueError(f"the tank does not swing over a period of {period:.4g} s within {start:.4g} "
                         f"to {stop:.4g} s")
    cycles = np.arange(edges.size)
    accumulated = np.concatenate([[0.0], np.cumsum(0.5 * (level[1:] + level[:-1]) * np.diff(t))])

    def means(begin):
        end = begin + period
        frequency = (np.interp(end, edges, cycles) - np.interp(begin, edges, cycles)) / period
        return frequency, (np.interp(end, t, accumulated) - np.interp(begin, t, accumulated)) / period

    first, last = means(edges[0]), means(edges[-1] - period)
    return float(last[0] - first[0]), float(last[1] - first[1])
