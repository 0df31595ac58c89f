"""Phase-domain equations of the sampling loop and its frequency-locked helper."""

import numpy as np
from scipy.optimize import brentq, least_squares, minimize_scalar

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


GAIN_SPREAD = (0.8, 1.0, 1.2)
RC_SPREAD = (0.75, 1.0, 1.3)


def _capacitances(c_vctrl):
    values = np.atleast_1d(np.asarray(c_vctrl, dtype=float))
    if values.ndim != 1 or values.size == 0:
        raise ValueError("c_vctrl must list at least one capacitance")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("capacitances on vctrl must be finite and not negative")
    return values


def spread_loops(kpd, r, c1, c2_mim, c_vctrl, kvco, gains=GAIN_SPREAD, rcs=RC_SPREAD):
    """Every loop of the gain and RC spread, once for each capacitance vctrl adds to the MIM C2.

    The RC spread is applied once through R, where the bias holds the pump's gm*R so that kpd
    scales inversely, and once through the MIM capacitors alone, because the varactor does not
    follow the MIM corner. Each item is (case, loop) with case = (c_vctrl, gain, rc, "r" or "c").
    """
    _check(kpd, r, c1, c2_mim, kvco)
    loops = []
    for c_added in _capacitances(c_vctrl):
        for gain in gains:
            for rc in rcs:
                if not (np.isfinite(gain) and gain > 0 and np.isfinite(rc) and rc > 0):
                    raise ValueError("gain and rc factors must be finite and positive")
                loops.append(((c_added, gain, rc, "r"),
                              dict(kpd=kpd * gain / rc, r=r * rc, c1=c1, c2=c2_mim + c_added, kvco=kvco)))
                loops.append(((c_added, gain, rc, "c"),
                              dict(kpd=kpd * gain, r=r, c1=c1 * rc, c2=c2_mim * rc + c_added, kvco=kvco)))
    return loops


def corner_loops(kpd, r, c1, c2_mim, c_vctrl, kvco, r_factor, c_factor, gains=GAIN_SPREAD):
    """The loops of one process corner: R and the MIM capacitors at their corner values, kpd
    following 1/R through the bias, and each capacitance vctrl adds at that corner."""
    _check(kpd, r, c1, c2_mim, kvco)
    if not all(np.isfinite(x) and x > 0 for x in (r_factor, c_factor)):
        raise ValueError("corner factors must be finite and positive")
    loops = []
    for c_added in _capacitances(c_vctrl):
        for gain in gains:
            if not (np.isfinite(gain) and gain > 0):
                raise ValueError("gain factors must be finite and positive")
            loops.append(((c_added, gain, r_factor * c_factor, "corner"),
                          dict(kpd=kpd * gain / r_factor, r=r * r_factor, c1=c1 * c_factor,
                               c2=c2_mim * c_factor + c_added, kvco=kvco)))
    return loops


def worst(loops):
    """Lowest and highest bandwidth, highest peaking and lowest phase margin, each with its case."""
    if not loops:
        raise ValueError("no loops to judge")
    rows = [(case, bandwidth_hz(**loop), peaking_db(**loop), phase_margin_deg(**loop)) for case, loop in loops]
    low = min(rows, key=lambda row: row[1])
    high = max(rows, key=lambda row: row[1])
    peak = max(rows, key=lambda row: row[2])
    margin = min(rows, key=lambda row: row[3])
    return dict(bandwidth_min=(low[1], low[0]), bandwidth_max=(high[1], high[0]),
                peaking_max=(peak[2], peak[0]), phase_margin_min=(margin[3], margin[0]))


def spread_figures(kpd, r, c1, c2_mim, c_vctrl, kvco, gains=GAIN_SPREAD, rcs=RC_SPREAD):
    """Worst figures over the gain and RC spread."""
    return worst(spread_loops(kpd, r, c1, c2_mim, c_vctrl, kvco, gains, rcs))


def budget_margin(figures, bandwidth=(2.36e6, 3.57e6), peaking=1.36):
    """Smallest relative distance of the spread's figures inside the budget (negative: outside)."""
    if not (0 < bandwidth[0] < bandwidth[1] and peaking > 0):
        raise ValueError("the bandwidth window must be ordered and positive and the peaking positive")
    return min(figures["bandwidth_min"][0] / bandwidth[0] - 1,
               1 - figures["bandwidth_max"][0] / bandwidth[1],
               1 - figures["peaking_max"][0] / peaking)


def filter_admittance(f, r, c1, c2):
    """Admittance of the filter seen from vctrl."""
    return 1 / filter_impedance(f, r, c1, c2)


def filter_from_admittance(f, y, tolerance=1e-3):
    """R, C1 and C2 that give the admittance y at the frequencies f (at least three, spread over
    the zero). The fit must reproduce every point within tolerance, or the record is not this filter."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or f.shape != y.shape or f.size < 3:
        raise ValueError("need at least three frequencies, each with one admittance")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y)) and np.all(f > 0)):
        raise ValueError("frequencies and admittances must be finite, frequencies positive")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must increase")
    omega = 2 * np.pi * f
    c_total = y.imag[0] / omega[0]
    c2 = y.imag[-1] / omega[-1]
    if not (c_total > c2 > 0 and y.real[-1] > 0):
        raise ValueError("the admittance is not that of a series RC beside a capacitor")
    guess = np.log([1 / y.real[-1], c_total - c2, c2])

    def residual(x):
        model = filter_admittance(f, *np.exp(x))
        error = (model - y) / np.abs(y)
        return np.concatenate((error.real, error.imag))

    found = least_squares(residual, guess, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if np.max(np.abs(residual(found.x))) > tolerance:
        raise ValueError("no R, C1 and C2 reproduce the admittance")
    r, c1, c2 = np.exp(found.x)
    return float(r), float(c1), float(c2)
