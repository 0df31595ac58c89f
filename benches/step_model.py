"""Phase-domain model of the sampling loop over the loop bench's reference cycles, from the bench's own start."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model as model_bench  # noqa: E402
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
    vctrl, error = start.get("vctrl"), start.get("error")
    if vctrl is None or not (math.isfinite(vctrl) and 0 < vctrl < sr.vdd()):
        raise sr.SpiceError(f"start vctrl {vctrl!r} is not a control voltage")
    period = 1 / (N * loop["fref"])
    if error is None or not (math.isfinite(error) and 0 < abs(error) < period / 2):
        raise sr.SpiceError(f"start error {error!r} s is not a phase error within half a period")
    if not (isinstance(cycles, int) and cycles >= 1):
        raise sr.SpiceError(f"{cycles!r} is not a number of cycles")


def deck(title, loop, start, cycles):
    """The model deck: instants at LEAD_STEPS steps and then every reference period, errors in ps."""
    check(loop, start, cycles)
    tref = 1 / loop["fref"]
    fosc = N * loop["fref"]
    step_s = tref / STEPS_PER_CYCLE
    lead = LEAD_STEPS * step_s
    instants = [lead + k * tref for k in range(cycles + 1)]

    # gate pulse on the step grid, its edges within half a step of the measured ones
    rise_steps = max(round(loop["pulse_delay"] / step_s - 0.5), 0)
    width_steps = max(round(loop["pulse_width"] / step_s), 2)
    gate_area = width_steps * step_s
    charge = loop["kpd"] * tref

    if "table" in loop:
        # detector and pump: the measured charge a cycle against the held error, held flat past its ends
        # ngspice's pwl() runs on along its end slopes, so a point a period out at each end holds it flat
        errors, charges = loop["table"]
        period = 1 / fosc
        errors = [errors[0] - period, *errors, errors[-1] + period]
        charges = [charges[0], *charges, charges[-1]]
        points = ", ".join(f"{e * 1e12:.4f}, {q / gate_area:.9g}" for e, q in zip(errors, charges))
        detector = "* detector and pump: the charge a cycle measured against phase error, in the gate pulse\n"
        pump = f"pwl(v(held), {points})"
    else:
        detector = ("* detector and pump: -Kpd Tref sin(2 pi fosc (e - e0)) a cycle, in the gate pulse after each\n"
                    "* instant, where e0 is the detector's static error\n")
        pump = (f"{-charge / gate_area:.9g} * sin({2 * math.pi * fosc * 1e-12:.9g} * "
                f"(v(held) - {loop['static'] * 1e12:.6g}))")
    measures = "".join(f"meas tran {PRINTED}_{k} find v(error) at={at:.12g}\n" for k, at in enumerate(instants))
    return f"""* {title}
* error and held in ps, vctrl and zero in volts
.option method=trap reltol=1e-6 vntol=1e-9

* loop filter and the wells' capacitance on vctrl
Rfilter vctrl zero {loop['r']:.6g}
Cfilter1 zero 0 {loop['c1']:.6g}
Cfilter2 vctrl 0 {loop['c2']:.6g}
Cwells vctrl 0 {loop['c_wells']:.6g}

* oscillator: the error grows while the tank runs fast, de/dt = Kvco (vctrl - v0) / fosc
Berror 0 error I = {1e12 * loop['kvco'] / fosc:.9g} * (v(vctrl) - {start['vctrl']:.9g})
Cerror error 0 1

* sampler: held tracks the error over the {TRACK_STEPS} steps up to each instant, then holds
Vtrack track 0 PULSE(0 1 {lead - TRACK_STEPS * step_s:.12g} {step_s:.6g} {step_s:.6g} {(TRACK_STEPS - 2) * step_s:.12g} {tref:.12g})
Bhold 0 held I = v(track) * (v(error) - v(held)) / {step_s:.6g}
Chold held 0 1

{detector}Vgate gate 0 PULSE(0 1 {lead + rise_steps * step_s:.12g} {step_s:.6g} {step_s:.6g} {(width_steps - 1) * step_s:.12g} {tref:.12g})
Bpump 0 vctrl I = {pump} * v(gate)

.ic v(vctrl)={start['vctrl']:.9g} v(zero)={start['vctrl']:.9g} v(error)={start['error'] * 1e12:.9g} v(held)={start['error'] * 1e12:.9g}
.control
tran {step_s:.6g} {instants[-1] + 2 * step_s:.12g} 0 {step_s:.6g} uic
{measures}{sr.stats_lines()}.endc
.end
"""


def run(folder, name, loop, start, cycles):
    """Model errors (s) at the start and each of CYCLES sampling instants after it, and the CPU seconds."""
    text = sr.run(deck(name, loop, start, cycles), name, folder)
    errors = step.read_errors(text, PRINTED, cycles + 1) * 1e-12
    points = spicelog.time_points(text)
    expected = (LEAD_STEPS + cycles * STEPS_PER_CYCLE) + 2
    if points < expected:
        raise sr.SpiceError(f"{name}: {points} time points, fewer than the {expected} steps of the deck")
    step.check_correction(errors, loop["static"])
    return errors, spicelog.cpu_seconds(text)
