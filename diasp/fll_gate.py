"""Reference edges that pass fll_pfd's replica clock gate, and their delays."""

import numpy as np

from diasp import waveform as wf


def gated_delays(ref, core, passed):
    """Delay from each ref edge in PASSED (indices) to the one core edge before the next ref edge.

    Every other ref edge must reach the core with no edge at all, and a passed one with exactly one.
    """
    ref = wf._times(ref, "ref edges", 2)
    core = wf._times(core, "core edges", 0)
    passed = sorted(set(int(k) for k in passed))
    if not passed or passed[0] < 0 or passed[-1] >= ref.size:
        raise ValueError(f"passed edges {passed} do not index {ref.size} ref edges")
    if core.size and core[0] < ref[0]:
        raise ValueError("a core edge comes before the first ref edge")
    owner = np.searchsorted(ref, core, side="right") - 1
    delays = []
    for k in range(ref.size):
        found = core[owner == k]
        if k in passed:
            if found.size != 1:
                raise ValueError(f"ref edge {k} should pass once, reached the core {found.size} times")
            delays.append(found[0] - ref[k])
        elif found.size:
            raise ValueError(f"ref edge {k} should be gated, reached the core at {found[0]:.6g} s")
    return np.array(delays)


def first_edge_shift(delays):
    """First passed edge's delay less the settled delay of the last one: how far the gate moves it."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need at least two finite delays")
    return float(delays[0] - delays[-1])


def node_lag(sources, nodes, longest=1e-9):
    """Mean delay from each source edge to its edge at the node it drives through the bench's buffers."""
    sources = wf._times(sources, "source edges", 1)
    nodes = wf._times(nodes, "node edges", 1)
    if sources.size != nodes.size:
        raise ValueError(f"{sources.size} source edges against {nodes.size} node edges")
    lag = nodes - sources
    if np.any(lag <= 0) or np.any(lag > longest):
        raise ValueError(f"node edges lag their sources by {lag.min():.3g} to {lag.max():.3g} s")
    return float(np.mean(lag))
