from pathlib import Path

import numpy as np
import pytest

from benches import coldstart_fits as cf
from benches import model

DECK = """* oscillator
Vvctrl vctrl 0 PWL(0 0.85 1e-07 0.85)
Ikick vco_n vco_p PULSE(0 2m 0 20p 20p 200p 1)
.control
tran 6.4e-12 1e-07 0 6.4e-12
wrdata osc.dat vdiff vcm v(div) i(Vvctrl) v(amp)
.endc
"""


def test_staircase_opens_the_first_window_after_the_start():
    pwl, windows, steps, stop = cf.staircase([0.35, 0.85, 1.35])
    assert windows[0] == pytest.approx((cf.STARTUP, cf.STARTUP + cf.pr.WINDOW))
    settle = cf.pr.STEP_RAMP + cf.pr.STEP_SETTLE
    assert windows[1][0] - windows[0][1] == pytest.approx(settle)
    assert [step[2] for step in steps] == pytest.approx([0.5, 0.5])
    assert steps[0][0] == pytest.approx(windows[0][1]) and steps[0][1] == pytest.approx(windows[1][1])
    assert stop > windows[-1][1]
    assert pwl.startswith("0 0.350000 ")


def test_a_line_is_replaced_once_or_the_deck_is_refused():
    text = cf._replace_line(DECK, r"^Ikick .*$", "Ikick vco_n vco_p PULSE(0 45m 0 10p 10p 40p 1)")
    assert "45m" in text and "2m" not in text
    with pytest.raises(cf.sr.SpiceError):
        cf._replace_line(DECK.replace("Ikick", "Iother"), r"^Ikick .*$", "Ikick")
    with pytest.raises(cf.sr.SpiceError):
        cf._replace_line(DECK + "Ikick a b 1\n", r"^Ikick .*$", "Ikick")


STATE = {"band": 7, "level": 0.85, "frequency": 3.2e9, "amplitude": 1.09, "vcm": 0.832, "tail": 0.326,
         "peak": 0.648, "mirror": 1.158, "amp": 0.803}


def record(**first):
    values = {"vcm": STATE["vcm"], "tail": STATE["tail"], "peak": STATE["peak"], "mirror": STATE["mirror"],
              "amp": STATE["amp"], **first}
    return {"time": np.array([0.0, 1e-12]), "vcm": np.full(2, values["vcm"]),
            f"v({cf.TAIL})": np.full(2, values["tail"]), f"v({cf.PEAK})": np.full(2, values["peak"]),
            f"v({cf.MIRROR})": np.full(2, values["mirror"]), "v(amp)": np.full(2, values["amp"])}


def test_a_start_sets_both_tank_nodes_to_the_common_mode_and_the_slow_nodes():
    line = cf.start_lines(STATE)
    assert line.startswith(".ic v(vco_p)=0.832000 v(vco_n)=0.832000 ")
    assert f"v({cf.TAIL})=0.326000" in line and f"v({cf.PEAK})=0.648000" in line
    assert f"v({cf.MIRROR})=1.158000" in line and "v(amp)=0.803000" in line
    with pytest.raises(cf.sr.SpiceError):
        cf.start_lines({key: value for key, value in STATE.items() if key != "tail"})
    with pytest.raises(cf.sr.SpiceError):
        cf.start_lines(dict(STATE, peak=float("nan")))


def test_a_run_that_dropped_its_ic_fails():
    cf.check_start(record(tail=STATE["tail"] + 1e-3), STATE)
    for key in ("vcm", "tail", "peak", "mirror", "amp"):
        with pytest.raises(cf.sr.SpiceError, match=key):
            cf.check_start(record(**{key: STATE[key] + 5e-3}), STATE)
        with pytest.raises(cf.sr.SpiceError, match=key):
            cf.check_start(record(**{key: STATE[key] - 5e-3}), STATE)
    garbled = record()
    del garbled[f"v({cf.TAIL})"]
    with pytest.raises(cf.sr.SpiceError):
        cf.check_start(garbled, STATE)


def test_the_nearest_state_is_by_band_then_by_level():
    states = [dict(STATE, band=0, level=0.85), dict(STATE, band=7, level=0.85), dict(STATE, band=7, level=0.35)]
    assert cf.nearest_state(states, 9, 0.75) is states[1]
    assert cf.nearest_state(states[::-1], 9, 0.75) is states[1]
    assert cf.nearest_state(states, 7, 0.4) is states[2]
    assert cf.nearest_state(states[::-1], 7, 0.4) is states[2]
    assert cf.nearest_state(states, 1, 1.35) is states[0]
    with pytest.raises(cf.sr.SpiceError):
        cf.nearest_state([], 7, 0.85)


def test_a_start_from_a_neighbour_opens_its_first_window_after_the_hold():
    _, windows, _, _ = cf.staircase([0.75, 0.85], cf.HOLD)
    assert windows[0] == pytest.approx((cf.HOLD, cf.HOLD + cf.pr.WINDOW))
    assert cf.HOLD < cf.LEVEL_HOLD < cf.STARTUP


def test_the_far_band_runs_its_first_level_first_and_the_others_from_its_state(monkeypatch):
    calls = []

    def run(folder, name, band, levels, fref, start=None, reads_level=True, session=None):
        calls.append((levels[0], start["band"], start["level"], reads_level, session))
        frequency = 3.4e9 + 100e6 * levels[0]
        return {"freqs": [frequency], "vcm": 0.8 + 0.01 * levels[0], "cpu_s": 1.0,
                "states": [dict(STATE, band=band, level=levels[0], frequency=frequency)]}

    monkeypatch.setattr(model.cf, "oscillator_run", run)
    states = [dict(STATE)]
    far = model.level_runs(Path("."), "far", 0, [0.85, 0.35, 1.35], 98e6, states, "session")
    assert calls == [(0.85, 7, 0.85, False, "session"), (0.35, 0, 0.85, False, "session"),
                     (1.35, 0, 0.85, False, "session")]
    assert far["levels"] == [0.35, 0.85, 1.35]
    assert far["freqs"] == pytest.approx([3.435e9, 3.485e9, 3.535e9])
    assert far["vcms"] == pytest.approx([0.8035, 0.8085, 0.8135])
    assert far["slopes"] == pytest.approx([100e6, 100e6])
    assert far["cpu_s"] == 3.0 and states == [STATE]
    with pytest.raises(model.sr.SpiceError):
        model.level_runs(Path("."), "far", 0, [0.85, 0.3, 1.35], 98e6, states)
