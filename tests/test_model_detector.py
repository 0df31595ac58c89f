"""The model bench's detector runs: the trimmed pw code reaches the run, and the tables' codes and sign."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as mb  # noqa: E402
import sampler as sb  # noqa: E402
import spicerun as sr  # noqa: E402


class Called(Exception):
    pass


@pytest.mark.parametrize("code", [4, 13])
def test_detector_run_takes_the_trimmed_code(monkeypatch, tmp_path, code):
    seen = {}

    def run_vctrl(folder, vctrl, offset, targets, code=sb.PW_CODE):
        seen["code"] = code
        raise Called

    monkeypatch.setattr(sb, "switch_threshold", lambda folder, vcm: 0.0)
    monkeypatch.setattr(sb, "run_vctrl", run_vctrl)
    with pytest.raises(Called):
        mb.detector_gain(tmp_path, {"band": 3, "vcm": 0.75, "vctrl": 0.7}, code, 102e6)
    assert seen["code"] == code != sb.PW_CODE


PERIOD = 1 / 3.2e9


def keep_settings(monkeypatch):
    # the detector runs rewrite the sampler module's band and reference period
    monkeypatch.setattr(sb, "BAND", sb.BAND)
    monkeypatch.setattr(sb, "TREF", sb.TREF)


def synthetic_run(targets, codes, fref):
    """A stepped run's record from a sine detector whose gain grows with the code, placed 10 ps late."""
    codes = np.array(codes)
    errors = np.array(targets) * PERIOD + 10e-12
    gain = 2e-6 * (1 + 0.1 * (codes - 8))
    charges = -gain / fref * np.sin(2 * np.pi * errors / PERIOD)
    t = np.linspace(0, 150e-9, 301)
    hold = np.full(t.size, 0.6)
    return {"errors": errors, "charges": charges, "codes": codes, "period": PERIOD,
            "widths": 0.5e-9 * (1 + 0.1 * codes), "delays": np.full(codes.size, 1.2e-9),
            "t": t, "data": {"v(hold_p)": hold, "v(hold_n)": hold}, "cpu": 1.0}


@pytest.mark.parametrize("code, other", [(4, 7), (13, 10)])
def test_detector_tables_step_the_trimmed_and_the_other_code(monkeypatch, tmp_path, code, other):
    seen = {}

    def run_stepped(folder, vctrl, offset, targets, codes):
        seen.update(targets=list(targets), codes=list(codes))
        return synthetic_run(targets, codes, 102e6)

    keep_settings(monkeypatch)
    monkeypatch.setattr(sb, "switch_threshold", lambda folder, vcm: 0.0)
    monkeypatch.setattr(sb, "run_stepped", run_stepped)
    gain = mb.detector_tables(tmp_path, {"band": 3, "vcm": 0.75, "vctrl": 0.7}, code, 102e6)
    assert seen["targets"][:4] == list(sb.NEAR_TARGETS)
    assert seen["codes"][0] == seen["codes"][-1] == code
    assert set(seen["codes"]) == {code, other}

    # Kpd from the near cycles of the trimmed code alone
    assert gain["kpd"] == pytest.approx(2e-6 * (1 + 0.1 * (code - 8)), rel=0.03)
    table = gain["table"]
    assert table["codes"] == sorted([code, other])
    assert len(table["phase"]) >= 6 and table["phase"] == sorted(table["phase"])
    assert all(-0.5 <= x < 0.5 for x in table["phase"])
    for entry, row in zip(table["codes"], table["charge"]):
        assert len(row) == len(table["phase"])
        near = int(np.argmin(np.abs(np.array(table["phase"]) - 1 / 32)))
        expected = -2e-6 * (1 + 0.1 * (entry - 8)) / 102e6 * np.sin(2 * np.pi * table["phase"][near])
        assert row[near] == pytest.approx(expected, rel=0.05)


def test_detector_tables_fail_on_an_unsettled_repeat(monkeypatch, tmp_path):
    def run_stepped(folder, vctrl, offset, targets, codes):
        run = synthetic_run(targets, codes, 102e6)
        run["charges"][-1] *= 1.3
        return run

    keep_settings(monkeypatch)
    monkeypatch.setattr(sb, "switch_threshold", lambda folder, vcm: 0.0)
    monkeypatch.setattr(sb, "run_stepped", run_stepped)
    with pytest.raises(sr.SpiceError, match="repeated cycle"):
        mb.detector_tables(tmp_path, {"band": 3, "vcm": 0.75, "vctrl": 0.7}, 9, 102e6)
