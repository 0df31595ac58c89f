import numpy as np
import pytest

from diasp import waveform

F_OSC = 3.2e9
PERIOD = 1 / F_OSC
PHASE = 0.7


def uneven_sine(f=F_OSC, phase=PHASE, stop=20e-9, points=40000, seed=3):
    rng = np.random.default_rng(seed)
    t = np.sort(rng.uniform(0, stop, points))
    return t, np.sin(2 * np.pi * f * t + phase)


def expected_rising(f=F_OSC, phase=PHASE, stop=20e-9, level=0.0):
    offset = (np.arcsin(level) - phase) / (2 * np.pi)
    k = np.arange(np.ceil(-offset), np.floor(stop * f - offset) + 1)
    return (k + offset) / f


# crossings

def test_rising_crossings_of_uneven_sine():
    t, v = uneven_sine()
    found = waveform.crossings(t, v)
    expected = expected_rising()
    expected = expected[(expected > t[0]) & (expected < t[-1])]
    assert found.size == expected.size
    assert np.max(np.abs(found - expected)) < 0.05e-12


def test_falling_crossings_lie_half_a_period_off():
    t, v = uneven_sine()
    rising = waveform.crossings(t, v)
    falling = waveform.crossings(t, v, rising=False)
    first = falling[falling > rising[0]][0]
    assert first - rising[0] == pytest.approx(PERIOD / 2, abs=0.05e-12)


def test_crossings_at_a_level():
    t, v = uneven_sine()
    found = waveform.crossings(t, v, level=0.5)
    expected = expected_rising(level=0.5)
    expected = expected[(expected > t[0]) & (expected < t[-1])]
    assert found.size == expected.size
    assert np.max(np.abs(found - expected)) < 0.2e-12


def test_sample_on_the_level_is_found_once():
    found = waveform.crossings([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0])
    assert list(found) == [1.0]


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.inf, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 2.0]),
    ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, -1.0]),
])
def test_crossings_reject_garbled_input(t, v):
    with pytest.raises(ValueError):
        waveform.crossings(t, v)


# frequency

def test_frequency_track_of_sine():
    t, v = uneven_sine()
    t_mid, f = waveform.frequency_track(t, v)
    assert np.allclose(f, F_OSC, rtol=1e-4)
    edges = waveform.crossings(t, v)
    assert np.allclose(t_mid, 0.5 * (edges[:-1] + edges[1:]), rtol=0, atol=1e-15)


def test_frequency_track_places_each_period_at_its_midpoint():
    f0, slope, stop = 1e9, 1e16, 100e-9
    t = np.linspace(0, stop, 400001)
    v = np.sin(2 * np.pi * (f0 * t + 0.5 * slope * t**2))
    t_mid, f = waveform.frequency_track(t, v)
    assert np.allclose(f, f0 + slope * t_mid, rtol=2e-5)


def test_frequency_track_needs_two_crossings():
    t = np.linspace(0, 1.5 * PERIOD, 100)
    with pytest.raises(ValueError):
        waveform.frequency_track(t, np.sin(2 * np.pi * F_OSC * t + 1.0))


def test_mean_frequency_over_window():
    t, v = uneven_sine(f=3.136e9)
    assert waveform.mean_frequency(t, v, 2e-9, 18e-9) == pytest.approx(3.136e9, rel=1e-5)


def test_mean_frequency_needs_three_crossings():
    t, v = uneven_sine()
    with pytest.raises(ValueError):
        waveform.mean_frequency(t, v, 5e-9, 5e-9 + 1.5 * PERIOD)
    with pytest.raises(ValueError):
        waveform.mean_frequency(t, v, 10e-9, 5e-9)


# phase error

def test_phase_error_sign_follows_the_oscillator():
    t_rising = np.arange(200) * PERIOD
    t_sample = np.arange(5) * 32 * PERIOD + 2 * PERIOD
    leading = waveform.phase_errors(t_sample + 5e-12, t_rising)
    lagging = waveform.phase_errors(t_sample - 5e-12, t_rising)
    assert np.allclose(leading, 5e-12, atol=1e-16)
    assert np.allclose(lagging, -5e-12, atol=1e-16)


def test_phase_error_takes_the_nearest_crossing():
    t_rising = np.arange(40) * PERIOD
    errors = waveform.phase_errors([10.4 * PERIOD, 20.6 * PERIOD], t_rising)
    assert errors == pytest.approx([0.4 * PERIOD, -0.4 * PERIOD], abs=1e-16)


@pytest.mark.parametrize("t_sample", [
    [60 * PERIOD],
    [-5 * PERIOD],
    [20.5 * PERIOD],
    [np.nan],
    [],
])
def test_phase_error_rejects_sample_without_crossing(t_sample):
    t_rising = np.concatenate([np.arange(18), np.arange(23, 40)]) * PERIOD
    with pytest.raises(ValueError):
        waveform.phase_errors(t_sample, t_rising)


def test_phase_error_rejects_garbled_crossings():
    with pytest.raises(ValueError):
        waveform.phase_errors([1e-9], [0.0])
    with pytest.raises(ValueError):
        waveform.phase_errors([1e-9], [0.0, 2e-9, 1e-9])


# sampling instant

def test_sampling_instants_pick_the_gate_direction():
    t = np.array([0.0, 1.0, 1.2, 5.0, 5.2, 10.0, 11.0, 11.2, 15.0, 15.2, 20.0]) * 1e-9
    gate = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
    threshold = 0.45
    falling = waveform.sampling_instants(t, gate, threshold, falling=True)
    rising = waveform.sampling_instants(t, gate, threshold)
    assert falling == pytest.approx([5.15e-9, 15.15e-9], abs=1e-15)
    assert rising == pytest.approx([1.05e-9, 11.05e-9], abs=1e-15)


# counts

def test_window_counts_of_locked_and_offset_oscillator():
    t_ref = np.arange(6) * 10e-9
    for cycles in (32, 33):
        edges = np.arange(cycles * 6) * (10e-9 / cycles)
        counts = waveform.window_counts(edges, t_ref, 0.5 * 10e-9 / cycles)
        assert list(counts) == [cycles] * 5


def test_window_counts_close_the_start_and_open_the_end():
    counts = waveform.window_counts([1.0, 2.0, 3.0, 5.0], [0.0, 2.0, 4.0], 1.0)
    assert list(counts) == [2, 1]


def test_window_counts_need_two_instants():
    with pytest.raises(ValueError):
        waveform.window_counts([1.0, 2.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        waveform.window_counts([1.0, np.nan], [0.0, 3.0], 0.5)


def test_period_counts_per_divider_period():
    edges = np.arange(200) * 1.0
    assert list(waveform.period_counts(edges, [0.0, 32.0, 64.0, 97.0])) == [32, 32, 33]
    with pytest.raises(ValueError):
        waveform.period_counts(edges, [0.0])
    with pytest.raises(ValueError):
        waveform.period_counts(edges, [32.0, 0.0])


def test_full_swing_edges_skip_partial_swings():
    vdd = 1.8
    corners = [0.0, 1.8, 0.5, 1.8, 0.0, 1.8, 0.0, 1.2, 0.0, 1.8, 0.0]
    t = np.arange(len(corners)) * 1e-10
    edges = waveform.full_swing_edges(t, corners, vdd)

    # Rising through 1.44 V from 0 V takes 0.8 of a 100 ps ramp
    assert edges == pytest.approx(np.array([0.8, 4.8, 8.8]) * 1e-10, abs=1e-16)


def test_full_swing_edges_count_a_clock():
    t = np.linspace(0, 10e-9, 100001)
    v = 0.9 - 0.9 * np.cos(2 * np.pi * 3.2e9 * t)
    assert waveform.full_swing_edges(t, v, 1.8).size == 32
    assert waveform.full_swing_edges(t, 0.9 + 0.5 * (v - 0.9), 1.8).size == 0


def test_full_swing_edges_reject_bad_levels():
    with pytest.raises(ValueError):
        waveform.full_swing_edges([0.0, 1.0], [0.0, 1.8], 1.8, low=0.8, high=0.2)
    with pytest.raises(ValueError):
        waveform.full_swing_edges([0.0, 1.0], [0.0, 1.8], np.nan)


# power

def test_supply_power_integrates_uneven_samples():
    rng = np.random.default_rng(5)
    t = np.sort(np.concatenate([[0.0, 1e-6], rng.uniform(0, 1e-6, 200) ** 2 / 1e-6]))
    current = -10e-3 - 20e-3 * t / 1e-6
    assert waveform.supply_power(t, current, 1.8, 0.0, 1e-6) == pytest.approx(36e-3, rel=1e-9)
    assert waveform.supply_power(t, current, 1.8, 0.5e-6, 1e-6) == pytest.approx(45e-3, rel=1e-9)


def test_supply_power_rejects_swapped_sign():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        waveform.supply_power(t, np.full(11, 10e-3), 1.8, 0.0, 1e-6)


def test_supply_power_rejects_bad_window():
    t = np.linspace(0, 1e-6, 11)
    current = np.full(11, -10e-3)
    with pytest.raises(ValueError):
        waveform.supply_power(t, current, 1.8, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        waveform.supply_power(t, current[:-1], 1.8, 0.0, 1e-6)


# settling

@pytest.mark.parametrize("errors, expected", [
    ([50, 40, 9, 1, 1, 1, 1, 1, 1, 1, 1, 2], 9),
    ([50, 40, 1, 1, 1, 1, 1, 1, 1, 1, 2, -9], 9),
    ([50, 40, -7, 1, 1, 1, 1, 1, 1, 1, 1, 3], 7),
])
def test_settle_metric_takes_the_largest_late_error(errors, expected):
    assert waveform.settle_metric(np.array(errors) * 1e-12) == pytest.approx(expected * 1e-12, rel=1e-9, abs=0)


def test_settle_metric_rejects_short_or_garbled_input():
    with pytest.raises(ValueError):
        waveform.settle_metric([1.0] * 9)
    with pytest.raises(ValueError):
        waveform.settle_metric([1.0] * 9 + [np.nan])


def test_error_ratio_keeps_order_and_sign():
    assert waveform.error_ratio([50e-12, 20e-12, -10e-12]) == pytest.approx(-0.2)
    assert waveform.error_ratio([10e-12, 20e-12, 50e-12]) == pytest.approx(5.0)


def test_error_ratio_rejects_zero_start():
    with pytest.raises(ValueError):
        waveform.error_ratio([0.0, 1e-12])
    with pytest.raises(ValueError):
        waveform.error_ratio([1e-12])


# divided_counts

def divided_record(f=F_OSC, stop=40e-9, ratio=32, lost=None):
    edges = np.arange(1, int(stop * f)) / f
    div = edges[::ratio].copy()
    if lost is not None:
        edges = np.delete(edges, lost)
    return edges, div


def test_divided_counts_of_a_clean_divider():
    edges, div = divided_record()
    assert np.all(waveform.divided_counts(edges, div, PERIOD) == 32)


def test_divided_counts_survive_an_edge_on_a_crossing():
    edges, div = divided_record()
    jitter = np.where(np.arange(div.size) % 2 == 0, 0.1e-12, -0.1e-12)
    assert np.all(waveform.divided_counts(edges, div + jitter, PERIOD) == 32)


def test_divided_counts_show_a_lost_cycle():
    edges, div = divided_record(lost=40)
    counts = waveform.divided_counts(edges, div, PERIOD)
    assert sorted(set(counts.tolist())) == [31, 32]


def test_divided_counts_skip_a_period_past_the_last_edge():
    edges, div = divided_record()
    late = np.append(div, [div[-1] + 32 / F_OSC, div[-1] + 64 / F_OSC])
    assert late[-1] > edges[-1]
    counts = waveform.divided_counts(edges, late, PERIOD)
    assert counts.size == div.size - 1 and np.all(counts == 32)


def test_divided_counts_need_a_whole_period():
    edges, div = divided_record()
    with pytest.raises(ValueError):
        waveform.divided_counts(edges[:20], div[:2], PERIOD)


def test_divided_counts_reject_garbled_input():
    edges, div = divided_record()
    with pytest.raises(ValueError):
        waveform.divided_counts(edges, div[:1], PERIOD)
    with pytest.raises(ValueError):
        waveform.divided_counts(edges, div, 0.0)
    with pytest.raises(ValueError):
        waveform.divided_counts(edges[::-1], div, PERIOD)


# midway_shift

@pytest.mark.parametrize("delay", [20e-12, 140e-12, 290e-12])
def test_midway_shift_puts_the_window_between_edges(delay):
    instants = np.arange(1, 6) * 10e-9
    edges = np.arange(0, 60e-9, PERIOD) + delay
    shift = waveform.midway_shift(edges, instants, PERIOD)
    gap = np.mod(instants + shift - delay, PERIOD)
    assert np.allclose(gap, PERIOD / 2, atol=0.01e-12)


def test_midway_shift_of_edges_on_the_instants_is_half_a_period():
    instants = np.arange(1, 6) * 10e-9
    edges = np.arange(0, 60e-9, PERIOD)
    jitter = np.where(np.arange(edges.size) % 2 == 0, 0.1e-12, -0.1e-12)
    assert waveform.midway_shift(edges + jitter, instants, PERIOD) == pytest.approx(PERIOD / 2, abs=0.2e-12)


def test_midway_shift_rejects_garbled_input():
    with pytest.raises(ValueError):
        waveform.midway_shift(np.array([1e-9]), np.array([1e-9]), PERIOD)
    with pytest.raises(ValueError):
        waveform.midway_shift(np.arange(10) * PERIOD, np.array([1e-9]), -PERIOD)


# oscillator offset from the drift of the phase errors

def drifting_errors(offset, start=20e-12, cycles=5, fref=100e6, n=32):
    f = n * fref + offset
    tref = 1 / fref
    step = tref - n / f
    errors = start + step * np.arange(cycles)
    period = 1 / f
    return (errors + period / 2) % period - period / 2


@pytest.mark.parametrize("offset", [2e6, -2e6, 5e6, -7.5e6])
def test_frequency_offset_from_drift(offset):
    found = waveform.frequency_offset(drifting_errors(offset), 10e-9, 3.2e9)
    assert found == pytest.approx(offset, rel=0.01)


def test_frequency_offset_unwraps_a_period():
    errors = drifting_errors(6e6, start=140e-12)
    assert np.any(np.diff(errors) < 0)
    assert waveform.frequency_offset(errors, 10e-9, 3.2e9) == pytest.approx(6e6, rel=0.01)


def tank_error(f, instant, phase=0.0):
    """Sampling instant minus the nearest rising crossing of a tank at F started with PHASE cycles."""
    crossings = (np.arange(-2, f * instant + 3) - phase) / f
    return waveform.phase_errors(np.array([instant]), crossings)[0]


@pytest.mark.parametrize("offset", [1.5e6, -1.5e6, 0.4e6, -6e6])
def test_error_after_retune_matches_the_retuned_tank(offset):
    target, instant = 3.2e9, 40.3e-9
    measured = tank_error(target + offset, instant, phase=0.13)
    expected = tank_error(target, instant, phase=0.13)
    assert abs(measured - expected) > 2e-12
    assert waveform.error_after_retune(measured, instant, offset, target) == pytest.approx(expected, abs=0.05e-12)


@pytest.mark.parametrize("args", [(1e-12, 0.0, 1e6, 3.2e9), (np.nan, 4e-8, 1e6, 3.2e9), (200e-12, 4e-8, 1e6, 3.2e9),
                                  (1e-12, 4e-8, 1e6, -3.2e9)])
def test_error_after_retune_rejects_bad_inputs(args):
    with pytest.raises(ValueError):
        waveform.error_after_retune(*args)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12], [1e-12, np.nan, 3e-12], [[1e-12, 2e-12, 3e-12]]])
def test_frequency_offset_rejects_bad_records(errors):
    with pytest.raises(ValueError):
        waveform.frequency_offset(errors, 10e-9, 3.2e9)


# transition times

def trapezoid(rise=40e-12, fall=20e-12, high=1.8, period=1e-9, count=3, points=20001):
    """Pulses from 0 to HIGH with linear edges, high for half a period."""
    t = np.linspace(0, count * period, points)
    phase = t % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / fall, 0, 1)
    return t, high * (up - down)


def test_transition_times_of_linear_edges():
    t, v = trapezoid()
    rises = waveform.transition_times(t, v, 0.18, 1.62)
    falls = waveform.transition_times(t, v, 0.18, 1.62, rising=False)
    assert rises.size == 3 and falls.size == 3
    assert np.allclose(rises, 32e-12, atol=0.1e-12)
    assert np.allclose(falls, 16e-12, atol=0.1e-12)


def test_transition_times_skip_a_runt():
    t, v = trapezoid(count=2)
    v = np.where((t > 0.7e-9) & (t < 0.8e-9), 0.9, v)
    rises = waveform.transition_times(t, v, 0.18, 1.62)
    assert rises.size == 2
    assert np.allclose(rises, 32e-12, atol=0.1e-12)


@pytest.mark.parametrize("levels", [(1.62, 0.18), (0.9, 0.9), (np.nan, 1.62)])
def test_transition_times_reject_bad_levels(levels):
    t, v = trapezoid()
    with pytest.raises(ValueError):
        waveform.transition_times(t, v, *levels)


def test_transition_times_need_a_whole_transition():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        waveform.transition_times(t, np.full(t.size, 0.5), 0.18, 1.62)
    with pytest.raises(ValueError):
        waveform.transition_times(t[:1], np.zeros(1), 0.18, 1.62)
