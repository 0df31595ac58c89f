import numpy as np
import pytest

from diasp import tankswing

F = 3.2e9
PERIOD = 1 / F


def tank(amplitude, cycles=40, steps=50, growth=0.0):
    """A tank swing sampled STEPS a cycle, its envelope growing by GROWTH a cycle (negative decays)."""
    t = np.arange(cycles * steps + 1) * PERIOD / steps + 0.13 * PERIOD
    envelope = amplitude * (1 + growth) ** (t / PERIOD)
    return t, envelope * np.sin(2 * np.pi * F * t)


# swing of each cycle

def test_cycle_swing_is_half_the_peak_to_peak():
    t, v = tank(0.9)
    swing = tankswing.cycle_amplitudes(t, v, t[0], t[-1])
    assert swing.size >= 38
    assert swing == pytest.approx(0.9, rel=3e-3)


def test_cycle_swing_follows_a_growing_envelope():
    t, v = tank(0.5, growth=0.05)
    swing = tankswing.cycle_amplitudes(t, v, t[0], t[-1])
    assert np.all(np.diff(swing) > 0)
    assert swing[-1] / swing[0] == pytest.approx(1.05 ** (swing.size - 1), rel=0.01)


def test_cycle_swing_fails_without_crossings():
    t, v = tank(0.9)
    with pytest.raises(ValueError):
        tankswing.cycle_amplitudes(t, v, t[0], t[0] + 0.5 * PERIOD)
    with pytest.raises(ValueError):
        tankswing.cycle_amplitudes(t, np.full_like(v, 0.4), t[0], t[-1])


# settling check

def test_settled_tank_gives_its_swing():
    t, v = tank(1.03)
    assert tankswing.settled_amplitude(t, v, t[-1], PERIOD) == pytest.approx(1.03, rel=3e-3)
    t, v = tank(0.45)
    assert tankswing.settled_amplitude(t, v, t[-1], PERIOD) == pytest.approx(0.45, rel=3e-3)


@pytest.mark.parametrize("growth", [0.01, -0.01])
def test_slow_drift_within_the_tolerance_passes(growth):
    t, v = tank(0.9, growth=growth * 0.25)
    end = 0.9 * (1 + growth * 0.25) ** (t[-1] / PERIOD)
    assert tankswing.settled_amplitude(t, v, t[-1], PERIOD) == pytest.approx(end, rel=0.02)


@pytest.mark.parametrize("growth", [0.01, -0.01])
def test_growing_or_decaying_tank_fails(growth):
    t, v = tank(0.9, growth=growth)
    with pytest.raises(ValueError, match="not settled"):
        tankswing.settled_amplitude(t, v, t[-1], PERIOD)


def test_only_the_last_cycles_are_judged():
    t, v = tank(0.9)
    early = t < 10 * PERIOD
    v = np.where(early, v * (0.3 + 0.07 * t / PERIOD), v)
    assert tankswing.settled_amplitude(t, v, t[-1], PERIOD) == pytest.approx(0.9, rel=3e-3)
    with pytest.raises(ValueError, match="not settled"):
        tankswing.settled_amplitude(t, v, 12 * PERIOD, PERIOD)


def test_settling_check_fails_on_a_garbled_input():
    t, v = tank(0.9)
    with pytest.raises(ValueError):
        tankswing.settled_amplitude(t, v, t[-1], 0.0)
    with pytest.raises(ValueError):
        tankswing.settled_amplitude(t, v, t[-1], np.nan)
    with pytest.raises(ValueError):
        tankswing.settled_amplitude(t, v, 4 * PERIOD, PERIOD)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        tankswing.settled_amplitude(t, bad, t[-1], PERIOD)
    with pytest.raises(ValueError):
        tankswing.settled_amplitude(t[:-1], v, t[-1], PERIOD)
