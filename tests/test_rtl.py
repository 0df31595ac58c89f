"""pll_ctrl: lint, elaboration, the Icarus reset test and the unit testbench."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
UNIT = [ROOT / "tb" / "unit_test.sv", ROOT / "tb" / "analog_stub.sv"]
UNIT_CHECKS = 20


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def mutated(folder, file_name, old, new):
    """A copy of the RTL with one edit, which must apply exactly once."""
    copy = Path(folder) / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    path = copy / file_name
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {file_name}"
    path.write_text(text.replace(old, new))
    return copy


def reset_figure(folder, rtl=ROOT / "rtl"):
    tool("iverilog")
    tool("vvp")
    image = logic.compile_test([logic.RESET_TEST], Path(folder) / "reset_test", rtl)
    return logic.unknown_outputs(logic.simulate(image, Path(folder) / "reset.log"))


def neutral_trim(rtl):
    """The unit bench's trim cases take the target for Tnom, so A0 and every Kvco entry must equal the
    stub's amplitude code (27 half units) and Kvco0. This sets those reset values in a copy."""
    path = Path(rtl) / "pll_regs.sv"
    begin, end = "      // trim constants, written by benches/trim_constants.py\n", "      // end of trim constants\n"
    text = path.read_text()
    assert text.count(begin) == 1 and text.count(end) == 1
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    block = ("      amp_floor    <= 4'd2;\n      tnom         <= 16'd256;\n      amp_ref      <= 8'd27;\n"
             "      kvco_ref     <= 8'd100;\n"
             + "".join(f"      kvco_table[{band}] <= 32'h64646464;\n" for band in range(16)))
    path.write_text(head + begin + block + end + tail)
    return rtl


def unit_run(folder, case="all", rtl=None):
    tool("iverilog")
    tool("vvp")
    if rtl is None:
        rtl = Path(folder) / "rtl"
        shutil.copytree(ROOT / "rtl", rtl)
    neutral_trim(rtl)
    image = logic.compile_test(UNIT, Path(folder) / "unit_test", rtl)
    text = logic.simulate_args(image, Path(folder) / "unit.log", [f"+case={case}"])
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    failed = re.findall(r"^failed_checks = (\d+)$", text, re.MULTILINE)
    assert len(checks) == 1 and len(failed) == 1, text
    return int(checks[0]), int(failed[0]), text


def test_verilator_lint_is_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "pll_ctrl",
                             *map(str, logic.sources())], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


def test_yosys_elaborates_without_latches():
    script = ("read_slang " + " ".join(map(str, logic.sources()))
              + "; hierarchy -top pll_ctrl; proc; check -assert;"
              + " select -assert-none t:$dlatch t:$sr t:$dlatchsr")
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower()


def test_reset_test_catches_a_flop_without_reset(tmp_path):
    rtl = mutated(tmp_path, "band_search.sv", "      band        <= PRESET_BAND;\n", "")
    assert reset_figure(tmp_path, rtl) == 4


def test_unit_bench_passes_every_case(tmp_path):
    checks, failed, text = unit_run(tmp_path)
    assert (checks, failed) == (UNIT_CHECKS, 0), text
    assert text.count("\nok   ") + text.startswith("ok   ") == UNIT_CHECKS


def test_unit_bench_catches_an_inverted_band_comparison(tmp_path):
    rtl = mutated(tmp_path, "band_search.sv", "(measured > target)", "(measured < target)")
    _, failed, _ = unit_run(tmp_path, "lock", rtl)
    assert failed > 0


def test_unit_bench_catches_the_farther_trim_code(tmp_path):
    rtl = mutated(tmp_path, "pw_trim.sv", "target - lo_width <= hi_width - target",
                  "target - lo_width > hi_width - target")
    _, failed, _ = unit_run(tmp_path, "trim", rtl)
    assert failed > 0


def test_unit_bench_catches_lock_that_outlives_a_stopped_reference(tmp_path):
    rtl = mutated(tmp_path, "lock_detect.sv", "rst_ref_n && !no_ref && !stall", "rst_ref_n")
    _, failed, text = unit_run(tmp_path, "flags", rtl)
    assert failed == 1 and "FAIL reference stopped in lock" in text


def test_figure_is_read_once():
    assert logic.unknown_outputs("x\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n",
                                  "unknown_outputs=2\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(text)


def test_failed_compile_raises(tmp_path):
    rtl = mutated(tmp_path, "pll_ctrl.sv", "endmodule", "")
    with pytest.raises(logic.LogicError):
        logic.compile_test([logic.RESET_TEST], tmp_path / "broken", rtl)
