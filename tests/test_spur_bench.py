import re

import pytest

from benches import spur

STATE = {"vcm": 0.82, "tail": 0.33, "peak": 0.69, "amp": 0.80, "amplitude": 1.05, "frequency": 3.2e9}


def test_staircase_opens_each_window_after_the_start_and_the_step():
    pwl, windows, steps, stop = spur.pr.staircase([0.8, 0.9], 20e-9)
    step_end = 40e-9 + spur.pr.STEP_RAMP
    assert windows[0] == pytest.approx((20e-9, 40e-9))
    assert windows[1][0] == pytest.approx(step_end + spur.pr.STEP_SETTLE)
    assert windows[1][1] - windows[1][0] == pytest.approx(spur.pr.WINDOW)
    assert steps == [pytest.approx((40e-9, windows[1][1], 0.1))]
    assert stop == pytest.approx(windows[1][1] + 0.1e-9)
    assert pwl.startswith("0 0.800000 4e-08 0.800000 ")
    assert pwl.endswith(" 0.900000")


def test_staircase_of_one_level_has_no_step():
    _, windows, steps, _ = spur.pr.staircase([0.85], 20e-9)
    assert len(windows) == 1 and steps == []


def test_a_settled_start_holds_every_slow_node():
    lines = spur.start_lines(STATE, 1.2e-9)
    ic = dict(re.findall(r"v\(([^)]+)\)=(\S+)", lines))
    assert float(ic["vco_p"]) == float(ic["vco_n"]) == pytest.approx(0.82)
    assert float(ic[spur.TAIL]) == pytest.approx(0.33)
    assert float(ic["xpeak.peak"]) == pytest.approx(0.69)
    assert float(ic["amp"]) == pytest.approx(0.80)


def test_a_start_from_rest_has_no_initial_condition():
    assert ".ic" not in spur.start_lines(None, 1.2e-9)


def test_a_state_without_a_slow_node_fails():
    state = dict(STATE)
    del state["amp"]
    with pytest.raises(KeyError):
        spur.start_lines(state, 1.2e-9)


def test_the_ripple_run_starts_at_the_lock_points_settled_tank():
    lock = {"settled": STATE, "inductance": 1.2e-9}
    lines = spur.tank_start(lock)
    ic = dict(re.findall(r"v\(([^)]+)\)=(\S+)", lines))
    assert float(ic["vco_p"]) == float(ic["vco_n"]) == pytest.approx(0.82)
    assert float(ic[spur.TAIL]) == pytest.approx(0.33)
    current = float(re.search(r"^Ikick vco_n vco_p PULSE\(0 (\S+) ", lines, re.M).group(1))
    charge = spur.tankstart.kick_charge(1.2e-9, 3.2e9, 1.05)
    assert current * (spur.sr.KICK_WIDTH + spur.sr.KICK_EDGE) == pytest.approx(charge, rel=1e-4)
