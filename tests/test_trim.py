import numpy as np
import pytest

from diasp import model, trim, tuning

TAPS = 0.35 + 0.07 * np.arange(16)
TREF = 10e-9
# geometric widths, 12 % a code
WIDTHS = [int(150 * 1.12 ** code) for code in range(16)]
# Kvco rising with the band, one value a band for every vctrl quarter
TABLE = [[80 + 2 * band] * 4 for band in range(16)]


def ring_edges(periods, slot, start):
    edges = []
    for code, period in enumerate(periods):
        begin = start + code * slot
        edges += list(begin + 0.3 * period + period * np.arange(int(slot / period) - 1))
    return np.array(edges)


def test_ring_widths_follow_the_period_of_each_slot():
    periods = [0.3e-9 * 1.1 ** code for code in range(16)]
    starts = [2e-9 + code * 10e-9 for code in range(16)]
    widths = trim.ring_widths(ring_edges(periods, 10e-9, 2e-9), starts, 10e-9, TREF)
    assert widths == [tuning.ring_width(16 * period, TREF) for period in periods]
    assert widths[15] > 2 * widths[7] > widths[0]


def test_ring_widths_leave_out_the_first_period_after_a_change():
    starts = [0.0, 10e-9]
    edges = np.array([0.2e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9, 10.2e-9, 10.7e-9, 11.9e-9, 13.1e-9, 14.3e-9])
    widths = trim.ring_widths(edges, starts, 10e-9, TREF)
    assert widths == [tuning.ring_width(16e-9, TREF), tuning.ring_width(16 * 1.2e-9, TREF)]


def test_ring_widths_fail_on_a_missing_or_garbled_ring():
    starts = [0.0, 10e-9]
    with pytest.raises(ValueError):
        trim.ring_widths(np.array([1e-9, 2e-9, 3e-9, 4e-9, 11e-9]), starts, 10e-9, TREF)
    with pytest.raises(ValueError):
        trim.ring_widths(np.array([1e-9, np.nan, 3e-9]), starts, 10e-9, TREF)
    with pytest.raises(ValueError):
        trim.ring_widths(np.array([3e-9, 2e-9, 4e-9]), starts, 10e-9, TREF)


def test_pick_follows_the_register_arithmetic():
    entry = trim.pick(WIDTHS, TAPS, 0.60, 0.86, 5, TABLE)
    assert (entry["amp_code"], entry["vctrl_code"], entry["kvco"]) == (3, 7, 90)
    assert entry["target"] == model.trim_target(3, 90)
    assert entry["code"] == tuning.trim_search(WIDTHS, entry["target"])[0]


def test_reach_pairs_the_lowest_level_with_the_longest_code():
    longest, shortest = trim.reach(WIDTHS, TAPS, [0.45, 0.75], 0.86, TABLE)
    assert (longest["amp_code"], longest["band"], longest["code"]) == (1, 0, 11)
    assert (shortest["amp_code"], shortest["code"]) == (5, 4)
    assert shortest["code"] == min(trim.pick(WIDTHS, TAPS, 0.75, 0.86, band, TABLE)["code"] for band in range(16))
    assert longest["target"] == model.trim_target(1, 80)
    again = trim.reach(WIDTHS, TAPS, [0.75, 0.45], 0.86, TABLE)
    assert again == (longest, shortest)


def test_reach_fails_on_garbled_input():
    with pytest.raises(ValueError):
        trim.reach(WIDTHS, TAPS, [0.6], 0.86, TABLE)
    with pytest.raises(ValueError):
        trim.reach(WIDTHS, TAPS, [0.45, float("nan")], 0.86, TABLE)
    with pytest.raises(ValueError):
        trim.reach(WIDTHS, TAPS[::-1], [0.45, 0.75], 0.86, TABLE)
    with pytest.raises(ValueError):
        trim.reach(WIDTHS[:8], TAPS, [0.45, 0.75], 0.86, TABLE)


def test_settled_levels_read_each_segment_and_refuse_a_ramp():
    t = np.linspace(0, 80e-9, 8001)
    v = np.where(t < 40e-9, 0.62, 0.84) + 0.01 * np.sin(2 * np.pi * 3.2e9 * t)
    levels = trim.settled_levels(t, v, [40e-9, 80e-9], 5e-9, 2e-3)
    assert levels == pytest.approx([0.62, 0.84], abs=1e-3)
    ramp = 0.5 + 1e6 * t
    with pytest.raises(ValueError):
        trim.settled_levels(t, ramp, [40e-9], 5e-9, 2e-3)
    with pytest.raises(ValueError):
        trim.settled_levels(t, np.full(t.size, np.nan), [40e-9], 5e-9, 2e-3)
    with pytest.raises(ValueError):
        trim.settled_levels(t, v, [90e-9], 5e-9, 2e-3)
