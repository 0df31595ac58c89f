import re

import pytest

from benches import spicerun, vco
from diasp import tankstart

STATE = {"vcm": 0.8246, "tail": 0.3282, "amplitude": 1.026, "frequency": 3.139e9}


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_a_run_starts_from_the_neighbours_state_at_its_own_code():
    values = vco.start_parameters(5, STATE, 1.8, 1.2e-9)
    assert [values[f"band{bit}"] for bit in range(4)] == [1.8, 0.0, 1.8, 0.0]
    assert values["start_cm"] == pytest.approx(0.8246)
    assert values["start_tail"] == pytest.approx(0.3282)
    charge = tankstart.kick_charge(1.2e-9, 3.139e9, 1.026)
    assert values["kick"] == pytest.approx(charge / (spicerun.KICK_WIDTH + spicerun.KICK_EDGE), rel=1e-9)


def test_the_kick_follows_the_neighbours_amplitude():
    single = vco.start_parameters(5, STATE, 1.8, 1.2e-9)["kick"]
    double = vco.start_parameters(5, dict(STATE, amplitude=2.052), 1.8, 1.2e-9)["kick"]
    assert double == pytest.approx(2 * single, rel=1e-9)


@pytest.mark.parametrize("change", [{"amplitude": 0.0}, {"frequency": float("nan")}, {"amplitude": -1.0}])
def test_a_garbled_state_fails(change):
    with pytest.raises((ValueError, spicerun.SpiceError)):
        vco.start_parameters(5, dict(STATE, **change), 1.8, 1.2e-9)


def test_the_chain_deck_starts_both_tank_nodes_at_one_voltage(signoff_env):
    text = vco.chain_deck(signoff_env, 1.8, "down")
    ic = dict(re.findall(r"v\(([^)]+)\)=(\S+)", next(line for line in text.splitlines() if line.startswith(".ic"))))
    assert ic["vco_p"] == ic["vco_n"] == "{start_cm}"
    assert ic[vco.TAIL] == "{start_tail}"
    assert re.search(r"^Ikick vco_n vco_p PULSE\(0 \{kick\} ", text, re.M)
    assert all(f"Vband{bit} band{bit} 0 {{band{bit}}}" in text for bit in range(4))
    assert f"pwl(0 1.35 {vco.SETTLE} 1.35 {vco.SETTLE + vco.RAMP_TIME} 0.35)" in text


def test_the_start_from_rest_has_no_initial_condition(signoff_env):
    text = vco.rest_deck(signoff_env, 1.8)
    assert ".ic" not in text
    assert f"pwl(0 0.35 {vco.CALIBRATION_HOLD} 0.35" in text
    assert re.search(rf"^tran {vco.STEP} {vco.CALIBRATION_HOLD} 0 {vco.STEP}$", text, re.M)
    assert "Vband0 band0 0 0\nVband1 band1 0 0\nVband2 band2 0 0\nVband3 band3 0 1.8\n" in text


def test_each_run_records_its_hold_and_ramp():
    lines = vco.run_lines(vco.SETTLE + vco.RAMP_TIME, "up3")
    assert lines.startswith(f"tran {vco.STEP} {vco.SETTLE + vco.RAMP_TIME} 0 {vco.STEP}\n")
    assert "wrdata up3.dat " + " ".join(vco.COLUMNS) in lines
