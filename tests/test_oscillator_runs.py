import pytest

from benches import coldstart_fits as cf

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
