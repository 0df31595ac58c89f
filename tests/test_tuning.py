import numpy as np
import pytest

from diasp import tuning

MHZ = 1e6


def ramp(lo=0.3, hi=1.4, points=111):
    return np.linspace(lo, hi, points)


# band edges

def test_band_edges_of_linear_curve():
    vctrl = ramp()
    f_min, f_max = tuning.band_edges(vctrl, 3.1e9 + 100 * MHZ * vctrl)
    assert f_min == pytest.approx(3.135e9, rel=1e-12)
    assert f_max == pytest.approx(3.235e9, rel=1e-12)


def test_band_edges_find_an_inner_peak_and_accept_a_downward_ramp():
    vctrl = ramp()[::-1]
    freq = 3.2e9 + 40 * MHZ * (1 - ((vctrl - 0.85) / 0.5) ** 2)
    f_min, f_max = tuning.band_edges(vctrl, freq)
    assert f_min == pytest.approx(3.2e9, rel=1e-12)
    assert f_max == pytest.approx(3.24e9, rel=1e-12)


def test_band_edges_allow_two_millivolts_short():
    vctrl = ramp(0.3515, 1.3485)
    f_min, f_max = tuning.band_edges(vctrl, 3.1e9 + 100 * MHZ * vctrl)
    assert f_min == pytest.approx(3.13515e9, rel=1e-12)
    assert f_max == pytest.approx(3.23485e9, rel=1e-12)


@pytest.mark.parametrize("vctrl, freq", [
    (ramp(0.353, 1.4), 3.2e9 + 0 * ramp()),
    (ramp(0.3, 1.347), 3.2e9 + 0 * ramp()),
    (ramp(), np.where(np.arange(111) == 50, np.nan, 3.2e9)),
    (ramp(), np.full(110, 3.2e9)),
    (np.concatenate([ramp(0.3, 0.9, 50), ramp(0.8, 1.4, 61)]), np.full(111, 3.2e9)),
    (ramp(), np.zeros(111)),
    ([], []),
])
def test_band_edges_reject_short_or_garbled_sweep(vctrl, freq):
    with pytest.raises(ValueError):
        tuning.band_edges(vctrl, freq)


# overlap

def test_overlap_steps_take_the_smallest_pair_in_either_position():
    # Centres 0, 40 and 80 MHz, pair overlaps 0.5 and 0.375 of the 40 MHz step
    small_last = ([-30, 10, 55], [30, 70, 105])
    small_first = ([-25, 10, 50], [25, 70, 110])
    assert tuning.overlap_steps(*(np.array(x) * MHZ for x in small_last)) == pytest.approx(0.375)
    assert tuning.overlap_steps(*(np.array(x) * MHZ for x in small_first)) == pytest.approx(0.375)


def test_overlap_steps_sort_codes_by_centre():
    f_min = np.array([55, -30, 10]) * MHZ
    f_max = np.array([105, 30, 70]) * MHZ
    assert tuning.overlap_steps(f_min, f_max) == pytest.approx(0.375)


def test_overlap_steps_report_a_gap_as_negative():
    assert tuning.overlap_steps([0.0, 50.0], [40.0, 90.0]) == pytest.approx(-10 / 50)


@pytest.mark.parametrize("f_min, f_max", [
    ([3.2e9], [3.25e9]),
    ([3.2e9, np.nan], [3.25e9, 3.3e9]),
    ([3.2e9, 3.24e9], [3.25e9, 3.23e9]),
    ([3.2e9, 3.2e9], [3.25e9, 3.25e9]),
    ([3.2e9, 3.24e9], [3.25e9]),
])
def test_overlap_steps_reject_garbled_bands(f_min, f_max):
    with pytest.raises(ValueError):
        tuning.overlap_steps(f_min, f_max)


# gain

def test_kvco_of_quadratic_curve():
    vctrl = ramp()
    freq = 3.1e9 + 80 * MHZ * vctrl + 20 * MHZ * vctrl**2
    v_mid, gain = tuning.kvco(vctrl, freq)
    assert v_mid == pytest.approx(vctrl[1:-1], abs=1e-12)
    assert np.allclose(gain, 80 * MHZ + 40 * MHZ * v_mid, rtol=1e-6)


def test_kvco_smooths_measurement_ripple():
    vctrl = ramp()
    ripple = 0.2 * MHZ * np.random.default_rng(7).standard_normal(vctrl.size)
    _, gain = tuning.kvco(vctrl, 3.1e9 + 100 * MHZ * vctrl + ripple)
    assert np.all(np.abs(gain / (100 * MHZ) - 1) < 0.3)


def test_kvco_rejects_non_monotonic_vctrl():
    with pytest.raises(ValueError):
        tuning.kvco([0.3, 0.5, 0.4, 0.6], [1.0, 2.0, 3.0, 4.0])


# coverage

def test_coverage_of_overlapping_bands_in_any_order():
    f_min = np.array([3.20, 3.10, 3.15]) * 1e9
    f_max = np.array([3.30, 3.16, 3.21]) * 1e9
    assert tuning.coverage(f_min, f_max)


@pytest.mark.parametrize("f_min, f_max", [
    ([3.10e9, 3.20e9], [3.19e9, 3.30e9]),
    ([3.14e9, 3.18e9], [3.20e9, 3.30e9]),
    ([3.10e9, 3.18e9], [3.20e9, 3.26e9]),
])
def test_coverage_finds_a_gap_or_a_short_end(f_min, f_max):
    assert not tuning.coverage(f_min, f_max)


def test_coverage_rejects_garbled_bands():
    with pytest.raises(ValueError):
        tuning.coverage([3.1e9, np.nan], [3.2e9, 3.3e9])
    with pytest.raises(ValueError):
        tuning.coverage([], [])
