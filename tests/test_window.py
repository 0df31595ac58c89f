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

def test_fraction_inside_counts_both_crossings():
    amplitude = 1.0
    window = (-sine_level(amplitude, 15 * PS), sine_level(amplitude, 19 * PS))
    assert win.fraction_inside(window, amplitude) == pytest.approx(2 * 34 * PS * F, rel=1e-9)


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
