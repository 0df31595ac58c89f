"""The model bench's retry case reads the vctrl window that the register block resets to."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as mb  # noqa: E402


def reset_value(name):
    text = (ROOT / "rtl" / "pll_regs.sv").read_text()
    found = re.findall(rf"^\s*{name}\s*<=\s*4'd(\d+);", text, flags=re.M)
    assert len(found) >= 1, f"no reset value of {name}"
    return int(found[0])


def test_retry_codes_are_the_reset_window():
    assert (mb.RETRY_LOW_CODE, mb.RETRY_HIGH_CODE) == (reset_value("vctrl_low"), reset_value("vctrl_high"))
