import numpy as np
import pytest

from diasp import spur

FREF = 100e6
TREF = 1 / FREF


def ripple_record(first=3e-3, second=1e-3, cycles=3, slope=2e5, bend=5e12, start=1.3e-9):
    """vctrl with a sine at fref, one at 2 fref, a settling trend and the tank's 2f ripple, on an uneven grid."""
    rng = np.random.default_rng(7)
    steps = rng.uniform(2e-12, 8e-12, size=int((cycles + 1) * TREF / 4e-12))
    t = np.cumsum(steps)
    t = t[t < start + (cycles + 0.5) * TREF]
    v = (0.8 + slope * t + bend * t ** 2
         + first * np.sin(2 * np.pi * FREF * (t - start) + 0.3)
         + second * np.cos(2 * np.pi * 2 * FREF * (t - start))
         + 8e-3 * np.sin(2 * np.pi * 64 * FREF * (t - start)))
    return t, v, start


# ripple harmonics

def test_harmonics_known_answer():
    t, v, start = ripple_record()
    amplitudes = np.abs(spur.harmonics(t, v, start, TREF, 3))
    assert amplitudes[0] == pytest.approx(3e-3, rel=0.01)
    assert amplitudes[1] == pytest.approx(1e-3, rel=0.01)
    assert np.all(amplitudes[2:] < 2e-5)


def test_harmonics_two_periods_linear_trend():
    t, v, start = ripple_record(first=1e-3, second=4e-3, cycles=2, bend=0.0)
    amplitudes = np.abs(spur.harmonics(t, v, start, TREF, 2))
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.01)
    assert amplitudes[1] == pytest.approx(4e-3, rel=0.01)


def test_harmonic_phase_follows_the_window_start():
    t, v, start = ripple_record(bend=0.0)
    first = spur.harmonics(t, v, start, TREF, 2)[0]
    # a sine of phase 0.3 rad from the start is a cosine of phase 0.3 - pi/2
    assert np.angle(first) == pytest.approx(0.3 - np.pi / 2, abs=0.01)


def test_difference_of_two_windows():
    t, v, start = ripple_record(bend=0.0)
    _, w, _ = ripple_record(first=2e-3, bend=0.0)
    share = spur.harmonics(t, v, start, TREF, 2) - spur.harmonics(t, w, start, TREF, 2)
    assert abs(share[0]) == pytest.approx(1e-3, rel=0.02)
    assert abs(share[1]) < 2e-5


# narrowband FM

def test_sideband_known_answer():
    # 100 MHz/V and 2 mV at fref: index 2e-3, sidebands 1e-3 each
    assert spur.sideband_dbc(100e6, 2e-3, 1, FREF) == pytest.approx(-60.0, abs=1e-9)
    assert spur.sideband_dbc(100e6, 2e-3, 2, FREF) == pytest.approx(-60.0 - 20 * np.log10(2), abs=1e-9)
    assert spur.sideband_dbc(150e6, 10e-3, 1, FREF) == pytest.approx(-42.50, abs=0.01)


def test_spur_of_the_record():
    t, v, start = ripple_record()
    amplitudes = np.abs(spur.harmonics(t, v, start, TREF, 3))
    dbcs = [spur.sideband_dbc(100e6, a, n, FREF) for n, a in enumerate(amplitudes, start=1)]
    index, value = spur.worst(dbcs)
    assert index == 0
    assert value == pytest.approx(20 * np.log10(100e6 * 3e-3 / (2 * FREF)), abs=0.1)


# worst over harmonics

def test_worst_in_both_orders():
    assert spur.worst([-62.0, -48.5, -70.0]) == (1, -48.5)
    assert spur.worst([-70.0, -48.5, -62.0]) == (1, -48.5)
    assert spur.worst([-48.5, -62.0]) == (0, -48.5)
    assert spur.worst([-62.0, -48.5]) == (1, -48.5)


# missing, short and garbled input

@pytest.mark.parametrize("change", ["missing", "empty", "short", "one_period", "nan", "backwards", "lengths",
                                    "sparse", "no_period"])
def test_harmonics_bad_input_raises(change):
    t, v, start = ripple_record()
    period, cycles = TREF, 3
    if change == "missing":
        v = None
    elif change == "empty":
        t, v = t[:0], v[:0]
    elif change == "short":
        cycles = 4
    elif change == "one_period":
        cycles = 1
    elif change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "backwards":
        t = t[::-1].copy()
    elif change == "lengths":
        v = v[:-1]
    elif change == "sparse":
        t, v = np.linspace(0, 4 * TREF, 40), np.zeros(40)
    elif change == "no_period":
        period = 0.0
    with pytest.raises(ValueError):
        spur.harmonics(t, v, start, period, cycles)


@pytest.mark.parametrize("args", [(0.0, 2e-3, 1, FREF), (-100e6, 2e-3, 1, FREF), (np.nan, 2e-3, 1, FREF),
                                  (100e6, 0.0, 1, FREF), (100e6, None, 1, FREF), (100e6, 2e-3, 0, FREF),
                                  (100e6, 2e-3, 1.5, FREF), (100e6, 2e-3, 1, 0.0)])
def test_sideband_bad_input_raises(args):
    with pytest.raises(ValueError):
        spur.sideband_dbc(*args)


@pytest.mark.parametrize("dbcs", [None, [], [-50.0, np.nan], [[-50.0, -60.0]]])
def test_worst_bad_input_raises(dbcs):
    with pytest.raises(ValueError):
        spur.worst(dbcs)


# leakage and its sawtooth

def test_sawtooth_matches_the_harmonics_of_one():
    # 1 nA drawn from 1 pF and put back once a cycle: 10 uV peak to peak
    t = np.linspace(0, 4 * TREF, 40001)
    v = -1e-9 * (t % TREF) / 1e-12
    amplitudes = np.abs(spur.harmonics(t, v, 0.5 * TREF, TREF, 3))
    for n in (1, 2):
        expected = spur.sawtooth_amplitude(1e-9, 1e-12, n, FREF)
        assert amplitudes[n - 1] == pytest.approx(expected, rel=0.01)
    assert spur.sawtooth_amplitude(1e-9, 1e-12, 1, FREF) == pytest.approx(1e-5 / np.pi)
    assert spur.sawtooth_amplitude(-1e-9, 1e-12, 2, FREF) == pytest.approx(0.5e-5 / np.pi)


@pytest.mark.parametrize("args", [(np.nan, 1e-12, 1, FREF), (None, 1e-12, 1, FREF), (1e-9, 0.0, 1, FREF),
                                  (1e-9, 1e-12, 0, FREF), (1e-9, 1e-12, 1, -FREF)])
def test_sawtooth_bad_input_raises(args):
    with pytest.raises(ValueError):
        spur.sawtooth_amplitude(*args)


def test_period_means_of_a_ramp_and_a_ripple():
    t, v, start = ripple_record(bend=0.0)
    centres, means, _, _ = spur.period_means(t, v, start, TREF, 3)
    assert np.diff(centres) == pytest.approx([TREF, TREF], rel=1e-6)
    assert np.diff(means) / TREF == pytest.approx([2e5, 2e5], rel=0.01)
