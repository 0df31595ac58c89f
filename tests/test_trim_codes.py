import numpy as np
import pytest

from diasp import model

TAPS = 0.35 + 0.07 * np.arange(16)


@pytest.mark.parametrize("level, code", [(0.30, 0), (0.36, 0), (0.43, 1), (0.97, 8), (1.5, 15)])
def test_ladder_code_is_the_highest_tap_below(level, code):
    assert model.ladder_code(level, TAPS) == code


def test_ladder_code_needs_sixteen_rising_taps():
    with pytest.raises(ValueError):
        model.ladder_code(0.9, TAPS[::-1])
    with pytest.raises(ValueError):
        model.ladder_code(0.9, TAPS[:8])
    with pytest.raises(ValueError):
        model.ladder_code(float("nan"), TAPS)


def test_kvco_entry_picks_the_band_and_vctrl_quarter():
    table = [[10 * band + quarter + 1 for quarter in range(4)] for band in range(16)]
    assert model.kvco_entry(0, 0, table) == 1
    assert model.kvco_entry(3, 7, table) == 32
    assert model.kvco_entry(15, 15, table) == 154
    with pytest.raises(ValueError):
        model.kvco_entry(16, 0, table)
