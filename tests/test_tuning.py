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


# frequency from zero crossings

F_KNOWN = 3.2071e9


STEADY = (0.1 * MHZ, 0.01)


def sine_record(stop=26e-9, step=5e-12, freq=F_KNOWN, settle=21e-9, lo=0.35, hi=1.35, gain=100 * MHZ,
                chirp=0.0, growth=0.0):
    """A tank held at lo until settle, then ramped to hi, with frequency following vctrl.

    Over the hold the frequency rises by CHIRP (Hz) and the amplitude by GROWTH (relative)."""
    t = np.arange(0.0, stop + step / 2, step)
    vctrl = np.where(t < settle, lo, lo + (hi - lo) * (t - settle) / (stop - settle))
    held = np.minimum(t / settle, 1.0)
    inst = freq + gain * (vctrl - lo) + chirp * (held - 1)
    phase = 2 * np.pi * np.cumsum(inst) * step + 0.3
    return {"time": t, "vdiff": 0.5 * (1 + growth * (held - 1)) * np.sin(phase), "v(vctrl)": vctrl,
            "vcm": 0.8 + 0.01 * np.cos(phase), "iosc": np.full(t.size, 4e-3), "v(tail)": 0.3 + 0.02 * np.sin(phase)}


def test_held_frequency_of_a_known_tone():
    record = sine_record()
    run = tuning.end_run(record, 21e-9, 10, STEADY)
    assert run.f_settled == pytest.approx(F_KNOWN, rel=2e-5)
    assert abs(run.drift) < 1e-4 * F_KNOWN
    assert run.vctrl_held == pytest.approx(0.35)
    # the ramp ends at 3.3071 GHz, 60.5 steps a cycle
    assert run.steps_per_cycle in (60, 61)


def test_held_frequency_catches_a_factor_of_two():
    run = tuning.end_run(sine_record(freq=F_KNOWN / 2, step=10e-12), 21e-9, 10, STEADY)
    assert run.f_settled == pytest.approx(F_KNOWN / 2, rel=2e-5)


@pytest.mark.parametrize("first, second", [(3.0e9, 3.1e9), (3.1e9, 3.0e9)])
def test_steady_frequency_reports_the_rise_between_halves(first, second):
    edges = np.cumsum(np.r_[0, np.full(5, 1 / 3.5e9), np.full(5, 1 / first), np.full(5, 1 / second),
                            np.full(5, 1 / 3.5e9)])
    freq, drift, window = tuning.steady_frequency(edges, edges[15] + 1e-12, 10)
    assert freq == pytest.approx(10 / (5 / first + 5 / second), rel=1e-12)
    assert drift == pytest.approx(second - first, rel=1e-9)
    assert window == (edges[5], edges[10], edges[15])
    with pytest.raises(ValueError):
        tuning.steady_frequency(edges, edges[9], 10)


# The halves of ten held cycles lie 1.56 ns apart, so a rise of 3 MHz over the 21 ns hold moves
# 0.22 MHz between them and a growth of 20 % moves 1.5 %.
@pytest.mark.parametrize("chirp, growth", [(3 * MHZ, 0.0), (-3 * MHZ, 0.0), (0.0, 0.2), (0.0, -0.2)])
def test_a_run_still_moving_fails(chirp, growth):
    with pytest.raises(ValueError):
        tuning.end_run(sine_record(chirp=chirp, growth=growth), 21e-9, 10, STEADY)


def test_a_run_moving_within_the_limits_passes():
    run = tuning.end_run(sine_record(chirp=1 * MHZ, growth=0.1), 21e-9, 10, STEADY)
    assert run.drift == pytest.approx(1 * MHZ * 1.56e-9 / 21e-9, rel=0.05)
    assert run.amplitude_change == pytest.approx(0.1 * 1.56e-9 / 21e-9, rel=0.1)
    assert run.amplitude == pytest.approx(0.5, rel=2e-3)


def test_held_state_of_a_known_tone():
    state = tuning.held_state(sine_record(), 21e-9, 10, ["vcm", "v(tail)"])
    assert state["frequency"] == pytest.approx(F_KNOWN, rel=2e-5)
    assert abs(state["drift"]) < 1e3
    assert state["amplitude"] == pytest.approx(0.5, rel=1e-3)
    assert state["vcm"] == pytest.approx(0.8, abs=1e-4)
    assert state["v(tail)"] == pytest.approx(0.3, abs=1e-4)
    with pytest.raises(ValueError):
        tuning.held_state(sine_record(), 21e-9, 10, ["v(gate)"])


def test_ramp_cycles_follow_vctrl():
    run = tuning.end_run(sine_record(), 21e-9, 10, STEADY)
    assert run.ramp_vctrl.min() > 0.35 and run.ramp_vctrl.max() < 1.35
    expected = F_KNOWN + 100 * MHZ * (run.ramp_vctrl - 0.35)
    assert np.allclose(run.ramp_freq, expected, rtol=2e-4)


def test_too_few_steps_a_cycle_fail():
    with pytest.raises(ValueError):
        tuning.end_run(sine_record(step=8e-12), 21e-9, 10, STEADY, min_steps=50)


@pytest.mark.parametrize("change", ["no_vdiff", "no_vctrl", "nan", "dead", "short", "moving"])
def test_garbled_run_raises(change):
    record = sine_record()
    if change == "no_vdiff":
        del record["vdiff"]
    elif change == "no_vctrl":
        del record["v(vctrl)"]
    elif change == "nan":
        record["vdiff"][100] = np.nan
    elif change == "dead":
        record["vdiff"] = np.full(record["time"].size, 1e-3)
    elif change == "short":
        record = {key: value[:1000] for key, value in record.items()}
    elif change == "moving":
        record["v(vctrl)"] = record["v(vctrl)"] + 0.01 * record["time"] / 26e-9
    with pytest.raises(ValueError):
        tuning.end_run(record, 21e-9, 10, STEADY)


# one code at both ends

def runs_of(f_lo, f_hi, lo=0.35, hi=1.35):
    gain = (f_hi - f_lo) / (hi - lo)
    up = tuning.end_run(sine_record(freq=f_lo, gain=gain), 21e-9, 10, STEADY)
    down = tuning.end_run(sine_record(freq=f_hi, lo=hi, hi=lo, gain=gain), 21e-9, 10, STEADY)
    return up, down


def test_code_band_of_a_known_curve():
    band = tuning.code_band(*runs_of(3.15e9, 3.25e9))
    assert band.f_start == pytest.approx(3.15e9, rel=2e-5)
    assert band.f_end == pytest.approx(3.25e9, rel=2e-5)
    assert band.f_min == pytest.approx(3.15e9, rel=2e-5)
    assert band.f_max == pytest.approx(3.25e9, rel=2e-5)


def test_secant_gain_keeps_its_sign_and_scale():
    band = tuning.code_band(*runs_of(3.15e9, 3.25e9))
    assert tuning.secant_gain(band) == pytest.approx(100 * MHZ, rel=1e-3)
    assert tuning.secant_gain(band, 0.35, 0.85) == pytest.approx(200 * MHZ, rel=1e-3)
    with pytest.raises(ValueError):
        tuning.secant_gain(band, 1.35, 0.35)


def test_code_band_widens_for_a_ramp_beyond_the_ends():
    up, down = runs_of(3.15e9, 3.25e9)
    down.ramp_freq[3] = 3.27e9
    up.ramp_freq[5] = 3.13e9
    band = tuning.code_band(up, down)
    assert (band.f_min, band.f_max) == (3.13e9, 3.27e9)


def test_code_band_catches_swapped_ends():
    up, down = runs_of(3.15e9, 3.25e9)
    with pytest.raises(ValueError):
        tuning.code_band(down, up)
    up.f_settled, down.f_settled = down.f_settled, up.f_settled
    with pytest.raises(ValueError):
        tuning.code_band(up, down)


def test_code_band_catches_a_run_held_off_the_window():
    up, down = runs_of(3.15e9, 3.25e9)
    up.vctrl_held = 0.30
    with pytest.raises(ValueError):
        tuning.code_band(up, down)


# over every code

def test_tuning_range_and_steps():
    f_min = np.array([3.30, 3.10, 3.20]) * 1e9
    f_max = np.array([3.40, 3.22, 3.31]) * 1e9
    assert tuning.tuning_range(f_min, f_max) == (3.10e9, 3.40e9)
    assert np.allclose(tuning.band_steps(f_min, f_max), [0.095e9, 0.095e9])
    assert tuning.centre_code(f_min, f_max, 3.2e9) == 1
    assert tuning.centre_code(f_min, f_max, 3.26e9) == 2


@pytest.mark.parametrize("f_min, f_max", [([], []), ([3.2e9], [3.1e9]), ([np.nan], [3.3e9])])
def test_tuning_range_rejects_garbled_bands(f_min, f_max):
    with pytest.raises(ValueError):
        tuning.tuning_range(f_min, f_max)


def test_window_mean_and_peak():
    t = np.linspace(0, 10e-9, 2001)
    v = 0.8 + 0.5 * np.sin(2 * np.pi * 1e9 * t)
    assert tuning.window_mean(t, v, 1e-9, 9e-9) == pytest.approx(0.8, abs=1e-6)
    assert tuning.window_peak(t, v, 1e-9, 9e-9) == pytest.approx(0.5, rel=1e-4)
    with pytest.raises(ValueError):
        tuning.window_mean(t, v, 9e-9, 11e-9)
    with pytest.raises(ValueError):
        tuning.window_peak(t, v * np.nan, 1e-9, 9e-9)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, np.nan, 2e-9], [1e-9, 3e-9, 2e-9]])
def test_garbled_crossings_raise(edges):
    with pytest.raises(ValueError):
        tuning.cycle_frequencies(edges)
    with pytest.raises(ValueError):
        tuning.steady_frequency(edges, 5e-9, 2)


# the vco bench's figures

LOW_ENDS = np.array([3.30, 3.26, 3.21, 3.17]) * 1e9


def bench_records(low_ends, span=100 * MHZ):
    low = {code: sine_record(freq=f, gain=span) for code, f in enumerate(low_ends)}
    high = {code: sine_record(freq=f + span, lo=1.35, hi=0.35, gain=span) for code, f in enumerate(low_ends)}
    return low, high


@pytest.mark.parametrize("low_ends", [LOW_ENDS, LOW_ENDS[::-1]])
def test_bench_figures_of_known_bands(low_ends):
    # Overlaps of 60, 50 and 60 MHz over steps of 40, 50 and 40 MHz
    result = tuning.bench_figures(*bench_records(low_ends), 21e-9, 10, STEADY)
    figures = result.figures
    assert figures["f_low_ghz"] == pytest.approx(3.17, rel=2e-5)
    assert figures["f_high_ghz"] == pytest.approx(3.40, rel=2e-5)
    assert figures["overlap_steps"] == pytest.approx(1.0, abs=2e-3)
    assert figures["step_mhz_min"] == pytest.approx(40, abs=0.1)
    assert figures["step_mhz_max"] == pytest.approx(50, abs=0.1)
    assert figures["kvco_mean_mhz_v"] == pytest.approx(100, rel=1e-3)
    assert figures["amplitude_v"] == pytest.approx(0.5, rel=1e-3)
    assert figures["tank_cm_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["i_vco_ma"] == pytest.approx(4.0, rel=1e-9)
    assert abs(figures["drift_mhz_max"]) < 0.1
    centre = int(np.argmin(np.abs(low_ends + 50 * MHZ - 3.2e9)))
    assert result.lines[-1] == f"centre code {centre}"
    assert len(result.bands) == 4


def test_bench_figures_need_both_ends_of_every_code():
    low, high = bench_records(LOW_ENDS)
    del high[2]
    with pytest.raises(ValueError):
        tuning.bench_figures(low, high, 21e-9, 10, STEADY)


def test_bench_figures_catch_a_code_whose_ends_are_swapped():
    low, high = bench_records(LOW_ENDS)
    low[1], high[1] = high[1], low[1]
    with pytest.raises(ValueError):
        tuning.bench_figures(low, high, 21e-9, 10, STEADY)


def test_bench_figures_catch_a_dead_code():
    low, high = bench_records(LOW_ENDS)
    high[3] = dict(high[3], vdiff=np.full(high[3]["time"].size, -0.2))
    with pytest.raises(ValueError):
        tuning.bench_figures(low, high, 21e-9, 10, STEADY)


# gain trim arithmetic

# code k is 100 + 20 k wide, so each target has one nearest code
WIDTHS = [100 + 20 * k for k in range(16)]


@pytest.mark.parametrize("width", [0.3e-9, 0.625e-9, 1.7e-9])
def test_ring_width_counts_half_the_ring_period(width):
    # ring_div is the ring divided by 16 and the pulse is half a ring period
    tref = 10e-9
    measured = tuning.ring_width(32 * width, tref)
    assert measured == pytest.approx(4096 * width / tref, rel=0.03)


def test_ring_width_fails_without_a_period():
    with pytest.raises(ValueError):
        tuning.ring_width(0.0, 10e-9)


@pytest.mark.parametrize("target, code", [(255, 8), (251, 8), (249, 7), (100, 0), (400, 15)])
def test_search_keeps_the_nearer_code(target, code):
    found, width, out = tuning.trim_search(WIDTHS, target)
    assert (found, width, out) == (code, WIDTHS[code], False)


def test_search_flags_targets_beyond_the_ends():
    # half a step is 10 beyond either end
    assert tuning.trim_search(WIDTHS, 89) == (0, 100, True)
    assert tuning.trim_search(WIDTHS, 91) == (0, 100, False)
    assert tuning.trim_search(WIDTHS, 411) == (15, 400, True)
    assert tuning.trim_search(WIDTHS, 409) == (15, 400, False)


def test_search_fails_on_a_short_table():
    with pytest.raises(ValueError):
        tuning.trim_search(WIDTHS[:15], 200)
