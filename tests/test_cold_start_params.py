import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as mb  # noqa: E402

TABLE = {"codes": [5, 9], "phase": [index / 8 - 0.5 for index in range(8)],
         "charge": [[0.0, 1e-15, 2e-15, 1e-15, 0.0, -1e-15, -2e-15, -1e-15]] * 2}
FITS = {"fref": 98e6, "ring_periods": np.linspace(0.3e-9, 1.2e-9, 16), "r": 12e3, "c1": 70e-12, "c2": 2.2e-12,
        "c_vctrl": 1.1e-12, "div_latency": 0.6e-9, "v_amp": 0.93}


def test_detector_tables_pass_through(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    params = mb.cold_start_params({**FITS, "detector": TABLE})
    assert params["detector"] == TABLE and "kpd" not in params


def test_fits_without_detector_tables_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(mb.sr.SpiceError, match="detector tables"):
        mb.cold_start_params({**FITS, "kpd_codes": np.full(16, 2e-6)})
