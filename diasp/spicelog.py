"""Error lines and run statistics in ngspice logs."""

import re

# Any of these fails the run. ngspice keeps going after many of them, or exits with 0.
ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                        r"^Undefined parameter|Unable to open input file|could not find a valid modelname|"
                        r"^Too (few|many) parameters for subcircuit|no such vector|"
                        r"Unable to find definition of model|Cannot compute substitute")

CPU_LINE = re.compile(r"Total analysis time \(seconds\)\s*=\s*([\d.eE+-]+)")
POINTS_LINE = re.compile(r"Transient timepoints\s*=\s*(\d+)")


def _text(log):
    if not isinstance(log, str):
        raise ValueError(f"log must be text, got {type(log).__name__}")
    return log


def errors(log):
    """The lines of LOG that show an ngspice error, stripped."""
    return [line.strip() for line in _text(log).splitlines() if ERROR_LINE.search(line)]


def _last(pattern, log, what):
    found = pattern.findall(_text(log))
    if not found:
        raise ValueError(f"log has no {what}")
    return found[-1]


def cpu_seconds(log):
    """Analysis time of the last report in LOG; ngspice adds up the runs of one process."""
    value = float(_last(CPU_LINE, log, "analysis time"))
    if not value >= 0:
        raise ValueError(f"analysis time {value} is negative")
    return value


def time_points(log):
    """Transient time points of the last report in LOG, over every run of the process."""
    return int(_last(POINTS_LINE, log, "transient time points"))
