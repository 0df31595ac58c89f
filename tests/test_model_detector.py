"""The model bench's detector run uses the pw code the trim picked, not the sampler bench's own."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as mb  # noqa: E402
import sampler as sb  # noqa: E402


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
