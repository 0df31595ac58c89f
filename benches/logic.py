#!/usr/bin/env python3
"""Logic bench: pll_ctrl around the phase-domain model, and its Icarus reset test."""
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import phase_run, spicerun  # noqa: E402
from diasp import coldstart  # noqa: E402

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


def sine_detector(codes, gains, fref, count):
    """Detector tables of -Kpd Tref sin(2 pi phase) at COUNT phases, one gain (A/rad) a code."""
    phases = [index / count - 0.5 for index in range(count)]
    return {"codes": list(codes), "phase": phases,
            "charge": [[-gain / fref * math.sin(2 * math.pi * phase) for phase in phases] for gain in gains]}


# Stimulus: the architecture's design values, not a measurement. The bank steps 40 MHz a code
# (a higher code is lower) around 3.2 GHz at 0.85 V, Kvco is 100 MHz/V, the pump gives
# 2.1 uA/rad at code 8 and 12% more a code, and ring_div runs 32 pulse widths of 0.25 to 1.5 ns.
# The detector is that gain's sine, tabulated at 32 phases at codes 4, 8 and 12 as charge a
# cycle at 100 MHz, which the model interpolates to the other codes by ring width.
# The filter is 10 kohm, 60 pF and 2.2 pF plus 1.06 pF of varactor. The helper's dead zone is
# 100 ps either side of a 0.5 ns divider latency, and its charge rises from zero at the zone's
# edges at 200 uA, with no minimum pulse, as the fll bench shows at tt. The retry case is
# sensitive to that edge, so it also runs with a 4 fC step there. Both pumps need 0.2 V from either rail.
# The phase_ok window is the one measurement here: the widest phase_window_ps of the sampler bench
# over tt, ss and ff (18.25 ps at ss, schematic phase_comp on the extracted sampler pair, commit
# 0543514), typed in because benches share no results. Like phase_comp, the model's window is
# open at the falling zero crossing too.
DESIGN = {
    "band_f0": [3.2e9 + 40e6 * (8 - code) for code in range(16)],
    "band_kvco": [100e6] * 16,
    "vctrl_range": (0.35, 1.35),
    "filter": {"r": 10e3, "c1": 60e-12, "c2": 2.2e-12, "varactor": 1.06e-12},
    "preset": {"r": 4.9e3, "v": 0.85},
    "detector": sine_detector([4, 8, 12], [2.1e-6 * 1.124 ** (code - 8) for code in (4, 8, 12)], 100e6, 32),
    "ring_period": [32 * 0.25e-9 * 6.0 ** (code / 15) for code in range(16)],
    "fll": {"zone": (0.4e-9, 0.6e-9), "charge_min": (0.0, 0.0), "current": (200e-6, 200e-6)},
    "divider_latency": 0.5e-9,
    "amplitude": 0.95,
    "phase_window": 18.25e-12,
    "vdd": 1.8,
    "pump_headroom": 0.2,
}
COLD_START = 30e-6
FLAG_TIME = 2e-6
STOP_AT = 23e-6
TNOM = 0x18


def trim_units(code, fref):
    """Ring-measured width of a pulse code in the trim's units of Tref/4096."""
    return 4096 * DESIGN["ring_period"][code] / 32 * fref


# name: parameters over DESIGN, and the judge of the record
CASES = {
    "lock at 98 MHz": ({"fref": 98e6, "stop": 32e-6, "stop_on": ("lock",)},
                       lambda record: coldstart.judge_lock(record, COLD_START)),
    "lock at 102 MHz": ({"fref": 102e6, "stop": 32e-6, "stop_on": ("lock",)},
                        lambda record: coldstart.judge_lock(record, COLD_START)),

    # a 120 MHz hole in the bank around the target
    "calibration that cannot succeed ends in CAL_FAIL": (
        {"fref": 100e6, "stop": 40e-6, "stop_on": ("lock", "fail"),
         "band_f0": [3.2e9 + 40e6 * (8 - code) + (60e6 if code < 8 else -60e6) for code in range(16)]},
        coldstart.judge_cal_fail),

    # the band search sees the oscillator 35 MHz slow, so the band it keeps sits 35 MHz above
    # the target once the preset lets go; at 80 MHz/V the helper is still pumping at its timeout
    # with vctrl in the lowest bin, and one band retry follows
    "target 35 MHz below the searched band locks on the retry path": (
        {"fref": 98e6, "stop": 32e-6, "stop_on": ("lock",), "band_kvco": [80e6] * 16,
         "band_f0": [3.2e9 + 40e6 * (8 - code) + 11e6 for code in range(16)], "search_offset": -35e6},
        lambda record: coldstart.judge_lock(record, COLD_START, retries=1)),

    # the same retry with a 4 fC charge step at the helper's zone edges, where the second helper
    # pass dithers close to its time-out
    "retry path with a 4 fC step at the helper's zone edges": (
        {"fref": 98e6, "stop": 32e-6, "stop_on": ("lock", "fail"), "band_kvco": [80e6] * 16,
         "band_f0": [3.2e9 + 40e6 * (8 - code) + 11e6 for code in range(16)], "search_offset": -35e6,
         "fll": {**DESIGN["fll"], "charge_min": (4e-15, 4e-15)}},
        lambda record: coldstart.judge_lock(record, COLD_START, retries=1)),

    "trim target 30% beyond the longest width": (
        {"fref": 100e6, "stop": 32e-6, "stop_on": ("lock",),
         "registers": [(TNOM, round(1.3 * trim_units(15, 100e6)))]},
        lambda record: coldstart.judge_trim(record, COLD_START, 15)),
    "trim target 30% below the shortest width": (
        {"fref": 100e6, "stop": 32e-6, "stop_on": ("lock",),
         "registers": [(TNOM, round(0.7 * trim_units(0, 100e6)))]},
        lambda record: coldstart.judge_trim(record, COLD_START, 0)),

    # with a dead sampling pump the helper alone must never qualify lock
    "dead sampling pump never locks": (
        {"fref": 100e6, "stop": 30e-6, "stop_on": ("lock",),
         "detector": sine_detector([4, 8, 12], [0.0] * 3, 100e6, 32)},
        coldstart.judge_no_lock),

    "reference stopped in lock": (
        {"fref": 100e6, "stop": STOP_AT + 2.5e-6, "reference_stop": STOP_AT},
        lambda record: coldstart.judge_flags(record, STOP_AT, FLAG_TIME)),
    "oscillator stopped, reference running": (
        {"fref": 100e6, "stop": STOP_AT + 2.5e-6, "oscillator_stop": STOP_AT},
        lambda record: coldstart.judge_flags(record, STOP_AT, FLAG_TIME)),
}


def run_case(folder, index, name):
    """One model run and its verdict; a run that cannot finish is a failed case."""
    changes, judge = CASES[name]
    try:
        result = phase_run.run({**DESIGN, **changes}, folder / f"case{index}", "logic_model")
        ok, detail = judge(result["record"])
        return ok, detail, result["record"]
    except (phase_run.PhaseRunError, spicerun.SpiceError, coldstart.RecordError) as error:
        return False, f"run failed: {error}", None


def main():
    folder = spicerun.workdir("logic")
    try:
        image = compile_test([RESET_TEST], folder / "reset_test")
        count = unknown_outputs(simulate(image, folder / "reset_test.log"))
        phase_run.build_library()
    except (LogicError, phase_run.PhaseRunError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)

    # two model runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        verdicts = list(pool.map(lambda item: run_case(folder, *item), enumerate(CASES)))

    failures = 0
    for name, (ok, detail, record) in zip(CASES, verdicts):
        failures += not ok
        print(f"# {'ok  ' if ok else 'FAIL'} {name}: {detail}")
        if record is not None and coldstart.both_pumps(record):
            failures += 1
            print(f"# FAIL {name}: fll_en and ss_en both high at {coldstart.both_pumps(record)[0] * 1e6:.3f} us")
        if record is not None and coldstart.first_read(record, 0.0, lambda fields: fields["lock"] == 1)[0]:
            steps = coldstart.steps(record, coldstart.lock_time(record))
            print("#      steps to lock: " + ", ".join(f"{step} {seconds * 1e6:.2f}"
                                                   for step, seconds in steps.items()) + " us")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicerun.figure("failures", failures, "{:d}")
    spicerun.figure("unknown_outputs", count, "{:d}")
    spicerun.figure("cpu_s", usage.ru_utime + usage.ru_stime, "{:.3f}")


if __name__ == "__main__":
    main()
