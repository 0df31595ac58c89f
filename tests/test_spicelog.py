from pathlib import Path

import pytest

from diasp import spicelog

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / f"ngspice_log_{name}.log").read_text()


def test_clean_log_has_no_error():
    assert spicelog.errors(log("clean")) == []


@pytest.mark.parametrize("name, line", [
    ("timestep", 'doAnalyses: TRAN:  Timestep too small; time = 1.63205e-08, timestep = 1.25e-22: '
                 'trouble with node "xvco.xcore.tail"'),
    ("timestep", "tran simulation(s) aborted"),
    ("subckt", "Error: unknown subckt: x1 a 0 nomodel_x w=1 l=1"),
    ("subckt", "Simulation interrupted due to error!"),
    ("include", "ERROR: fatal error in ngspice, exit(1)"),
    ("parameter", "Undefined parameter [rval]"),
    ("parameter", "Cannot compute substitute"),
    ("vector", "Error: no such vector v(nonode)"),
    ("model", "could not find a valid modelname"),
    ("op", "run simulation(s) aborted"),
])
def test_error_line_is_found(name, line):
    assert line in spicelog.errors(log(name))


@pytest.mark.parametrize("line", [
    "Warning: Model issue on line 12 : .model ...",
    "Note: Transient op failed",
    "error = 1.250000e-03",
    "ERROR = 0",
    "Total analysis time (seconds) = 4.35337",
])
def test_notes_and_values_are_not_errors(line):
    assert spicelog.errors(line) == []


def test_every_case_but_the_clean_one_fails():
    for path in CASES.glob("ngspice_log_*.log"):
        found = spicelog.errors(path.read_text())
        assert bool(found) == (path.name != "ngspice_log_clean.log"), path.name


def test_statistics_of_the_last_report():
    text = log("clean")
    assert spicelog.cpu_seconds(text) == pytest.approx(8.91024, rel=1e-12)
    assert spicelog.time_points(text) == 10440


@pytest.mark.parametrize("reader", [spicelog.cpu_seconds, spicelog.time_points])
def test_missing_statistics_raise(reader):
    with pytest.raises(ValueError):
        reader(log("subckt"))
    with pytest.raises(ValueError):
        reader("Total analysis time (seconds) = \nTransient timepoints = many\n")


@pytest.mark.parametrize("reader", [spicelog.errors, spicelog.cpu_seconds, spicelog.time_points])
def test_non_text_raises(reader):
    with pytest.raises(ValueError):
        reader(None)
    with pytest.raises(ValueError):
        reader(b"Error: unknown subckt")


# Each line below trips one pattern only, so losing any pattern fails a case
@pytest.mark.parametrize("line", [
    "Fatal: out of memory",
    "error: cannot load the code model",
    "tran simulation(s) aborted",
    "Simulation interrupted due to error!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-22",
    "wrdatax: no such command available in ngspice",
    "Warning: .optoin method=trap is not a valid dot line, ignored",
    "Undefined parameter [supply]",
    "Unable to open input file header.spice",
    "could not find a valid modelname",
    "Too few parameters for subcircuit type \"vco\" (instance: xvco)",
    "Too many parameters for subcircuit type \"vco\" (instance: xvco)",
    "print: no such vector v(nonode)",
    "Unable to find definition of model nokit_nfet",
    "Cannot compute substitute",
])
def test_each_pattern_alone(line):
    assert spicelog.errors("Note: run started\n" + line + "\n") == [line]
