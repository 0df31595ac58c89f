import copy

import numpy as np
import pytest

from benches import phase_run, spicerun

# ring widths that are not linear in the code, so weights linear in the code would show
WIDTHS = [(code ** 2 + 10) * 1e-9 for code in range(16)]
PHASES = [index / 8 - 0.5 for index in range(8)]
TABLE = {"codes": [4, 8, 12], "phase": PHASES,
         "charge": [[0.0, 20e-15, 30e-15, 20e-15, 0.0, -20e-15, -30e-15, -20e-15],
                    [5e-15, 40e-15, 50e-15, 35e-15, -5e-15, -30e-15, -55e-15, -45e-15],
                    [0.0, 50e-15, 60e-15, 40e-15, 0.0, -40e-15, -60e-15, -50e-15]]}


# weights by ring width

def test_weights_follow_ring_width():
    weights = phase_run.detector_weights(TABLE, WIDTHS)
    # widths 26, 74 and 154 ns at codes 4, 8 and 12
    assert weights[4] == pytest.approx([1, 0, 0])
    assert weights[8] == pytest.approx([0, 1, 0])
    assert weights[6] == pytest.approx([1 - 20 / 48, 20 / 48, 0])
    assert weights[10] == pytest.approx([0, 1 - 36 / 80, 36 / 80])

    # beyond the measured codes along the end segments
    assert weights[0] == pytest.approx([1 + 16 / 48, -16 / 48, 0])
    assert weights[15] == pytest.approx([0, 1 - 161 / 80, 161 / 80])


def test_weights_of_two_codes():
    weights = phase_run.detector_weights({**TABLE, "codes": [4, 12], "charge": TABLE["charge"][::2]}, WIDTHS)
    assert weights[8] == pytest.approx([1 - 48 / 128, 48 / 128])
    assert weights[2] == pytest.approx([1 + 12 / 128, -12 / 128])


@pytest.mark.parametrize("change", [
    lambda table: table.__setitem__("phase", [PHASES[1], PHASES[0], *PHASES[2:]]),
    lambda table: table.__setitem__("phase", [*PHASES[:-1], 0.5]),
    lambda table: table.__setitem__("phase", PHASES[:5]),
    lambda table: table.update(codes=[8], charge=table["charge"][1:2]),
    lambda table: table.update(codes=[12, 8, 4]),
    lambda table: table.update(codes=[4, 8, 16]),
    lambda table: table.update(codes=[4, 8.5, 12]),
    lambda table: table["charge"][1].pop(),
    lambda table: table["charge"].pop(),
    lambda table: table["charge"][2].__setitem__(3, float("nan")),
    lambda table: table.__setitem__("phase", [*PHASES[:3], float("nan"), *PHASES[4:]]),
    lambda table: table.pop("charge"),
])
def test_garbled_table_raises(change):
    table = copy.deepcopy(TABLE)
    change(table)
    with pytest.raises(phase_run.PhaseRunError):
        phase_run.detector_weights(table, WIDTHS)


def test_codes_of_equal_width_raise():
    with pytest.raises(phase_run.PhaseRunError):
        phase_run.detector_weights(TABLE, [8e-9] * 16)


# the detector as ngspice evaluates it

SWEEP = np.round(np.arange(-1.3, 2.3001, 0.05), 6)


def evaluated(folder, table):
    """v(sample) from the deck's detector lines over SWEEP at every pw code, rows by code."""
    params = {"detector": table, "ring_period": WIDTHS}
    deck = "\n".join(["* detector lines", "vsampled sampled 0 dc 0", "vpw pw 0 dc 0", "von on 0 dc 1",
                      *phase_run.detector_lines(params), ".control", "set wr_singlescale", "set wr_vecnames",
                      f"dc vsampled {SWEEP[0]} {SWEEP[-1]} 0.05 vpw 0 15 1",
                      "wrdata detector.dat v(sample)", ".endc", ".end", ""])
    spicerun.run(deck, "detector", folder)
    data = np.loadtxt(folder / "detector.dat", skiprows=1)
    return data[:, 1].reshape(16, SWEEP.size)


def expected(table):
    """Charge in fC by hand: each table periodic in phase, weighted linearly in ring width."""
    widths = np.array(WIDTHS)[table["codes"]]
    rows = [np.interp(SWEEP, table["phase"], np.array(charge) * 1e15, period=1) for charge in table["charge"]]
    result = []
    for width in WIDTHS:
        segment = 0 if len(widths) == 2 or width <= widths[1] else 1
        fraction = (width - widths[segment]) / (widths[segment + 1] - widths[segment])
        result.append((1 - fraction) * rows[segment] + fraction * rows[segment + 1])
    return np.array(result)


def test_detector_known_answer(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    values = evaluated(tmp_path, TABLE)
    assert values == pytest.approx(expected(TABLE), abs=1e-6)

    # code 8 a quarter cycle ahead, and the same phase two cycles on, lowers vctrl by 55 fC
    column = int(np.argmin(np.abs(SWEEP - 0.25)))
    assert values[8, column] == pytest.approx(-55, abs=1e-6)
    assert values[8, int(np.argmin(np.abs(SWEEP - 2.25)))] == pytest.approx(-55, abs=1e-6)
    # 0.55 cycles behind is 0.45 ahead, between the last phase and the first wrapped
    assert values[4, int(np.argmin(np.abs(SWEEP + 0.55)))] == pytest.approx(-8, abs=1e-6)


def test_doubled_and_flipped_tables_differ(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    single = evaluated(tmp_path, TABLE)
    doubled = evaluated(tmp_path, {**TABLE, "charge": [[2 * q for q in row] for row in TABLE["charge"]]})
    flipped = evaluated(tmp_path, {**TABLE, "charge": [[-q for q in row] for row in TABLE["charge"]]})
    assert doubled == pytest.approx(2 * single, abs=1e-6)
    assert flipped == pytest.approx(-single, abs=1e-6)
    assert np.max(np.abs(single)) > 50


# cold starts on the logic bench's design values, with Kpd in proportion to ring width

def cold_start(folder, scale):
    """Lock time (us) and the wrapped phase (cycles) at the lock read, from a 256-phase sine table."""
    from benches import logic
    widths = logic.DESIGN["ring_period"]
    gains = [scale * 2.1e-6 * widths[code] / widths[8] for code in (4, 8, 12)]
    params = {**logic.DESIGN, "fref": 98e6, "stop": phase_run.COLD_START_STOP, "stop_on": ("lock",),
              "detector": logic.sine_detector([4, 8, 12], gains, 98e6, 256)}
    result = phase_run.run(params, folder, "cold_start")
    phase = spicerun.printed(result["log"], "v(phase)[length(v(phase)) - 1]")
    vctrl = spicerun.printed(result["log"], "v(vctrl)[length(v(vctrl)) - 1]")
    lock = phase_run.coldstart.lock_time(result["record"]) * 1e6
    return lock, phase - round(phase), vctrl


# The deck's former detector, -Kpd Tref sin(2 pi phase) with the same gains, read lock 20.64 us after
# the start with vctrl at 1.0099982 V and the phase 9.59e-5 cycles ahead (commit a96daea).
SINE = {"lock": 20.64, "phase": 9.59e-5, "vctrl": 1.0099982}


def test_dense_table_repeats_the_sine(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lock, phase, vctrl = cold_start(tmp_path, 1.0)
    assert lock == pytest.approx(SINE["lock"], abs=0.0102)
    assert phase == pytest.approx(SINE["phase"], abs=1e-7)
    assert vctrl == pytest.approx(SINE["vctrl"], abs=1e-6)


def test_doubled_table_locks_sooner(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    lock, phase, _ = cold_start(tmp_path, 2.0)
    assert SINE["lock"] - lock > 0.03 and abs(phase - SINE["phase"]) > 1e-5


def test_flipped_table_holds_the_falling_crossing(tmp_path, monkeypatch):
    # phase_ok accepts the falling zero crossing too, so the flipped loop still reads lock
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    _, phase, _ = cold_start(tmp_path, -1.0)
    assert abs(phase) == pytest.approx(0.5, abs=1e-3)
