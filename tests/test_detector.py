import numpy as np
import pytest

from diasp import detector

PERIOD = 1 / 3.2e9
TREF = 32 * PERIOD
KPD = 2e-6
PEAK = KPD * TREF
TARGETS = np.array([3 / 32, -3 / 32, 1 / 32, -1 / 32, 0.4, -0.4, 0.205, -0.205])


def record(targets, peak=PEAK, step=2e-12):
    """A tank at 3.2 GHz sampled once a reference period at each target phase, with a pump that puts
    -peak * sin(2 pi x) into vctrl in a 1 ns pulse 0.5 ns after each instant."""
    targets = np.asarray(targets, dtype=float)
    instants = (8 + 32 * np.arange(targets.size)) * PERIOD + targets * PERIOD
    t = np.arange(0.0, instants[-1] + TREF + 2e-9, step)
    tank = 0.5 * np.sin(2 * np.pi * t / PERIOD)
    current = np.zeros_like(t)
    for instant, x in zip(instants, targets):
        inside = (t >= instant + 0.5e-9) & (t < instant + 1.5e-9)
        current[inside] = -peak * np.sin(2 * np.pi * x) / 1e-9
    return t, tank, current, instants


def measured(targets, peak=PEAK):
    t, tank, current, instants = record(targets, peak)
    errors, charges, period = detector.cycle_record(t, tank, current, instants, 0.2e-9, TREF)
    return detector.phases(errors, period), charges, period


def test_record_gives_phase_ahead_and_charge_into_vctrl():
    phase, charge, period = measured(TARGETS)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert phase == pytest.approx(TARGETS, abs=2e-3)
    assert charge == pytest.approx(-PEAK * np.sin(2 * np.pi * TARGETS), rel=0.01, abs=1e-3 * PEAK)


def test_table_slopes_as_the_gain_near_zero():
    phase, charge, _ = measured(TARGETS)
    codes = np.array([9] * TARGETS.size)
    other_phase, other_charge, _ = measured(TARGETS, 2 * PEAK)
    result = detector.table(np.concatenate([phase, other_phase]), np.concatenate([charge, other_charge]),
                            np.concatenate([codes, codes - 3]), 9)
    assert result["codes"] == [6, 9]
    assert result["phase"] == sorted(result["phase"])
    assert result["phase"] == pytest.approx(sorted(TARGETS), abs=2e-3)
    grid = np.array(result["phase"])
    near = np.flatnonzero(np.abs(grid) < 0.05)
    for code, scale in ((6, 2.0), (9, 1.0)):
        q = np.array(result["charge"][result["codes"].index(code)])
        slope = (q[near[-1]] - q[near[0]]) / (grid[near[-1]] - grid[near[0]])
        assert slope == pytest.approx(-2 * np.pi * scale * KPD * TREF, rel=0.02)


def test_swapped_sign_fails():
    phase, charge, _ = measured(TARGETS)
    with pytest.raises(ValueError):
        detector.code_curve(phase, -charge)
    with pytest.raises(ValueError):
        detector.table(np.concatenate([phase, phase]), np.concatenate([charge, -charge]),
                       [12] * 8 + [9] * 8, 12)


def test_fewer_phases_at_the_other_code_read_between_its_points():
    phase, charge, _ = measured(TARGETS)
    subset = [0, 1, 4, 5]
    result = detector.table(np.concatenate([phase, phase[subset]]), np.concatenate([charge, 3 * charge[subset]]),
                            [4] * 8 + [7] * 4, 4)
    grid = np.array(result["phase"])
    other = np.array(result["charge"][1])
    for k in subset:
        assert other[np.argmin(np.abs(grid - phase[k]))] == pytest.approx(3 * charge[k], rel=1e-9)
    # +1/32 lies between the other code's -3/32 and +3/32
    inner = np.argmin(np.abs(grid - 1 / 32))
    line = 3 * np.interp(grid[inner], [phase[1], phase[0]], [charge[1], charge[0]])
    assert other[inner] == pytest.approx(line, rel=1e-9)


def test_reading_across_the_wrap():
    curve_phase = np.array([-0.4, -0.1, 0.1, 0.4])
    curve_charge = np.array([2.0, 1.0, -1.0, -2.0])
    # halfway from +0.4 to +0.6 (that is -0.4) the line passes zero
    assert detector.at_phases(curve_phase, curve_charge, [-0.5, 0.45]) == pytest.approx([0.0, -1.0])


@pytest.mark.parametrize("change", ["nan", "short", "few", "one_side", "repeat", "bad_code", "one_code", "no_grid"])
def test_garbled_input_fails(change):
    phase, charge, _ = measured(TARGETS)
    phase = np.concatenate([phase, phase])
    charge = np.concatenate([charge, 2 * charge])
    codes = np.array([5] * 8 + [8] * 8)
    grid = 5
    if change == "nan":
        charge[3] = np.nan
    elif change == "short":
        charge = charge[:-1]
    elif change == "few":
        keep = np.r_[0:8, 8:11]
        phase, charge, codes = phase[keep], charge[keep], codes[keep]
    elif change == "one_side":
        phase = (phase + 0.5) * 0.4
    elif change == "repeat":
        phase[2] = phase[0]
    elif change == "bad_code":
        codes[codes == 8] = 16
    elif change == "one_code":
        codes[:] = 5
    else:
        grid = 6
    with pytest.raises(ValueError):
        detector.table(phase, charge, codes, grid)


def test_record_without_tank_fails():
    t, tank, current, instants = record(TARGETS)
    with pytest.raises(ValueError):
        detector.cycle_record(t, 0 * tank + 0.1, current, instants, 0.2e-9, TREF)
    with pytest.raises(ValueError):
        detector.cycle_record(t, tank, current[:-1], instants, 0.2e-9, TREF)


def test_repeat_error():
    curve_phase = np.array([-0.4, -0.1, 0.1, 0.4])
    curve_charge = np.array([2.0, 1.0, -1.0, -2.0])
    assert detector.repeat_error(curve_phase, curve_charge, 0.0, 0.25) == pytest.approx(0.25)
    assert detector.repeat_error(curve_phase, curve_charge, 0.2, -1.5) == pytest.approx(-1.5 + 4 / 3)


@pytest.mark.parametrize("where", [0, -1])
def test_unsettled_gate_pulse_fails(where):
    widths = np.array([1.00, 1.01, 0.99, 1.00, 1.30, 1.31, 1.29, 1.30]) * 1e-9
    codes = np.array([12] * 4 + [15] * 4)
    detector.check_widths(widths, codes, 0.02)
    # the first cycle after a step still at the old code's width
    late = widths.copy()
    late[where] = 1.30e-9 if where == 0 else 1.00e-9
    with pytest.raises(ValueError):
        detector.check_widths(late, codes, 0.02)
    with pytest.raises(ValueError):
        detector.check_widths(widths[:-1], codes, 0.02)
