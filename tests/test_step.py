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


def sine_charge(loop):
    """-Kpd Tref sin(2 pi fosc (e - e0)), the charge a cycle against the held error."""
    tref, fosc = 1 / loop["fref"], 32 * loop["fref"]
    return lambda error: -loop["kpd"] * tref * np.sin(2 * np.pi * fosc * (error - loop["static"]))


def sine_table(loop, count=1024):
    """The sine detector tabulated over a whole oscillator period."""
    period = 1 / (32 * loop["fref"])
    errors = (np.arange(count) / count - 0.5) * period
    return errors, sine_charge(loop)(errors)


def with_sine(loop):
    return dict(loop, table=sine_table(loop))


def expected_errors(loop, error, cycles, detector=None):
    """The same loop stepped exactly: the pump a rectangle of the held error's charge in each gate pulse.
    DETECTOR gives that charge from the held error, the sine branch's unless given."""
    tref, fosc = 1 / loop["fref"], 32 * loop["fref"]
    detector = detector or sine_charge(loop)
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
        current = detector(x[2]) / loop["pulse_width"]
        x = advance(x, loop["pulse_delay"], 0.0)
        x = advance(x, loop["pulse_width"], current)
        x = advance(x, tref - loop["pulse_delay"] - loop["pulse_width"], 0.0)
        errors.append(x[2])
    return np.array(errors)


@pytest.mark.parametrize("error", [50e-12, -45e-12])
def test_model_deck_follows_its_equations(tmp_path, monkeypatch, error):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    modelled, _ = step_model.run(tmp_path, "model", with_sine(LOOP), {"vctrl": 0.65, "error": error}, 5)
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
    modelled, _ = step_model.run(tmp_path, "model", with_sine(loop), {"vctrl": 0.65, "error": 20e-12}, 5)
    assert modelled == pytest.approx(expected_errors(loop, 20e-12, 5), abs=0.02e-12)
    flipped = expected_errors(dict(loop, static=-6e-12), 20e-12, 5)
    assert np.max(np.abs(modelled - flipped)) > 0.5e-12


# the model deck's detector tables, of which the loop bench runs the measured one

# The gate pulse lies off the 10 ps step grid (46 steps for 455 ps), so the pump current must be the
# table's charge over the drawn gate area. Over the pulse width it would deliver 1.1 % more.
TABLE_LOOP = dict(LOOP, pulse_width=0.455e-9)
PERIOD = 1 / (32 * LOOP["fref"])
TABLE_ERRORS = np.linspace(-60e-12, 60e-12, 13)
# a bent table whose ends hold -0.6 and +0.8 fC; run on along its end slopes it would give -1.7 fC at 20 ps,
# where it lies 14 ps along the 300.5 ps from its last point to its first a period on
BENT = step.charge_table(np.array([-6.0, -1.0, 0.0, 1.0, 6.0]) * PS, np.array([0.8, 0.3, 0.0, -0.2, -0.6]) * 1e-15,
                         PERIOD)
CYCLES = 10


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)


def linear_table(scale=1.0):
    """Charges on the sine branch's slope at small errors, times SCALE."""
    slope = TABLE_LOOP["kpd"] / TABLE_LOOP["fref"] * 2 * np.pi * 32 * TABLE_LOOP["fref"]
    return TABLE_ERRORS, -scale * slope * TABLE_ERRORS


def read_table(table):
    """The detector table as the model should read it: piecewise linear and periodic in the error."""
    return lambda error: np.interp(error, *table, period=PERIOD)


def table_run(folder, table, error):
    """The model deck's errors with TABLE as its detector, without the run's check of the first cycle."""
    deck = step_model.deck("table", dict(TABLE_LOOP, table=table), {"vctrl": 0.65, "error": error}, CYCLES)
    text = step_model.sr.run(deck, "table", folder)
    return step.read_errors(text, step_model.PRINTED, CYCLES + 1) / (step_model.N * TABLE_LOOP["fref"])


@pytest.mark.parametrize("error", [2e-12, -2e-12])
def test_linear_table_follows_the_sine_branch(tmp_path, corner, error):
    # At 2 ps the sine falls 3e-4 short of its slope, about 0.2 fs over ten cycles. A table read at twice
    # its charge lands 600 fs away, and one read over the pulse width in place of the gate area 8 fs.
    start = {"vctrl": 0.65, "error": error}
    table = step.charge_table(*linear_table(), PERIOD)
    sine, _ = step_model.run(tmp_path, "sine", with_sine(TABLE_LOOP), start, CYCLES)
    modelled, _ = step_model.run(tmp_path, "table", dict(TABLE_LOOP, table=table), start, CYCLES)
    assert np.max(np.abs(modelled - sine)) < 0.5e-15
    assert np.max(np.abs(modelled - expected_errors(TABLE_LOOP, error, CYCLES, read_table(table)))) < 0.5e-15


def test_doubled_table_doubles_the_correction(tmp_path, corner):
    table = step.charge_table(*linear_table(2.0), PERIOD)
    modelled, _ = step_model.run(tmp_path, "doubled", dict(TABLE_LOOP, table=table), {"vctrl": 0.65, "error": 2e-12},
                                 CYCLES)
    assert np.max(np.abs(modelled - expected_errors(TABLE_LOOP, 2e-12, CYCLES, read_table(table)))) < 0.5e-15
    single = expected_errors(TABLE_LOOP, 2e-12, CYCLES, read_table(linear_table()))
    assert np.max(np.abs(modelled - single)) > 0.4e-12


def test_flipped_table_drives_the_error_away(tmp_path, corner):
    errors, charges = linear_table()
    flipped = (errors, -charges)
    with pytest.raises(ValueError, match="does not fall"):
        step.charge_table(errors, -charges, PERIOD)
    with pytest.raises(ValueError, match="away from"):
        step_model.run(tmp_path, "flipped", dict(TABLE_LOOP, table=flipped), {"vctrl": 0.65, "error": 2e-12}, CYCLES)
    modelled = table_run(tmp_path, flipped, 2e-12)
    assert np.max(np.abs(modelled - expected_errors(TABLE_LOOP, 2e-12, CYCLES, read_table(flipped)))) < 1e-15
    assert np.all(np.diff(modelled) > 0)
    assert modelled[-1] > 2.5e-12


@pytest.mark.parametrize("error", [20e-12, -20e-12, 4e-12])
def test_table_wraps_past_its_ends(tmp_path, corner, error):
    modelled, _ = step_model.run(tmp_path, "bent", dict(TABLE_LOOP, table=BENT), {"vctrl": 0.65, "error": error},
                                 CYCLES)
    expected = expected_errors(TABLE_LOOP, error, CYCLES, read_table(BENT))
    assert np.max(np.abs(modelled - expected)) < 1e-15


def test_correction_toward_the_static_error():
    step.check_correction(np.array([20e-12, 15e-12]), 6e-12)
    step.check_correction(np.array([2e-12, 4e-12]), 6e-12)
    with pytest.raises(ValueError):
        step.check_correction(np.array([2e-12, 1e-12]), 6e-12)
    with pytest.raises(ValueError):
        step.check_correction(np.array([6e-12, 6e-12]), 6e-12)


@pytest.mark.parametrize("key, value", [
    ("kpd", -1e-6), ("kvco", float("nan")), ("pulse_width", 0.0), ("c_wells", None), ("r", 1e9),
    ("static", 100e-12), ("static", None), ("table", None), ("table", (TABLE_ERRORS[::-1], TABLE_ERRORS)),
    ("table", (TABLE_ERRORS, TABLE_ERRORS[1:])), ("table", (TABLE_ERRORS * 3, TABLE_ERRORS)),
    ("table", (TABLE_ERRORS[:2], TABLE_ERRORS[:2])), ("table", (TABLE_ERRORS, np.full(13, np.nan))),
    ("table", (TABLE_ERRORS,))])
def test_model_deck_refuses_a_bad_input(monkeypatch, key, value):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    loop = with_sine(LOOP)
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
        step_model.deck("model", with_sine(LOOP), start, 5)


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
