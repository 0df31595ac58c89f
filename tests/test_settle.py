from pathlib import Path

import numpy as np
import pytest

from diasp import settle

CASES = Path(__file__).parent / "cases"
F0 = 3.2e9
PERIOD = 1 / F0


# preset arithmetic

def test_kvco_from_two_points_either_order():
    assert settle.kvco_from_points(0.8, 3.17e9, 0.9, 3.18e9, +1) == pytest.approx(100e6)
    assert settle.kvco_from_points(0.9, 3.18e9, 0.8, 3.17e9, +1) == pytest.approx(100e6)
    assert settle.kvco_from_points(0.8, 3.17e9, 0.9, 3.19e9, +1) == pytest.approx(200e6)


@pytest.mark.parametrize("points", [
    (0.8, 3.18e9, 0.9, 3.17e9),        # wrong sign
    (0.8, 3.17e9, 0.9, 3.170_000_5e9),  # flat
    (0.85, 3.17e9, 0.8501, 3.18e9),     # points on top of each other
    (0.8, float("nan"), 0.9, 3.18e9),   # garbled
    (0.8, 0.0, 0.9, 3.18e9),
])
def test_bad_slope_fails(points):
    with pytest.raises(ValueError):
        settle.kvco_from_points(*points, +1)


def test_negative_sign_accepted_when_asked():
    assert settle.kvco_from_points(0.8, 3.18e9, 0.9, 3.17e9, -1) == pytest.approx(-100e6)


def test_newton_step_and_window():
    assert settle.next_vctrl(0.85, 3.19e9, 3.2e9, 100e6, 0.35, 1.35) == pytest.approx(0.95)
    assert settle.next_vctrl(0.85, 3.21e9, 3.2e9, 100e6, 0.35, 1.35) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        settle.next_vctrl(0.85, 3.14e9, 3.2e9, 100e6, 0.35, 1.35)


def test_band_step_direction():
    assert settle.band_step(+80e6) == 2
    assert settle.band_step(-80e6) == -2
    assert settle.band_step(+5e6) == 1
    assert settle.band_step(-5e6) == -1


# wells' capacitance from a forced step with a large ripple at twice the tank frequency

def stepped_record(cap=1.2e-12, dv=0.1, ripple=1.5e-3):
    t = np.linspace(0, 60e-9, 120001)
    vdiff = np.sin(2 * np.pi * F0 * t)
    ramp = np.clip((t - 20e-9) / 1e-9, 0, 1)
    # the source delivers C dv/dt, which ngspice shows as a negative current
    current = -cap * dv * np.gradient(ramp, t) + ripple * np.sin(4 * np.pi * F0 * t)
    return t, current, vdiff


def test_step_capacitance_known_answer():
    t, current, vdiff = stepped_record()
    assert settle.step_capacitance(t, current, vdiff, 19e-9, 40e-9, 0.1) == pytest.approx(1.2e-12, rel=0.01)
    t, current, vdiff = stepped_record(cap=2.4e-12)
    assert settle.step_capacitance(t, current, vdiff, 19e-9, 40e-9, 0.1) == pytest.approx(2.4e-12, rel=0.01)


def test_step_capacitance_swapped_sign_fails():
    t, current, vdiff = stepped_record()
    with pytest.raises(ValueError):
        settle.step_capacitance(t, -current, vdiff, 19e-9, 40e-9, 0.1)


def test_step_capacitance_without_tank_fails():
    t, current, _ = stepped_record()
    with pytest.raises(ValueError):
        settle.step_capacitance(t, current, np.zeros_like(t), 19e-9, 40e-9, 0.1)


# filter and run length

def test_filter_rc_from_one_point():
    rc, f = 0.6e-6, 250e3
    zero = 1 / (1 + 2j * np.pi * f * rc)
    assert settle.filter_rc(f, 1.0, zero) == pytest.approx(0.6e-6)
    assert settle.filter_rc(f, 1.0, 1 / (1 + 2j * np.pi * f * 1.2e-6)) == pytest.approx(1.2e-6)
    with pytest.raises(ValueError):
        settle.filter_rc(f, 1.0, np.conj(zero))
    with pytest.raises(ValueError):
        settle.filter_rc(f, 1.0, 0.0)


def test_settle_cycles():
    assert settle.settle_cycles(0.6e-6, 100e6) == 180
    assert settle.settle_cycles(0.78e-6, 100e6) == 234
    with pytest.raises(ValueError):
        settle.settle_cycles(-0.6e-6, 100e6)


def test_inductance_from_netlist_text():
    text = ".subckt coil p n sub\nL1 p mid 1.2n $ 1.2 nH\nR1 mid n 2.41\n.ends coil"
    assert settle.inductance(text) == pytest.approx(1.2e-9)
    with pytest.raises(ValueError):
        settle.inductance(".subckt coil p n sub\nR1 p n 2.41\n.ends coil")


def test_run_cost_from_log():
    cost = settle.run_cost((CASES / "settle_ngspice_tail.log").read_text())
    assert cost == {"cpu_s": pytest.approx(9.08457), "steps": 1410}
    with pytest.raises(ValueError):
        settle.run_cost("no statistics here")


def test_run_iterations_from_log():
    log = (CASES / "settle_ngspice_tail.log").read_text()
    # the total over every analysis is not the transient's
    assert settle.run_iterations(log) == 5421
    with pytest.raises(ValueError):
        settle.run_iterations(log.replace("Transient iterations", "Transient steps"))


# phase errors on a windowed tank

def windowed_tank(lead, instants, half=1.5 * PERIOD, points_per_period=64):
    """A sine whose rising crossings sit LEAD before each instant, zero outside the windows."""
    t = np.arange(0, instants[-1] + 2e-9, PERIOD / points_per_period)
    window = np.zeros_like(t)
    for instant in instants:
        window[np.abs(t - instant) < half] = 1.0
    v = window * np.sin(2 * np.pi * F0 * (t - instants[0] + lead))
    return t, v, window


def test_phase_error_sign_and_size():
    instants = 2e-9 + np.arange(5) * 10e-9
    for lead in (20e-12, -35e-12):
        t, v, window = windowed_tank(lead, instants)
        rising = settle.windowed_rising(t, v, window)
        errors = settle.phase_errors(instants, rising, PERIOD)
        assert errors == pytest.approx(np.full(5, lead), abs=0.05e-12)


def test_no_crossing_in_a_closed_window():
    instants = 2e-9 + np.arange(3) * 10e-9
    t, v, window = windowed_tank(10e-12, instants)
    # numerical noise while the window is shut must not count as crossings
    v = v + 1e-9 * np.sin(2 * np.pi * 7e9 * t) * (window == 0)
    rising = settle.windowed_rising(t, v, window)
    assert rising.size == 3 * 3


def test_instant_without_nearby_crossing_fails():
    instants = 2e-9 + np.arange(3) * 10e-9
    t, v, window = windowed_tank(10e-12, instants[:2])
    rising = settle.windowed_rising(t, v, window)
    with pytest.raises(ValueError):
        settle.phase_errors(instants, rising, PERIOD)


def test_start_phase_gives_the_wanted_error():
    instant = 2.4e-9
    for measured in (-85e-12, 120e-12, 10e-12):
        shift = settle.start_phase(measured, 50e-12, PERIOD)
        assert abs(shift) <= 0.5
        # crossings move SHIFT periods earlier, so the error grows by SHIFT periods
        error = measured + shift * PERIOD
        wrapped = (error + PERIOD / 2) % PERIOD - PERIOD / 2
        assert wrapped == pytest.approx(50e-12, abs=1e-15)


def test_check_windows():
    window = (1e-9, 1e-9, 0.1e-9)
    settle.check_windows(np.array([1.5e-9, 11.5e-9]), window, 10e-9)
    with pytest.raises(ValueError):
        settle.check_windows(np.array([1.5e-9, 13e-9]), window, 10e-9)


# settled figure

def test_settled_takes_the_largest_of_the_last_ten_in_either_order():
    tail = np.array([1.0, -3.0, 2.0, 0.5, -0.2, 0.1, 0.3, -0.4, 0.2, 0.1]) * 1e-12
    errors = np.concatenate([[50e-12, 30e-12, -20e-12], tail])
    assert settle.settled(errors) == pytest.approx(3e-12)
    assert settle.settled(np.concatenate([[50e-12], tail[::-1]])) == pytest.approx(3e-12)
    # the start step is outside the last ten
    assert settle.settled(errors) < 50e-12


def test_settled_needs_ten_finite_errors():
    with pytest.raises(ValueError):
        settle.settled(np.zeros(9))
    with pytest.raises(ValueError):
        settle.settled(np.array([np.nan] + [0.0] * 10))


# tank fit and divider latency

def test_tank_shape_known_answer():
    t = np.linspace(0, 10e-9, 20001)
    vdiff = 1.1 * np.sin(2 * np.pi * F0 * t)
    vcm = np.full_like(t, 0.81)
    shape = settle.tank_shape(t, vdiff, vcm, 2e-9, 8e-9)
    assert shape["amplitude"] == pytest.approx(1.1, rel=1e-3)
    assert shape["vcm"] == pytest.approx(0.81)
    with pytest.raises(ValueError):
        settle.tank_shape(t, np.zeros_like(t), vcm, 2e-9, 8e-9)
    with pytest.raises(ValueError):
        settle.tank_shape(t, vdiff[:-1], vcm, 2e-9, 8e-9)


def test_divider_latency_known_answer():
    t = np.linspace(0, 40e-9, 160001)
    vdiff = np.sin(2 * np.pi * F0 * t)
    for latency in (100e-12, 250e-12):
        # div rises LATENCY after every 32nd rising crossing, with 20 ps edges
        phase = np.mod(t - latency, 32 * PERIOD) / (32 * PERIOD)
        div = 1.8 * (phase < 0.5)
        found = settle.divider_latency(t, vdiff, div, 1.8, 5e-9, 35e-9)
        assert found == pytest.approx(latency, abs=0.5e-12)
    with pytest.raises(ValueError):
        settle.divider_latency(t, vdiff, np.zeros_like(t), 1.8, 5e-9, 35e-9)


def test_spice_numbers():
    assert settle.spice_number("1.2n") == pytest.approx(1.2e-9)
    assert settle.spice_number("3meg") == pytest.approx(3e6)
    assert settle.spice_number("10k") == pytest.approx(1e4)
    assert settle.spice_number("35fF") == pytest.approx(35e-15)
    with pytest.raises(ValueError):
        settle.spice_number("{lcoil}")


# sampling switch gate from the netlist

SSPD = """* sampler
.subckt sspd vdd vss vco_p vco_n samp sampb hold_p hold_n
XM1 hold_p boost vco_p vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 $ main switch
XM2 hold_n boost vco_n vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
XM3 dummy_p dboost vco_p vss sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15
.ends sspd
.subckt other a b
.ends other
"""


def test_switch_gate_internal_and_port():
    cell = settle.subckt(SSPD, "sspd")
    assert settle.switch_gate(cell) == "boost"
    line = "xsspd vdd vss vco_p vco_n samp sampb hold_p hold_n sspd"
    assert settle.instance_net(cell, line, "boost") is None
    ported = cell.replace("XM1 hold_p boost", "XM1 hold_p samp")
    assert settle.switch_gate(ported) == "samp"
    assert settle.instance_net(ported, line.replace(" samp ", " samp_top "), "samp") == "samp_top"


def test_switch_gate_extracted_fingers():
    cell = settle.subckt(SSPD, "sspd")
    fingers = "\n".join(f"X{k} vco_p boost hold_p vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15" for k in range(4))
    drawn = cell.replace("XM1 hold_p boost vco_p", fingers.replace("\n", "\n", 1) + "\nXM9 hold_p boost vco_p", 1)
    assert settle.switch_gate(drawn) == "boost"
    with pytest.raises(ValueError):
        settle.switch_gate(drawn.replace("X2 vco_p boost hold_p", "X2 vco_p samp hold_p"))


def test_switch_gate_ambiguous_or_missing_fails():
    cell = settle.subckt(SSPD, "sspd")
    with pytest.raises(ValueError):
        settle.switch_gate(cell.replace("XM3 dummy_p", "XM3 hold_p"))
    with pytest.raises(ValueError):
        settle.switch_gate(cell.replace("XM1 hold_p", "XM1 held_p"))
    with pytest.raises(ValueError):
        settle.subckt(SSPD, "nosuch")


def test_tank_error_and_start_phase_together():
    instant = 12.4137e-9
    for wanted in (50e-12, -50e-12):
        shift = settle.start_phase(settle.tank_error(instant, F0, 0.0), wanted, PERIOD)
        assert settle.tank_error(instant, F0, shift) == pytest.approx(wanted, abs=1e-15)
    # a crossing 30 ps before the instant: the oscillator leads
    assert settle.tank_error(1e-9 + 30e-12, F0, -F0 * 1e-9) == pytest.approx(30e-12, abs=1e-15)
    with pytest.raises(ValueError):
        settle.tank_error(1e-9, 0.0, 0.0)


# the window the fitted tank records against the one the bench asked for

WINDOW = (1e-9, 0.6e-9, 0.1e-9)


def test_window_level_known_points():
    t = np.array([0.5e-9, 1.05e-9, 1.1e-9, 1.4e-9, 1.75e-9, 1.9e-9, 11.05e-9, 15e-9])
    assert settle.window_level(t, WINDOW, 10e-9) == pytest.approx([0, 0.5, 1, 1, 0.5, 0, 0.5, 0])


def test_window_with_ramp_and_width_swapped_fails():
    t = np.linspace(0, 30e-9, 30001)
    recorded = settle.window_level(t, WINDOW, 10e-9)
    settle.check_window_trace(t, recorded, WINDOW, 10e-9)
    with pytest.raises(ValueError):
        settle.check_window_trace(t, recorded, (1e-9, 0.1e-9, 0.6e-9), 10e-9)
    with pytest.raises(ValueError):
        settle.check_window_trace(t, settle.window_level(t, WINDOW, 20e-9), WINDOW, 10e-9)


def test_window_shut_or_garbled_fails():
    t = np.linspace(0, 30e-9, 30001)
    with pytest.raises(ValueError):
        settle.check_window_trace(t, np.zeros_like(t), WINDOW, 10e-9)
    recorded = settle.window_level(t, WINDOW, 10e-9)
    recorded[5000] = np.nan
    with pytest.raises(ValueError):
        settle.check_window_trace(t, recorded, WINDOW, 10e-9)
    with pytest.raises(ValueError):
        settle.window_level(t, (1e-9, 9.9e-9, 0.1e-9), 10e-9)
