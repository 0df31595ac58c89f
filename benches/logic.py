#!/usr/bin/env python3
"""Logic bench: the Icarus reset test of pll_ctrl with the oscillator clocks stopped."""
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RESET_TEST = ROOT / "tb" / "reset_test.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class LogicError(RuntimeError):
    pass


def sources(folder=ROOT / "rtl"):
    files = sorted(Path(folder).glob("*.sv"))
    if not files:
        raise LogicError(f"no RTL under {folder}")
    return files


def compile_test(testbenches, output, rtl=ROOT / "rtl"):
    """iverilog -g2012 of testbench files with the RTL; a failed compile raises."""
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, testbenches),
               *map(str, sources(rtl))]
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except FileNotFoundError as error:
        raise LogicError("iverilog is not installed") from error
    if result.returncode != 0:
        raise LogicError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def simulate(image, log):
    """vvp of a compiled testbench; the log must end with $finish."""
    return simulate_args(image, log, [])


def simulate_args(image, log, arguments):
    try:
        result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True,
                                text=True, check=False, cwd=image.parent)
    except FileNotFoundError as error:
        raise LogicError("vvp is not installed") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        raise LogicError(f"vvp did not finish cleanly (exit {result.returncode}), see {log}")
    return result.stdout


def unknown_outputs(text):
    """The single unknown_outputs figure a reset test prints."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise LogicError(f"expected one 'unknown_outputs = N' line, found {len(found)}")
    return int(found[0])


def main():
    folder = spicerun.workdir("logic")
    try:
        image = compile_test([RESET_TEST], folder / "reset_test")
        count = unknown_outputs(simulate(image, folder / "reset_test.log"))
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicerun.figure("unknown_outputs", count, "{:d}")
    spicerun.figure("cpu_s", usage.ru_utime + usage.ru_stime, "{:.3f}")


if __name__ == "__main__":
    main()
