import itertools
from pathlib import Path

import numpy as np
import pytest

from diasp import loopcalc, varactor

MHZ = 1e6
FIRST_PLAN = dict(kpd=6e-6, r=5e3, c1=40e-12, c2=2.5e-12, kvco=100 * MHZ)
CHOSEN = dict(kpd=2.1e-6, r=10e3, c1=60e-12, c2=3e-12, kvco=100 * MHZ)


def spread(loop, gain, rc):
    # The bias holds the pump's gm*R, so scaling R scales the pump gain inversely
    return dict(loop, kpd=loop["kpd"] * gain / rc, r=loop["r"] * rc)


# equations

def test_open_loop_follows_the_double_integrator():
    f = 1e3
    c_total = CHOSEN["c1"] + CHOSEN["c2"]
    expected = CHOSEN["kpd"] * 2 * np.pi * CHOSEN["kvco"] / ((2 * np.pi * f) ** 2 * c_total)
    gain = loopcalc.open_loop(f, **CHOSEN)
    assert abs(gain) == pytest.approx(expected, rel=1e-4)
    assert np.real(gain) < 0


def test_closed_loop_passes_low_and_rejects_high():
    h = loopcalc.closed_loop(np.array([1e3, 1e9]), **CHOSEN)
    assert abs(h[0]) == pytest.approx(1, abs=1e-4)
    assert abs(h[1]) < 1e-3


def test_crossover_has_unit_gain():
    f = loopcalc.crossover_hz(**CHOSEN)
    assert abs(loopcalc.open_loop(f, **CHOSEN)) == pytest.approx(1, rel=1e-9)


def test_design_filter_places_zero_and_pole():
    r, c1, c2 = loopcalc.design_filter(2 * MHZ, 2.1e-6, 100 * MHZ)
    loop = dict(kpd=2.1e-6, r=r, c1=c1, c2=c2, kvco=100 * MHZ)
    assert loopcalc.crossover_hz(**loop) == pytest.approx(2 * MHZ, rel=1e-6)
    assert 1 / (2 * np.pi * r * c1) == pytest.approx(2 * MHZ / 6, rel=1e-9)
    assert (c1 + c2) / (2 * np.pi * r * c1 * c2) == pytest.approx(8 * MHZ, rel=1e-9)

    # A zero at fc/6 and a pole at 4 fc leave atan(6) - atan(1/4) of margin
    expected = np.degrees(np.arctan(6) - np.arctan(0.25))
    assert loopcalc.phase_margin_deg(**loop) == pytest.approx(expected, abs=1e-4)
    assert r == pytest.approx(10e3, rel=0.05)


def test_bandwidth_is_the_minus_three_db_point():
    f = loopcalc.bandwidth_hz(**CHOSEN)
    assert abs(loopcalc.closed_loop(f, **CHOSEN)) == pytest.approx(np.sqrt(0.5), rel=1e-9)
    assert abs(loopcalc.closed_loop(0.9 * f, **CHOSEN)) > np.sqrt(0.5)


def test_helper_gain_is_per_radian_of_oscillator_phase():
    assert loopcalc.helper_kpd(20e-6) == pytest.approx(20e-6 / (2 * np.pi * 32), rel=1e-12)
    assert loopcalc.helper_kpd(20e-6) == pytest.approx(0.1e-6, rel=0.01)


@pytest.mark.parametrize("name", ["kpd", "r", "c1", "c2", "kvco"])
def test_loop_rejects_bad_values(name):
    for value in (0.0, -1.0, np.nan):
        with pytest.raises(ValueError):
            loopcalc.bandwidth_hz(**dict(CHOSEN, **{name: value}))


# design review

def test_r1_first_plan_peaks():
    assert loopcalc.bandwidth_hz(**FIRST_PLAN) == pytest.approx(4.3 * MHZ, abs=0.05 * MHZ)
    assert 1.6 <= loopcalc.peaking_db(**FIRST_PLAN) <= 1.7


def test_r1_chosen_filter_holds_over_gain_and_rc():
    assert loopcalc.bandwidth_hz(**CHOSEN) == pytest.approx(3.0 * MHZ, abs=0.05 * MHZ)
    assert loopcalc.peaking_db(**CHOSEN) == pytest.approx(1.0, abs=0.05)

    for gain, rc in itertools.product((0.8, 1.0, 1.2), (0.75, 1.0, 1.3)):
        loop = spread(CHOSEN, gain, rc)
        bandwidth = loopcalc.bandwidth_hz(**loop)
        assert 2.36 * MHZ * 0.99 <= bandwidth <= 3.57 * MHZ * 1.01, (gain, rc)
        assert loopcalc.peaking_db(**loop) < 1.36, (gain, rc)


def test_r1_rc_spread_is_the_same_through_r_or_c():
    for rc in (0.75, 1.3):
        through_r = spread(CHOSEN, 1.0, rc)
        through_c = dict(CHOSEN, c1=CHOSEN["c1"] * rc, c2=CHOSEN["c2"] * rc)
        assert loopcalc.bandwidth_hz(**through_r) == pytest.approx(
            loopcalc.bandwidth_hz(**through_c), rel=1e-6)


def test_r1_untracked_pump_fails_at_low_gain_and_rc():
    loop = dict(CHOSEN, kpd=CHOSEN["kpd"] * 0.8, r=CHOSEN["r"] * 0.75)
    assert loopcalc.bandwidth_hz(**loop) < 2.25 * MHZ
    assert loopcalc.peaking_db(**loop) > 1.5


def test_r2_helper_margin():
    chosen = {k: CHOSEN[k] for k in ("r", "c1", "c2")}
    first = {k: FIRST_PLAN[k] for k in ("r", "c1", "c2")}

    for kvco in (60 * MHZ, 150 * MHZ):
        assert 0.5 * MHZ <= loopcalc.helper_crossover_hz(200e-6, kvco=kvco, **chosen) <= 1.5 * MHZ
        assert loopcalc.helper_phase_margin_deg(200e-6, kvco=kvco, **chosen) >= 55
    assert loopcalc.helper_crossover_hz(200e-6, kvco=100 * MHZ, **chosen) == pytest.approx(
        1 * MHZ, rel=0.1)

    # The first plan's 20 uA pump on its own filter sits below the zero
    slow = [loopcalc.helper_crossover_hz(20e-6, kvco=k, **first) for k in (60 * MHZ, 150 * MHZ)]
    margin = [loopcalc.helper_phase_margin_deg(20e-6, kvco=k, **first) for k in (60 * MHZ, 150 * MHZ)]
    assert slow == pytest.approx([0.15 * MHZ, 0.24 * MHZ], abs=0.005 * MHZ)
    assert margin == pytest.approx([10, 16], abs=0.5)


# textbook type-II loop: with C2 negligible, wn^2 = kpd 2 pi kvco / C1 and zeta = R C1 wn / 2

def textbook(zeta, kpd=2e-6, kvco=100 * MHZ, c1=60e-12):
    wn = np.sqrt(kpd * 2 * np.pi * kvco / c1)
    return dict(kpd=kpd, r=2 * zeta / (wn * c1), c1=c1, c2=c1 * 1e-9, kvco=kvco), wn


@pytest.mark.parametrize("zeta", [0.5, 1 / np.sqrt(2), 1.0, 2.0])
def test_textbook_crossover_margin_and_bandwidth(zeta):
    loop, wn = textbook(zeta)
    x = np.sqrt(2 * zeta**2 + np.sqrt(4 * zeta**4 + 1))
    assert loopcalc.crossover_hz(**loop) == pytest.approx(wn * x / (2 * np.pi), rel=1e-6)
    assert loopcalc.phase_margin_deg(**loop) == pytest.approx(np.degrees(np.arctan(2 * zeta * x)), abs=1e-3)

    a = 1 + 2 * zeta**2
    w3 = wn * np.sqrt(a + np.sqrt(a**2 + 1))
    assert loopcalc.bandwidth_hz(**loop) == pytest.approx(w3 / (2 * np.pi), rel=1e-5)


def test_textbook_peaking():
    # |H|^2 = (1 + 4 zeta^2 y) / ((1 - y)^2 + 4 zeta^2 y) with y = (w/wn)^2: the golden ratio at
    # zeta = 1/sqrt(2), 4/3 at zeta = 1
    assert loopcalc.peaking_db(**textbook(1 / np.sqrt(2))[0]) == pytest.approx(
        10 * np.log10((1 + np.sqrt(5)) / 2), abs=1e-4)
    assert loopcalc.peaking_db(**textbook(1.0)[0]) == pytest.approx(10 * np.log10(4 / 3), abs=1e-4)


def test_loop_depends_on_kpd_r_and_the_time_constants():
    scaled = dict(CHOSEN, kpd=CHOSEN["kpd"] / 2, r=CHOSEN["r"] * 2, c1=CHOSEN["c1"] / 2, c2=CHOSEN["c2"] / 2)
    assert loopcalc.bandwidth_hz(**scaled) == pytest.approx(loopcalc.bandwidth_hz(**CHOSEN), rel=1e-6)
    assert loopcalc.peaking_db(**scaled) == pytest.approx(loopcalc.peaking_db(**CHOSEN), abs=1e-6)

    # twice the gain moves the bandwidth far, not by a rounding
    doubled = dict(CHOSEN, kvco=2 * CHOSEN["kvco"])
    assert loopcalc.bandwidth_hz(**doubled) > 1.6 * loopcalc.bandwidth_hz(**CHOSEN)


# capacitance on vctrl and the spread

PF = 1e-12


def test_a3_first_cut_with_the_wells():
    # The 3 pF MIM plus the wells' 1.57 pF (ss, vctrl 0.35 V) gives 1.23 dB and 56 degrees
    loop = dict(CHOSEN, c2=CHOSEN["c2"] + 1.57 * PF)
    assert loopcalc.peaking_db(**loop) == pytest.approx(1.23, abs=0.01)
    assert loopcalc.phase_margin_deg(**loop) == pytest.approx(56.1, abs=0.1)
    assert loopcalc.phase_margin_deg(**CHOSEN) == pytest.approx(63.2, abs=0.1)


def test_spread_loops_scale_the_mim_but_not_the_varactor():
    loops = dict(loopcalc.spread_loops(2e-6, 10e3, 60 * PF, 2 * PF, [1 * PF], 100 * MHZ, gains=(1.2,), rcs=(1.3,)))
    through_r = loops[(1 * PF, 1.2, 1.3, "r")]
    through_c = loops[(1 * PF, 1.2, 1.3, "c")]
    assert through_r == pytest.approx(dict(kpd=2e-6 * 1.2 / 1.3, r=13e3, c1=60 * PF, c2=3 * PF, kvco=100 * MHZ))
    assert through_c == pytest.approx(dict(kpd=2.4e-6, r=10e3, c1=78 * PF, c2=3.6 * PF, kvco=100 * MHZ))


def test_corner_loops_follow_r_and_c():
    (case, loop), = loopcalc.corner_loops(2e-6, 10e3, 60 * PF, 2 * PF, [1 * PF], 100 * MHZ, 1.2, 1.1, gains=(0.8,))
    assert case[:3] == pytest.approx((1 * PF, 0.8, 1.32))
    assert case[3] == "corner"
    assert loop == pytest.approx(dict(kpd=2e-6 * 0.8 / 1.2, r=12e3, c1=66 * PF, c2=3.2 * PF, kvco=100 * MHZ))


def test_worst_case_in_either_order():
    low, high = 0.9 * PF, 2.0 * PF
    ends = dict(gains=(0.8, 1.2), rcs=(0.75, 1.3))
    one = loopcalc.spread_figures(2.1e-6, 10e3, 70.9 * PF, 2.2 * PF, [low, high], 100 * MHZ, **ends)
    other = loopcalc.spread_figures(2.1e-6, 10e3, 70.9 * PF, 2.2 * PF, [high, low], 100 * MHZ, **ends)
    assert one == other

    # the most capacitance on vctrl lowers the pole, so it carries the most peaking
    assert one["peaking_max"][1][0] == high
    alone = loopcalc.spread_figures(2.1e-6, 10e3, 70.9 * PF, 2.2 * PF, [high], 100 * MHZ, **ends)
    assert alone["peaking_max"] == one["peaking_max"]
    assert one["bandwidth_min"][0] <= alone["bandwidth_min"][0]
    assert one["bandwidth_max"][0] >= alone["bandwidth_max"][0]


def test_budget_margin_takes_the_nearest_edge():
    figures = dict(bandwidth_min=(2.478e6, None), bandwidth_max=(3.0e6, None), peaking_max=(1.0, None))
    assert loopcalc.budget_margin(figures) == pytest.approx(0.05, rel=1e-9)
    figures["peaking_max"] = (1.428, None)
    assert loopcalc.budget_margin(figures) == pytest.approx(-0.05, rel=1e-9)
    with pytest.raises(ValueError):
        loopcalc.budget_margin(figures, bandwidth=(3.57e6, 2.36e6))


@pytest.mark.parametrize("c_vctrl", [[], [np.nan], [-1 * PF], [[1 * PF, 2 * PF]]])
def test_bad_vctrl_capacitance_fails(c_vctrl):
    with pytest.raises(ValueError):
        loopcalc.spread_loops(2.1e-6, 10e3, 70.9 * PF, 2.2 * PF, c_vctrl, 100 * MHZ)


def test_bad_corner_factors_fail():
    for factors in ((0.0, 1.0), (1.0, -1.0), (np.nan, 1.0)):
        with pytest.raises(ValueError):
            loopcalc.corner_loops(2.1e-6, 10e3, 70.9 * PF, 2.2 * PF, [1 * PF], 100 * MHZ, *factors)


# filter from its admittance

def test_filter_from_admittance_known_values():
    f = np.array([1e3, 1e5, 1e6, 1e8])
    for r, c1, c2 in ((10e3, 70.9 * PF, 2.2 * PF), (12e3, 79.6 * PF, 2.49 * PF), (5e3, 40 * PF, 5 * PF)):
        found = loopcalc.filter_from_admittance(f, loopcalc.filter_admittance(f, r, c1, c2))
        assert found == pytest.approx((r, c1, c2), rel=1e-6)


def test_filter_from_admittance_rejects_other_networks():
    f = np.array([1e3, 1e5, 1e6, 1e8])
    y = loopcalc.filter_admittance(f, 10e3, 70.9 * PF, 2.2 * PF)
    with pytest.raises(ValueError):
        loopcalc.filter_from_admittance(f, y * np.array([1, 1.01, 1, 1]))
    with pytest.raises(ValueError):
        loopcalc.filter_from_admittance(f, np.conj(y))
    with pytest.raises(ValueError):
        loopcalc.filter_from_admittance(f[::-1], y[::-1])
    with pytest.raises(ValueError):
        loopcalc.filter_from_admittance(f[:2], y[:2])
    with pytest.raises(ValueError):
        loopcalc.filter_from_admittance(f, np.where(f > 1e6, np.nan, y))


# the filter with the measured capacitance on vctrl (varactor bench tables, schematic)

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff")
KPD, KVCO = 2.1e-6, 100 * MHZ


def measured(corner):
    table = varactor.read_table(CASES / f"varactor_{corner}.csv")
    r, c1, c2 = loopcalc.filter_from_admittance(*varactor.read_admittance(CASES / f"varactor_filter_{corner}.csv"))
    nominal = np.interp(0.85, table["vctrl"], table["c_f"] + table["c_rest_f"])
    return varactor.on_vctrl(table), nominal, (r, c1, c2)


def corner_figures(corner, filter_tt=None):
    # kpd*kvco is 210 at the designed R, and the bias holds kpd*R at every corner
    _, _, (r_tt, c1_tt, c2_tt) = measured("tt")
    c_vctrl, _, (r, c1, _) = measured(corner)
    c1_design, c2_design = filter_tt or (c1_tt, c2_tt)
    loops = loopcalc.corner_loops(KPD, r_tt, c1_design, c2_design, c_vctrl, KVCO, r / r_tt, c1 / c1_tt)
    return loopcalc.worst(loops)


def test_filter_is_what_the_netlist_gives():
    _, _, (r, c1, c2) = measured("tt")
    assert (r, c1, c2) == pytest.approx((10e3, 70.9 * PF, 2.2 * PF), rel=0.01)


def test_nominal_loop_with_the_varactor():
    _, nominal, (r, c1, c2) = measured("tt")
    loop = dict(kpd=KPD, r=r, c1=c1, c2=c2 + nominal, kvco=KVCO)
    assert loopcalc.bandwidth_hz(**loop) == pytest.approx(2.98 * MHZ, abs=0.02 * MHZ)
    assert loopcalc.peaking_db(**loop) == pytest.approx(0.90, abs=0.02)
    assert loopcalc.phase_margin_deg(**loop) == pytest.approx(61.0, abs=0.3)


@pytest.mark.parametrize("corner", CORNERS)
def test_filter_holds_at_each_corner(corner):
    figures = corner_figures(corner)
    assert figures["peaking_max"][0] < 1.36
    assert 2.36 * MHZ <= figures["bandwidth_min"][0]
    assert figures["bandwidth_max"][0] <= 3.57 * MHZ * 1.01


def test_filter_holds_over_the_spread():
    c_vctrl = [c for corner in CORNERS for c in measured(corner)[0]]
    _, _, (r, c1, c2) = measured("tt")
    figures = loopcalc.spread_figures(KPD, r, c1, c2, [min(c_vctrl), max(c_vctrl)], KVCO)

    # the spread's own bandwidth ratio leaves no room for the varactor's, so the budget is
    # missed by under 1%
    assert figures["peaking_max"][0] < 1.36 * 1.01
    assert 2.36 * MHZ * 0.99 <= figures["bandwidth_min"][0]
    assert figures["bandwidth_max"][0] <= 3.57 * MHZ * 1.01
    assert figures["phase_margin_min"][0] > 50
    assert -0.01 < loopcalc.budget_margin(figures) < 0


def test_a3_first_cut_filter_peaks_with_the_measured_varactor():
    figures = corner_figures("ss", filter_tt=(60 * PF, 3 * PF))
    assert figures["peaking_max"][0] > 1.5
