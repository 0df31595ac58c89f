import pytest

from benches import spicerun

RC = """* rc with its start as a parameter
.param start=0.5
R1 a 0 1k
C1 a 0 1p
.ic v(a)={start}
.end
"""


def printed(text, name):
    return float(next(line for line in text.splitlines() if line.startswith(f"{name} =")).split("=")[1])


def test_a_session_runs_again_from_a_new_parameter(tmp_path):
    session = spicerun.Session(RC, "rc", tmp_path)
    first = session.command("tran 1p 10p\nprint v(a)[0]")
    second = session.command("alterparam start=0.9\nreset\ntran 1p 1n\nlet last = v(a)[length(v(a)) - 1]\n"
                             "print v(a)[0] last")
    session.close()
    assert printed(first, "v(a)[0]") == pytest.approx(0.5)
    assert printed(second, "v(a)[0]") == pytest.approx(0.9)
    # one time constant later
    assert printed(second, "last") == pytest.approx(0.9 / 2.718281828, rel=1e-2)
    assert "alterparam start=0.9" in (tmp_path / "rc.log").read_text()


@pytest.mark.parametrize("command", ["alterparam missing=1\nreset", "tran 1p"])
def test_a_session_fails_on_an_ngspice_error(tmp_path, command):
    session = spicerun.Session(RC, "rc", tmp_path)
    with pytest.raises(spicerun.SpiceError):
        session.command(command)
    session.close()
