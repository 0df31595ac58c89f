import itertools

import numpy as np
import pytest

from diasp import loopcalc

MHZ = 1e6
FIRST_PLAN = dict(kpd=6e-6, r=5e3, c1=40e-12, c2=2.5e-12, kvco=100 * MHZ)
CHOSEN = dict(kpd=2.1e-6, r=10e3, c1=60e-12, c2=3e-12, kvco=100 * MHZ)


def spread(loop, gain, rc):
    # The bias holds the pump's gm*R, so scaling R scales the pump gain inversely
    return dict(loop, kpd=loop["kpd"] * gain / rc, r=loop["r"] * rc)


# equations

def test_open_loop_follows_the_double_integrator():
    f = 1e3
    c_total = CHOSEN["c1"] + CHOSEN["c2"]
    expected = CHOSEN["kpd"] * 2 * np.pi * CHOSEN["kvco"] / ((2 * np.pi * f) ** 2 * c_total)
    gain = loopcalc.open_loop(f, **CHOSEN)
    assert abs(gain) == pytest.approx(expected, rel=1e-4)
    assert np.real(gain) < 0


def test_closed_loop_passes_low_and_rejects_high():
    h = loopcalc.closed_loop(np.array([1e3, 1e9]), **CHOSEN)
    assert abs(h[0]) == pytest.approx(1, abs=1e-4)
    assert abs(h[1]) < 1e-3


def test_crossover_has_unit_gain():
    f = loopcalc.crossover_hz(**CHOSEN)
    assert abs(loopcalc.open_loop(f, **CHOSEN)) == pytest.approx(1, rel=1e-9)


def test_design_filter_places_zero_and_pole():
    r, c1, c2 = loopcalc.design_filter(2 * MHZ, 2.1e-6, 100 * MHZ)
    loop = dict(kpd=2.1e-6, r=r, c1=c1, c2=c2, kvco=100 * MHZ)
    assert loopcalc.crossover_hz(**loop) == pytest.approx(2 * MHZ, rel=1e-6)
    assert 1 / (2 * np.pi * r * c1) == pytest.approx(2 * MHZ / 6, rel=1e-9)
    assert (c1 + c2) / (2 * np.pi * r * c1 * c2) == pytest.approx(8 * MHZ, rel=1e-9)

    # A zero at fc/6 and a pole at 4 fc leave atan(6) - atan(1/4) of margin
    expected = np.degrees(np.arctan(6) - np.arctan(0.25))
    assert loopcalc.phase_margin_deg(**loop) == pytest.approx(expected, abs=1e-4)
    assert r == pytest.approx(10e3, rel=0.05)


def test_bandwidth_is_the_minus_three_db_point():
    f = loopcalc.bandwidth_hz(**CHOSEN)
    assert abs(loopcalc.closed_loop(f, **CHOSEN)) == pytest.approx(np.sqrt(0.5), rel=1e-9)
    assert abs(loopcalc.closed_loop(0.9 * f, **CHOSEN)) > np.sqrt(0.5)


def test_helper_gain_is_per_radian_of_oscillator_phase():
    assert loopcalc.helper_kpd(20e-6) == pytest.approx(20e-6 / (2 * np.pi * 32), rel=1e-12)
    assert loopcalc.helper_kpd(20e-6) == pytest.approx(0.1e-6, rel=0.01)


@pytest.mark.parametrize("name", ["kpd", "r", "c1", "c2", "kvco"])
def test_loop_rejects_bad_values(name):
    for value in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            loopcalc.bandwidth_hz(**dict(CHOSEN, **{name: value}))


# design review

def test_r1_first_plan_peaks():
    assert loopcalc.bandwidth_hz(**FIRST_PLAN) == pytest.approx(4.3 * MHZ, abs=0.05 * MHZ)
    assert 1.6 <= loopcalc.peaking_db(**FIRST_PLAN) <= 1.7


def test_r1_chosen_filter_holds_over_gain_and_rc():
    assert loopcalc.bandwidth_hz(**CHOSEN) == pytest.approx(3.0 * MHZ, abs=0.05 * MHZ)
    assert loopcalc.peaking_db(**CHOSEN) == pytest.approx(1.0, abs=0.05)

    for gain, rc in itertools.product((0.8, 1.0, 1.2), (0.75, 1.0, 1.3)):
        loop = spread(CHOSEN, gain, rc)
        bandwidth = loopcalc.bandwidth_hz(**loop)
        assert 2.36 * MHZ * 0.99 <= bandwidth <= 3.57 * MHZ * 1.01, (gain, rc)
        assert loopcalc.peaking_db(**loop) < 1.36, (gain, rc)


def test_r1_rc_spread_is_the_same_through_r_or_c():
    for rc in (0.75, 1.3):
        through_r = spread(CHOSEN, 1.0, rc)
        through_c = dict(CHOSEN, c1=CHOSEN["c1"] * rc, c2=CHOSEN["c2"] * rc)
        assert loopcalc.bandwidth_hz(**through_r) == pytest.approx(
            loopcalc.bandwidth_hz(**through_c), rel=1e-6)


def test_r1_untracked_pump_fails_at_low_gain_and_rc():
    loop = dict(CHOSEN, kpd=CHOSEN["kpd"] * 0.8, r=CHOSEN["r"] * 0.75)
    assert loopcalc.bandwidth_hz(**loop) < 2.25 * MHZ
    assert loopcalc.peaking_db(**loop) > 1.5


def test_r2_helper_margin():
    chosen = {k: CHOSEN[k] for k in ("r", "c1", "c2")}
    first = {k: FIRST_PLAN[k] for k in ("r", "c1", "c2")}

    for kvco in (60 * MHZ, 150 * MHZ):
        assert 0.5 * MHZ <= loopcalc.helper_crossover_hz(200e-6, kvco=kvco, **chosen) <= 1.5 * MHZ
        assert loopcalc.helper_phase_margin_deg(200e-6, kvco=kvco, **chosen) >= 55
    assert loopcalc.helper_crossover_hz(200e-6, kvco=100 * MHZ, **chosen) == pytest.approx(
        1 * MHZ, rel=0.1)

    # The first plan's 20 uA pump on its own filter sits below the zero
    slow = [loopcalc.helper_crossover_hz(20e-6, kvco=k, **first) for k in (60 * MHZ, 150 * MHZ)]
    margin = [loopcalc.helper_phase_margin_deg(20e-6, kvco=k, **first) for k in (60 * MHZ, 150 * MHZ)]
    assert slow == pytest.approx([0.15 * MHZ, 0.24 * MHZ], abs=0.005 * MHZ)
    assert margin == pytest.approx([10, 16], abs=0.5)
