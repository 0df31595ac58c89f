"""Reference spur from the ripple on vctrl: harmonics over whole reference periods and narrowband FM."""

import numpy as np

from diasp import waveform

# grid points a reference period for the Fourier sums
GRID = 4096
# fewest trace points a period of the highest harmonic
MIN_POINTS = 8


def _positive(value, name):
    if value is None or not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return float(value)


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < minimum:
        raise ValueError(f"{name} must be a whole number of at least {minimum}, got {value!r}")
    return int(value)


def period_means(t, v, start, period, cycles):
    """Centres and means of v over CYCLES whole periods from START, and the uniform grid they come from."""
    t, v = waveform._trace(t, v)
    period = _positive(period, "period")
    cycles = _count(cycles, "cycles", 1)
    if start is None or not np.isfinite(start):
        raise ValueError(f"start must be finite, got {start!r}")
    stop = start + cycles * period
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s runs outside the record "
                         f"({t[0]:.6g} to {t[-1]:.6g} s)")
    grid = start + np.arange(cycles * GRID) * (period / GRID)
    values = np.interp(grid, t, v)
    centres = grid.reshape(cycles, GRID).mean(axis=1)
    means = values.reshape(cycles, GRID).mean(axis=1)
    return centres, means, grid, values


def detrended(t, v, start, period, cycles):
    """v on a uniform grid over CYCLES periods from START, less a trend through the per-period means.

    A polynomial trend of up to second order moves every per-period mean onto the same curve, give
    or take a constant, so a fit through the means takes the trend out and leaves the periodic
    ripple whole. The fit is a line over two periods and a parabola over three or more.
    """
    cycles = _count(cycles, "cycles", 2)
    centres, means, grid, values = period_means(t, v, start, period, cycles)
    trend = np.polynomial.Polynomial.fit(centres, means, min(cycles - 1, 2))
    return grid, values - trend(grid)


def harmonics(t, v, start, period, cycles, count=5):
    """Complex peak amplitudes of harmonics 1 to COUNT of v over CYCLES whole periods from START.

    The phase of each is taken from START, so two windows that start at the same point of their
    cycle can be subtracted."""
    count = _count(count, "count", 1)
    cycles = _count(cycles, "cycles", 2)
    _, ripple = detrended(t, v, start, period, cycles)
    t = np.asarray(t, dtype=float)
    inside = np.count_nonzero((t >= start) & (t <= start + cycles * period))
    if inside < MIN_POINTS * count * cycles:
        raise ValueError(f"{inside} trace points over {cycles} periods are too few for harmonic {count}")

    phase = np.exp(-2j * np.pi * np.arange(ripple.size) / GRID)
    return np.array([2 * np.mean(ripple * phase ** n) for n in range(1, count + 1)])


def sideband_dbc(kvco, amplitude, harmonic, fref):
    """Sideband of a ripple of peak AMPLITUDE at HARMONIC times FREF on vctrl, in dBc (narrowband FM).

    KVCO is the magnitude of the tuning slope in Hz/V. The FM index is kvco * amplitude / (n * fref)
    and each sideband is half of it."""
    kvco = _positive(kvco, "kvco")
    amplitude = _positive(amplitude, "amplitude")
    harmonic = _count(harmonic, "harmonic", 1)
    fref = _positive(fref, "fref")
    return float(20 * np.log10(kvco * amplitude / (2 * harmonic * fref)))


def worst(dbcs):
    """Index and value of the largest sideband."""
    if dbcs is None:
        raise ValueError("no sidebands")
    values = np.asarray(dbcs, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"sidebands must be finite numbers, got {dbcs!r}")
    index = int(np.argmax(values))
    return index, float(values[index])


def sawtooth_amplitude(current, capacitance, harmonic, fref):
    """Peak amplitude of harmonic n of the sawtooth that a steady CURRENT cut once a period leaves on CAPACITANCE."""
    if current is None or not np.isfinite(current):
        raise ValueError(f"current must be finite, got {current!r}")
    capacitance = _positive(capacitance, "capacitance")
    harmonic = _count(harmonic, "harmonic", 1)
    fref = _positive(fref, "fref")
    return float(abs(current) / (np.pi * harmonic * fref * capacitance))
