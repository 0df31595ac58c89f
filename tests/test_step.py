import numpy as np
import pytest
from scipy.linalg import expm

from benches import step_model
from diasp import step

PS = 1e-12
TRANSISTOR = np.array([50.0, 48.0, 45.0, 41.0, 37.0]) * PS


# step_error_pct

def test_step_error_known_answer():
    model = np.array([50.0, 49.0, 47.0, 44.0, 40.0]) * PS
    # worst difference 3 ps on a 50 ps start
    assert step.step_error_pct(model, TRANSISTOR) == pytest.approx(6.0, rel=1e-9)


def test_step_error_of_a_negative_start():
    model = -np.array([50.0, 49.0, 47.0, 44.0, 40.0]) * PS
    assert step.step_error_pct(model, -TRANSISTOR) == pytest.approx(6.0, rel=1e-9)


def test_step_error_sees_a_model_of_the_wrong_sign():
    # a model that moves away as fast as the transistors move in
    model = 2 * TRANSISTOR[0] - TRANSISTOR
    assert step.step_error_pct(model, TRANSISTOR) == pytest.approx(100 * 26 / 50, rel=1e-9)


@pytest.mark.parametrize("change", ["short", "nan", "zero start", "other start"])
def test_step_error_bad_traces_raise(change):
    model, transistor = TRANSISTOR.copy(), TRANSISTOR.copy()
    if change == "short":
        model = model[:-1]
    elif change == "nan":
        model[2] = np.nan
    elif change == "zero start":
        model[0] = transistor[0] = 0.0
    else:
        model = -model
    with pytest.raises(ValueError):
        step.step_error_pct(model, transistor)


def test_worst_start_in_either_order():
    close = (TRANSISTOR + np.array([0, 0.5, 1.0, 1.0, 0.5]) * PS, TRANSISTOR)
    far = (-TRANSISTOR - np.array([0, 1.0, 2.0, 4.0, 3.0]) * PS, -TRANSISTOR)
    assert step.worst_start([close, far]) == (1, pytest.approx(8.0, rel=1e-9))
    assert step.worst_start([far, close]) == (0, pytest.approx(8.0, rel=1e-9))
    with pytest.raises(ValueError):
        step.worst_start([])


# the model's direction

def test_correction_toward_zero_passes():
    step.check_correction(TRANSISTOR)
    step.check_correction(-TRANSISTOR)


@pytest.mark.parametrize("errors", [[50.0, 51.0, 53.0], [-50.0, -50.5, -52.0], [50.0, 50.0, 49.0], [50.0, -52.0, 0.0]])
def test_correction_away_from_zero_raises(errors):
    with pytest.raises(ValueError):
        step.check_correction(np.array(errors) * PS)


# printed errors

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
model_error_0       =  4.908000e+01
model_error_1       =  4.851652e+01
model_error_2       =  4.749317e+01
Total analysis time (seconds) = 0.0379759
"""


def test_read_errors_in_index_order():
    shuffled = "\n".join([LOG.splitlines()[0], LOG.splitlines()[3], LOG.splitlines()[1], LOG.splitlines()[2]])
    for text in (LOG, shuffled):
        assert step.read_errors(text, "model_error", 3) == pytest.approx([49.08, 48.51652, 47.49317])


@pytest.mark.parametrize("text", [
    LOG.replace("model_error_1 ", "model_error_7 "),
    LOG.replace("4.749317e+01", "4.7493x7e+01"),
    LOG.replace("4.749317e+01", "nan"),
    LOG + "model_error_2       =  4.749317e+01\n",
    "",
])
def test_read_errors_garbled_raises(text):
    with pytest.raises(ValueError):
        step.read_errors(text, "model_error", 3)


def test_read_errors_short_raises():
    with pytest.raises(ValueError):
        step.read_errors(LOG, "model_error", 4)


# the model deck against the filter's own equations

LOOP = {"fref": 100e6, "kvco": 95e6, "kpd": 1.0e-6, "r": 10e3, "c1": 70e-12, "c2": 2.2e-12, "c_wells": 1.4e-12,
        "pulse_delay": 0.475e-9, "pulse_width": 0.5e-9, "static": 0.0}


def expected_errors(loop, error, cycles):
    """The same loop stepped exactly: the pump a rectangle of the held error's charge in each gate pulse."""
    tref, fosc = 1 / loop["fref"], 32 * loop["fref"]
    c2 = loop["c2"] + loop["c_wells"]
    # state: vctrl and zero about the start, and the error
    a = np.array([[-1 / (loop["r"] * c2), 1 / (loop["r"] * c2), 0],
                  [1 / (loop["r"] * loop["c1"]), -1 / (loop["r"] * loop["c1"]), 0],
                  [loop["kvco"] / fosc, 0, 0]])
    b = np.array([1 / c2, 0, 0])

    def advance(x, span, current):
        block = np.zeros((4, 4))
        block[:3, :3], block[:3, 3] = a * span, b * current * span
        return (expm(block) @ np.append(x, 1.0))[:3]

    x, errors = np.array([0.0, 0.0, error]), [error]
    for _ in range(cycles):
        current = -loop["kpd"] * tref * np.sin(2 * np.pi * fosc * (x[2] - loop["static"])) / loop["pulse_width"]
        x = advance(x, loop["pulse_delay"], 0.0)
        x = advance(x, loop["pulse_width"], current)
        x = advance(x, tref - loop["pulse_delay"] - loop["pulse_width"], 0.0)
        errors.append(x[2])
    return np.array(errors)


@pytest.mark.parametrize("error", [50e-12, -45e-12])
def test_model_deck_follows_its_equations(tmp_path, monkeypatch, error):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    modelled, _ = step_model.run(tmp_path, "model", LOOP, {"vctrl": 0.65, "error": error}, 5)
    expected = expected_errors(LOOP, error, 5)
    # a tenth of the first cycle's correction, which a gain of twice or half would exceed many times over
    assert modelled == pytest.approx(expected, abs=0.1 * abs(expected[1] - expected[0]))
    assert np.max(np.abs(modelled - expected)) < 0.02e-12


def test_model_deck_settles_toward_the_static_error(tmp_path, monkeypatch):
    # the pump delivers nothing at the detector's static error, so from 20 ps the error moves toward
    # +6 ps; the offset taken with the wrong sign leaves the trace about a picosecond away by cycle 5
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    loop = dict(LOOP, static=6e-12)
    modelled, _ = step_model.run(tmp_path, "model", loop, {"vctrl": 0.65, "error": 20e-12}, 5)
    assert modelled == pytest.approx(expected_errors(loop, 20e-12, 5), abs=0.02e-12)
    flipped = expected_errors(dict(loop, static=-6e-12), 20e-12, 5)
    assert np.max(np.abs(modelled - flipped)) > 0.5e-12


def test_correction_toward_the_static_error():
    step.check_correction(np.array([20e-12, 15e-12]), 6e-12)
    step.check_correction(np.array([2e-12, 4e-12]), 6e-12)
    with pytest.raises(ValueError):
        step.check_correction(np.array([2e-12, 1e-12]), 6e-12)
    with pytest.raises(ValueError):
        step.check_correction(np.array([6e-12, 6e-12]), 6e-12)


@pytest.mark.parametrize("key, value", [("kpd", -1e-6), ("kvco", float("nan")), ("pulse_width", 0.0),
                                        ("c_wells", None), ("r", 1e9), ("static", 100e-12), ("static", None)])
def test_model_deck_refuses_a_bad_input(monkeypatch, key, value):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    loop = dict(LOOP)
    if value is None:
        del loop[key]
    else:
        loop[key] = value
    with pytest.raises(step_model.sr.SpiceError):
        step_model.deck("model", loop, {"vctrl": 0.65, "error": 50e-12}, 5)


@pytest.mark.parametrize("start", [{"vctrl": 0.65, "error": 0.0}, {"vctrl": 0.65, "error": 200e-12},
                                   {"vctrl": float("nan"), "error": 50e-12}, {"error": 50e-12}])
def test_model_deck_refuses_a_bad_start(monkeypatch, start):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(step_model.sr.SpiceError):
        step_model.deck("model", LOOP, start, 5)


def test_charge_table_sorted_and_folded():
    period = 312.5e-12
    errors, charges = step.charge_table([30e-12, -12e-12, 300e-12, 5e-12], [-24e-15, 5e-15, 8e-15, -6e-15], period)
    # 300 ps folds to -12.5 ps, and the rows come out in error order whatever order they came in
    assert list(np.round(errors * 1e12, 3)) == [-12.5, -12.0, 5.0, 30.0]
    assert list(np.round(charges * 1e15, 3)) == [8.0, 5.0, -6.0, -24.0]
    again = step.charge_table([5e-12, 300e-12, -12e-12, 30e-12], [-6e-15, 8e-15, 5e-15, -24e-15], period)
    assert np.allclose(again[1], charges)


def test_charge_table_refuses_bad_input():
    period = 312.5e-12
    with pytest.raises(ValueError):
        step.charge_table([-10e-12, 10e-12], [1e-15, -1e-15], period)
    with pytest.raises(ValueError):
        step.charge_table([-10e-12, 0, 10e-12], [-1e-15, 0, 1e-15], period)
    with pytest.raises(ValueError):
        step.charge_table([-10e-12, -10e-12, 10e-12], [1e-15, 1e-15, -1e-15], period)
    with pytest.raises(ValueError):
        step.charge_table([-10e-12, float("nan"), 10e-12], [1e-15, 0, -1e-15], period)
    with pytest.raises(ValueError):
        step.charge_table([-10e-12, 0, 10e-12], [1e-15, 0], period)
