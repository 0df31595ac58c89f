import numpy as np
import pytest

from diasp import coldfit as cf

PS, FC, UA = 1e-12, 1e-15, 1e-6


# bank

def bank(code):
    return (3.0e9 ** -2 + 2.6e-21 * np.asarray(code, dtype=float)) ** -0.5


@pytest.mark.parametrize("pair", [(8, 15), (15, 8), (0, 3)])
def test_bank_from_two_codes_follows_the_capacitance(pair):
    a, b = pair
    freqs = cf.bank_frequencies(a, bank(a), b, bank(b))
    assert freqs == pytest.approx(bank(np.arange(16)), rel=1e-9)


def test_bank_that_speeds_up_with_code_fails():
    with pytest.raises(cf.FitError):
        cf.bank_frequencies(8, bank(15), 15, bank(8))


@pytest.mark.parametrize("args", [(7, 3.1e9, 7, 3.0e9), (7, np.nan, 15, 3.0e9), (7, 3.1e9, 16, 3.0e9)])
def test_bank_needs_two_codes_and_finite_frequencies(args):
    with pytest.raises(cf.FitError):
        cf.bank_frequencies(*args)


def test_gain_goes_as_the_cube_of_frequency():
    freqs = np.array([3.2e9, 1.6e9, 6.4e9])
    assert cf.band_gains(100e6, 0, freqs) == pytest.approx([100e6, 12.5e6, 800e6])
    assert cf.band_gains(100e6, 1, freqs) == pytest.approx([800e6, 100e6, 6400e6])


@pytest.mark.parametrize("kvco", [-100e6, 0.0, np.nan])
def test_gain_must_be_positive(kvco):
    with pytest.raises(cf.FitError):
        cf.band_gains(kvco, 0, [3.2e9, 3.1e9])


# control window

def test_window_of_a_straight_line_is_its_levels():
    levels = [0.35, 0.85, 1.35]
    freqs = [3.2e9 + 100e6 * (v - 0.85) for v in levels]
    assert cf.equivalent_window(levels, freqs, 0.85, 100e6) == pytest.approx((0.35, 1.35))


def test_window_of_a_flattening_curve_is_narrower_on_the_flat_side():
    low, high = cf.equivalent_window([0.35, 0.85, 1.35], [3.15e9, 3.2e9, 3.22e9], 0.85, 100e6)
    assert low == pytest.approx(0.35)
    assert high == pytest.approx(1.05)


@pytest.mark.parametrize("levels, freqs", [([0.35, 0.85, 1.35], [3.25e9, 3.2e9, 3.15e9]),
                                           ([0.9, 1.1, 1.35], [3.1e9, 3.2e9, 3.3e9]),
                                           ([0.35, 0.85], [3.1e9, 3.2e9])])
def test_window_needs_rising_frequency_about_the_preset(levels, freqs):
    with pytest.raises(cf.FitError):
        cf.equivalent_window(levels, freqs, 0.85, 100e6)


# preset

def test_thevenin_of_a_divider():
    vctrl = np.linspace(0.75, 0.95, 5)
    voltage, resistance = cf.thevenin(vctrl, (0.86 - vctrl) / 7.9e3)
    assert voltage == pytest.approx(0.86)
    assert resistance == pytest.approx(7.9e3)


@pytest.mark.parametrize("current", [lambda v: (v - 0.86) / 7.9e3, lambda v: np.full(v.size, np.nan),
                                     lambda v: ((0.86 - v) / 7.9e3)[:-1]])
def test_thevenin_of_a_sink_or_a_garbled_sweep_fails(current):
    vctrl = np.linspace(0.75, 0.95, 5)
    with pytest.raises(cf.FitError):
        cf.thevenin(vctrl, current(vctrl))


# helper charge

def test_cycle_charge_of_known_pulses():
    t = np.linspace(0, 40e-9, 40001)
    current = np.where((t % 10e-9 > 2e-9) & (t % 10e-9 < 2.1e-9), 200 * UA, 0.0)
    current -= np.where((t % 10e-9 > 3e-9) & (t % 10e-9 < 3.05e-9), 100 * UA, 0.0)
    charges = cf.cycle_charges(t, current, [2e-9, 12e-9, 22e-9], 10e-9, 1e-9)
    assert charges == pytest.approx([15 * FC] * 3, rel=1e-2)


def test_cycle_outside_the_record_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(cf.FitError):
        cf.cycle_charges(t, np.zeros_like(t), [2e-9, 12e-9], 10e-9, 1e-9)


def test_replica_is_the_extra_delay_of_the_ref_path():
    ref, div = np.array([2e-9, 12e-9]), np.array([2.1e-9, 12.1e-9])
    assert cf.replica_delay(ref, ref + 800 * PS, div, div + 60 * PS) == pytest.approx(740 * PS)
    assert cf.replica_delay(ref, ref + 60 * PS, div, div + 800 * PS) == pytest.approx(-740 * PS)


@pytest.mark.parametrize("core", [np.array([2.7e-9]), np.array([1.9e-9, 11.9e-9])])
def test_replica_with_a_missing_or_early_core_edge_fails(core):
    ref = np.array([2e-9, 12e-9])
    with pytest.raises(cf.FitError):
        cf.replica_delay(ref, core, ref, ref + 60 * PS)


ZONE = (600 * PS, 880 * PS)
STEP = (9 * FC, 4 * FC)
CURRENT = (220 * UA, 180 * UA)


def curve(skew, zone=ZONE, step=STEP, current=CURRENT):
    low, high = zone
    late = np.where(skew >= high, step[0] + current[0] * (skew - high), 0.0)
    early = np.where(skew <= low, step[1] + current[1] * (low - skew), 0.0)
    return late - early


# the cycles nearest the zone's edges sit 15 ps either side of them
SKEWS = np.array([300, 380, 450, 520, 560, 585, 615, 700, 800, 865, 895, 950, 1030, 1100, 1200]) * PS


def test_helper_curve_gives_zone_step_and_slope_each_side():
    fit = cf.helper_curve(SKEWS, curve(SKEWS))
    assert fit["zone"] == pytest.approx(ZONE, abs=0.1 * PS)
    assert fit["charge_min"] == pytest.approx(STEP, abs=0.05 * FC)
    assert fit["current"] == pytest.approx(CURRENT, rel=1e-6)


def test_helper_curve_keeps_its_sides_apart():
    swapped = curve(SKEWS, step=STEP[::-1], current=CURRENT[::-1])
    fit = cf.helper_curve(SKEWS, swapped)
    assert fit["charge_min"] == pytest.approx(STEP[::-1], abs=0.05 * FC)
    assert fit["current"] == pytest.approx(CURRENT[::-1], rel=1e-6)


def test_helper_curve_without_a_step_puts_the_edge_on_the_line():
    fit = cf.helper_curve(SKEWS, curve(SKEWS, step=(0.0, 0.0)))
    assert fit["zone"] == pytest.approx(ZONE, abs=0.1 * PS)
    assert fit["charge_min"] == pytest.approx((0.0, 0.0), abs=1e-3 * FC)


@pytest.mark.parametrize("charge", [lambda s: -curve(s), lambda s: curve(s, current=(5 * UA, 5 * UA), step=(0, 0)),
                                    lambda s: curve(s) + 3 * FC, lambda s: np.where(s > 0, np.nan, 0.0),
                                    lambda s: curve(s)[:-1]])
def test_helper_curve_of_a_wrong_sign_flat_or_garbled_sweep_fails(charge):
    with pytest.raises(cf.FitError):
        cf.helper_curve(SKEWS, charge(SKEWS))


# phase window

@pytest.mark.parametrize("edges", [(-0.5, 0.6), (-0.6, 0.5)])
def test_phase_window_takes_the_narrower_side(edges):
    assert cf.phase_window(edges, 1.0, 3.2e9) == pytest.approx(1 / (12 * 3.2e9))


@pytest.mark.parametrize("edges", [(0.1, 0.6), (-1.2, 1.1), (-0.6, -0.1)])
def test_phase_window_must_hold_zero_inside_the_swing(edges):
    with pytest.raises(cf.FitError):
        cf.phase_window(edges, 1.0, 3.2e9)


# pump headroom

VDD = 1.8
VCTRL = np.linspace(0, VDD, 37)


@pytest.mark.parametrize("sign", [1, -1])
def test_headroom_of_a_linear_fall_at_the_rail_it_drives(sign):
    room = 0.3
    if sign > 0:
        current = 200 * UA * np.clip((VDD - VCTRL) / room, 0, 1)
    else:
        current = -200 * UA * np.clip(VCTRL / room, 0, 1)
    assert cf.headroom(VCTRL, current, VDD) == pytest.approx(room, abs=1e-9)


def test_headroom_of_a_pump_that_never_fails_fails():
    with pytest.raises(cf.FitError):
        cf.headroom(VCTRL, np.full(VCTRL.size, 200 * UA), VDD)


@pytest.mark.parametrize("values", [[0.22, 0.34, 0.27], [0.34, 0.27, 0.22]])
def test_worst_headroom_is_the_largest(values):
    assert cf.worst_headroom(values) == pytest.approx(0.34)


# model charge and handover

def test_model_charge_matches_the_fitted_curve():
    helper = {"zone": ZONE, "charge_min": STEP, "current": CURRENT}
    assert cf.helper_charge(SKEWS, helper) == pytest.approx(curve(SKEWS), abs=1e-3 * FC)
    assert cf.helper_charge([ZONE[1] + 20 * PS], helper)[0] == pytest.approx(STEP[0] + CURRENT[0] * 20 * PS)
    assert cf.helper_charge([ZONE[0] - 20 * PS], helper)[0] == pytest.approx(-STEP[1] - CURRENT[1] * 20 * PS)


def test_handover_from_either_end_reaches_the_nearest_lock_point():
    locks = cf.handover_locks((570 * PS, 885 * PS), 79 * PS, 319 * PS)
    assert [lock for _, lock in locks] == pytest.approx([717 * PS, 1036 * PS])
    assert cf.handover_margin((570 * PS, 885 * PS), locks) == pytest.approx(-151 * PS)


def test_handover_inside_a_centred_zone_keeps_one_lock_point():
    zone = (600 * PS, 840 * PS)
    locks = cf.handover_locks(zone, 79 * PS, 319 * PS)
    assert [lock for _, lock in locks] == pytest.approx([717 * PS, 717 * PS])
    assert cf.handover_margin(zone, locks) == pytest.approx(117 * PS)


@pytest.mark.parametrize("zone, period", [((885 * PS, 570 * PS), 319 * PS), ((570 * PS, 885 * PS), 0.0),
                                          ((np.nan, 885 * PS), 319 * PS)])
def test_handover_of_an_empty_zone_or_no_period_fails(zone, period):
    with pytest.raises(cf.FitError):
        cf.handover_locks(zone, 79 * PS, period)


@pytest.mark.parametrize("side, sign", [("fast", 1), ("slow", -1)])
def test_bank_offset_puts_the_target_a_quarter_step_from_the_nearest_code(side, sign):
    freqs = 3.2e9 - 40e6 * (np.arange(16) - 8)
    shifted = freqs + cf.bank_offset(freqs, 3.21e9, side)
    nearest = int(np.argmin(np.abs(shifted - 3.21e9)))
    assert shifted[nearest] - 3.21e9 == pytest.approx(sign * 10e6)


def test_bank_offset_needs_a_named_side():
    with pytest.raises(cf.FitError):
        cf.bank_offset([3.2e9, 3.16e9], 3.18e9, "high")


def test_helper_after_counts_firing_and_delivered_cycles():
    tref = 10e-9
    t = np.arange(0, 30 * tref, 0.05e-9)
    ref = ((t % tref) < tref / 2).astype(float)
    cycle = np.floor(t / tref)
    charge = np.where(np.isin(cycle, [12, 13, 20]) & (ref > 0), 5.0, 0.0)
    enable = np.where(cycle < 13, 1.0, 0.0)
    assert cf.helper_after(t, charge, enable, ref, 10.5 * tref, 15) == (3, 1)
    assert cf.helper_after(t, charge, enable, ref, 20.5 * tref, 5) == (0, 0)


def test_helper_after_a_short_record_fails():
    t = np.arange(0, 100e-9, 0.05e-9)
    ref = ((t % 10e-9) < 5e-9).astype(float)
    with pytest.raises(cf.FitError):
        cf.helper_after(t, np.zeros_like(t), np.zeros_like(t), ref, 0.0, 200)


# band retry case

def straight_bank(step=36e6, kvco=100e6, top=3.49e9):
    return [top - step * code for code in range(16)], [kvco] * 16


def test_lock_points_of_a_straight_bank():
    freqs, gains = straight_bank()
    points = cf.lock_points(freqs, gains, 3.2e9)
    assert points[8] == pytest.approx(0.85 + (3.2e9 - 3.202e9) / 100e6)
    assert points[7] < points[8] < points[9]


def test_retry_case_keeps_a_fast_band_and_retries_into_the_window():
    freqs, gains = straight_bank()
    band, offset, point, following = cf.retry_case(freqs, gains, 3.2e9, 0.85, 0.49, 1.33)
    assert (band, point, following) == (7, pytest.approx(0.47), pytest.approx(0.83))
    # the search sees the kept band on target
    assert freqs[band] + offset == pytest.approx(3.2e9)
    assert offset < 0


def test_retry_case_goes_one_band_further_when_the_nearest_is_too_close():
    freqs, gains = straight_bank(step=20e6, top=3.37e9)
    band, offset, point, following = cf.retry_case(freqs, gains, 3.2e9, 0.85, 0.49, 1.33)
    assert band == 6 and point == pytest.approx(0.35) and following == pytest.approx(0.55)


def test_retry_case_takes_a_slow_band_when_no_fast_one_fits():
    # band 7 locks at 0.48, too near the lower threshold, and band 6 at 0.12 retries into band 7
    freqs, gains = straight_bank(top=3.489e9)
    band, offset, point, following = cf.retry_case(freqs, gains, 3.2e9, 0.85, 0.49, 1.33)
    assert (band, point, following) == (10, pytest.approx(1.56), pytest.approx(1.20))
    assert offset > 0


def test_retry_case_follows_the_preset_voltage():
    freqs, gains = straight_bank()
    _, at_preset, _, _ = cf.retry_case(freqs, gains, 3.2e9, 0.85, 0.49, 1.33)
    _, lower, _, _ = cf.retry_case(freqs, gains, 3.2e9, 0.80, 0.49, 1.33)
    assert lower - at_preset == pytest.approx(5e6)


# at 0.9 V a band the lock points fall at 0.50 and 1.40 V, so no retry lands inside
@pytest.mark.parametrize("case", [dict(step=90e6, top=3.955e9), dict(kvco=-100e6)])
def test_retry_case_fails_without_a_band_or_with_a_falling_gain(case):
    freqs, gains = straight_bank(**case)
    with pytest.raises(cf.FitError):
        cf.retry_case(freqs, gains, 3.2e9, 0.85, 0.49, 1.33)


def test_retry_case_needs_sixteen_finite_bands():
    freqs, gains = straight_bank()
    with pytest.raises(cf.FitError):
        cf.retry_case(freqs[:15], gains[:15], 3.2e9, 0.85, 0.49, 1.33)
    with pytest.raises(cf.FitError):
        cf.retry_case([np.nan] + freqs[1:], gains, 3.2e9, 0.85, 0.49, 1.33)
