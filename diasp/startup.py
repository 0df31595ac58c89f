"""Bias start-up measurements: enable edge, settling and the running state."""

import numpy as np

from diasp.waveform import _trace, crossings


def _positive(value, name):
    if not (np.isscalar(value) and np.isfinite(value) and value > 0):
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def enable_edge(t, en, supply):
    """Time of the one rising edge of en through half supply; en must not fall again."""
    supply = _positive(supply, "supply")
    rising = crossings(t, en, supply / 2, rising=True)
    falling = crossings(t, en, supply / 2, rising=False)
    if rising.size != 1 or falling.size != 0:
        raise ValueError(f"en has {rising.size} rising and {falling.size} falling edges, expected one rising")
    return rising[0]


def final_value(t, value, window):
    """Mean of value over the last window of the record."""
    t, value = _trace(t, value)
    window = _positive(window, "window")
    if t[-1] - window <= t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:g} s is not longer than the window of {window:g} s")
    last = t >= t[-1] - window
    if np.count_nonzero(last) < 2:
        raise ValueError("fewer than 2 samples in the final window")
    return float(np.mean(value[last]))


def settle_time(t, value, window, tolerance=0.01):
    """First time after which value stays within tolerance of its final value.

    The whole final window must lie inside the band, and the record must stay settled at
    least as long as it took to settle. A slow tail that drifts less than the band across
    the last part of the record would otherwise pass while still far from its final value.
    """
    t, value = _trace(t, value)
    tolerance = _positive(tolerance, "tolerance")
    final = final_value(t, value, window)
    if final == 0:
        raise ValueError("final value is zero, no band to settle into")

    excess = np.abs(value - final) - tolerance * abs(final)
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return t[0]
    last = outside[-1]
    if t[last] >= t[-1] - window:
        raise ValueError(f"never settles: {excess[last] / abs(final):.3g} beyond the band at {t[last]:g} s")

    # Interpolate where the excess falls through zero
    t0, t1 = t[last], t[last + 1]
    e0, e1 = excess[last], excess[last + 1]
    settled = t0 + e0 * (t1 - t0) / (e0 - e1)
    if t[-1] - settled < settled - t[0]:
        raise ValueError(f"never settles within the record: in the band only from {settled:g} s of {t[-1]:g} s")
    return settled


def startup_time(t, en, currents, supply, window, tolerance=0.01):
    """Time from the enable edge until the last of currents (name: values) has settled."""
    if not currents:
        raise ValueError("no currents given")
    edge = enable_edge(t, en, supply)
    latest = None
    for name, current in currents.items():
        settled = settle_time(t, current, window, tolerance)
        if settled <= edge:
            raise ValueError(f"{name} had settled before en rose")
        latest = settled if latest is None else max(latest, settled)
    return latest - edge


def off_current(t, current, until):
    """Largest magnitude of current before until, while en is still low."""
    t, current = _trace(t, current)
    before = t < until
    if np.count_nonzero(before) < 2:
        raise ValueError(f"fewer than 2 samples before {until:g} s")
    return float(np.max(np.abs(current[before])))


def check_running(finals, design, low, high):
    """Raise unless every final current (name: value) lies within low to high times design.

    A beta multiplier that settles far from its design current sits in a wrong stable
    state, which is a start-up failure however quickly it got there.
    """
    design = _positive(design, "design current")
    low = _positive(low, "low")
    high = _positive(high, "high")
    if not low < 1 < high:
        raise ValueError(f"bounds {low:g} to {high:g} must bracket 1")
    if not finals:
        raise ValueError("no final currents given")
    for name, value in finals.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        if not low * design <= value <= high * design:
            raise ValueError(f"did not start: {name} settles at {value:g} A against a design current of {design:g} A")


def check_released(kick, core, fraction):
    """Raise unless the start-up device carries under fraction of the core current once running."""
    core = _positive(core, "core current")
    fraction = _positive(fraction, "fraction")
    if not np.isfinite(kick):
        raise ValueError("kick current is not finite")
    if abs(kick) > fraction * core:
        raise ValueError(f"start-up still injects {kick:g} A into a core branch of {core:g} A")
