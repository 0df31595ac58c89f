"""Tank swing cycle by cycle, to tell a settled start from one still growing or decaying."""

import numpy as np

from diasp import waveform as wf


def cycle_amplitudes(t, vdiff, t_start, t_stop):
    """Half the peak-to-peak differential swing of each whole cycle between rising zero crossings in the window."""
    t, vdiff = wf._trace(t, vdiff)
    if not (np.isfinite(t_start) and np.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError("window must be finite with t_stop after t_start")
    edges = wf.crossings(t, vdiff, 0.0, rising=True)
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size < 2:
        raise ValueError(f"only {edges.size} rising crossings in the window")
    amplitudes = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = (t >= begin) & (t <= end)
        if np.count_nonzero(inside) < 8:
            raise ValueError(f"a cycle at {begin:.4g} s holds fewer than 8 points")
        amplitudes.append(0.5 * (vdiff[inside].max() - vdiff[inside].min()))
    return np.array(amplitudes)


def settled_amplitude(t, vdiff, t_stop, period, cycles=8, tolerance=0.03):
    """Mean swing over the last CYCLES whole cycles before T_STOP; raises unless they lie within TOLERANCE of it.

    A tank still growing from a small kick or decaying from a large one spreads its last cycles
    by more than a settled one, whose swing moves only with the sampler's load.
    """
    if not (np.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} must be finite and positive")
    if cycles < 2:
        raise ValueError("need at least 2 cycles")
    amplitudes = cycle_amplitudes(t, vdiff, t_stop - (cycles + 1.5) * period, t_stop)[-cycles:]
    if amplitudes.size < cycles:
        raise ValueError(f"only {amplitudes.size} whole cycles before {t_stop:.4g} s")
    mean = float(np.mean(amplitudes))
    if mean <= 0:
        raise ValueError("no tank swing")
    spread = float(np.ptp(amplitudes)) / mean
    if spread > tolerance:
        raise ValueError(f"tank not settled before {t_stop * 1e9:.2f} ns: swing {amplitudes.min():.4f} to "
                         f"{amplitudes.max():.4f} V over its last {cycles} cycles ({spread * 100:.1f} %)")
    return mean
