import importlib.util
from pathlib import Path

import numpy as np
import pytest

from diasp import window as win
from diasp.coldfit import FitError

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("phase_window_bench", ROOT / "benches" / "phase_window.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

PS = 1e-12
F = 3.2e9


def sine_level(amplitude, time):
    return amplitude * np.sin(2 * np.pi * F * time)


# held levels and readings

def test_held_levels_give_difference_and_common_mode():
    t = np.linspace(0, 10e-9, 1001)
    hold_p = 0.6 + 0.1 * (t > 5e-9)
    hold_n = 0.6 - 0.1 * (t > 5e-9)
    difference, common = win.held_levels(t, hold_p, hold_n, [2e-9, 8e-9])
    assert difference == pytest.approx([0.0, 0.2])
    assert common == pytest.approx([0.6, 0.6])


def test_held_levels_swapped_sides_change_sign():
    t = np.linspace(0, 10e-9, 101)
    difference, _ = win.held_levels(t, np.full_like(t, 0.5), np.full_like(t, 0.7), [5e-9])
    assert difference == pytest.approx([-0.2])


def test_read_outside_the_record_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(FitError):
        win.held_levels(t, t, t, [11e-9])
    with pytest.raises(FitError):
        win.readings(t, np.zeros_like(t), [11e-9], 1.8)


def test_readings_high_and_low():
    t = np.linspace(0, 4e-9, 401)
    signal = np.where((t > 1e-9) & (t < 3e-9), 1.8, 0.0)
    assert list(win.readings(t, signal, [0.5e-9, 2e-9, 3.5e-9], 1.8)) == [False, True, False]


def test_reading_between_the_rails_fails():
    t = np.linspace(0, 4e-9, 401)
    with pytest.raises(FitError):
        win.readings(t, np.full_like(t, 0.9), [2e-9], 1.8)


def test_garbled_record_fails():
    t = np.linspace(0, 4e-9, 401)
    signal = np.zeros_like(t)
    signal[200] = np.nan
    with pytest.raises(ValueError):
        win.readings(t, signal, [1e-9], 1.8)


# half-widths

def test_half_widths_of_a_known_window():
    amplitude = 1.1
    window = (-sine_level(amplitude, 15 * PS), sine_level(amplitude, 18 * PS))
    below, above = win.half_widths(window, amplitude, F)
    assert below == pytest.approx(15 * PS, rel=1e-9)
    assert above == pytest.approx(18 * PS, rel=1e-9)


def test_half_widths_scale_with_amplitude():
    window = (-0.33, 0.33)
    small = win.half_widths(window, 0.9, F)[1]
    large = win.half_widths(window, 1.8, F)[1]
    assert small > 1.9 * large


@pytest.mark.parametrize("window", [(0.1, 0.3), (-0.3, -0.1), (-0.3, np.nan)])
def test_window_without_zero_fails(window):
    with pytest.raises(FitError):
        win.half_widths(window, 1.0, F)


def test_window_reaching_the_amplitude_fails():
    with pytest.raises(FitError):
        win.half_widths((-1.0, 0.3), 1.0, F)


@pytest.mark.parametrize("tank", [(0.0, F), (1.0, 0.0), (-1.0, F)])
def test_tank_must_be_positive(tank):
    with pytest.raises(FitError):
        win.half_widths((-0.3, 0.3), *tank)


# widest

def test_widest_picks_the_worst_in_either_order():
    narrow, wide = (-0.30, 0.31), (-0.36, 0.32)
    small, large = (1.0, F), (1.2, F)
    expected = win.half_widths(wide, *small)[0]
    assert win.widest([narrow, wide], [small, large]) == pytest.approx(expected)
    assert win.widest([wide, narrow], [large, small]) == pytest.approx(expected)
    assert expected == pytest.approx(np.arcsin(0.36) / (2 * np.pi * F))


def test_widest_needs_a_window_and_a_tank():
    with pytest.raises(FitError):
        win.widest([], [(1.0, F)])
    with pytest.raises(FitError):
        win.widest([(-0.3, 0.3)], [])


# held sine

def test_held_levels_average_out_a_ripple():
    t = np.linspace(0, 10e-9, 20001)
    ripple = 0.025 * np.sin(2 * np.pi * F * t)
    difference, common = win.held_levels(t, 0.7 + ripple, 0.5 - ripple, [2e-9], span=3 / F)
    assert difference == pytest.approx([0.2], abs=1e-4)
    assert common == pytest.approx([0.6], abs=1e-4)


def test_held_sine_of_a_known_sample():
    errors = np.array([3, -3, 1, -1]) / 32 / F
    lag = 5 * PS
    held = 0.92 * np.sin(2 * np.pi * F * (errors - lag))
    amplitude, fitted_lag = win.held_sine(errors, held, F)
    assert amplitude == pytest.approx(0.92, rel=1e-6)
    assert fitted_lag == pytest.approx(lag, rel=1e-6)


def test_held_sine_falling_with_the_error_fails():
    errors = np.array([3, -3, 1, -1]) / 32 / F
    with pytest.raises(FitError):
        win.held_sine(errors, -0.9 * np.sin(2 * np.pi * F * errors), F)


def test_held_sine_far_from_a_sine_fails():
    errors = np.array([3, -3, 1, -1]) / 32 / F
    with pytest.raises(FitError):
        win.held_sine(errors, np.array([0.5, -0.5, 0.5, -0.5]), F)


@pytest.mark.parametrize("held", [[0.1, 0.2], [0.1, np.nan, 0.3], [0.1, 0.2, 0.3, 0.4]])
def test_held_sine_garbled_input_fails(held):
    with pytest.raises(FitError):
        win.held_sine(np.array([-10, 0, 10]) * PS, np.array(held), F)


# share of phases inside

def test_fraction_inside_counts_the_rising_crossing_alone():
    amplitude = 1.0
    window = (-sine_level(amplitude, 15 * PS), sine_level(amplitude, 19 * PS))
    assert win.fraction_inside(window, amplitude) == pytest.approx(34 * PS * F, rel=1e-9)


def test_fraction_inside_of_a_window_wider_than_the_amplitude_fails():
    with pytest.raises(FitError):
        win.fraction_inside((-0.3, 1.1), 1.0)
    with pytest.raises(FitError):
        win.fraction_inside((0.1, 0.3), 1.0)


# window edges from a staircase

def staircase_readings(levels, low, high):
    return (levels > low) & (levels < high)


def test_window_edges_of_a_known_staircase():
    levels = np.linspace(-0.6, 0.6, 121)
    (low, high), unsure = win.window_edges(levels, staircase_readings(levels, -0.205, 0.305))
    assert low == pytest.approx(-0.205, abs=1e-9)
    assert high == pytest.approx(0.305, abs=1e-9)
    assert unsure == 0


def test_window_edges_keep_the_widest_reading_near_an_edge():
    levels = np.linspace(-0.6, 0.6, 121)
    inside = staircase_readings(levels, -0.305, 0.305)
    inside[np.argmin(np.abs(levels - 0.34))] = True
    (low, high), unsure = win.window_edges(levels, inside)
    assert high == pytest.approx(0.345, abs=1e-9)
    assert low == pytest.approx(-0.305, abs=1e-9)
    assert unsure == 3


def test_window_edges_fail_on_an_outside_reading_in_the_middle():
    levels = np.linspace(-0.6, 0.6, 121)
    inside = staircase_readings(levels, -0.3, 0.3)
    inside[60] = False
    with pytest.raises(FitError):
        win.window_edges(levels, inside)


@pytest.mark.parametrize("case", ["inside at the ends", "never inside", "falling levels", "short readings"])
def test_window_edges_garbled_staircase_fails(case):
    levels = np.linspace(-0.6, 0.6, 121)
    inside = staircase_readings(levels, -0.3, 0.3)
    if case == "inside at the ends":
        inside[0] = True
    elif case == "never inside":
        inside[:] = False
    elif case == "falling levels":
        levels = levels[::-1]
    else:
        inside = inside[:-1]
    with pytest.raises(FitError):
        win.window_edges(levels, inside)


# the bench's staircase

def pwl(points):
    values = np.array(points.split(), dtype=float)
    return values[0::2], values[1::2]


def test_staircase_holds_level_k_at_edge_k():
    common, amplitude = 0.62, 1.05
    (tp, vp), (tn, vn) = map(pwl, bench.staircase(common, amplitude))
    assert np.all(np.diff(tp) > 0) and np.all(np.diff(tn) > 0)
    before_edges = (np.arange(bench.LEVELS) + 1) * bench.PERIOD - 0.1e-9
    difference = np.interp(before_edges, tp, vp) - np.interp(before_edges, tn, vn)
    expected = np.linspace(-bench.SPAN, bench.SPAN, bench.LEVELS) * amplitude
    assert difference == pytest.approx(expected, abs=1e-4)
    assert 0.5 * (np.interp(before_edges, tp, vp) + np.interp(before_edges, tn, vn)) == pytest.approx(common, abs=1e-4)


def test_staircase_steps_while_ref_clk_is_low():
    (tp, _), _ = map(pwl, bench.staircase(0.6, 1.0))
    phase = (tp[1:] % bench.PERIOD) / bench.PERIOD
    assert np.all((phase > 0.5) & (phase < 0.95))


# readings about both zero crossings

HALF = 0.5 / F
TANK_ERRORS = np.array([-6, 0, 6, 156.25 - 12, 156.25 - 6, 156.25, -156.25 + 6, -156.25 + 12]) * PS
NEAR_RISING = np.array([True, True, True, False, False, False, False, False])


def test_crossing_readings_count_each_crossing():
    inside = NEAR_RISING.copy()
    assert win.crossing_readings(TANK_ERRORS, inside, F) == ((3, 3), (0, 5))
    inside[4] = inside[6] = True
    inside[0] = False
    assert win.crossing_readings(TANK_ERRORS, inside, F) == ((2, 3), (2, 5))


def test_crossing_readings_wrap_whole_periods():
    errors = TANK_ERRORS + 3 / F
    assert win.crossing_readings(errors, NEAR_RISING, F) == ((3, 3), (0, 5))


def test_crossing_readings_with_swapped_crossings_fail():
    with pytest.raises(FitError, match="falling"):
        win.crossing_readings(TANK_ERRORS, ~NEAR_RISING, F)
    with pytest.raises(FitError):
        win.crossing_readings(TANK_ERRORS + HALF, NEAR_RISING, F)


def test_crossing_readings_need_both_crossings():
    with pytest.raises(FitError):
        win.crossing_readings(TANK_ERRORS[:3], NEAR_RISING[:3], F)
    with pytest.raises(FitError):
        win.crossing_readings(TANK_ERRORS[3:], NEAR_RISING[3:], F)


@pytest.mark.parametrize("case", ["nan", "short", "not bool", "no frequency"])
def test_crossing_readings_garbled_input_fails(case):
    errors, inside, frequency = TANK_ERRORS.copy(), NEAR_RISING.copy(), F
    if case == "nan":
        errors[2] = np.nan
    elif case == "short":
        inside = inside[:-1]
    elif case == "not bool":
        inside = inside.astype(float)
    else:
        frequency = 0.0
    with pytest.raises(FitError):
        win.crossing_readings(errors, inside, frequency)


def tank_held(errors, amplitude=1.0, lag=6 * PS):
    return amplitude * np.sin(2 * np.pi * F * (errors - lag))


def test_disagreements_none_for_a_comparator_that_rejects_the_falling_crossing():
    errors = np.array([0, 6, 12, 40, -40, 156.25, 162, 200]) * PS
    held = tank_held(errors)
    window = (-sine_level(1.0, 15 * PS), sine_level(1.0, 15 * PS))
    inside = (np.abs(errors - 6 * PS) < 15 * PS)
    wrong, expect_in, expect_out = win.disagreements(errors, held, inside, [window], F, 0.03)
    assert not wrong.any()
    assert (expect_in, expect_out) == (3, 5)


def test_disagreements_flag_a_falling_crossing_read_inside():
    errors = np.array([0, 6, 12, 40, 156.25 + 6]) * PS
    held = tank_held(errors)
    window = (-0.3, 0.3)
    inside = np.array([True, True, True, False, True])
    wrong, _, _ = win.disagreements(errors, held, inside, [window], F, 0.03)
    assert list(wrong) == [False, False, False, False, True]


def test_disagreements_flag_a_rising_crossing_read_outside_in_either_window_order():
    errors = np.array([0, 6, 40, 156.25]) * PS
    held = tank_held(errors)
    inside = np.array([True, False, False, False])
    narrow, wide = (-0.25, 0.2), (-0.3, 0.3)
    for windows in ([narrow, wide], [wide, narrow]):
        wrong, expect_in, _ = win.disagreements(errors, held, inside, windows, F, 0.03)
        assert list(wrong) == [False, True, False, False]
        assert expect_in == 2


def test_disagreements_skip_levels_near_an_edge():
    errors = np.array([0, 6, 156.25]) * PS
    held = np.array([0.29, 0.0, 0.0])
    inside = np.array([False, True, False])
    wrong, expect_in, expect_out = win.disagreements(errors, held, inside, [(-0.3, 0.3)], F, 0.03)
    assert not wrong.any()
    assert (expect_in, expect_out) == (1, 1)


def test_disagreements_need_held_levels_and_a_window():
    errors = np.array([0, 156.25]) * PS
    inside = np.array([True, False])
    with pytest.raises(FitError):
        win.disagreements(errors, np.array([0.0]), inside, [(-0.3, 0.3)], F, 0.03)
    with pytest.raises(FitError):
        win.disagreements(errors, np.array([0.0, np.nan]), inside, [(-0.3, 0.3)], F, 0.03)
    with pytest.raises(FitError):
        win.disagreements(errors, np.array([0.0, 0.0]), inside, [], F, 0.03)


# the bench's sine tank run

def test_tank_crossings_are_whole_periods_a_reference_cycle_apart():
    targets = [0.0, 6 * PS, HALF]
    crossings = np.array(bench.tank_crossings(targets, F))
    assert crossings[0] >= bench.TANK_START
    assert np.allclose(crossings * F, np.round(crossings * F), atol=1e-6)
    assert np.diff(crossings) == pytest.approx([32 / F, 32 / F])


def test_tank_deck_places_one_edge_for_each_target(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    targets = [0.0, 6 * PS, HALF]
    text = bench.tank_deck(tmp_path, (1.1, 0.83, F), targets, 1.49, 0.85, 12)
    assert text.count("alter @vref[pulse]") == len(targets)
    crossings = bench.tank_crossings(targets, F)
    for crossing, target in zip(crossings, targets):
        assert f"let next = {crossing + target:.9g} - delay" in text
    assert "XCOMP vdd 0 vco_p vco_n samp hold_p hold_n ref_clk phase_ok phase_comp" in text
    assert "SIN(0.83000 0.55000" in text and " 0 0 180)" in text


def test_staircase_deck_holds_the_tank_at_the_rising_sign(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    text = bench.deck(tmp_path, 0.6, 1.0, "staircase")
    levels = {line.split()[0]: float(line.split()[-1]) for line in text.splitlines()
              if line.startswith(("VTP ", "VTN "))}
    assert levels["VTP"] > levels["VTN"]
    assert "XCOMP vddc 0 vco_p vco_n track hold_p hold_n ref_clk phase_ok phase_comp" in text
