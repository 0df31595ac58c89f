"""Phase-domain equations of the sampling loop and its frequency-locked helper."""

import numpy as np
from scipy.optimize import brentq, minimize_scalar

DIVIDE_RATIO = 32
F_LOW = 1.0
F_HIGH = 1e12


def _check(kpd, r, c1, c2, kvco):
    values = np.array([kpd, r, c1, c2, kvco], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("kpd, r, c1, c2 and kvco must be finite and positive")


def filter_impedance(f, r, c1, c2):
    """Transimpedance of R in series with C1, all in parallel with C2."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c_total = c1 + c2
    return (1 + s * r * c1) / (s * c_total * (1 + s * r * c1 * c2 / c_total))


def open_loop(f, kpd, r, c1, c2, kvco):
    """G = kpd * Z * 2 pi kvco / s."""
    _check(kpd, r, c1, c2, kvco)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return kpd * filter_impedance(f, r, c1, c2) * 2 * np.pi * kvco / s


def closed_loop(f, kpd, r, c1, c2, kvco):
    """H = G / (1 + G), reference phase to oscillator phase."""
    gain = open_loop(f, kpd, r, c1, c2, kvco)
    return gain / (1 + gain)


def _closed_db(f, *loop):
    return 20 * np.log10(np.abs(closed_loop(f, *loop)))


def _peak(*loop):
    grid = np.logspace(0, 12, 1201)
    start = int(np.argmax(_closed_db(grid, *loop)))
    low = np.log10(grid[max(start - 1, 0)])
    high = np.log10(grid[min(start + 1, grid.size - 1)])
    found = minimize_scalar(lambda x: -_closed_db(10**x, *loop), bounds=(low, high),
                            method="bounded", options={"xatol": 1e-10})
    return 10**found.x, -found.fun


def peaking_db(kpd, r, c1, c2, kvco):
    """Largest closed-loop gain in dB."""
    _check(kpd, r, c1, c2, kvco)
    return float(max(_peak(kpd, r, c1, c2, kvco)[1], 0.0))


def bandwidth_hz(kpd, r, c1, c2, kvco):
    """First frequency above the peak where |H| falls to -3 dB."""
    _check(kpd, r, c1, c2, kvco)
    loop = (kpd, r, c1, c2, kvco)
    f_peak = _peak(*loop)[0]
    level = 20 * np.log10(np.sqrt(0.5))

    grid = np.logspace(np.log10(f_peak), np.log10(F_HIGH), 2001)
    below = np.flatnonzero(_closed_db(grid, *loop) < level)
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point above the peak")
    index = below[0]
    return brentq(lambda f: _closed_db(f, *loop) - level, grid[index - 1], grid[index],
                  xtol=1e-6, rtol=1e-12)


def crossover_hz(kpd, r, c1, c2, kvco):
    """Frequency where |G| = 1."""
    _check(kpd, r, c1, c2, kvco)

    # |G| falls at 20 to 40 dB a decade everywhere, so the crossing is unique
    return brentq(lambda f: np.log(np.abs(open_loop(f, kpd, r, c1, c2, kvco))),
                  F_LOW, F_HIGH, xtol=1e-6, rtol=1e-12)


def phase_margin_deg(kpd, r, c1, c2, kvco):
    """180 degrees plus the phase of G at crossover."""
    f = crossover_hz(kpd, r, c1, c2, kvco)
    omega = 2 * np.pi * f

    # Summed from the factors, so the double integrator's -180 degrees never wraps
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    return float(np.degrees(np.arctan(omega * tau_zero) - np.arctan(omega * tau_pole)))


def helper_kpd(i_fll, n=DIVIDE_RATIO):
    """Three-state PFD gain per radian of oscillator phase.

    The PFD gives I/(2 pi) per radian of divided phase, and the divider scales
    oscillator phase down by N. The sampling loop has no divider, so its own
    kpd is already per radian of oscillator phase.
    """
    if not (np.isfinite(i_fll) and i_fll > 0 and n >= 1):
        raise ValueError("helper current must be positive and N at least 1")
    return i_fll / (2 * np.pi * n)


def helper_open_loop(f, i_fll, r, c1, c2, kvco, n=DIVIDE_RATIO):
    """Helper loop gain in oscillator phase."""
    return open_loop(f, helper_kpd(i_fll, n), r, c1, c2, kvco)


def helper_crossover_hz(i_fll, r, c1, c2, kvco, n=DIVIDE_RATIO):
    """Helper loop crossover."""
    return crossover_hz(helper_kpd(i_fll, n), r, c1, c2, kvco)


def helper_phase_margin_deg(i_fll, r, c1, c2, kvco, n=DIVIDE_RATIO):
    """Helper loop phase margin."""
    return phase_margin_deg(helper_kpd(i_fll, n), r, c1, c2, kvco)


def design_filter(crossover_hz, kpd, kvco, zero_ratio=6.0, pole_ratio=4.0):
    """R, C1 and C2 for a given crossover, zero at crossover/6 and pole at 4 x crossover."""
    if not all(np.isfinite(x) and x > 0 for x in (crossover_hz, kpd, kvco, zero_ratio, pole_ratio)):
        raise ValueError("crossover, kpd, kvco and the ratios must be finite and positive")
    omega = 2 * np.pi * crossover_hz

    # (C1 + C2) / C2 is the pole-to-zero ratio
    spread = zero_ratio * pole_ratio
    c_total = (kpd * 2 * np.pi * kvco / omega**2
               * np.sqrt(1 + zero_ratio**2) / np.sqrt(1 + 1 / pole_ratio**2))
    c2 = c_total / spread
    c1 = c_total - c2
    r = zero_ratio / (omega * c1)
    return r, c1, c2
