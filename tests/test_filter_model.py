import re
import subprocess

import numpy as np
import pytest

from benches import phase_run
from diasp import loopcalc

FILTER = dict(r=10e3, c1=70.9e-12, c2=2.2e-12, cvctrl=1.4e-12)
POINTS = (1e4, 1e5, 2.2e5, 1e6, 1e7)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return phase_run.build_filter(tmp_path_factory.mktemp("osdi") / "loop_filter.osdi")


def simulate(folder, library, r, c1, c2, cvctrl, charge=1e-12):
    """Admittance at POINTS, and vctrl after CHARGE is pushed in over 10 ns and left to share for 20 us."""
    probes = "".join(f"ac lin 1 {f:g} {f:g}\nprint real(-i(Vport)) imag(-i(Vport))\n" for f in POINTS)
    deck = f"""* loop filter model known answer
.model flt loop_filter_model r={r:g} c1={c1:g} c2={c2:g} cvctrl={cvctrl:g}
Vport port 0 dc 0 ac 1
Nport port flt
Ipush 0 pushed PULSE(0 {charge / 10e-9:g} 0 1p 1p 10n 1)
Npushed pushed flt
.control
pre_osdi {library}
{probes}tran 10n 20u 0 10n
let held = v(pushed)[length(v(pushed)) - 1]
print held
.endc
.end
"""
    (folder / "filter.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "filter.spice"], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    values = {}
    for name, value in re.findall(r"(?m)^(\S+) = ([-+\d.e]+)$", result.stdout):
        values.setdefault(name.lower(), []).append(float(value))
    if result.returncode != 0 or "real(-i(vport))" not in values:
        raise RuntimeError(f"ngspice failed on the filter deck: {result.stdout[-500:]}{result.stderr[-500:]}")
    y = np.array(values["real(-i(vport))"]) + 1j * np.array(values["imag(-i(vport))"])
    return y, values["held"][0]


def test_admittance_and_charge_sharing_follow_the_equations(tmp_path, library):
    y, held = simulate(tmp_path, library, **FILTER)
    expected = loopcalc.filter_admittance(np.array(POINTS), FILTER["r"], FILTER["c1"], FILTER["c2"] + FILTER["cvctrl"])
    assert np.allclose(y, expected, rtol=1e-4)
    assert held == pytest.approx(1e-12 / (FILTER["c1"] + FILTER["c2"] + FILTER["cvctrl"]), rel=1e-3)


@pytest.mark.parametrize("change", [dict(c1=2 * 70.9e-12), dict(r=20e3), dict(cvctrl=2.8e-12)])
def test_each_element_moves_the_admittance(tmp_path, library, change):
    y, _ = simulate(tmp_path, library, **FILTER)
    moved, _ = simulate(tmp_path, library, **dict(FILTER, **change))
    assert np.max(np.abs(moved / y - 1)) > 0.2


def test_a_resistance_of_zero_is_refused(tmp_path, library):
    with pytest.raises(RuntimeError):
        simulate(tmp_path, library, **dict(FILTER, r=0))


def test_a_failed_build_raises(tmp_path):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); inout a; electrical a; analog begin I(a) <+ ; end endmodule\n")
    with pytest.raises(phase_run.PhaseRunError):
        phase_run.build_filter(tmp_path / "broken.osdi", broken)


def held_from(folder, library, vstart):
    """vctrl 2 us after a start under uic at 0.65 V, with C1 starting at VSTART."""
    deck = f"""* loop filter model start
.model flt loop_filter_model r=10e3 c1=70.9e-12 c2=2.2e-12 cvctrl=1.4e-12 vstart={vstart:g}
Nport port flt
.ic v(port)=0.65
.control
pre_osdi {library}
tran 1n 2u 0 1n uic
let held = v(port)[length(v(port)) - 1]
print held
.endc
.end
"""
    (folder / "start.spice").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "start.spice"], cwd=folder, capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^held = ([-+\d.e]+)$", result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"ngspice failed on the start deck: {result.stdout[-500:]}{result.stderr[-500:]}")
    return float(found[0])


def test_c1_starts_at_its_start_voltage(tmp_path, library):
    assert held_from(tmp_path, library, 0.65) == pytest.approx(0.65, abs=1e-6)
    # from zero on C1 the charge on C2 and the wells is shared with C1
    assert held_from(tmp_path, library, 0.0) == pytest.approx(0.65 * 3.6 / (70.9 + 3.6), rel=1e-3)
