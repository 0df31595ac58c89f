"""Phase-domain model of the sampling loop over the loop bench's reference cycles, from the bench's own start."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model as model_bench  # noqa: E402
import phase_run  # noqa: E402
import spicerun as sr  # noqa: E402
from diasp import loopcalc  # noqa: E402
from diasp import spicelog  # noqa: E402
from diasp import step  # noqa: E402

N = 32
# The model steps at a fixed count a reference cycle. The gate pulse is 0.4 to 0.9 ns, so 10 ps
# steps place its edges within 5 ps, and its charge is exact because the current is scaled by
# the pulse that the steps give.
STEPS_PER_CYCLE = 1000
# the sampled error tracks for this many steps before each instant
TRACK_STEPS = 20
# model time before the first instant, so its track window fits
LEAD_STEPS = 50
PRINTED = "model_error"


def filter_values(folder, vctrl):
    """R, C1 and C2 of the loop_filter cell at this corner, from its admittance at the model bench's points."""
    probes = "".join(f"ac lin 1 {f:g} {f:g}\nprint real(-i(Vyfilter)) imag(-i(Vyfilter))\n"
                     for f in model_bench.FILTER_POINTS)
    deck = f"""* loop filter admittance
{sr.includes(["loop_filter"], folder)}
Vyfilter yfilter 0 dc {vctrl:.6f} ac 1
Xfilter yfilter 0 loop_filter
.control
{probes}{sr.stats_lines()}.endc
.end
"""
    text = sr.run(deck, "filter", folder)
    r, c1, c2 = loopcalc.filter_from_admittance(model_bench.FILTER_POINTS, model_bench.filter_points(text))
    return {"r": r, "c1": c1, "c2": c2}


def check(loop, start, cycles):
    """Fails the run on a missing, non-finite, wrong-signed or implausible input."""
    tref = 1 / loop["fref"]
    limits = {"fref": (50e6, 200e6), "kvco": (10e6, 1e9), "kpd": (0.05e-6, 50e-6), "r": (1e3, 100e3),
              "c1": (5e-12, 500e-12), "c2": (0.1e-12, 50e-12), "c_wells": (0.1e-12, 10e-12),
              "pulse_delay": (0, tref / 4), "pulse_width": (20e-12, tref / 4),
              "static": (-tref / (4 * N), tref / (4 * N))}
    for key, (low, high) in limits.items():
        value = loop.get(key)
        if value is None or not (math.isfinite(value) and low <= value <= high):
            raise sr.SpiceError(f"model input {key} = {value!r} lies outside {low:.3g} to {high:.3g}")
    period = 1 / (N * loop["fref"])
    try:
        errors, charges = (np.asarray(column, dtype=float) for column in loop["table"])
    except (KeyError, TypeError, ValueError) as error:
        raise sr.SpiceError(f"the model needs the detector table, errors and charges: {error}") from None
    if (errors.ndim != 1 or errors.size < 3 or charges.shape != errors.shape
            or not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges))):
        raise sr.SpiceError("the detector table needs at least three finite errors and as many charges")
    if np.any(np.diff(errors) <= 0) or errors[0] < -period / 2 or errors[-1] >= period / 2:
        raise sr.SpiceError("the detector table's errors must ascend within half an oscillator period")
    vctrl, error = start.get("vctrl"), start.get("error")
    if vctrl is None or not (math.isfinite(vctrl) and 0 < vctrl < sr.vdd()):
        raise sr.SpiceError(f"start vctrl {vctrl!r} is not a control voltage")
    if error is None or not (math.isfinite(error) and 0 < abs(error) < period / 2):
        raise sr.SpiceError(f"start error {error!r} s is not a phase error within half a period")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise sr.SpiceError(f"{cycles!r} is not a number of cycles")


def deck(title, loop, start, cycles):
    """The model deck: the cold start's oscillator, filter, detector table and sampling pump with the
    codes fixed and ss_en high, instants at LEAD_STEPS steps and then every reference period."""
    check(loop, start, cycles)
    tref = 1 / loop["fref"]
    fosc = N * loop["fref"]
    step_s = tref / STEPS_PER_CYCLE
    lead = LEAD_STEPS * step_s
    instants = [lead + k * tref for k in range(cycles + 1)]
    phase0 = start["error"] * fosc

    # gate pulse on the step grid, its edges within half a step of the measured ones
    rise_steps = max(round(loop["pulse_delay"] / step_s - 0.5), 0)
    width_steps = max(round(loop["pulse_width"] / step_s), 2)
    gate_area = width_steps * step_s

    # on frequency at the start vctrl, over a window wide enough never to clamp
    band = fosc - loop["kvco"] * (start["vctrl"] - phase_run.PRESET_V)
    oscillator = phase_run.oscillator_lines(loop["fref"], [band] * 16, [loop["kvco"]] * 16, (0.0, sr.vdd()),
                                            phase0=phase0)
    values = {"r": loop["r"], "c1": loop["c1"], "c2": loop["c2"], "varactor": loop["c_wells"]}
    errors, charges = (np.asarray(column, dtype=float) for column in loop["table"])
    measures = "".join(f"meas tran {PRINTED}_{k} find v(phase) at={at:.12g}\n" for k, at in enumerate(instants))
    lines = [
        f"* {title}",
        "* phases in oscillator cycles ahead, vctrl in volts",
        ".option method=trap reltol=1e-6 vntol=1e-9",
        "",
        "* codes fixed, ss_en high and the preset off",
        "* The pump's headroom is left out, because vctrl stays far from the rails over ten cycles.",
        "vband band 0 0",
        "von on 0 1",
        "vpreset preset 0 0",
        "vss_en ss_en 0 1",
        "vup up 0 1",
        "vdown down 0 1",
        "",
        *oscillator,
        "",
        "* loop filter, and the wells' capacitance on vctrl",
        *phase_run.filter_lines(values, start["vctrl"]),
        "",
        f"* sampler: sampled tracks the phase over the {TRACK_STEPS} steps up to each instant, then holds",
        f"vtrack track 0 pulse(0 1 {lead - TRACK_STEPS * step_s:.12g} {step_s:.6g} {step_s:.6g}"
        f" {(TRACK_STEPS - 2) * step_s:.12g} {tref:.12g})",
        f"bhold 0 sampled i = v(track) * (v(phase) - v(sampled)) / {step_s:.6g}",
        "chold sampled 0 1",
        "",
        "* detector: the measured charge a cycle against phase, delivered in the gate pulse",
        phase_run.WRAPPED,
        phase_run.charge_line("sample", errors * fosc, charges),
        f"vgate gate 0 pulse(0 1 {lead + rise_steps * step_s:.12g} {step_s:.6g} {step_s:.6g}"
        f" {(width_steps - 1) * step_s:.12g} {tref:.12g})",
        phase_run.sampling_line(gate_area, "gate"),
        "",
        f".ic v(vctrl)={start['vctrl']:.9g} v(sampled)={phase0:.9g}",
        ".control",
        f"pre_osdi {phase_run.build_filter()}",
        f"pre_osdi {phase_run.build_oscillator()}",
        f"tran {step_s:.6g} {instants[-1] + 2 * step_s:.12g} 0 {step_s:.6g} uic",
        f"{measures}{sr.stats_lines()}.endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, name, loop, start, cycles):
    """Model errors (s) at the start and each of CYCLES sampling instants after it, and the CPU seconds."""
    text = sr.run(deck(name, loop, start, cycles), name, folder)
    errors = step.read_errors(text, PRINTED, cycles + 1) / (N * loop["fref"])
    points = spicelog.time_points(text)
    expected = (LEAD_STEPS + cycles * STEPS_PER_CYCLE) + 2
    if points < expected:
        raise sr.SpiceError(f"{name}: {points} time points, fewer than the {expected} steps of the deck")
    step.check_correction(errors, loop["static"])
    return errors, spicelog.cpu_seconds(text)
