import subprocess
from pathlib import Path

import numpy as np
import pytest

from diasp import loopcalc
from diasp import model as md

ROOT = Path(__file__).resolve().parent.parent
LOOP_MODEL = ROOT / "model" / "loop_ac.spice"
LOOP = dict(kpd=2.1e-6, r=10e3, c1=70.9e-12, c2=2.2e-12, kvco=100e6)
CVAR = 1.3e-12

def simulate(folder, kpd, r, c1, c2, kvco):
    """The .ac model with a textbook filter of plain R and C, so the closed form is exact."""
    deck = f"""* loop_ac known answer
.include {LOOP_MODEL}
VPHI phi_ref 0 dc 0 ac 1
XPD phi_ref phi_out vctrl sampling_detector kpd={kpd}
XVCO vctrl phi_out phase_oscillator kvco={kvco} vlock=0.85 cvar={CVAR}
R1 vctrl zero {r}
C1 zero 0 {c1}
C2 vctrl 0 {c2}
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e4 1e8
let h_re = real(v(phi_out))
let h_im = imag(v(phi_out))
wrdata {folder / 'loop.dat'} h_re h_im
.endc
.end
"""
    (folder / "loop.spice").write_text(deck)
    subprocess.run(["ngspice", "-b", str(folder / "loop.spice")], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    data = np.loadtxt(folder / "loop.dat", skiprows=1)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_ac_model_matches_the_loop_equations(tmp_path):
    f, h = simulate(tmp_path, **LOOP)
    bandwidth, peaking = md.response_figures(f, h)
    closed = dict(LOOP, c2=LOOP["c2"] + CVAR)
    assert bandwidth == pytest.approx(loopcalc.bandwidth_hz(**closed), rel=5e-3)
    assert peaking == pytest.approx(loopcalc.peaking_db(**closed), abs=0.02)
    assert abs(h[0]) == pytest.approx(1, abs=1e-3)


def test_ac_model_follows_the_detector_gain(tmp_path):
    single = md.response_figures(*simulate(tmp_path, **LOOP))[0]
    double = md.response_figures(*simulate(tmp_path, **dict(LOOP, kpd=2 * LOOP["kpd"])))[0]
    closed = dict(LOOP, kpd=2 * LOOP["kpd"], c2=LOOP["c2"] + CVAR)
    assert double == pytest.approx(loopcalc.bandwidth_hz(**closed), rel=5e-3)
    assert double / single > 1.4
