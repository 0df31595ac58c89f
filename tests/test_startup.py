import numpy as np
import pytest

from diasp import startup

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


# synthetic bias bench records: en from 20 ns at 1.71 V, the bench's 0.2 ns steps to 2 us

BENCH_SUPPLY = 1.71
EN_DELAY = 20e-9
EN_RISE = 375e-12
# en crosses half supply halfway up its ramp
EN_EDGE = EN_DELAY + EN_RISE / 2
LEAKAGE = 0.86e-9
DESIGN = 10e-6
# (final, delay after the en edge, time constant) of each line of a bias cell that starts
STARTS = {"in": (7.85e-6, 40e-9, 10e-9), "ip": (7.74e-6, 30e-9, 15e-9)}


def bias_record(lines):
    """The bench's record of en and the mirror lines. Each line (name: (final, delay, tau)) carries
    LEAKAGE until its delay after the en edge and then rises to its final value with tau, and a line
    given as None never rises."""
    t = np.arange(0, 2e-6 + 1e-13, 0.2e-9)
    wave = {"time": t, "v(en)": BENCH_SUPPLY * np.clip((t - EN_DELAY) / EN_RISE, 0, 1)}
    for name, line in lines.items():
        if line is None:
            wave[name] = np.full_like(t, LEAKAGE)
        else:
            final, delay, tau = line
            wave[name] = LEAKAGE + charging(t, final - LEAKAGE, tau, EN_EDGE + delay)
    return wave


def bench_figures(wave, names):
    """Off current, finals and start-up as the bias bench takes them, over the lines in NAMES order."""
    t = wave["time"]
    lines = {name: wave[name] for name in names}
    off = max(startup.off_current(t, current, EN_DELAY) for current in lines.values())
    finals = {name: startup.final_value(t, current, WINDOW) for name, current in lines.items()}
    startup.check_running(finals, DESIGN, 0.5, 2.0)
    return off, finals, startup.startup_time(t, wave["v(en)"], lines, BENCH_SUPPLY, WINDOW)


@pytest.mark.parametrize("names", [("in", "ip"), ("ip", "in")])
def test_started_record_gives_its_later_line(names):
    # in settles 40 + 10 ln 100 = 86.1 ns after the en edge and ip 30 + 15 ln 100 = 99.1 ns
    wave = bias_record(STARTS)
    assert startup.enable_edge(wave["time"], wave["v(en)"], BENCH_SUPPLY) == pytest.approx(EN_EDGE, abs=1e-12)
    off, finals, start = bench_figures(wave, names)
    assert off == pytest.approx(LEAKAGE, rel=1e-9)
    assert finals == {"in": pytest.approx(7.85e-6, rel=1e-6), "ip": pytest.approx(7.74e-6, rel=1e-6)}
    assert start == pytest.approx(30e-9 + 15e-9 * np.log(100), rel=1e-3)


@pytest.mark.parametrize("stuck", [("in", "ip"), ("ip",), ("in",)])
def test_stuck_record_fails(stuck):
    # a line that never rises settles at its leakage, far below half the design current
    wave = bias_record({name: None if name in stuck else STARTS[name] for name in ("in", "ip")})
    with pytest.raises(ValueError, match=f"did not start: {stuck[0]} settles at 8.6e-10"):
        bench_figures(wave, ("in", "ip"))
    with pytest.raises(ValueError, match=f"{stuck[0]} had settled before en rose"):
        startup.startup_time(wave["time"], wave["v(en)"], {name: wave[name] for name in ("in", "ip")}, BENCH_SUPPLY,
                             WINDOW)
