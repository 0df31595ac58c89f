import numpy as np
import pytest

from diasp import fll_gate

PERIOD = 10e-9
REF = 2e-9 + PERIOD * np.arange(6)


def test_passed_edges_and_their_delays():
    core = REF[[3, 4]] + [722e-12, 720e-12]
    delays = fll_gate.gated_delays(REF, core, [3, 4])
    assert delays == pytest.approx([722e-12, 720e-12])
    assert fll_gate.first_edge_shift(delays) == pytest.approx(2e-12)
    assert fll_gate.first_edge_shift(delays[::-1]) == pytest.approx(-2e-12)


def test_a_gated_edge_that_passes_fails():
    core = REF[[2, 3, 4]] + 722e-12
    with pytest.raises(ValueError, match="edge 2 should be gated"):
        fll_gate.gated_delays(REF, core, [3, 4])


def test_a_passed_edge_that_is_lost_fails():
    with pytest.raises(ValueError, match="edge 3 should pass"):
        fll_gate.gated_delays(REF, REF[[4]] + 722e-12, [3, 4])


def test_a_doubled_edge_fails():
    core = np.sort(np.concatenate([REF[[3, 4]] + 722e-12, [REF[3] + 5e-9]]))
    with pytest.raises(ValueError, match="edge 3 should pass once"):
        fll_gate.gated_delays(REF, core, [3, 4])


@pytest.mark.parametrize("ref, core, passed", [
    (REF, [REF[0] - 1e-9, REF[4] + 722e-12], [4]),  # core edge before the first ref edge
    (REF, REF[[3, 4]] + 722e-12, [6]),             # index past the edges
    (REF, REF[[3, 4]] + 722e-12, []),              # nothing asked to pass
    (REF[::-1], REF[[3, 4]] + 722e-12, [3, 4]),    # garbled order
    (REF, [np.nan, REF[4]], [3, 4]),
])
def test_bad_input_fails(ref, core, passed):
    with pytest.raises(ValueError):
        fll_gate.gated_delays(ref, core, passed)


def test_shift_needs_two_delays():
    with pytest.raises(ValueError):
        fll_gate.first_edge_shift([722e-12])
    with pytest.raises(ValueError):
        fll_gate.first_edge_shift([np.nan, 722e-12])


def test_node_lag_either_way():
    assert fll_gate.node_lag(REF, REF + 40e-12) == pytest.approx(40e-12)
    assert fll_gate.node_lag(REF, REF + [40e-12, 42e-12, 40e-12, 42e-12, 40e-12, 42e-12]) == pytest.approx(41e-12)
    assert fll_gate.node_lag(REF, REF + 80e-12) == pytest.approx(2 * fll_gate.node_lag(REF, REF + 40e-12))


@pytest.mark.parametrize("nodes", [REF - 40e-12, REF[:-1] + 40e-12, REF + 2e-9, np.full(6, np.nan)])
def test_node_lag_bad_input_fails(nodes):
    with pytest.raises(ValueError):
        fll_gate.node_lag(REF, nodes)
