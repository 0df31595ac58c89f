from pathlib import Path

import numpy as np
import pytest

from diasp import startup

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
EDGE = 20e-9
WINDOW = 50e-9


def enable(t, edge=EDGE, rising=True):
    high = t >= edge
    return np.where(high == rising, SUPPLY, 0.0)


def charging(t, final, tau, start=EDGE):
    return np.where(t > start, final * (1 - np.exp(-(t - start) / tau)), 0.0)


@pytest.fixture
def t():
    return np.linspace(0, 1e-6, 5001)


def load(name):
    path = CASES / name
    with open(path) as handle:
        handle.readline()
        names = handle.readline().lstrip("# ").split()
    data = np.loadtxt(path)
    return {n: data[:, i] for i, n in enumerate(names)}


# settle time

def test_exponential_settles_at_tau_ln100(t):
    tau = 30e-9
    settled = startup.settle_time(t, charging(t, 10e-6, tau), WINDOW)
    assert settled - EDGE == pytest.approx(tau * np.log(100), rel=0.005)


def test_falling_exponential_settles_the_same(t):
    tau = 30e-9
    falling = 20e-6 - charging(t, 10e-6, tau)
    settled = startup.settle_time(t, falling, WINDOW)
    assert settled - EDGE == pytest.approx(tau * np.log(100), rel=0.005)


def test_tolerance_sets_the_band(t):
    tau = 30e-9
    settled = startup.settle_time(t, charging(t, 10e-6, tau), WINDOW, tolerance=0.1)
    assert settled - EDGE == pytest.approx(tau * np.log(10), rel=0.005)


def test_ramp_never_settles(t):
    with pytest.raises(ValueError, match="never settles"):
        startup.settle_time(t, 1e-6 + 10e-6 * t / t[-1], WINDOW)


def test_late_settling_raises(t):
    with pytest.raises(ValueError, match="within the record"):
        startup.settle_time(t, charging(t, 10e-6, 30e-9, start=600e-9), WINDOW)


def test_ringing_never_settles(t):
    ringing = 10e-6 * (1 + 0.05 * np.sin(2 * np.pi * t / 40e-9))
    with pytest.raises(ValueError, match="never settles"):
        startup.settle_time(t, ringing, WINDOW)


def test_slow_tail_never_settles(t):
    with pytest.raises(ValueError, match="never settles"):
        startup.settle_time(t, charging(t, 10e-6, 300e-9), WINDOW)


def test_zero_final_raises(t):
    with pytest.raises(ValueError, match="zero"):
        startup.settle_time(t, np.zeros_like(t), WINDOW)


@pytest.mark.parametrize("window", [0.0, -1e-9, np.nan, 2e-6])
def test_bad_window_raises(t, window):
    with pytest.raises(ValueError):
        startup.settle_time(t, charging(t, 10e-6, 30e-9), window)


def test_garbled_record_raises(t):
    current = charging(t, 10e-6, 30e-9)
    current[3000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        startup.settle_time(t, current, WINDOW)
    with pytest.raises(ValueError, match="points"):
        startup.settle_time(t, current[:-1], WINDOW)
    with pytest.raises(ValueError, match="increasing"):
        startup.settle_time(t[::-1], charging(t, 10e-6, 30e-9), WINDOW)


# enable edge and start-up

def test_startup_counts_from_the_rising_edge(t):
    tau = 30e-9
    edge = 100e-9
    en = enable(t, edge)
    assert startup.enable_edge(t, en, SUPPLY) == pytest.approx(edge, abs=0.2e-9)
    start = startup.startup_time(t, en, {"in": charging(t, 10e-6, tau, edge)}, SUPPLY, WINDOW)
    assert start == pytest.approx(tau * np.log(100), rel=0.01)


def test_falling_enable_raises(t):
    with pytest.raises(ValueError, match="0 rising and 1 falling"):
        startup.enable_edge(t, enable(t, rising=False), SUPPLY)


def test_enable_pulse_raises(t):
    pulse = enable(t) - enable(t, 500e-9)
    with pytest.raises(ValueError, match="1 rising and 1 falling"):
        startup.enable_edge(t, pulse, SUPPLY)


def test_enable_at_wrong_supply_raises(t):
    with pytest.raises(ValueError, match="0 rising"):
        startup.enable_edge(t, enable(t), 2 * SUPPLY + 0.1)
    with pytest.raises(ValueError, match="supply"):
        startup.enable_edge(t, enable(t), 0.0)


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_startup_takes_the_later_line(t, order):
    lines = {"fast": charging(t, 10e-6, 10e-9), "slow": charging(t, -10e-6, 40e-9)}
    currents = {name: lines[name] for name in order}
    start = startup.startup_time(t, enable(t), currents, SUPPLY, WINDOW)
    assert start == pytest.approx(40e-9 * np.log(100), rel=0.01)


def test_current_settled_before_enable_raises(t):
    with pytest.raises(ValueError, match="before en rose"):
        startup.startup_time(t, enable(t), {"in": np.full_like(t, 10e-6)}, SUPPLY, WINDOW)


def test_no_currents_raises(t):
    with pytest.raises(ValueError, match="no currents"):
        startup.startup_time(t, enable(t), {}, SUPPLY, WINDOW)


# off current

def test_off_current_takes_the_largest_magnitude(t):
    current = charging(t, 10e-6, 30e-9)
    current[10] = -3e-9
    current[20] = 2e-9
    assert startup.off_current(t, current, EDGE) == pytest.approx(3e-9)


def test_off_current_needs_samples(t):
    with pytest.raises(ValueError, match="fewer than 2"):
        startup.off_current(t, t, 0.0)


# running state

def test_running_state_passes():
    startup.check_running({"in": 7.8e-6, "ip": 15.8e-6}, 10e-6, 0.5, 2.0)


@pytest.mark.parametrize("finals", [{"in": 0.51e-6, "ip": 10e-6}, {"in": 10e-6, "ip": 0.51e-6},
                                    {"in": 10e-6, "ip": 21e-6}, {"in": 10e-6, "ip": -10e-6}])
def test_wrong_state_raises(finals):
    with pytest.raises(ValueError, match="did not start"):
        startup.check_running(finals, 10e-6, 0.5, 2.0)


@pytest.mark.parametrize("design, low, high", [(0.0, 0.5, 2.0), (10e-6, 2.0, 0.5), (10e-6, 1.2, 2.0)])
def test_bad_running_bounds_raise(design, low, high):
    with pytest.raises(ValueError):
        startup.check_running({"in": 10e-6}, design, low, high)


def test_missing_or_garbled_finals_raise():
    with pytest.raises(ValueError, match="no final"):
        startup.check_running({}, 10e-6, 0.5, 2.0)
    with pytest.raises(ValueError, match="not finite"):
        startup.check_running({"in": np.nan}, 10e-6, 0.5, 2.0)


def test_released_kick_passes_and_live_kick_raises():
    startup.check_released(20e-12, 20e-6, 0.01)
    startup.check_released(-20e-12, 20e-6, 0.01)
    with pytest.raises(ValueError, match="still injects"):
        startup.check_released(0.3e-6, 20e-6, 0.01)
    with pytest.raises(ValueError, match="still injects"):
        startup.check_released(-0.3e-6, 20e-6, 0.01)
    with pytest.raises(ValueError):
        startup.check_released(np.nan, 20e-6, 0.01)


# recorded bench runs at tt, -40 C and 1.71 V

def finals(wave):
    return {name: startup.final_value(wave["time"], wave[name], WINDOW) for name in ("in", "ip")}


def test_stuck_first_cut_fails():
    wave = load("bias_stuck.dat")
    with pytest.raises(ValueError, match="did not start"):
        startup.check_running(finals(wave), 10e-6, 0.5, 2.0)


def test_repaired_start_passes():
    wave = load("bias_start.dat")
    values = finals(wave)
    startup.check_running(values, 10e-6, 0.5, 2.0)
    assert values["in"] == pytest.approx(7.85e-6, rel=0.01)
    assert values["ip"] == pytest.approx(7.74e-6, rel=0.01)
    lines = {name: wave[name] for name in ("in", "ip")}
    start = startup.startup_time(wave["time"], wave["v(en)"], lines, 1.71, WINDOW)
    assert 90e-9 < start < 110e-9
