import numpy as np
import pytest
from pathlib import Path

from diasp import sampler

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / 3.2e9
TREF = 10e-9


def sweep(static=4e-12, peak=20e-15, start=-150e-12, count=8):
    """Charge per cycle of an ideal detector and pump, phase stepped by an eighth of a period."""
    errors = start + np.arange(count) * PERIOD / count
    charges = -peak * np.sin(2 * np.pi * (errors - static) / PERIOD)
    return errors, charges


def test_static_error_and_kpd_known_answer():
    errors, charges = sweep()
    static, slope = sampler.static_error(errors, charges, PERIOD)
    assert static == pytest.approx(4e-12, abs=0.2e-12)
    # peak charge over the reference period is the gain per radian
    assert sampler.kpd(slope, TREF, PERIOD) == pytest.approx(2e-6, rel=0.02)


def test_static_error_negative_and_shuffled():
    errors, charges = sweep(static=-6e-12, start=-130e-12)
    order = np.random.default_rng(3).permutation(errors.size)
    static, _ = sampler.static_error(errors[order], charges[order], PERIOD)
    assert static == pytest.approx(-6e-12, abs=0.2e-12)


def test_double_charge_doubles_kpd_only():
    errors, charges = sweep()
    static, slope = sampler.static_error(errors, 2 * charges, PERIOD)
    assert static == pytest.approx(4e-12, abs=0.2e-12)
    assert sampler.kpd(slope, TREF, PERIOD) == pytest.approx(4e-6, rel=0.02)


def test_swapped_sign_raises():
    # a pump of the wrong sign only falls through zero half a period out, which no bracket holds
    errors, charges = sweep(start=-0.4375 * PERIOD)
    with pytest.raises(ValueError):
        sampler.static_error(errors, -charges, PERIOD)


def test_errors_wrap_into_one_period():
    errors, charges = sweep()
    static, _ = sampler.static_error(errors + 3 * PERIOD, charges, PERIOD)
    assert static == pytest.approx(4e-12, abs=0.2e-12)


@pytest.mark.parametrize("change", ["nan", "short", "flat", "repeat"])
def test_static_error_garbled_input_raises(change):
    errors, charges = sweep()
    if change == "nan":
        charges[3] = np.nan
    elif change == "short":
        charges = charges[:-1]
    elif change == "flat":
        charges = np.abs(charges) + 1e-15
    else:
        errors[2] = errors[1]
    with pytest.raises(ValueError):
        sampler.static_error(errors, charges, PERIOD)


def test_cycle_charges():
    t = np.linspace(0, 40e-9, 4001)
    current = np.where((t % TREF) < 1e-9, 2e-6, 0.0)
    marks = np.arange(0.0, 40e-9, PERIOD)
    charges = sampler.cycle_charges(t, current, np.array([5e-9, 15e-9]), 0.5e-9, TREF, marks)
    assert charges == pytest.approx([2e-15, 2e-15], rel=0.01)
    with pytest.raises(ValueError):
        sampler.cycle_charges(t, current, np.array([35e-9]), 0.5e-9, TREF, marks)


def test_cycle_charges_cancel_tank_ripple():
    # 2 fC a cycle in 0.5 ns pulses, under a 100 uA displacement current at the tank frequency;
    # the instants sit at different tank phases, as in a stepped run
    t = np.arange(0, 60e-9, 1e-12)
    pulses = np.where(((t - 1e-9) % TREF) < 0.5e-9, 4e-6, 0.0)
    ripple = 100e-6 * np.cos(2 * np.pi * t / PERIOD + 0.3)
    instants = np.array([1.1e-9, 11.17e-9, 21.05e-9, 31.23e-9, 41.11e-9])
    marks = np.arange(0.02e-9, 60e-9, PERIOD)
    charges = sampler.cycle_charges(t, pulses + ripple, instants, 0.2e-9, TREF, marks)
    assert charges == pytest.approx([2e-15] * 5, abs=0.05e-15)
    # windows cut at the bare instants pick up the ripple's charge, several fC
    cut = sampler.cycle_charges(t, pulses + ripple, instants, 0.2e-9, TREF, t[::1])
    assert np.max(np.abs(cut - 2e-15)) > 1e-15


def test_cycle_charges_need_tank_crossings():
    t = np.linspace(0, 40e-9, 4001)
    current = np.zeros_like(t)
    with pytest.raises(ValueError):
        sampler.cycle_charges(t, current, np.array([5e-9, 15e-9]), 0.5e-9, TREF, np.array([1e-9, 2e-9]))
    with pytest.raises(ValueError):
        sampler.cycle_charges(t, current, np.array([5e-9, 15e-9]), 0.5e-9, TREF, np.array([1e-9]))
    with pytest.raises(ValueError):
        sampler.cycle_charges(t, current, np.array([5e-9, 15e-9]), 0.5e-9, TREF, np.array([np.nan, 1e-9, 2e-9]))


def test_tracking_lag_known_delay():
    t = np.arange(0, 2e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * t / PERIOD)
    instants = [3 * PERIOD, 3.3 * PERIOD]
    late = np.sin(2 * np.pi * (t - 3e-12) / PERIOD)
    assert sampler.tracking_lag(t, tank, late, instants, 150e-12, 40e-12) == pytest.approx([3e-12] * 2, abs=0.05e-12)
    early = np.sin(2 * np.pi * (t + 2e-12) / PERIOD)
    assert sampler.tracking_lag(t, tank, early, instants, 150e-12, 40e-12) == pytest.approx([-2e-12] * 2, abs=0.05e-12)


def test_tracking_lag_bad_window_raises():
    t = np.arange(0, 2e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * t / PERIOD)
    with pytest.raises(ValueError):
        sampler.tracking_lag(t, tank, tank, [100e-12], 150e-12, 40e-12)
    with pytest.raises(ValueError):
        sampler.tracking_lag(t, np.zeros_like(t), tank, [3 * PERIOD], 150e-12, 40e-12)


def test_held_lows_either_side():
    t = np.arange(0, 4e-9, 1e-12)
    hold_p = np.where((t > 1.2e-9) & (t < 1.3e-9), 0.1, 0.5)
    hold_n = np.where((t > 2.5e-9) & (t < 2.6e-9), -0.05, 0.4)
    assert sampler.held_lows(t, hold_p, hold_n, [1e-9, 2e-9], 1e-9) == pytest.approx([0.1, -0.05])
    assert sampler.held_lows(t, hold_n, hold_p, [1e-9, 2e-9], 1e-9) == pytest.approx([0.1, -0.05])
    with pytest.raises(ValueError):
        sampler.held_lows(t, hold_p, hold_n, [3.5e-9], 1e-9)


def test_held_common_modes_known_answer():
    t = np.arange(0, 4e-9, 1e-12)
    hold_p = np.where(t < 1.1e-9, 0.9, 0.7)
    hold_n = np.where(t < 2.1e-9, 0.1, 0.5)
    means = sampler.held_common_modes(t, hold_p, hold_n, [1e-9, 2e-9], 0.2e-9, 0.5e-9)
    assert means == pytest.approx([0.4, 0.6], abs=1e-3)
    assert sampler.held_common_modes(t, hold_n, hold_p, [2e-9, 1e-9], 0.2e-9, 0.5e-9) == pytest.approx([0.6, 0.4], abs=1e-3)


@pytest.mark.parametrize("instants, delay, span", [([3.5e-9], 0.2e-9, 0.5e-9), ([1e-9], -0.1e-9, 0.5e-9),
                                                   ([1e-9], 0.2e-9, 0.0), ([np.nan], 0.2e-9, 0.5e-9)])
def test_held_common_modes_bad_window_raises(instants, delay, span):
    t = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(ValueError):
        sampler.held_common_modes(t, np.ones_like(t), np.zeros_like(t), instants, delay, span)


def test_pulse_widths_and_table():
    t = np.arange(0, 30e-9, 1e-12)
    gate = np.where(((t > 2e-9) & (t < 2.5e-9)) | ((t > 12e-9) & (t < 13.5e-9)), 1.8, 0.0)
    widths = sampler.pulse_widths(t, gate, 0.9)
    assert widths == pytest.approx([0.5e-9, 1.5e-9], abs=2e-12)
    assert sampler.kpd_table(2e-6, widths, 1) == pytest.approx([2e-6 / 3, 2e-6], rel=0.01)
    with pytest.raises(ValueError):
        sampler.pulse_widths(t, np.zeros_like(t), 0.9)


def gate_pulses(starts, widths):
    t = np.arange(0, 30e-9, 1e-12)
    gate = np.zeros_like(t)
    for start, width in zip(starts, widths):
        gate[(t > start) & (t < start + width)] = 1.8
    return t, gate


def test_pulse_timing_after_each_instant():
    t, gate = gate_pulses([2.47e-9, 12.47e-9, 22.5e-9], [0.4e-9, 0.5e-9, 0.5e-9])
    delays, widths = sampler.pulse_timing(t, gate, 0.9, [2e-9, 12e-9], 5e-9)
    assert delays == pytest.approx([0.47e-9, 0.47e-9], abs=2e-12)
    assert widths == pytest.approx([0.4e-9, 0.5e-9], abs=2e-12)


@pytest.mark.parametrize("instants", [[2e-9, 12e-9, 25e-9], [2e-9, 7e-9]])
def test_pulse_timing_missing_pulse_raises(instants):
    # no pulse after 25 ns; at 7 ns the next pulse is 5.47 ns away, the next cycle's
    t, gate = gate_pulses([2.47e-9, 12.47e-9], [0.4e-9, 0.5e-9])
    with pytest.raises(ValueError):
        sampler.pulse_timing(t, gate, 0.9, instants, 5e-9)


def test_pulse_timing_unended_pulse_raises():
    t, gate = gate_pulses([2.47e-9], [40e-9])
    with pytest.raises(ValueError):
        sampler.pulse_timing(t, gate, 0.9, [2e-9], 5e-9)


@pytest.mark.parametrize("values", [[3.0, -5.0, 1.0], [1.0, -5.0, 3.0], [-5.0, 3.0]])
def test_worst_in_any_order(values):
    assert sampler.worst(values) == -5.0


def test_worst_empty_raises():
    with pytest.raises(ValueError):
        sampler.worst([])


def test_held_low_at():
    errors = np.array([-80e-12, -40e-12, 0.0, 40e-12, 80e-12])
    lows = np.array([0.2, 0.4, 0.6, 0.5, 0.3])
    assert sampler.held_low_at(errors, lows, PERIOD, 60e-12) == pytest.approx(0.3)
    assert sampler.held_low_at(errors[::-1], lows[::-1], PERIOD, 60e-12) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        sampler.held_low_at(errors, lows, PERIOD, 100e-12)


def test_recorded_cycles_read_back():
    record = sampler.read_cycles(CASES / "sampler_cycles.csv")
    static, slope = sampler.static_error(record["error_s"], record["charge_c"], PERIOD)
    assert static == pytest.approx(4e-12, abs=0.2e-12)
    assert sampler.kpd(slope, TREF, PERIOD) == pytest.approx(2e-6, rel=0.02)


@pytest.mark.parametrize("name", ["sampler_garbled.csv", "sampler_missing.csv"])
def test_garbled_records_raise(name):
    with pytest.raises(ValueError):
        sampler.read_cycles(CASES / name)


def tank(swing, common, start=0.0, stop=20e-9, step=2e-12):
    t = np.arange(start, stop, step)
    half = 0.5 * swing * np.sin(2 * np.pi * t / PERIOD)
    return t, common + half, common - half


def test_tank_state_known_answer():
    t, p, n = tank(1.1, 0.83)
    swing, common = sampler.tank_state(t, p, n, 5e-9, 7e-9)
    assert swing == pytest.approx(1.1, rel=0.002)
    assert common == pytest.approx(0.83, abs=1e-4)
    # swapped sides give the same swing
    assert sampler.tank_state(t, n, p, 5e-9, 7e-9)[0] == pytest.approx(1.1, rel=0.002)


@pytest.mark.parametrize("start, stop", [(7e-9, 5e-9), (-1e-9, 2e-9), (19e-9, 21e-9), (np.nan, 2e-9)])
def test_tank_state_bad_window_raises(start, stop):
    t, p, n = tank(1.1, 0.83)
    with pytest.raises(ValueError):
        sampler.tank_state(t, p, n, start, stop)


def test_check_settled():
    sampler.check_settled((1.12, 0.825), (1.10, 0.83), 0.05, 0.02)
    # a swing 10 % off, in either direction, and a common mode 30 mV off fail
    for early, late in [((1.21, 0.83), (1.10, 0.83)), ((1.10, 0.83), (1.21, 0.83)),
                        ((1.10, 0.80), (1.10, 0.83)), ((1.10, 0.83), (1.10, 0.80))]:
        with pytest.raises(ValueError):
            sampler.check_settled(early, late, 0.05, 0.02)
    with pytest.raises(ValueError):
        sampler.check_settled((0.0, 0.8), (0.0, 0.8), 0.05, 0.02)
    with pytest.raises(ValueError):
        sampler.check_settled((np.nan, 0.8), (1.1, 0.8), 0.05, 0.02)
