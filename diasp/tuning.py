"""Band edges, overlap, gain and coverage of the oscillator's tuning curves, and the gain trim's arithmetic."""

import re
from dataclasses import dataclass

import numpy as np

from diasp import waveform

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
    # The benches run under the system Python, which has no SciPy, and only this fit needs it
    from scipy.signal import savgol_filter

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


# Frequency from zero crossings

def rising_edges(t, v):
    """Rising zero crossings of v, interpolated linearly between samples."""
    return waveform.crossings(t, v)


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("need at least 2 rising crossings")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("crossings must be finite and strictly increasing")
    return edges


def cycle_frequencies(edges):
    """Frequency of each period between rising crossings, at the period's midpoint."""
    edges = _edges(edges)
    return 0.5 * (edges[:-1] + edges[1:]), 1.0 / np.diff(edges)


def steady_frequency(edges, t_stop, cycles):
    """Mean frequency over the last CYCLES whole cycles before t_stop, and its rise from the first half
    of those cycles to the second.

    Returns the frequency, the rise and the window as (start, middle, stop).
    """
    edges = _edges(edges)
    if cycles < 2:
        raise ValueError("need at least two cycles")
    held = edges[edges <= t_stop]
    if held.size < cycles + 1:
        raise ValueError(f"only {held.size} rising crossings before {t_stop:.4g} s, need {cycles + 1}")
    window = held[-cycles - 1:]
    half = cycles // 2
    first = half / (window[half] - window[0])
    second = (cycles - half) / (window[-1] - window[half])
    freq = cycles / (window[-1] - window[0])
    return freq, second - first, (float(window[0]), float(window[half]), float(window[-1]))


def steps_per_cycle(t, edges):
    """Fewest time points inside any one period."""
    t = np.asarray(t, dtype=float)
    edges = _edges(edges)
    return int(np.min(np.diff(np.searchsorted(t, edges))))


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and values must be one-dimensional, of equal length and at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly and values must be finite")
    return t, v


def window_mean(t, v, t_start, t_stop):
    """Time average of v over [t_start, t_stop]."""
    t, v = _trace(t, v)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError("window must lie inside the record with t_stop after t_start")
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    return float(np.trapezoid(np.interp(times, t, v), times) / (t_stop - t_start))


def window_peak(t, v, t_start, t_stop):
    """Half the peak-to-peak swing of v over [t_start, t_stop]."""
    t, v = _trace(t, v)
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than 2 samples in the window")
    return 0.5 * float(np.ptp(v[inside]))


# One code at both ends of the control window

def _column(record, name):
    if name not in record:
        raise ValueError(f"record has no {name} column")
    return np.asarray(record[name], dtype=float)


@dataclass
class EndRun:
    """A run held at one end of the control window, then ramped across it."""
    f_settled: float
    drift: float
    amplitude: float
    amplitude_change: float
    vctrl_held: float
    window: tuple
    steps_per_cycle: int
    ramp_vctrl: np.ndarray
    ramp_freq: np.ndarray


def end_run(record, settle, cycles, steady, min_steps=50):
    """Settled frequency before the ramp starts at settle, and every whole cycle of the ramp.

    STEADY gives the largest rise of frequency (Hz) and the largest relative change of amplitude
    from the first half of the held cycles to the second; a run that moves more has not settled.
    """
    t = _column(record, "time")
    vdiff = _column(record, "vdiff")
    vctrl = _column(record, "v(vctrl)")
    if not 0 < settle < t[-1]:
        raise ValueError(f"settling time {settle:.4g} s lies outside the record")
    edges = rising_edges(t, vdiff)
    f_settled, drift, (begin, middle, stop) = steady_frequency(edges, settle, cycles)

    inside = (t >= begin) & (t <= stop)
    if np.ptp(vctrl[inside]) > 1e-3:
        raise ValueError(f"vctrl moves {np.ptp(vctrl[inside]) * 1e3:.2f} mV inside the settled window")

    # settled: frequency and amplitude alike in both halves of the held cycles
    max_drift, max_change = steady
    first, second = window_peak(t, vdiff, begin, middle), window_peak(t, vdiff, middle, stop)
    change = second / first - 1
    if not abs(drift) <= max_drift:
        raise ValueError(f"frequency moves {drift / 1e6:+.3f} MHz over the held cycles, "
                         f"more than {max_drift / 1e6:.3f} MHz")
    if not abs(change) <= max_change:
        raise ValueError(f"amplitude moves {change * 100:+.2f} % over the held cycles, "
                         f"more than {max_change * 100:.1f} %")

    steps = steps_per_cycle(t, edges)
    if steps < min_steps:
        raise ValueError(f"{steps} time steps in a cycle, fewer than {min_steps}")

    ramp = edges[edges >= settle]
    if ramp.size < 2:
        raise ValueError("no whole cycle after the hold")
    t_mid, freq = cycle_frequencies(ramp)
    return EndRun(f_settled, drift, window_peak(t, vdiff, begin, stop), change, float(vctrl[inside].mean()),
                  (begin, stop), steps, np.interp(t_mid, t, vctrl), freq)


def held_state(record, t_stop, cycles, names=()):
    """Frequency, its rise between halves, amplitude and the means of the columns NAMES over the last
    CYCLES whole cycles before t_stop."""
    t = _column(record, "time")
    vdiff = _column(record, "vdiff")
    freq, drift, (begin, _, stop) = steady_frequency(rising_edges(t, vdiff), t_stop, cycles)
    state = {"frequency": freq, "drift": drift, "amplitude": window_peak(t, vdiff, begin, stop)}
    state.update({name: window_mean(t, _column(record, name), begin, stop) for name in names})
    return state


@dataclass
class Band:
    f_start: float
    f_end: float
    f_min: float
    f_max: float


def code_band(low_run, high_run, lo=0.35, hi=1.35, tolerance=SPAN_TOLERANCE):
    """Band of one code from a run settled at lo and one settled at hi, with their ramps.

    The varactor gates lag a ramped control a little, so every ramp cycle is a point of the
    curve inside the window, and it widens the band when it lies beyond a settled end.
    """
    if abs(low_run.vctrl_held - lo) > tolerance or abs(high_run.vctrl_held - hi) > tolerance:
        raise ValueError(f"runs held at {low_run.vctrl_held:.4f} and {high_run.vctrl_held:.4f} V, "
                         f"not {lo} and {hi} V")
    f_start, f_end = low_run.f_settled, high_run.f_settled
    if not (np.isfinite(f_start) and np.isfinite(f_end) and 0 < f_start < f_end):
        raise ValueError(f"frequency {f_start:.6g} Hz at {lo} V is not below {f_end:.6g} Hz at {hi} V")

    vctrl = np.concatenate([low_run.ramp_vctrl, high_run.ramp_vctrl])
    freq = np.concatenate([low_run.ramp_freq, high_run.ramp_freq])
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise ValueError("ramp holds NaN or inf")
    inside = (vctrl >= lo) & (vctrl <= hi)
    if not inside.any():
        raise ValueError("no ramp cycle inside the window")
    return Band(f_start, f_end, min(f_start, float(freq[inside].min())), max(f_end, float(freq[inside].max())))


def secant_gain(band, lo=0.35, hi=1.35):
    """Mean tuning gain of one code between its held ends."""
    if not lo < hi:
        raise ValueError("window needs lo below hi")
    return (band.f_end - band.f_start) / (hi - lo)


# Over every code

def tuning_range(f_min, f_max):
    """Lowest and highest frequency over every code."""
    f_min, f_max = _bands(f_min, f_max)
    if f_min.size < 1:
        raise ValueError("need at least one code")
    return float(f_min.min()), float(f_max.max())


def band_steps(f_min, f_max):
    """Spacing of adjacent band centres, in order of frequency."""
    f_min, f_max = _bands(f_min, f_max)
    if f_min.size < 2:
        raise ValueError("need at least 2 codes")
    return np.diff(np.sort(0.5 * (f_min + f_max)))


def centre_code(f_min, f_max, f_centre):
    """The code whose band centre lies nearest f_centre."""
    f_min, f_max = _bands(f_min, f_max)
    if f_min.size < 1 or not np.isfinite(f_centre):
        raise ValueError("need at least one code and a finite centre")
    return int(np.argmin(np.abs(0.5 * (f_min + f_max) - f_centre)))


# The vco bench's figures

@dataclass
class BenchResult:
    figures: dict
    bands: list
    rows: list
    lines: list


def bench_figures(low_records, high_records, settle, cycles, steady, min_steps=50, lo=0.35, hi=1.35,
                  f_centre=3.2e9):
    """Figures of the vco bench from each code's run held at lo and its run held at hi.

    Each records argument maps a code to its columns (time, vdiff, vcm, v(vctrl), iosc).
    Frequencies are in GHz and MHz, the supply current in mA, as the bench prints them.
    """
    codes = sorted(low_records)
    if len(codes) < 2 or sorted(high_records) != codes:
        raise ValueError("need the same codes, at least 2, held at both ends")

    bands, runs, rows, lines = [], [], [], []
    for code in codes:
        low_run = end_run(low_records[code], settle, cycles, steady, min_steps)
        high_run = end_run(high_records[code], settle, cycles, steady, min_steps)
        band = code_band(low_run, high_run, lo, hi)
        bands.append(band)
        runs.append((low_run, high_run))
        rows += [(code, lo, band.f_start, 0)]
        rows += [(code, v, f, 1) for v, f in zip(low_run.ramp_vctrl, low_run.ramp_freq)]
        rows += [(code, hi, band.f_end, 0)]
        rows += [(code, v, f, -1) for v, f in zip(high_run.ramp_vctrl, high_run.ramp_freq)]
        lines.append(f"code {code}: {band.f_min / 1e9:.5f} to {band.f_max / 1e9:.5f} GHz, "
                     f"held {band.f_start / 1e9:.5f} and {band.f_end / 1e9:.5f} GHz moving "
                     f"{low_run.drift / 1e6:+.3f} and {high_run.drift / 1e6:+.3f} MHz between the halves of the last "
                     f"{cycles} cycles, "
                     f"at least {min(low_run.steps_per_cycle, high_run.steps_per_cycle)} steps a cycle")

    f_min = np.array([band.f_min for band in bands])
    f_max = np.array([band.f_max for band in bands])
    low, high = tuning_range(f_min, f_max)
    steps = band_steps(f_min, f_max)

    # Amplitude, common mode and current at the centre code, averaged over its two held windows
    centre = centre_code(f_min, f_max, f_centre)
    held = list(zip((low_records[codes[centre]], high_records[codes[centre]]), runs[centre]))

    def held_mean(measure, name):
        return float(np.mean([measure(_column(r, "time"), _column(r, name), *run.window) for r, run in held]))

    lines.append(f"centre code {codes[centre]}")
    figures = {
        "f_low_ghz": low / 1e9,
        "f_high_ghz": high / 1e9,
        "overlap_steps": overlap_steps(f_min, f_max),
        "kvco_mean_mhz_v": float(secant_gain(bands[centre], lo, hi)) / 1e6,
        "amplitude_v": held_mean(window_peak, "vdiff"),
        "tank_cm_v": held_mean(window_mean, "vcm"),
        "step_mhz_min": float(steps.min()) / 1e6,
        "step_mhz_max": float(steps.max()) / 1e6,
        "i_vco_ma": held_mean(window_mean, "iosc") * 1e3,
        "drift_mhz_max": float(max(abs(run.drift) for pair in runs for run in pair)) / 1e6,
    }
    return BenchResult(figures, bands, rows, lines)


# Gain trim, in the logic's own integer arithmetic

MIN_CYCLES = 36
WIDTH_MAX = 0xFFFF


def ring_width(period, tref, min_cycles=MIN_CYCLES):
    """W = floor(128*n_ref/n_ring) for a ring_div PERIOD counted against the reference.

    The gate runs between edges of a toggle at half the ring_div rate, so n_ring is even and the
    gate closes on the first edge at least MIN_CYCLES reference cycles after it opened. We take
    the reference edge half a cycle from the ring edge, where the count is rounded.
    """
    if not (period > 0 and tref > 0 and np.isfinite(period) and np.isfinite(tref)):
        raise ValueError("period and tref must be positive")
    cycles = period / tref
    edges = 1
    while round(2 * edges * cycles) < min_cycles:
        edges += 1
    n_ref, n_ring = round(2 * edges * cycles), 2 * edges
    if n_ref > 255 or n_ring > 254:
        raise ValueError(f"a ring_div period of {cycles:.2f} reference cycles overflows the counters")
    return min(WIDTH_MAX, (128 * n_ref) // n_ring)


def trim_search(widths, target):
    """Code, width and range flag that pw_trim reaches on the measured width of each code."""
    widths = [int(w) for w in widths]
    if len(widths) != 16 or min(widths) < 0 or max(widths) > WIDTH_MAX:
        raise ValueError("the search needs 16 widths in 16 bits")
    if not 0 <= target <= WIDTH_MAX:
        raise ValueError(f"target {target} out of 16 bits")
    low = high = None
    previous_low = previous_high = 0
    low_width = high_width = 0
    result, mask, probe, fifth = 0, 8, 8, False
    while True:
        short = widths[probe] <= target
        if short:
            previous_low, low_width, low = low_width, widths[probe], probe
        else:
            previous_high, high_width, high = high_width, widths[probe], probe
        if not fifth and mask != 1:
            result = probe if short else result
            mask >>= 1
            probe = result | mask
        elif not fifth and not short and result == 0 and low is None:
            fifth, probe = True, 0
        else:
            break
    bits19 = (1 << 19) - 1
    if low is None:
        return 0, high_width, 2 * target < ((3 * high_width - previous_high) & bits19)
    if high is None:
        return 15, low_width, 2 * target > ((3 * low_width - previous_low) & bits19)
    if target - low_width <= high_width - target:
        return low, low_width, False
    return high, high_width, False
