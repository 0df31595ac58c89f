import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_bench()
GATE = "xpll.xsspd.boost"


# phase wrap into one oscillator period

def test_wrap_keeps_small_errors():
    assert loop.wrap(50e-12) == pytest.approx(50e-12)
    assert loop.wrap(-50e-12) == pytest.approx(-50e-12)


def test_wrap_folds_a_whole_period():
    assert loop.wrap(loop.TVCO + 20e-12) == pytest.approx(20e-12)
    assert loop.wrap(-loop.TVCO - 20e-12) == pytest.approx(-20e-12)
    assert abs(loop.wrap(0.6 * loop.TVCO)) <= loop.TVCO / 2


# sampling instants and phase errors from a known tank

def tank_record(error, gate_drop=1.0):
    """A tank whose rising crossing sits `error` before each falling gate edge."""
    t = np.arange(0, 3 * loop.TREF, loop.TVCO / 200)
    instants = loop.TREF * (np.arange(3) + 0.5)
    phase = 2 * np.pi * (t - (instants[0] - error)) / loop.TVCO
    gate = np.where((t % loop.TREF) < loop.TREF / 2, 1.8, 0.0)
    return {"time": t, "v(xpll.vco_p)": 0.8 + 0.5 * np.sin(phase), "v(xpll.vco_n)": 0.8 - 0.5 * np.sin(phase),
            f"v({GATE})": gate * gate_drop}


@pytest.mark.parametrize("error", [30e-12, -30e-12])
def test_errors_keep_their_sign(error):
    _, errors = loop.errors_at(tank_record(error), 0.9, GATE)
    assert errors.size >= 2
    assert np.allclose(errors, error, atol=1e-12)


def test_errors_fail_without_gate_edges():
    with pytest.raises(ValueError):
        loop.errors_at(tank_record(30e-12, gate_drop=0.0), 0.9, GATE)


def test_reference_delay_moves_the_error_the_right_way():
    """A later sampling instant, with the tank unchanged, reads a larger error."""
    early = tank_record(10e-12)
    late = dict(early)
    late[f"v({GATE})"] = np.interp(early["time"] - 20e-12, early["time"], early[f"v({GATE})"])
    _, before = loop.errors_at(early, 0.9, GATE)
    _, after = loop.errors_at(late, 0.9, GATE)
    assert np.allclose(after - before, 20e-12, atol=1e-12)


@pytest.mark.parametrize("measured", [10e-12, -80e-12, 120e-12])
def test_start_delay_gives_the_start_error(measured):
    delay = loop.start_delay(40e-9, measured)
    assert measured + (delay - 40e-9) == pytest.approx(loop.START_ERROR, abs=1e-15)
    assert abs(delay - 40e-9) <= loop.TVCO / 2


# operating-point seed from wrnodev

def test_seed_turns_initial_conditions_into_nodesets(tmp_path):
    path = tmp_path / "seed.ic"
    lines = ["* Intermediate Transient Solution", "* Circuit: * frequency"]
    lines += [f".ic v(n{k}) = {0.1 * k:g}" for k in range(12)]
    path.write_text("\n".join(lines) + "\n")
    found = loop.seed_nodesets(path)
    assert len(found) == 12
    assert all(line.startswith(".nodeset v(") for line in found)
    assert found[3] == ".nodeset v(n3) = 0.3"


def test_seed_fails_when_nearly_empty(tmp_path):
    path = tmp_path / "seed.ic"
    path.write_text("* nothing solved\n.ic v(a) = 1\n")
    with pytest.raises(loop.sr.SpiceError):
        loop.seed_nodesets(path)


def test_seed_fails_when_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.seed_nodesets(tmp_path / "absent.ic")


# decks

def test_deck_carries_the_code_and_the_solver(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(loop.sr, "includes", lambda *args, **kwargs: "")
    text = loop.deck(tmp_path, "ten_plus", band=8, pw_code=5, t_stop=157e-9, ref_delay=40.1e-9, vctrl_ic=0.95,
                     kick=2e-12, gate=GATE)
    lines = text.splitlines()
    assert "Vpw0 pw0 0 1.8" in lines and "Vpw1 pw1 0 0.0" in lines and "Vpw2 pw2 0 1.8" in lines
    assert "Vband3 band3 0 1.8" in lines and "Vband0 band0 0 0.0" in lines
    assert any(line.startswith(".option") and line.split()[-1] == "klu" for line in lines)
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[1]) == pytest.approx(loop.TVCO / loop.STEPS_PER_CYCLE)
    assert float(tran.split()[2]) == pytest.approx(157e-9)
    saved = next(line for line in lines if line.startswith(".save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written and "i(Vdd)" in saved


def test_deck_kicks_the_tank_with_its_charge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(loop.sr, "includes", lambda *args, **kwargs: "")
    lines = loop.deck(tmp_path, "probe", band=8, pw_code=5, t_stop=25e-9, ref_delay=10e-9, vctrl_ic=0.95,
                      kick=1.5e-12, gate=GATE).splitlines()
    kicks = [line.split() for line in lines if line.startswith("Ikick")]
    assert len(kicks) == 1
    name, into_n, into_p, pulse = kicks[0][0], kicks[0][1], kicks[0][2], kicks[0][3:]
    assert (into_n, into_p) == ("xpll.vco_n", "xpll.vco_p")
    current = float(pulse[1])
    edge, width = float(pulse[3]), float(pulse[5])
    assert current * (edge + width) == pytest.approx(1.5e-12, rel=1e-3)


# settling check on each run

def kicked_record(growth):
    """A tank swinging 1 V that grows by GROWTH a cycle, with the reference's first edge at 10 ns."""
    t = np.arange(0, 12e-9, loop.TVCO / 50)
    swing = np.minimum(1.0, 0.6 * (1 + growth) ** (t / loop.TVCO))
    v = swing * np.sin(2 * np.pi * t / loop.TVCO)
    return {"time": t, "v(xpll.vco_p)": 0.8 + v / 2, "v(xpll.vco_n)": 0.8 - v / 2}


@pytest.mark.parametrize("growth, settled", [(0.2, True), (0.01, False)])
def test_a_run_fails_unless_its_tank_has_settled(tmp_path, monkeypatch, growth, settled):
    record = kicked_record(growth)
    monkeypatch.setattr(loop, "deck", lambda *args, **kwargs: "")
    monkeypatch.setattr(loop.sr, "run", lambda *args: "")
    monkeypatch.setattr(loop.sr, "read_wrdata", lambda path: dict(record))
    monkeypatch.setattr(loop.spicelog, "cpu_seconds", lambda text: 10.0)
    if settled:
        assert loop.simulate(tmp_path, "probe", ref_delay=10e-9)["cpu_s"] == 10.0
    else:
        with pytest.raises(ValueError, match="not settled"):
            loop.simulate(tmp_path, "probe", ref_delay=10e-9)
