import pytest

from diasp.record import parse_point, verdict


def test_corner_point():
    assert parse_point("ss") == ("ss", None, None)


def test_crossing_point_keeps_its_order():
    assert parse_point("ff,125,1.71") == ("ff", "125", "1.71")
    assert parse_point("tt,-40,1.89") == ("tt", "-40", "1.89")


@pytest.mark.parametrize("text", ["", "ss,-40", "ss,cold,1.71", ",27,1.8"])
def test_garbled_point_fails(text):
    with pytest.raises(ValueError):
        parse_point(text)


def test_completed_run():
    assert verdict(0, "startup_ns = 85\nstartup_ok = 1\n") is None


def test_nonzero_exit_names_the_last_line():
    assert verdict(2, "x = 1\nno operating point\n\n") == "exit 2: no operating point"
    assert verdict(1, "") == "exit 1: no output"


def test_flag_at_zero_fails_even_with_exit_zero():
    assert verdict(0, "count_ok = 1\nedge_ok = 0\nlevel_ok = 0\n") == "edge_ok = 0 level_ok = 0"
