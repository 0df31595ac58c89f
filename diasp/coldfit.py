"""Fits at the corner for the phase-domain cold start, and its handover check."""

import numpy as np

from diasp import waveform as wf

CODES = 16
# charge a cycle above which the helper counts as pumping, in C
PUMP_THRESHOLD = 2e-15
# a pump slope below this is taken as a flat fit, in A
CURRENT_FLOOR = 20e-6


class FitError(ValueError):
    pass


def _finite(values, name, minimum=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise FitError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name} holds NaN or inf")
    return values


# oscillator bank

def bank_frequencies(band_a, f_a, band_b, f_b, codes=CODES):
    """Frequency of every code at the preset point, from two codes.

    Each code adds bank capacitance, so 1/f^2 is taken as linear in the code. A higher code
    must be slower."""
    f_a, f_b = _finite([f_a, f_b], "frequencies", 2)
    if band_a == band_b or not (0 <= band_a < codes and 0 <= band_b < codes):
        raise FitError(f"codes {band_a} and {band_b} cannot give a bank step")
    if min(f_a, f_b) <= 0:
        raise FitError("frequencies must be positive")
    if (f_b - f_a) * (band_b - band_a) >= 0:
        raise FitError(f"code {band_b} at {f_b / 1e9:.4f} GHz against code {band_a} at {f_a / 1e9:.4f} GHz: "
                       "a higher code must be slower")
    slope = (f_b ** -2 - f_a ** -2) / (band_b - band_a)
    return (f_a ** -2 + slope * (np.arange(codes) - band_a)) ** -0.5


def band_gains(kvco, band, freqs):
    """Kvco of every code from one code's, with the varactor alone moving: df/dV goes as f^3."""
    freqs = _finite(freqs, "frequencies", 2)
    if not np.isfinite(kvco) or kvco <= 0:
        raise FitError(f"Kvco {kvco!r} must be positive")
    if np.any(freqs <= 0):
        raise FitError("frequencies must be positive")
    return kvco * (freqs / freqs[band]) ** 3


def lock_points(band_f0, band_kvco, target, reference=0.85):
    """vctrl at which each band runs at TARGET, straight from its frequency and gain at REFERENCE."""
    freqs = _finite(band_f0, "band frequencies", CODES)
    gains = _finite(band_kvco, "band gains", CODES)
    if freqs.size != CODES or gains.size != CODES or np.any(gains <= 0):
        raise FitError(f"{CODES} band frequencies and positive gains are needed")
    return reference + (target - freqs) / gains


def retry_case(band_f0, band_kvco, target, preset_v, retry_below, retry_above, margin=0.02, reference=0.85):
    """A band search offset that makes the search keep a band one retry away from lock.

    The search sees the oscillator offset by the returned amount while preset is high, so it keeps the
    returned band. Its lock point lies MARGIN outside RETRY_BELOW to RETRY_ABOVE, where the vctrl read
    asks a retry, and the retry steps one band toward the middle, whose lock point lies MARGIN inside
    them. A band faster than the one the search keeps without an offset is tried first, the nearest
    first, then a slower one. Returns (band, offset in Hz, its lock point, the retried band's)."""
    points = lock_points(band_f0, band_kvco, target, reference)
    freqs, gains = np.asarray(band_f0, dtype=float), np.asarray(band_kvco, dtype=float)
    if not retry_below + 2 * margin < retry_above:
        raise FitError("the retry thresholds leave no room for a lock point")
    seen = freqs + gains * (preset_v - reference)
    nearest = int(np.argmin(np.abs(seen - target)))

    def inside(point):
        return retry_below + margin <= point <= retry_above - margin

    # a faster band (lower code) retries one code up, a slower one one code down
    for band in range(nearest - 1, -1, -1):
        if points[band] <= retry_below - margin and inside(points[band + 1]):
            return band, float(target - seen[band]), float(points[band]), float(points[band + 1])
    for band in range(nearest + 1, CODES):
        if points[band] >= retry_above + margin and inside(points[band - 1]):
            return band, float(target - seen[band]), float(points[band]), float(points[band - 1])
    raise FitError(f"no band locks {margin:.3f} V outside {retry_below:.3f} to {retry_above:.3f} V with its "
                   f"neighbour toward the middle inside (lock points {np.round(points, 3).tolist()})")


def equivalent_window(levels, freqs, preset, kvco):
    """vctrl limits at which a line of slope kvco through the preset point reaches the
    frequencies measured at the lowest and highest levels."""
    levels = _finite(levels, "levels", 3)
    freqs = _finite(freqs, "frequencies", 3)
    if levels.size != freqs.size or np.any(np.diff(levels) <= 0):
        raise FitError("levels must rise, one frequency each")
    if np.any(np.diff(freqs) <= 0):
        raise FitError("frequency must rise with vctrl at every level")
    if not levels[0] < preset < levels[-1]:
        raise FitError(f"the levels must hold the preset point {preset} V")
    if not np.isfinite(kvco) or kvco <= 0:
        raise FitError(f"Kvco {kvco!r} must be positive")
    f_preset = np.interp(preset, levels, freqs)
    return (float(preset - (f_preset - freqs[0]) / kvco), float(preset + (freqs[-1] - f_preset) / kvco))


# preset

def thevenin(vctrl, current):
    """Open-circuit voltage and resistance of a source from the current it drives into forced levels."""
    vctrl = _finite(vctrl, "vctrl", 2)
    current = _finite(current, "current", 2)
    if vctrl.size != current.size:
        raise FitError("one current for each vctrl")
    slope, offset = np.polyfit(vctrl, current, 1)
    if not slope < 0:
        raise FitError(f"the current rises with vctrl ({slope:.3g} A/V), so no source drives it")
    return float(-offset / slope), float(-1 / slope)


# helper charge against skew

def cycle_charges(t, current, starts, period, lead):
    """Charge of the current in each cycle, from lead before each start to lead before the next."""
    t, current = wf._trace(t, current)
    starts = _finite(starts, "cycle starts")
    if not period > 0 or not 0 <= lead < period:
        raise FitError("the period must be positive and hold the lead")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(t))])
    begin, end = starts - lead, starts - lead + period
    if begin[0] < t[0] or end[-1] > t[-1]:
        raise FitError("a cycle runs outside the record")
    return np.interp(end, t, charge) - np.interp(begin, t, charge)


def replica_delay(ref, ref_core, div, div_core):
    """Mean of (ref to its core input) less (div to its core input) over matching edges."""
    edges = [_finite(values, name, 1) for values, name in
             ((ref, "ref edges"), (ref_core, "ref core edges"), (div, "div edges"), (div_core, "div core edges"))]
    count = min(values.size for values in edges)
    if any(values.size != count for values in edges):
        raise FitError("each input needs as many core edges as edges")
    ref, ref_core, div, div_core = edges
    delays = np.concatenate([ref_core - ref, div_core - div])
    if np.any(delays <= 0):
        raise FitError("a core edge comes before its input edge")
    return float(np.mean((ref_core - ref) - (div_core - div)))


def _side(skew, charge, sign):
    """Edge, step at the edge and slope on one side; sign +1 for the late side."""
    order = np.argsort(sign * skew)
    s, q = sign * skew[order], sign * charge[order]
    pumping = q > PUMP_THRESHOLD
    if np.any(q < -PUMP_THRESHOLD):
        side = "late" if sign > 0 else "early"
        raise FitError(f"the {side} side pumps the wrong way")
    if not pumping.any() or pumping[0]:
        raise FitError("each side needs a quiet cycle followed by pumping ones")
    first = int(np.argmax(pumping))
    if not pumping[first:].all():
        raise FitError("a quiet cycle sits among pumping ones beyond the zone")

    # slope from the cycles well past the edge, because runt pulses at the edge fall below it
    far = pumping & (q > 0.2 * q.max())
    if np.count_nonzero(far) < 3:
        raise FitError(f"{np.count_nonzero(far)} cycles pump well past the edge, 3 needed for the slope")
    current = np.polyfit(s[far], q[far], 1)[0]
    if not current > CURRENT_FLOOR:
        raise FitError(f"pump slope {current * 1e6:.1f} uA is flat")

    # The edge is put midway between the last quiet cycle and the first pumping one, and the step
    # there meets the first pumping cycle. An edge that would need a negative step moves out instead.
    quiet, onset, reached = s[first - 1], s[first], q[first]
    edge = max(0.5 * (quiet + onset), onset - reached / current)
    return sign * edge, reached - current * (onset - edge), current


def helper_curve(skew, charge):
    """Dead zone (low, high) in skew, charge at its edges and pump slope beyond them, (up, down).

    skew is the div edge after the ref edge at the fll_pfd inputs, charge the helper's charge into
    vctrl that cycle."""
    skew = _finite(skew, "skew", 7)
    charge = _finite(charge, "charge", 7)
    if skew.size != charge.size:
        raise FitError("one charge for each skew")
    quiet = np.abs(charge) <= PUMP_THRESHOLD
    if not quiet.any():
        raise FitError("no cycle falls in the dead zone")
    centre = float(np.median(skew[quiet]))
    late, early = skew > centre, skew < centre
    high, step_up, current_up = _side(skew[late], charge[late], +1)
    low, step_down, current_down = _side(skew[early], charge[early], -1)
    if not low < high:
        raise FitError("the dead zone is empty")
    return {"zone": (low, high), "charge_min": (step_up, step_down), "current": (current_up, current_down)}


# phase window

def phase_window(edges, amplitude, frequency):
    """Half-width in time of the narrower side of a window on the held sample A*sin(2*pi*f*t)."""
    low, high = edges
    if not low < 0 < high:
        raise FitError(f"window {low:.3f} to {high:.3f} V does not hold zero")
    if not amplitude > 0 or not frequency > 0:
        raise FitError("amplitude and frequency must be positive")
    half = min(-low, high)
    if half >= amplitude:
        raise FitError(f"window half-width {half:.3f} V reaches the amplitude {amplitude:.3f} V")
    return float(np.arcsin(half / amplitude) / (2 * np.pi * frequency))


# pump headroom

def headroom(vctrl, current, supply):
    """Voltage from the rail over which a pump's current falls to zero, taken as twice the distance at
    which it falls to half its value at mid supply. The current's sign picks the rail: a sourcing
    pump runs out at the supply, a sinking one at ground."""
    vctrl = _finite(vctrl, "vctrl", 5)
    current = _finite(current, "current", 5)
    if vctrl.size != current.size or np.any(np.diff(vctrl) <= 0):
        raise FitError("vctrl must rise, one current each")
    if not vctrl[0] <= 0.5 * supply <= vctrl[-1]:
        raise FitError("the sweep must hold mid supply")
    middle = np.interp(0.5 * supply, vctrl, current)
    if middle == 0:
        raise FitError("no current at mid supply")
    sourcing = middle > 0
    ratio = current / middle
    if sourcing:
        half = np.flatnonzero((vctrl > 0.5 * supply) & (ratio < 0.5))
        if half.size == 0:
            raise FitError("the sourced current never falls to half toward the supply")
        k = half[0]
        crossing = np.interp(0.5, [ratio[k], ratio[k - 1]], [vctrl[k], vctrl[k - 1]])
        return float(2 * (supply - crossing))
    half = np.flatnonzero((vctrl < 0.5 * supply) & (ratio < 0.5))
    if half.size == 0:
        raise FitError("the sunk current never falls to half toward ground")
    k = half[-1]
    crossing = np.interp(0.5, [ratio[k], ratio[k + 1]], [vctrl[k], vctrl[k + 1]])
    return float(2 * crossing)


def worst_headroom(values):
    values = _finite(values, "headroom")
    if np.any(values <= 0):
        raise FitError("headroom must be positive")
    return float(values.max())


def helper_charge(skew, helper):
    """The phase-domain model's helper charge a cycle at each skew: zero inside the zone, then the
    step at the edge and the pump slope beyond it."""
    skew = _finite(np.atleast_1d(skew), "skew")
    low, high = helper["zone"]
    step_up, step_down = helper["charge_min"]
    current_up, current_down = helper["current"]
    late = np.where(skew > high, step_up + current_up * (skew - high), 0.0)
    early = np.where(skew < low, step_down + current_down * (low - skew), 0.0)
    return late - early


# handover

def handover_locks(zone, latency, period):
    """Where the sampling loop takes the skew from a handover at each end of the dead zone.

    The skew at a lock point is the divider latency plus whole oscillator periods, and the loop
    pulls to the nearest one. Returns (end, lock skew) for the low and high ends."""
    low, high = zone
    values = _finite([low, high, latency, period], "zone, latency and period", 4)
    if not low < high or not period > 0:
        raise FitError("the zone must have width and the period must be positive")
    return [(end, float(latency + period * np.round((end - latency) / period))) for end in values[:2]]


def handover_margin(zone, locks):
    """Smallest distance from a lock skew to the zone's edges, negative when one lies outside."""
    low, high = zone
    return float(min(min(lock - low, high - lock) for _, lock in locks))


def bank_offset(freqs, target, side):
    """Shift of the whole bank that leaves the nearest code a quarter step "slow" or "fast" of the target."""
    freqs = _finite(freqs, "frequencies", 2)
    if side not in ("slow", "fast"):
        raise FitError(f"side {side!r} is neither slow nor fast")
    nearest = int(np.argmin(np.abs(freqs - target)))
    step = float(np.mean(np.abs(np.diff(freqs))))
    return target + (0.25 if side == "fast" else -0.25) * step - freqs[nearest]


def helper_after(t, charge, enable, ref, start, cycles):
    """Cycles with helper charge over CYCLES reference cycles from START: (would fire, delivered).

    The model's charge holds through the high half of ref, so each cycle is read in its middle."""
    t, charge = wf._trace(t, charge)
    _, enable = wf._trace(t, enable)
    _, ref = wf._trace(t, ref)
    rising = wf.crossings(t, ref, 0.5)
    rising = rising[rising >= start]
    if rising.size < cycles + 1:
        raise FitError(f"{rising.size} reference cycles after the start, {cycles} needed")
    middle = rising[:cycles] + 0.25 * np.diff(rising[:cycles + 1])
    fired = np.abs(np.interp(middle, t, charge)) > 0
    delivered = fired & (np.interp(middle, t, enable) > 0.5)
    return int(fired.sum()), int(delivered.sum())
