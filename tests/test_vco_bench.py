import re

import pytest

from benches import spicerun, vco
from diasp import tankstart

STATE = {"vcm": 0.8246, "tail": 0.3282, "amplitude": 1.026, "frequency": 3.139e9}


def kick_charge(lines):
    """Charge of the kick pulse in LINES: its current over the pulse width plus one edge."""
    found = re.search(r"^Ikick vco_n vco_p PULSE\(0 (\S+) 0 (\S+) (\S+) (\S+) 1\)", lines, re.M)
    assert found, lines
    current, rise, _, width = (float(value) for value in found.groups())
    return current * (width + rise)


def test_a_settled_start_holds_the_tank_common_mode_on_both_nodes():
    lines = vco.start_lines(STATE, 1.2e-9)
    ic = dict(re.findall(r"v\(([^)]+)\)=(\S+)", lines))
    assert float(ic["vco_p"]) == float(ic["vco_n"]) == pytest.approx(0.8246)
    assert float(ic[vco.TAIL]) == pytest.approx(0.3282)


def test_a_settled_start_kicks_to_the_neighbours_amplitude():
    lines = vco.start_lines(STATE, 1.2e-9)
    assert kick_charge(lines) == pytest.approx(tankstart.kick_charge(1.2e-9, 3.139e9, 1.026), rel=1e-4)
    doubled = vco.start_lines(dict(STATE, amplitude=2.052), 1.2e-9)
    assert kick_charge(doubled) == pytest.approx(2 * kick_charge(lines), rel=1e-4)


def test_a_start_from_rest_has_no_initial_condition():
    lines = vco.start_lines(None, 1.2e-9)
    assert ".ic" not in lines
    assert "Ikick" in lines


@pytest.mark.parametrize("change", [{"amplitude": 0.0}, {"frequency": float("nan")}])
def test_a_garbled_state_fails(change):
    with pytest.raises((ValueError, spicerun.SpiceError)):
        vco.start_lines(dict(STATE, **change), 1.2e-9)


def test_the_deck_ramps_after_the_hold_and_stops_after_the_ramp(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = vco.deck(tmp_path, 1.8, "down", 5, STATE, 1.2e-9)
    assert f"pwl(0 1.35 {vco.SETTLE} 1.35 {vco.SETTLE + vco.RAMP_TIME} 0.35)" in text
    assert re.search(rf"^tran {vco.STEP} {vco.SETTLE + vco.RAMP_TIME} 0 {vco.STEP}$", text, re.M)
    assert "Vband0 band0 0 1.8\nVband1 band1 0 0\nVband2 band2 0 1.8\nVband3 band3 0 0\n" in text
