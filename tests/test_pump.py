from pathlib import Path

import numpy as np
import pytest

from diasp import pump

CASES = Path(__file__).parent / "cases"


def record():
    data = np.loadtxt(CASES / "pump_cycles.txt")
    return data[:, 0] * 1e-9, data[:, 1] * 1e-6


# charge per cycle

def test_charges_of_the_hand_written_record():
    t, current = record()
    charges = pump.cycle_charges(t, current, np.array([10e-9, 20e-9, 30e-9]), 1e-9)
    assert charges == pytest.approx([2e-15, -6e-15], abs=1e-20)


def test_lead_moves_a_pulse_into_the_next_window():
    t, current = record()
    charges = pump.cycle_charges(t, current, np.array([10e-9, 20e-9, 30e-9]), 9.5e-9)
    assert charges[0] == pytest.approx(0, abs=1e-20)
    assert charges[1] == pytest.approx(2e-15, abs=1e-20)


def test_charge_windows_outside_the_record_raise():
    t, current = record()
    with pytest.raises(ValueError):
        pump.cycle_charges(t, current, np.array([10e-9, 20e-9, 40e-9]), 1e-9)


@pytest.mark.parametrize("t, current, edges", [
    (np.array([0.0, 1e-9, 1e-9]), np.zeros(3), np.array([0.2e-9, 0.8e-9])),
    (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, np.nan, 0.0]), np.array([0.2e-9, 0.8e-9])),
    (np.array([0.0, 1e-9, 2e-9]), np.zeros(2), np.array([0.2e-9, 0.8e-9])),
    (np.array([0.0, 1e-9, 2e-9]), np.zeros(3), np.array([0.8e-9, 0.2e-9])),
    (np.array([0.0, 1e-9, 2e-9]), np.zeros(3), np.array([0.8e-9])),
])
def test_garbled_charge_input_raises(t, current, edges):
    with pytest.raises(ValueError):
        pump.cycle_charges(t, current, edges, 0.0)


# pulse widths

def test_pulse_widths_of_trapezoids():
    t = np.array([0, 1.0, 1.2, 1.8, 2.0, 11.0, 11.2, 12.6, 12.8, 20.0]) * 1e-9
    v = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    widths = pump.pulse_widths(t, v, 0.9, np.array([0.5e-9, 10.5e-9]))
    assert widths == pytest.approx([0.8e-9, 1.6e-9], abs=1e-15)


def test_pulse_that_never_ends_raises():
    t = np.array([0, 1.0, 1.2, 5.0]) * 1e-9
    v = np.array([0, 0, 1.8, 1.8])
    with pytest.raises(ValueError):
        pump.pulse_widths(t, v, 0.9, np.array([0.5e-9]))


def test_missing_pulse_raises():
    t = np.array([0, 1.0, 1.2, 1.8, 2.0, 5.0]) * 1e-9
    v = np.array([0, 0, 1.8, 1.8, 0, 0])
    with pytest.raises(ValueError):
        pump.pulse_widths(t, v, 0.9, np.array([0.5e-9, 3e-9]))


# transconductance

def test_transconductance_of_a_known_slope():
    # 29 uA/V for 0.7 ns over a held difference of +-0.1 V, on a 0.2 fC offset
    per_volt = 29e-6 * 0.7e-9
    plus, minus = 0.2e-15 - per_volt * 0.1, 0.2e-15 + per_volt * 0.1
    assert pump.transconductance([plus], [minus], 0.1)[0] == pytest.approx(per_volt, rel=1e-9)


def test_transconductance_catches_a_swapped_polarity():
    per_volt = 29e-6 * 0.7e-9
    with pytest.raises(ValueError):
        pump.transconductance([per_volt * 0.1], [-per_volt * 0.1], 0.1)


def test_transconductance_takes_the_full_step():
    # a step read as half the difference would double the result
    assert pump.transconductance([-2e-15], [2e-15], 0.1)[0] == pytest.approx(2e-14)


@pytest.mark.parametrize("plus, minus, step", [
    ([-1e-15], [1e-15], 0.0), ([-1e-15, -2e-15], [1e-15], 0.1), ([np.nan], [1e-15], 0.1), ([], [], 0.1)])
def test_garbled_transconductance_input_raises(plus, minus, step):
    with pytest.raises(ValueError):
        pump.transconductance(plus, minus, step)


# worst and spread

@pytest.mark.parametrize("values, worst, index", [
    ([0.1e-15, -0.4e-15, 0.3e-15], -0.4e-15, 1),
    ([0.3e-15, -0.4e-15, 0.1e-15], -0.4e-15, 1),
    ([-0.2e-15, 0.45e-15], 0.45e-15, 1),
    ([0.45e-15, -0.2e-15], 0.45e-15, 0),
])
def test_worst_magnitude_in_both_orders(values, worst, index):
    assert pump.worst_magnitude(values) == (pytest.approx(worst), index)


def test_worst_magnitude_of_nothing_raises():
    with pytest.raises(ValueError):
        pump.worst_magnitude([])


@pytest.mark.parametrize("values", [[27e-6, 29.7e-6, 28e-6], [29.7e-6, 28e-6, 27e-6]])
def test_spread_in_both_orders(values):
    assert pump.spread_pct(values) == pytest.approx(10.0)


@pytest.mark.parametrize("values", [[27e-6, -29e-6], [27e-6, 0.0], [27e-6], [27e-6, np.inf]])
def test_garbled_spread_input_raises(values):
    with pytest.raises(ValueError):
        pump.spread_pct(values)


# gain per code

def test_kpd_per_rad_of_the_design_point():
    # 29 uA/V, 0.72 ns, 1.07 V, 100 MHz: 2.23 uA/rad
    assert pump.kpd_per_rad([29e-6 * 0.72e-9], 100e6, 1.07)[0] == pytest.approx(2.234e-6, rel=1e-3)


def test_kpd_per_rad_rejects_a_negative_slope():
    with pytest.raises(ValueError):
        pump.kpd_per_rad([-2e-14], 100e6, 1.07)


def test_code_for_gain_interpolates_in_log():
    kpd = 0.3e-6 * 1.124 ** np.arange(16)
    assert pump.code_for_gain(kpd, 0.3e-6 * 1.124 ** 7.5) == pytest.approx(7.5, abs=1e-9)
    assert pump.code_for_gain(kpd, kpd[3]) == pytest.approx(3.0)


@pytest.mark.parametrize("kpd, target", [
    (0.3e-6 * 1.124 ** np.arange(16), 0.2e-6),
    (0.3e-6 * 1.124 ** np.arange(16), 5e-6),
    (0.3e-6 * 1.124 ** np.arange(16)[::-1], 1e-6),
    (np.array([1e-6]), 1e-6),
])
def test_code_for_gain_outside_or_garbled_raises(kpd, target):
    with pytest.raises(ValueError):
        pump.code_for_gain(kpd, target)
