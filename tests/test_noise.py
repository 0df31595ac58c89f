import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from diasp import loopcalc
from diasp import noise

CASES = Path(__file__).parent / "cases"
KT_300 = noise.BOLTZMANN * 300.15
F0 = 3.2e9
FREF = 100e6
LOOP = dict(kpd=2.1e-6, kvco=100e6, r=10e3, c1=70e-12, c2=2.2e-12, cvar=1.0e-12, fref=FREF)


# integration

def test_white_floor_integrates_to_its_width():
    f = np.logspace(3, 9, 61)
    assert noise.integrate(f, np.full(f.size, 1e-14), 1e4, 5e7) == pytest.approx(1e-14 * (5e7 - 1e4), rel=1e-4)
    assert noise.integrate(f, np.full(f.size, 2e-14), 1e4, 5e7) == pytest.approx(2e-14 * (5e7 - 1e4), rel=1e-4)


def test_inverse_square_psd_integrates_to_its_closed_form():
    f = np.logspace(3, 9, 61)
    value = noise.integrate(f, 1e-4 / f**2, 1e4, 5e7)
    assert value == pytest.approx(1e-4 * (1 / 1e4 - 1 / 5e7), rel=1e-4)


def test_jitter_of_a_known_phase_variance():
    # 1e-6 rad^2 of white phase over 10 kHz to 50 MHz at 3.2 GHz
    f = np.logspace(3, 9, 61)
    floor = 1e-6 / (5e7 - 1e4)
    expected = 1e-3 / (2 * np.pi * F0) * 1e12
    assert noise.jitter_ps(f, np.full(f.size, floor), F0, 1e4, 5e7) == pytest.approx(expected, rel=1e-4)
    assert noise.jitter_ps(f, np.full(f.size, 4 * floor), F0, 1e4, 5e7) == pytest.approx(2 * expected, rel=1e-4)


@pytest.mark.parametrize("f, psd", [
    (np.logspace(3, 9, 7), np.array([1, 1, 1, -1, 1, 1, 1]) * 1e-14),   # negative
    (np.logspace(3, 9, 7), np.array([1, 1, np.nan, 1, 1, 1, 1]) * 1e-14),  # garbled
    (np.logspace(9, 3, 7), np.full(7, 1e-14)),                         # decreasing
    (np.logspace(3, 9, 7), np.full(6, 1e-14)),                         # short
])
def test_bad_spectrum_fails(f, psd):
    with pytest.raises(ValueError):
        noise.integrate(f, psd, 1e4, 5e7)


def test_band_outside_the_spectrum_fails():
    f = np.logspace(5, 9, 41)
    with pytest.raises(ValueError):
        noise.integrate(f, np.full(f.size, 1e-14), 1e4, 5e7)


# sampled and gated noise

def test_gated_white_noise_scales_with_duty():
    f = np.logspace(3, 11.5, 400)
    white = np.full(f.size, 1e-24)
    assert noise.gated_white(f, white, FREF, 1e-9) == pytest.approx(1e-24 * 0.1, rel=0.01)
    assert noise.gated_white(f, white, FREF, 2e-9) == pytest.approx(1e-24 * 0.2, rel=0.01)


def test_gated_window_longer_than_a_period_fails():
    f = np.logspace(3, 11, 100)
    with pytest.raises(ValueError):
        noise.gated_white(f, np.full(f.size, 1e-24), FREF, 1.2e-8)


def test_sampled_white_sequence():
    assert noise.sampled_psd(1e-8, FREF) == pytest.approx(2e-16)
    with pytest.raises(ValueError):
        noise.sampled_psd(-1e-8, FREF)


def test_total_variance_of_an_rc_is_kt_over_c():
    r, c = 10e6, 40e-15
    f = np.logspace(3, 11, 200)
    psd = 4 * KT_300 * r / (1 + (2 * np.pi * f * r * c) ** 2)
    assert noise.total_variance(f, psd) == pytest.approx(KT_300 / c, rel=0.01)


def test_thermal_noise_of_a_resistor():
    assert noise.thermal_voltage_psd(1e3, 27) == pytest.approx(4 * KT_300 * 1e3)
    with pytest.raises(ValueError):
        noise.thermal_voltage_psd(0.0, 27)


# loop shaping

def test_transfers_pass_input_noise_in_band_and_oscillator_noise_out_of_band():
    f = np.array([1e3, 1e9])
    shape = noise.transfers(f, LOOP)
    assert shape["input"][0] == pytest.approx(1, rel=1e-3)
    assert shape["input"][1] < 1e-4
    assert shape["oscillator"][0] < 1e-4
    assert shape["oscillator"][1] == pytest.approx(1, rel=1e-3)


def test_transfers_use_the_varactor_capacitance():
    f = np.logspace(5, 8, 50)
    shape = noise.transfers(f, LOOP)
    closed = loopcalc.closed_loop(f, LOOP["kpd"], LOOP["r"], LOOP["c1"], LOOP["c2"] + LOOP["cvar"], LOOP["kvco"])
    assert np.allclose(shape["input"], np.abs(closed) ** 2)
    s = 2j * np.pi * f
    expected = np.abs(closed * s * LOOP["c1"] / (1 + s * LOOP["r"] * LOOP["c1"]) / LOOP["kpd"]) ** 2
    assert np.allclose(shape["resistor"], expected)


def test_transfers_refuse_a_bad_loop():
    with pytest.raises(ValueError):
        noise.transfers([1e6], dict(LOOP, kpd=-1e-6))
    with pytest.raises(KeyError):
        noise.transfers([1e6], {k: v for k, v in LOOP.items() if k != "cvar"})


# oscillator impulse sensitivity

def synthetic_tank(kicks, steps, drift=2e-3, f0=F0):
    """A sine whose phase jumps by steps[k] at kicks[k], with a slow frequency drift."""
    t = np.arange(0, kicks[-1] + 3e-9, 1 / f0 / 100)
    phase = 2 * np.pi * f0 * t * (1 + drift * t / t[-1])
    for kick, step in zip(kicks, steps):
        phase = phase + step * (t > kick)
    return t, np.sin(phase)


def test_kick_steps_recover_known_jumps_and_phases():
    period = 1 / F0
    kicks = 6e-9 + (6 + 5 / 24) * period * np.arange(24)
    steps = 0.01 * np.cos(np.arange(24)) * np.where(np.arange(24) % 2 == 0, 1, -1)
    t, v = synthetic_tank(kicks, steps)
    phases, found, measured = noise.kick_steps(t, v, kicks, 4e-9, 0.3e-9, 50e-12)
    assert np.allclose(found, steps, atol=2e-5)
    assert measured == pytest.approx(period, rel=5e-3)

    # phase of each kick after the last rising crossing, unkicked
    total = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    t_end = t[-1]
    expected = np.mod(2 * np.pi * F0 * kicks * (1 + 2e-3 * kicks / t_end) + total, 2 * np.pi)
    error = np.angle(np.exp(1j * (phases - expected)))
    assert np.max(np.abs(error)) < 0.02


def test_kick_steps_sign_is_an_advance():
    period = 1 / F0
    kicks = 6e-9 + 6 * period * np.arange(3)
    t, v = synthetic_tank(kicks, [0.02, -0.02, 0.05], drift=0)
    _, found, _ = noise.kick_steps(t, v, kicks, 4e-9, 0.3e-9, 50e-12)
    assert found == pytest.approx([0.02, -0.02, 0.05], abs=1e-5)


def test_kicks_too_close_fail():
    period = 1 / F0
    kicks = 6e-9 + 2 * period * np.arange(4)
    t, v = synthetic_tank(kicks, np.zeros(4))
    with pytest.raises(ValueError):
        noise.kick_steps(t, v, kicks, 4e-9, 0.3e-9, 50e-12)


def test_isf_fit_of_a_known_series():
    phases = np.mod(0.3 + 2 * np.pi * np.arange(24) * (1 + 5 / 24) / 1, 2 * np.pi)
    g = 1e9 + 4e11 * np.cos(phases) - 1e11 * np.sin(2 * phases)
    fit = noise.isf_fit(phases, g, harmonics=3)
    assert fit["dc"] == pytest.approx(1e9, rel=1e-6)
    assert fit["rms"] == pytest.approx(np.sqrt(1e18 + 0.5 * (16e22 + 1e22)), rel=1e-9)
    assert noise.isf_value(fit, [0.0])[0] == pytest.approx(1e9 + 4e11)


def test_isf_fit_needs_the_whole_cycle():
    phases = np.linspace(0, np.pi, 24)
    with pytest.raises(ValueError):
        noise.isf_fit(phases, np.ones(24), harmonics=3)


def test_oscillator_psd_of_stationary_white_noise():
    f = np.array([1e5, 1e6])
    g = np.full(8, 4e11)
    psd = noise.oscillator_psd(f, g, np.full(8, 1e-22), np.zeros((8, 2)))
    assert psd == pytest.approx(16e22 * 1e-22 / (2 * np.pi * f) ** 2)
    doubled = noise.oscillator_psd(f, g, np.full(8, 2e-22), np.zeros((8, 2)))
    assert doubled == pytest.approx(2 * psd)


def test_flicker_through_an_odd_sensitivity():
    f = np.array([1e5])
    phases = 2 * np.pi * np.arange(8) / 8
    g = 4e11 * np.sin(phases)

    # a source on one side keeps its sign and cancels, one that follows the swing does not
    steady = noise.oscillator_psd(f, g, np.zeros(8), np.full((8, 1), 1e-10))
    assert steady[0] == pytest.approx(0, abs=1e-30)
    following = np.sign(np.sin(phases))[:, None] * 1e-10
    expected = (np.mean(np.abs(g)) * 1e-10) ** 2 / (2 * np.pi * f) ** 2
    assert noise.oscillator_psd(f, g, np.zeros(8), following) == pytest.approx(expected)

    # independent devices add in power
    both = noise.oscillator_psd(f, g, np.zeros(8), np.stack([following, following]))
    assert both == pytest.approx(2 * expected)


def test_cycle_points_of_a_sine():
    t = np.arange(0, 3e-9, 1 / F0 / 200)
    vdiff = 0.9 * np.sin(2 * np.pi * F0 * t)
    v_p, v_n = 0.75 + vdiff / 2, 0.75 - vdiff / 2
    cycle = noise.cycle_points(t, vdiff, v_p, v_n, 2e-9, 4)
    assert cycle["amplitude"] == pytest.approx(0.9, rel=1e-3)
    assert cycle["vcm"] == pytest.approx(0.75)
    assert cycle["period"] == pytest.approx(1 / F0, rel=1e-6)
    assert cycle["v_p"] - cycle["v_n"] == pytest.approx([0, 0.9, 0, -0.9], abs=2e-3)


def test_edge_slope_either_way():
    t = np.linspace(0, 1e-9, 1001)
    rising = np.clip((t - 0.2e-9) * 4e9, 0, 1.8)
    assert noise.edge_slope(t, rising, 0.9, 0) == pytest.approx(4e9)
    assert noise.edge_slope(t, 1.8 - rising, 0.9, 0) == pytest.approx(4e9)
    with pytest.raises(ValueError):
        noise.edge_slope(t, rising, 2.0, 0)


# ngspice noise files

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """noise_rc.raw, written by ngspice from the divider deck in a scratch folder."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("noise_rc")
    shutil.copy(CASES / "noise_rc.cir", folder)
    result = subprocess.run([ngspice, "-b", "noise_rc.cir"], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"ngspice exit {result.returncode}: {result.stdout}{result.stderr}")
    return folder / "noise_rc.raw"


def test_divider_noise_splits_by_resistor(rc_raw):
    plot = noise.read_raw(rc_raw)[0]
    parts = noise.contributions(plot)
    assert set(parts) == {"r1", "r2"}
    low = plot["frequency"] < 1e5
    assert parts["r1"][1][low] == pytest.approx(4 * KT_300 * 1e3 * 0.75**2, rel=1e-3)
    assert parts["r2"][1][low] == pytest.approx(4 * KT_300 * 3e3 * 0.25**2, rel=1e-3)
    assert not np.any(parts["r1"][0])
    flicker, other = noise.group_sum(parts, "^r")
    assert other[low] == pytest.approx(4 * KT_300 * 750, rel=1e-3)


def test_contributions_must_add_up(rc_raw):
    plot = noise.read_raw(rc_raw)[0]
    plot = {name: value for name, value in plot.items() if name != "onoise_r2_thermal"}
    with pytest.raises(ValueError):
        noise.contributions(plot)


def test_missing_or_garbled_raw_fails(tmp_path, rc_raw):
    with pytest.raises(ValueError):
        noise.read_raw(tmp_path / "none.raw")
    text = rc_raw.read_text().splitlines()
    garbled = tmp_path / "short.raw"
    garbled.write_text("\n".join(text[:-12]) + "\n")
    with pytest.raises(ValueError):
        noise.read_raw(garbled)
    with pytest.raises(ValueError):
        noise.contributions({"frequency": np.ones(3)})


def test_log_interp_stays_inside_the_sweep():
    f = np.logspace(3, 6, 4)
    assert noise.log_interp([1e4, 3.1623e4], f, 1 / f)[1] == pytest.approx(1 / 3.1623e4, rel=1e-6)
    with pytest.raises(ValueError):
        noise.log_interp([1e7], f, 1 / f)


# pushing

def test_pushing_gain_either_order():
    assert noise.pushing_gain(3.150e9, 3.152e9, 1e-3, 1.1e-3) == pytest.approx(20e9)
    assert noise.pushing_gain(3.152e9, 3.150e9, 1.1e-3, 1e-3) == pytest.approx(20e9)
    assert noise.pushing_gain(3.152e9, 3.150e9, 1e-3, 1.1e-3) == pytest.approx(-20e9)


@pytest.mark.parametrize("runs", [(3.15e9, 3.16e9, 1e-3, 1e-3), (3.15e9, float("nan"), 1e-3, 2e-3)])
def test_pushing_gain_needs_two_currents(runs):
    with pytest.raises(ValueError):
        noise.pushing_gain(*runs)


def test_pushing_psd_of_a_noisy_current():
    # 1 nA/sqrt(Hz) at 10 MHz/mA is 10 Hz/sqrt(Hz) of frequency noise, (10/f)^2 of phase
    f = np.array([1e4, 1e5])
    psd = noise.pushing_psd(f, 10e9, np.full(2, 1e-18))
    assert psd == pytest.approx((10 / f) ** 2)
    assert noise.pushing_psd(f, 10e9, np.full(2, 2e-18)) == pytest.approx(2 * psd)
    with pytest.raises(ValueError):
        noise.pushing_psd(f, 10e9, np.array([1e-18, -1e-18]))


# the bench's kicks

def load_bench():
    import importlib.util
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("noise_bench", root / "benches" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_each_kick_carries_its_charge_with_alternating_sign():
    bench = load_bench()
    times, spacing = bench.kick_schedule(F0)
    values = np.array([float(x) for x in bench.kick_pwl(times).split()]).reshape(-1, 2)
    t, current = values[:, 0], values[:, 1]
    for k, centre in enumerate(times):
        inside = (t >= centre - spacing / 2) & (t <= centre + spacing / 2)
        charge = np.trapezoid(current[inside], t[inside])
        assert charge == pytest.approx(bench.KICK_CHARGE * (-1) ** k, rel=1e-6)
    assert bench._signs()[:3] == pytest.approx([1, -1, 1])


def test_kick_phases_cover_the_cycle():
    bench = load_bench()
    times, _ = bench.kick_schedule(F0)
    phases = np.sort(np.mod(times * F0, 1))
    assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) < 0.25


SAMPLER_TEXT = """* two stages, as drawn and renumbered
.subckt sspd vdd vss samp samp_n sampd
X0 sampd samp_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X1 vdd samp samp_n vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
X2 samp_n samp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 sampd samp_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 hold samp_n hold vss sky130_fd_pr__nfet_01v8 w=2 l=0.75
X5 top sampd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends
.subckt other vdd samp samp_n
X9 samp_n samp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_stage_devices_found_by_nodes():
    assert noise.stage_devices(SAMPLER_TEXT, "sspd", "samp", "samp_n") == ["x1", "x2"]
    # source and drain either way round, and a device whose output is on the gate side is not the stage
    assert noise.stage_devices(SAMPLER_TEXT, "sspd", "samp_n", "sampd") == ["x0", "x3"]


def test_stage_devices_missing():
    with pytest.raises(ValueError):
        noise.stage_devices(SAMPLER_TEXT, "sspd", "sampd", "samp_n")
    with pytest.raises(ValueError):
        noise.stage_devices(SAMPLER_TEXT, "nokit_cell", "samp", "samp_n")
    with pytest.raises(ValueError):
        noise.stage_devices("garbled", "sspd", "samp", "samp_n")


def test_device_pattern_selects_named_devices_only():
    parts = {"m.xsspd2.x1.msky130_fd_pr__pfet_01v8": (1.0, 2.0), "m.xsspd2.x2.msky130_fd_pr__nfet_01v8": (3.0, 4.0),
             "m.xsspd2.x12.msky130_fd_pr__nfet_01v8": (100.0, 100.0), "m.xsspd.x1.msky130_fd_pr__pfet_01v8": (50.0, 50.0)}
    flicker, other = noise.group_sum(parts, noise.device_pattern("xsspd2", ["x1", "x2"]))
    assert flicker == pytest.approx(4.0) and other == pytest.approx(6.0)
