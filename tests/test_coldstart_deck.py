import copy
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import phase_run, spicerun
from diasp import coldstart

DESIGN = {
    "fref": 100e6,
    "band_f0": [3.2e9 + 40e6 * (8 - code) for code in range(16)],
    "band_kvco": [100e6] * 16,
    "vctrl_range": (0.35, 1.35),
    "filter": {"r": 10e3, "c1": 60e-12, "c2": 2.2e-12, "varactor": 1.06e-12},
    "preset": {"r": 4.9e3, "v": 0.85},
    "detector": {"codes": [4, 12], "phase": [index / 8 - 0.5 for index in range(8)],
                 "charge": [[0.0, 20e-15, 30e-15, 20e-15, 0.0, -20e-15, -30e-15, -20e-15],
                            [0.0, 50e-15, 60e-15, 40e-15, 0.0, -40e-15, -60e-15, -50e-15]]},
    "ring_period": [(code ** 2 + 10) * 1e-9 for code in range(16)],
    "fll": {"zone": (0.4e-9, 0.6e-9), "charge_min": (4e-15, 4e-15), "current": (200e-6, 200e-6)},
    "divider_latency": 0.5e-9,
    "amplitude": 0.95,
    "phase_window": 17e-12,
    "vdd": 1.8,
    "pump_headroom": 0.2,
    "stop": 30e-6,
}


def evaluate(expression, code):
    """Value of a nested (code < k) ? value : (rest) selection."""
    text = expression
    while True:
        text = text.strip()
        match = re.fullmatch(r"\(\(code < ([\d.]+)\) \? ([-\d.e+]+) : \((.*)\)\)", text)
        if not match:
            return float(text.strip("()"))
        if code < float(match.group(1)):
            return float(match.group(2))
        text = f"({match.group(3)})"


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]])
def test_select_picks_the_code_entry(values):
    expression = phase_run._select("code", values)
    for code, value in enumerate(values):
        assert evaluate(expression, code) == value


def test_writes_end_with_the_marker():
    assert phase_run._writes_hex([(0x18, 0x1234), (0x40, 0xffffffff)]) == "1800001234\n40ffffffff\nff00000000\n"


@pytest.mark.parametrize("address", [0x00, 0x02, 0xff, 0x100])
def test_writes_refuse_ctrl_and_odd_addresses(address):
    with pytest.raises(phase_run.PhaseRunError):
        phase_run._writes_hex([(address, 1)])


def test_deck_carries_the_parameters():
    text = phase_run.deck(DESIGN, "/nowhere/phase_top.so", "events.vcd")
    assert ".model loop_filter loop_filter_model r=10000 c1=6e-11 c2=2.2e-12 cvctrl=1.06e-12" in text
    assert "nfilter vctrl loop_filter" in text
    assert f"pre_osdi {phase_run.FILTER_LIBRARY}" in text
    assert ".model oscillator phase_oscillator_model target=3200000000 vpreset=0.85 vlow=0.35 vhigh=1.35" in text
    assert "noscillator vctrl error kvco on preset phase rate oscillator" in text and "eprvcd" in text
    assert f"pre_osdi {phase_run.OSCILLATOR_LIBRARY}" in text

    # band 9 sits 40 MHz below the target
    assert "(v(band) < 9.5) ? -40000000 :" in text

    # code 4's table in fC, with its wrapped neighbours a cycle out at either end
    assert ("bq4 q4 0 v = pwl(v(wrapped), -0.625, -20, -0.5, 0, -0.375, 20, -0.25, 30, -0.125, 20, 0, 0, "
            "0.125, -20, 0.25, -30, 0.375, -20, 0.5, 0)") in text
    assert "bsample sample 0 v = v(on) * (v(weight4) * v(q4) + v(weight12) * v(q12))" in text
    # charge a reference cycle over the half period after the edge: 1e-15 / 5 ns
    assert "* 2e-07 * v(ref)" in text

    # pumps lose their current within 0.2 V of either rail
    assert "bup up 0 v = min(max((1.8 - v(vctrl)) / 0.2, 0), 1)" in text
    assert "bdown down 0 v = min(max(v(vctrl) / 0.2, 0), 1)" in text


@pytest.mark.parametrize("change", [
    lambda p: p.pop("detector"),
    lambda p: p["band_f0"].pop(),
    lambda p: p["ring_period"].__setitem__(3, 0.0),
    lambda p: p["band_kvco"].__setitem__(0, float("nan")),
    lambda p: p.__setitem__("vctrl_range", (0.9, 1.35)),
    lambda p: p["fll"].__setitem__("zone", (0.6e-9, 0.4e-9)),
    lambda p: p["filter"].__setitem__("c1", 0.0),
    lambda p: p["fll"].__setitem__("current", (200e-6, -200e-6)),
    lambda p: p.__setitem__("pump_headroom", 1.0),
    lambda p: p.__setitem__("stop_on", ("settled",)),
    lambda p: p.pop("stop"),
])
def test_missing_or_wrong_parameters_fail(change):
    params = copy.deepcopy(DESIGN)
    change(params)
    with pytest.raises(phase_run.PhaseRunError):
        phase_run.deck(params, "/nowhere/phase_top.so", "events.vcd")


def test_cosim_top_lints_clean():
    tool = shutil.which("verilator")
    assert tool, "verilator is not installed"
    result = subprocess.run([tool, "--lint-only", "-Wall", "--top-module", "phase_top",
                             str(phase_run.TOP), *map(str, sorted((phase_run.ROOT / "rtl").glob("*.sv")))],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


# dividers

@pytest.mark.parametrize("latency, initial_phase, count", [(0.5e-9, 0.0, 0), (0.5e-9, 12.0, 1), (3e-9, 0.0, 0),
                                                           (3e-9, 19.6, 1)])
def test_divider_start_count(latency, initial_phase, count):
    # divided phase at the start -0.05, 0.325, -0.3 and 0.3125 cycles
    params = {**DESIGN, "divider_latency": latency, "initial_phase": initial_phase}
    assert phase_run.divider_count(params) == count


@pytest.mark.parametrize("initial_phase", [0.0, 12.0])
def test_divided_edges_fall_on_whole_cycles(tmp_path, monkeypatch, initial_phase):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    params = {**DESIGN, "stop": 2e-6, "initial_phase": initial_phase}
    text = phase_run.deck(params, phase_run.build_library(), "divider.vcd", phase_run.build_filter(),
                          phase_run.build_oscillator())
    text = text.replace("eprvcd d_", "eprvcd d_clk_cnt d_clk_div d_")
    text = text.replace(".endc", "set wr_singlescale\nset wr_vecnames\nwrdata divider.dat v(phase)\n.endc")
    (tmp_path / "apb_writes.hex").write_text(phase_run._writes_hex([]))
    spicerun.run(text, "divider", tmp_path)
    record = coldstart.read_vcd((tmp_path / "divider.vcd").read_text())
    data = spicerun.read_wrdata(tmp_path / "divider.dat")

    # every rise of clk_div is a bridge step or less after the divided phase turns whole
    divided = DESIGN["fref"] * (data["time"] - DESIGN["divider_latency"]) + data["v(phase)"] / 32
    rises = [moment for moment, level in record["d_clk_div"] if level == 1 and moment > 0]
    phases = np.interp(rises, data["time"], divided)
    late = phases - np.floor(phases)
    assert np.all(late < phase_run.MAX_STEP * DESIGN["fref"] + 0.01)
    assert len(rises) == np.floor(divided[-1]) - np.floor(divided[0]) > 150

    # two clk_cnt rises to each clk_div rise
    counts = [moment for moment, level in record["d_clk_cnt"] if level == 1 and moment > 0]
    assert abs(len(counts) - 2 * len(rises)) <= 1
