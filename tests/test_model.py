from pathlib import Path

import numpy as np
import pytest

from diasp import loopcalc
from diasp import model as md

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MHZ = 1e6
LOOP = dict(kpd=2.1e-6, r=10e3, c1=70.9e-12, c2=3.5e-12, kvco=100 * MHZ)
GRID = np.logspace(4, 8, 201)


def second_order(f, natural, damping):
    s = 2j * np.pi * f
    wn = 2 * np.pi * natural
    return (2 * damping * wn * s + wn**2) / (s**2 + 2 * damping * wn * s + wn**2)


# closed-loop figures

@pytest.mark.parametrize("damping", [0.5, 0.707, 1.0])
def test_second_order_loop_gives_its_bandwidth_and_peaking(damping):
    natural = 1.5 * MHZ
    bandwidth, peaking = md.response_figures(GRID, second_order(GRID, natural, damping))
    spread = 1 + 2 * damping**2
    expected = natural * np.sqrt(spread + np.sqrt(spread**2 + 1))
    peak = np.sqrt(8 * damping**4 / (8 * damping**4 - 4 * damping**2 - 1 + np.sqrt(1 + 8 * damping**2)))
    assert bandwidth == pytest.approx(expected, rel=2e-3)
    assert peaking == pytest.approx(20 * np.log10(peak), abs=0.01)


def test_figures_match_the_loop_equations():
    bandwidth, peaking = md.response_figures(GRID, loopcalc.closed_loop(GRID, **LOOP))
    assert bandwidth == pytest.approx(loopcalc.bandwidth_hz(**LOOP), rel=2e-3)
    assert peaking == pytest.approx(loopcalc.peaking_db(**LOOP), abs=0.01)


def test_twice_the_detector_gain_moves_the_bandwidth():
    single = md.response_figures(GRID, loopcalc.closed_loop(GRID, **LOOP))[0]
    double = md.response_figures(GRID, loopcalc.closed_loop(GRID, **dict(LOOP, kpd=2 * LOOP["kpd"])))[0]
    assert double / single > 1.4


def test_figures_are_taken_against_the_low_frequency_level():
    h = loopcalc.closed_loop(GRID, **LOOP)
    plain = md.response_figures(GRID, h)
    scaled = md.response_figures(GRID, 0.5 * h)
    assert scaled[0] == pytest.approx(plain[0], rel=1e-9)
    assert scaled[1] == pytest.approx(plain[1], abs=1e-9)


def test_response_without_a_fall_or_garbled_fails():
    h = loopcalc.closed_loop(GRID, **LOOP)
    with pytest.raises(ValueError):
        md.response_figures(GRID, np.ones(GRID.size))
    with pytest.raises(ValueError):
        md.response_figures(GRID[::-1], h)
    with pytest.raises(ValueError):
        md.response_figures(GRID, h[:-1])
    with pytest.raises(ValueError):
        md.response_figures(GRID, np.where(GRID > 1e6, np.nan, h))
    # a record that starts on the loop's skirt has no low-frequency level
    with pytest.raises(ValueError):
        md.response_figures(GRID[120:], h[120:])


# trim arithmetic

def test_trim_target_follows_the_register_arithmetic():
    # amplitude code 8 is 27 half ladder units, so with A0 = 27 and Kvco0 = K the target is Tnom
    constants = dict(tnom=256, amp_ref=27, kvco_ref=100)
    assert md.trim_target(8, 100, **constants) == 256
    assert md.trim_target(0, 100, **constants) == 256 * 27 * 100 // (11 * 100)
    assert md.trim_target(15, 100, **constants) == 256 * 27 * 100 // (41 * 100)
    assert md.trim_target(8, 50, **constants) == 512
    assert md.trim_target(8, 0, **constants) == 65535
    assert md.trim_target(0, 1, tnom=65535) == 65535
    with pytest.raises(ValueError):
        md.trim_target(16, 100)
    with pytest.raises(ValueError):
        md.trim_target(2.5, 100)


def test_trim_constants_give_the_design_gain():
    # Kpd 2.1 uA/rad at 150 units and 100 MHz/V is the design gain, so half the Kpd needs twice the width
    assert md.design_width(2.1e-6, 150, 100e6) == pytest.approx(150)
    assert md.design_width(1.05e-6, 150, 100e6) == pytest.approx(300)
    assert md.design_width(2.1e-6, 150, 50e6) == pytest.approx(300)
    # 0.8 V on 73 mV steps is 21.9 half steps
    assert md.amplitude_reference(0.8, 0.073) == 22
    assert md.amplitude_reference(0.4, 0.073) == 11
    # code 6 is 23 half steps: Tnom = 150 * 23 * 99 / (22 * 100), and the trim gives the width back
    tnom = md.nominal_width(150, 6, 99, 22, 100)
    assert tnom == 155
    assert md.trim_target(6, 99, tnom=tnom, amp_ref=22, kvco_ref=100) == 149
    assert md.nominal_width(150, 6, 99, 22, 100) != md.nominal_width(150, 6, 22, 99, 100)
    with pytest.raises(ValueError):
        md.design_width(float("nan"), 150, 100e6)
    with pytest.raises(ValueError):
        md.amplitude_reference(-0.1, 0.073)
    with pytest.raises(ValueError):
        md.nominal_width(150, 16, 99, 22, 100)


def test_trim_defaults_read_from_the_generated_file():
    values = md.read_trim_defaults(CASES / "trim_defaults.svh")
    assert (values["tnom"], values["amp_ref"], values["kvco_ref"], values["amp_floor"]) == (300, 25, 100, 4)
    assert values["kvco_table"][0] == [60, 70, 80, 90]
    assert values["kvco_table"][15] == [75, 85, 95, 105]
    assert md.kvco_entry(3, 0, values["kvco_table"]) == 63
    assert md.kvco_entry(3, 7, values["kvco_table"]) == 73
    assert md.kvco_entry(12, 15, values["kvco_table"]) == 102
    with pytest.raises(ValueError):
        md.kvco_entry(16, 0, values["kvco_table"])
    # the word a row packs into, lowest quarter in the low byte
    assert md.kvco_word([60, 70, 80, 90]) == 0x5A50463C
    with pytest.raises(ValueError):
        md.kvco_word([60, 70, 80, 256])


@pytest.mark.parametrize("name", ["trim_defaults_short.svh", "trim_defaults_garbled.svh", "trim_defaults_comma.svh",
                                  "no_such_file.svh"])
def test_trim_defaults_fail_on_a_broken_file(name):
    with pytest.raises((ValueError, OSError)):
        md.read_trim_defaults(CASES / name)


def test_the_model_uses_the_rtl_reset_values():
    registers = (ROOT / "rtl" / "pll_regs.sv").read_text()
    assert f"tnom         <= 16'd{md.TNOM};" in registers
    assert f"amp_ref      <= 8'd{md.AMP_REF};" in registers
    assert f"kvco_ref     <= 8'd{md.KVCO_REF};" in registers
    assert f"amp_floor    <= 4'd{md.AMP_FLOOR};" in registers
    for band, row in enumerate(md.KVCO_TABLE):
        assert f"kvco_table[{band}] <= 32'h{md.kvco_word(row):08x};" in registers


def test_trim_picks_the_nearest_width():
    widths = 128 * 1.12 ** np.arange(16)
    code, outside = md.trim_code(widths, 256)
    assert code == 6 and not outside
    assert md.trim_code(widths, widths[11] * 1.05)[0] == 11
    assert md.trim_code(widths, widths[11] * 1.07)[0] == 12


def test_trim_flags_a_target_beyond_the_ends():
    widths = 128 * 1.12 ** np.arange(16)
    assert md.trim_code(widths, widths[0] * 0.95) == (0, False)
    assert md.trim_code(widths, widths[0] * 0.9) == (0, True)
    assert md.trim_code(widths, widths[-1] * 1.05) == (15, False)
    assert md.trim_code(widths, widths[-1] * 1.1) == (15, True)


def test_trim_refuses_widths_out_of_order_or_missing():
    widths = 128 * 1.12 ** np.arange(16)
    with pytest.raises(ValueError):
        md.trim_code(widths[::-1], 256)
    with pytest.raises(ValueError):
        md.trim_code(widths[:15], 256)
    with pytest.raises(ValueError):
        md.trim_code(np.where(np.arange(16) == 3, np.nan, widths), 256)
    with pytest.raises(ValueError):
        md.trim_code(widths, -1)


def test_width_units_count_tref_over_4096():
    # a ring_div period of 32 widths: a width of Tref/16 is 256 units
    tref = 10e-9
    ring = 2 * tref / 16
    assert md.width_units(ring, tref) == pytest.approx(256)
    assert md.width_units(ring, 2 * tref) == pytest.approx(128)
    with pytest.raises(ValueError):
        md.width_units(0, tref)


def test_ladder_code_is_the_highest_tap_below():
    taps = 1.8 * (5 + np.arange(16)) / 25.7
    assert md.ladder_code(0.95, taps) == 8
    assert md.ladder_code(taps[3] + 1e-3, taps) == 3
    assert md.ladder_code(taps[3] - 1e-3, taps) == 2
    assert md.ladder_code(0.1, taps) == 0
    assert md.ladder_code(1.7, taps) == 15
    with pytest.raises(ValueError):
        md.ladder_code(0.9, taps[::-1])
    with pytest.raises(ValueError):
        md.ladder_code(0.9, taps[:8])
    with pytest.raises(ValueError):
        md.ladder_code(np.nan, taps)


# block fits

def test_mean_periods_in_each_window():
    t = np.linspace(0, 40e-9, 40001)
    period = np.where(t < 20e-9, 1e-9, 2e-9)
    phase = np.cumsum(np.concatenate([[0], np.diff(t) / period[1:]]))
    v = np.sin(2 * np.pi * phase)
    found = md.mean_periods(t, v, 0.0, [(5e-9, 19e-9), (25e-9, 39e-9)])
    assert found == pytest.approx([1e-9, 2e-9], rel=1e-3)
    found = md.mean_periods(t, v, 0.0, [(25e-9, 39e-9), (5e-9, 19e-9)])
    assert found == pytest.approx([2e-9, 1e-9], rel=1e-3)
    with pytest.raises(ValueError):
        md.mean_periods(t, v, 0.0, [(25e-9, 27e-9)])
    with pytest.raises(ValueError):
        md.mean_periods(t, np.zeros(t.size), 0.0, [(5e-9, 19e-9)])


def test_lock_point_on_the_tuning_curve():
    levels = [0.6, 0.7, 0.8]
    freqs = [3.10e9, 3.11e9, 3.12e9 + 5e6]
    assert md.lock_point(levels, freqs, 3.105e9, 0.05) == (pytest.approx(0.65), 0)
    assert md.lock_point(levels, freqs, 3.12e9, 0.05) == (pytest.approx(0.7 + 0.1 * 10 / 15), 1)
    # carried past the ends on the nearer pair
    assert md.lock_point(levels, freqs, 3.0985e9, 0.05) == (pytest.approx(0.585), 0)
    assert md.lock_point(levels, freqs, 3.128e9, 0.05) == (pytest.approx(0.82), 1)
    with pytest.raises(ValueError):
        md.lock_point(levels, freqs, 3.09e9, 0.05)
    with pytest.raises(ValueError):
        md.lock_point(levels, freqs[::-1], 3.105e9, 0.05)
    with pytest.raises(ValueError):
        md.lock_point(levels[:2], freqs, 3.105e9, 0.05)
    with pytest.raises(ValueError):
        md.lock_point(levels, [3.1e9, 3.1e9, 3.1e9], 3.105e9, 0.05)


def test_band_check_uses_the_measured_step():
    target = 3.136e9
    assert md.band_is_nearest(3.196e9, 7, 3.150e9, 8, target)
    assert not md.band_is_nearest(3.196e9, 7, 3.170e9, 8, target)
    assert md.band_is_nearest(3.140e9, 7, 3.140e9, 7, target, step=40e6)
    with pytest.raises(ValueError):
        md.band_is_nearest(3.150e9, 7, 3.196e9, 8, target)
    with pytest.raises(ValueError):
        md.band_is_nearest(3.140e9, 7, 3.140e9, 7, target)


def test_added_capacitance_from_two_admittances():
    f = np.array([1e5, 1e6, 1e7])
    y_filter = loopcalc.filter_admittance(f, 10e3, 70e-12, 2.2e-12)
    y_all = y_filter + 2j * np.pi * f * 1.3e-12
    assert md.added_capacitance(f, y_all, y_filter, 1e6) == pytest.approx(1.3e-12)
    with pytest.raises(ValueError):
        md.added_capacitance(f, y_filter, y_all, 1e6)
    with pytest.raises(ValueError):
        md.added_capacitance(f, y_all[:2], y_filter, 1e6)
    with pytest.raises(ValueError):
        md.added_capacitance(f, y_all, y_filter, 1e9)


def test_agreement_check():
    md.agree("bandwidth", 1.02, 1.0, 0.03)
    with pytest.raises(ValueError):
        md.agree("bandwidth", 1.05, 1.0, 0.03)
    with pytest.raises(ValueError):
        md.agree("bandwidth", 0.95, 1.0, 0.03)
    with pytest.raises(ValueError):
        md.agree("peaking", float("nan"), 1.0, 0.1)


# oscillator start

REFERENCE = 10e-9


def start_record(f_start, f_end, tau, level_start, level_end, stop=30e-9, ripple=0.0):
    # a ripple at the reference period moves the frequency by 1 % and the level by RIPPLE
    t = np.linspace(0, stop, 60001)
    wobble = np.sin(2 * np.pi * t / REFERENCE)
    frequency = (f_end + (f_start - f_end) * np.exp(-t / tau)) * (1 + 0.01 * (ripple > 0) * wobble)
    phase = np.cumsum(frequency) * (t[1] - t[0])
    level = level_end + (level_start - level_end) * np.exp(-t / tau) + ripple * wobble
    return t, np.sin(2 * np.pi * phase), level


def settling_mean(step, tau, begin, span):
    return step * tau / span * np.exp(-begin / tau) * (1 - np.exp(-span / tau))


def test_start_drift_of_a_settled_tank_is_nil_under_the_reference_ripple():
    # 27 ns is no whole number of reference periods, so halves of the window would see the ripple
    t, tank, level = start_record(3.2e9, 3.2e9, 5e-9, 0.78, 0.78, ripple=0.01)
    drift, moved = md.start_drift(t, tank, level, 2e-9, 29e-9, REFERENCE)
    assert abs(drift) < 0.05e6
    assert abs(moved) < 1e-4


@pytest.mark.parametrize("f_start, sign", [(3.1e9, 1), (3.3e9, -1)])
def test_start_drift_follows_a_settling_frequency_and_level(f_start, sign):
    # 100 MHz and 120 mV settling with a 5 ns time constant, read over the first and last 10 ns of 5 to 29 ns
    t, tank, level = start_record(f_start, 3.2e9, 5e-9, 0.9, 0.78)
    drift, moved = md.start_drift(t, tank, level, 5e-9, 29e-9, REFERENCE)
    spread = settling_mean(1.0, 5e-9, 5e-9, REFERENCE) - settling_mean(1.0, 5e-9, 19e-9, REFERENCE)
    assert sign * drift == pytest.approx(100e6 * spread, rel=0.05)
    assert moved == pytest.approx(-0.12 * spread, rel=0.05)


def test_start_drift_refuses_a_short_window_or_garbled_input():
    t, tank, level = start_record(3.2e9, 3.2e9, 5e-9, 0.78, 0.78)
    with pytest.raises(ValueError):
        md.start_drift(t, tank, level, 5e-9, 12e-9, REFERENCE)
    with pytest.raises(ValueError):
        md.start_drift(t, tank, level, 20e-9, 10e-9, REFERENCE)
    with pytest.raises(ValueError):
        md.start_drift(t, tank, level, 25e-9, 40e-9, REFERENCE)
    with pytest.raises(ValueError):
        md.start_drift(t, tank, level[:-5], 5e-9, 30e-9, REFERENCE)
    with pytest.raises(ValueError):
        md.start_drift(t, 0 * tank, level, 5e-9, 30e-9, REFERENCE)
    garbled = level.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        md.start_drift(t, tank, garbled, 5e-9, 30e-9, REFERENCE)
