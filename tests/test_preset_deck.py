import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("preset_bench", ROOT / "benches" / "preset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


preset = load_bench()
FREF = 100e6
PERIOD = 1 / (32 * FREF)


@pytest.fixture
def tt(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(preset.sr, "includes", lambda *args, **kwargs: "")
    monkeypatch.setattr(preset, "coil_inductance", lambda folder: 1.2e-9)


def kick_charge(text):
    words = next(line for line in text.splitlines() if line.startswith("Ikick")).split()
    assert words[1:3] == ["vco_n", "vco_p"]
    current, edge, width = (preset.st.spice_number(words[k].rstrip(")")) for k in (4, 6, 8))
    return current * (edge + width)


# kicked start

def test_kicked_start_sizes_the_kick_from_the_swing(tt, tmp_path):
    start = preset.kicked_start(tmp_path, FREF, 1.0)
    assert start["charge"] == pytest.approx(2.0614e-12, rel=1e-3)
    assert preset.kicked_start(tmp_path, FREF, 0.5)["charge"] == pytest.approx(1.0307e-12, rel=1e-3)
    assert preset.kicked_start(tmp_path, FREF)["amplitude"] == preset.KICK_AMPLITUDE["tt"]


def test_kicked_deck_opens_its_first_window_after_the_short_start(tt, tmp_path):
    text, windows, steps = preset.deck(tmp_path, "preset0", 7, [0.8, 0.9], FREF, preset.kicked_start(tmp_path, FREF, 1.0))
    assert windows[0][0] == pytest.approx(preset.KICKED_STARTUP)
    assert steps[0][0] == pytest.approx(preset.KICKED_STARTUP + preset.WINDOW)
    assert kick_charge(text) == pytest.approx(2.0614e-12, rel=1e-3)


def test_deck_without_a_start_grows_from_the_small_kick(tt, tmp_path):
    text, windows, _ = preset.deck(tmp_path, "preset0", 7, [0.85], FREF)
    assert windows[0][0] == pytest.approx(preset.STARTUP)
    assert kick_charge(text) == pytest.approx(2e-3 * 220e-12, rel=1e-3)


# settling check

def record(growth, stop):
    """A tank from 0.6 V growing by GROWTH a cycle up to 1 V, and its common mode."""
    t = np.arange(0, stop, PERIOD / 50)
    swing = np.minimum(1.0, 0.6 * (1 + growth) ** (t / PERIOD))
    return {"time": t, "vdiff": swing * np.sin(2 * np.pi * t / PERIOD), "vcm": np.full_like(t, 0.8),
            "v(div)": np.zeros_like(t), "i(Vvctrl)": np.zeros_like(t), "v(amp)": np.zeros_like(t)}


@pytest.mark.parametrize("growth, settled", [(0.2, True), (0.005, False)])
def test_a_kicked_run_fails_unless_its_tank_has_settled(tt, tmp_path, monkeypatch, growth, settled):
    start = preset.kicked_start(tmp_path, FREF, 1.0)
    stop = preset.KICKED_STARTUP + preset.WINDOW + 1e-9
    monkeypatch.setattr(preset.sr, "run", lambda *args: "")
    monkeypatch.setattr(preset.sr, "read_wrdata", lambda path: record(growth, stop))
    monkeypatch.setattr(preset.st, "run_cost", lambda text: {"cpu_s": 1.0, "steps": 10})
    if settled:
        run = preset.run_levels(tmp_path, "preset0", 7, [0.85], FREF, start)
        assert run["swing"] == pytest.approx(1.0, rel=3e-3)
        assert run["freqs"][0] == pytest.approx(1 / PERIOD, rel=1e-4)
    else:
        with pytest.raises(ValueError, match="not settled"):
            preset.run_levels(tmp_path, "preset0", 7, [0.85], FREF, start)
