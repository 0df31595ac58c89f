#!/usr/bin/env python3
"""Sampler bench: detector, pump and pulse generator on the oscillator leaves, phase stepped each reference cycle."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import phase_window  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from diasp import detector, sampler, waveform  # noqa: E402
from diasp import spicelog  # noqa: E402

NAME = "sampler"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias", "ref_buffer", "sspd", "ss_pump",
         "pulse_gen", "phase_comp", "loop_filter"]
LEVELS = ["vco"]

N = 32
FREF = 100e6
TREF = 1 / FREF
BAND = 7
PW_CODE = 12
# Mismatch samples run at a stated pw code a corner, the code the loop bench's trim picked in the
# clean-clone CI at e4dbc3f. It is an operating point chosen for the samples, not the trim's pick in
# this run, which would cost a ring run a sample.
TRIM_CODES = {"tt": 9, "ss": 5, "ff": 13}
VCTRLS = (0.45, 0.85, 1.25)
MIDDLE_VCTRL = 0.85
# At 6 ps steps the static error read 1.6 ps lower, and at 8 ps 4.2 ps lower, than at 4 and 5 ps,
# which agree within 0.01 ps (tt, vctrl 0.85 V), so the hold edge needs 5 ps.
STEP_S = 5e-12

# The oscillator starts from a kick with vctrl held by the bench switch, while two reference
# edges charge the boosters. The run then pauses after each cycle, measures the oscillator period
# over the last few nanoseconds and places the next reference edge so that its sampling instant
# lands on the next phase target (fractions of an oscillator period). The targets cover the
# whole period, and the four nearest zero set the static error and the gain. The ends of the
# control range run the four targets nearest zero alone to hold the corner's CPU budget. A
# mismatch sample feeds the static error row and the Kpd spread, so it runs those four at the
# middle of the range and the trim's code.
TARGETS = (0.4, -0.4, 0.205, -0.205, 3 / 32, -3 / 32, 1 / 32, -1 / 32)
NEAR_TARGETS = (3 / 32, -3 / 32, 1 / 32, -1 / 32)

# The tank's swing and common mode settle for about 10 ns with the tail gate (a 100 uA diode into
# about 6 pF) however the tank is started, so the placed cycles start at STOP.
FIRST_EDGE = 1e-9
START_PERIOD = 6e-9
START_HIGH = 2.6e-9
RELEASE = 10.5e-9
STOP = 11e-9
PERIOD_WINDOW = 2.6e-9
# tank before the first instant against the run's last cycle
SETTLE_SPAN = 2e-9
SETTLE_SWING = 0.05
SETTLE_COMMON_V = 0.02
THRESHOLD_GUESS_CM = 0.8
CHARGE_LEAD = 0.2e-9
HELD_SPAN = 1e-9
LAG_SPAN = 150e-12
LAG_GUARD = 40e-12
LOW_AT = 60e-12
HOLD_CM_DELAY = 0.3e-9
HOLD_CM_SPAN = 1e-9

# A pw code step ramps over CODE_EDGE from CODE_DELAY after a cycle's pause, about 4 ns before the
# next reference edge. The steps of the model bench's ring run needed ramps this slow at ss.
CODE_DELAY = 0.1e-9
CODE_EDGE = 200e-12
CODE_HOLD = 1.0

# the main switch of sspd, kept in step with its schematic
SWITCH_W, SWITCH_L = 24, 0.15
SWITCH = f"sky130_fd_pr__nfet_01v8_lvt W={SWITCH_W} L={SWITCH_L} nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74"


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def leaf_includes(folder):
    return spicerun.leaf_includes(CELLS, folder, levels=LEVELS)


def logic_load(node, tag):
    return (f"XLP{tag} {tag}_in {node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"XLN{tag} {tag}_in {node} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
            f"CW{tag} {node} 0 15f\n")


def reference(vdd, delay, period, high=TREF / 2):
    rise = 300e-12 / 0.8
    return (f"VREF refsrc 0 PULSE(0 {vdd} {delay:.6g} {rise:.4g} {rise:.4g} {high - rise:.6g} {period:.6g})\n"
            "RREF refsrc refin 50\n"
            "CPAD refin 0 1p\n")


def cycle_control(target, aim, vdd):
    """Control lines that place the next reference edge so its instant lands on TARGET."""
    rise = 300e-12 / 0.8
    return f"""let vd = v(vco_p) - v(vco_n)
meas tran tz when vd=0 rise=last
let tfrom = tz - {PERIOD_WINDOW:.4g}
meas tran ta when vd=0 rise=1 from=$&tfrom
let tosc = (tz - ta) / floor((tz - ta) / tosc + 0.5)
let ahead = ceil(({aim} + delay - tz) / tosc)
let next = tz + ahead * tosc + {target:.6f} * tosc - delay
alter @vref[pulse] = [ 0 {vdd} $&next {rise:.4g} {rise:.4g} {TREF / 2 - rise:.6g} 1 ]
print tosc next
let edge = next
let pause = next + {TREF / 2 + 0.6e-9:.4g}
delete all
stop when time > $&pause
resume
"""


def code_step(before, after, vdd):
    """Control lines that ramp the pw code from BEFORE to AFTER just after the pause, once the
    last cycle's gate pulse is over and well ahead of the next reference edge."""
    lines = f"let change = pause + {CODE_DELAY:.4g}\n"
    for k, (old, new) in enumerate(zip(bits(before), bits(after))):
        lines += (f"alter @vpw{k}[pulse] = [ {vdd * old} {vdd * new} $&change {CODE_EDGE:.4g} {CODE_EDGE:.4g} "
                  f"{CODE_HOLD:.4g} {2 * CODE_HOLD:.4g} ]\n")
    return lines


def main_deck(folder, vctrl, threshold_offset, targets, code):
    """The oscillator leaves, sampler, pump and filter; one run stepping the phase every cycle, and
    the pw code too where CODE gives one for each target."""
    vdd = spicerun.vdd()
    codes = "".join(f"VB{k} band{k} 0 {vdd * b}\n" for k, b in enumerate(bits(BAND)))
    stepped = not isinstance(code, (int, np.integer))
    if stepped:
        if len(code) != len(targets):
            raise ValueError(f"{len(code)} pw codes for {len(targets)} phase targets")
        # a pulse whose edge lies past the run, so the code holds until a step moves its edge
        codes += "".join(f"VPW{k} pw{k} 0 PULSE({vdd * b} {vdd * b} {CODE_HOLD:.4g} {CODE_EDGE:.4g} {CODE_EDGE:.4g} "
                         f"{CODE_HOLD:.4g} {2 * CODE_HOLD:.4g})\n" for k, b in enumerate(bits(code[0])))
    else:
        codes += "".join(f"VPW{k} pw{k} 0 {vdd * b}\n" for k, b in enumerate(bits(code)))
    label = " ".join(str(c) for c in code) if stepped else code
    last_edge = FIRST_EDGE + START_PERIOD
    cycles = cycle_control(targets[0], f"{STOP + 1e-9:.6g}", vdd)
    for index, target in enumerate(targets[1:], 1):
        if stepped and code[index] != code[index - 1]:
            cycles += code_step(code[index - 1], code[index], vdd)
        cycles += cycle_control(target, f"edge + {TREF:.6g}", vdd)
    # The run ends at a pause after the last cycle, well short of the analysis' own stop time: a
    # mismatch sample once failed with a 1e-23 s step while landing on that stop time.
    stop = STOP + 5e-9 + len(targets) * (TREF + 0.35e-9)
    return f"""* {NAME} bench, vctrl {vctrl} V, pw code {label}
{leaf_includes(folder)}
.option method=trap rshunt=1e10 klu
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VSSEN ss_en 0 {vdd}
VCAL cal 0 0
{codes}
XBIAS vdd 0 en nbias pbias bias
XVCO vdd 0 vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco
* a 2 fC kick starts the oscillator the same way at every corner
IKICK 0 vco_p PULSE(0 20u 10p 10p 10p 80p 1)
.nodeset v(xvco.xcore.tail)=0.1
* tail filter bypassed at the start, as for the first microsecond after en rises in the product
{spicerun.tail_timer_reset('xvco.xcore.delay', vdd)}
* reference, two start-up edges, then placed cycle by cycle
{reference(vdd, FIRST_EDGE, START_PERIOD, START_HIGH)}
XREF vdd 0 refin samp sampb ref_clk ref_buffer
{logic_load("ref_clk", "lref")}
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{logic_load("ring_div", "lring")}
XPUMP vdd 0 hold_p hold_n gate gateb ss_en pump_out nbias pbias ss_pump
VPROBE pump_out vctrl 0
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
{logic_load("phase_ok", "lok")}
XFILTER vctrl 0 loop_filter

* vctrl held while the oscillator starts, then left on the filter
VHOLD vhold 0 {vctrl}
VHN holdg 0 PWL(0 {vdd} {RELEASE:.6g} {vdd} {RELEASE + 100e-12:.6g} 0)
VHP holdgb 0 PWL(0 0 {RELEASE:.6g} 0 {RELEASE + 100e-12:.6g} {vdd})
XHN vctrl holdg vhold 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP vctrl holdgb vhold vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl}

.control
set wr_singlescale
set wr_vecnames
stop when time > {STOP:.6g}
tran {STEP_S:.4g} {stop:.6g} 0 {STEP_S:.4g}
let vd = v(vco_p) - v(vco_n)
let vcm = 0.5 * (v(vco_p) + v(vco_n))
meas tran cm avg vcm from={STOP - PERIOD_WINDOW:.6g} to={STOP:.6g}
meas tran ta when vd=0 rise=1 from={STOP - PERIOD_WINDOW:.6g}
meas tran tz when vd=0 rise=last
let tosc = (tz - ta) / floor((tz - ta) / {1 / 3.2e9:.6g} + 0.5)
let level = cm + {threshold_offset:.6f}
meas tran ts when v(xsspd.boost)=$&level fall=last
let delay = ts - {last_edge:.6g}
print tosc delay
{cycles}let finish = edge + delay + {TREF + 0.1e-9:.6g}
delete all
stop when time > $&finish
resume
{spicerun.stats_lines()}
wrdata main.txt v(vco_p) v(vco_n) v(xsspd.boost) v(hold_p) v(hold_n) i(vprobe) v(gate) v(vctrl) v(phase_ok)
.endc
.end
"""


def pulse_deck(folder):
    """Reference buffer and pulse generator stepping the code every reference cycle."""
    vdd = spicerun.vdd()
    start = FIRST_EDGE
    lines = []
    for k in range(4):
        points = ["0", f"{vdd * bits(0)[k]}"]
        for code in range(1, 16):
            at = start + (code - 0.5) * TREF
            points += [f"{at:.6g}", f"{vdd * bits(code - 1)[k]}", f"{at + 100e-12:.6g}", f"{vdd * bits(code)[k]}"]
        lines.append(f"VPW{k} pw{k} 0 PWL({' '.join(points)})")
    stop = start + 15.5 * TREF
    return f"""* {NAME} pulse widths, one code a reference cycle
{leaf_includes(folder)}
VDD vdd 0 {vdd}
VCAL cal 0 0
{chr(10).join(lines)}
{reference(vdd, FIRST_EDGE, TREF)}
XREF vdd 0 refin samp sampb ref_clk ref_buffer
{logic_load("ref_clk", "lref")}
* the sampler loads samp and sampb, its tank side parked at the common mode
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
VTP vco_p 0 0.8
VTN vco_n 0 0.8
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{logic_load("ring_div", "lring")}
* pump switch gates and their wire, as in ss_pump
CG gate 0 10f
CGB gateb 0 10f
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:.6e} 0 20p
{spicerun.stats_lines()}
wrdata pulse.txt v(gate)
.endc
.end
"""


def switch_threshold(folder, common):
    """Gate voltage at which the sampling switch, source at the tank common mode, starts to conduct."""
    deck = f"* {NAME} switch threshold\n" + spicerun.includes([], folder) + f"""
VG g 0 0
VS s 0 {common}
VD d 0 {common + 0.05}
XM d g s 0 {SWITCH}
.control
set wr_singlescale
set wr_vecnames
dc VG 0 {spicerun.vdd()} 0.002
wrdata threshold.txt i(vd)
.endc
.end
"""
    spicerun.run(deck, "threshold", folder)
    data = spicerun.read_wrdata(folder / "threshold.txt")
    # Constant-current threshold, 100 nA per square, above the source
    level = 100e-9 * SWITCH_W / SWITCH_L
    gate = waveform.crossings(data["v-sweep"], -data["i(vd)"], level)
    if gate.size != 1:
        raise SpiceError("switch threshold not found")
    return float(gate[0]) - common


def run_vctrl(folder, vctrl, offset, targets, code=PW_CODE):
    """One stepped run: per-cycle phase error, charge, lowest held side and lag; static error and Kpd."""
    tag = f"v{vctrl:.2f}"
    log = spicerun.run(main_deck(folder, vctrl, offset, targets, code), f"main_{tag}", folder)
    (folder / "main.txt").rename(folder / f"main_{tag}.txt")
    data = spicerun.read_wrdata(folder / f"main_{tag}.txt")
    t = data["time"]
    tank = data["v(vco_p)"] - data["v(vco_n)"]
    measured = t > STOP
    common = float(np.mean(0.5 * (data["v(vco_p)"] + data["v(vco_n)"])[measured]))
    threshold = common + switch_threshold(folder, common)

    instants = waveform.sampling_instants(t, data["v(xsspd.boost)"], threshold, falling=True)
    instants = instants[instants > STOP]
    if instants.size != len(targets):
        raise SpiceError(f"{tag}: {instants.size} sampling instants after the start, expected {len(targets)}")

    # the tank must have settled before the first instant
    early = sampler.tank_state(t, data["v(vco_p)"], data["v(vco_n)"], instants[0] - SETTLE_SPAN, instants[0])
    late = sampler.tank_state(t, data["v(vco_p)"], data["v(vco_n)"], t[-1] - SETTLE_SPAN, t[-1])
    print(f"# {tag}: tank swing {early[0]:.4f} V and common mode {early[1]:.4f} V before the first instant, "
          f"{late[0]:.4f} V and {late[1]:.4f} V at the end")
    sampler.check_settled(early, late, SETTLE_SWING, SETTLE_COMMON_V)

    rising = waveform.crossings(t, tank, 0.0, rising=True)
    period = float(np.median(np.diff(rising[rising > STOP])))
    tref = float(np.mean(np.diff(instants)))
    errors = waveform.phase_errors(instants, rising)
    charges = sampler.cycle_charges(t, data["i(vprobe)"], instants, CHARGE_LEAD, TREF, rising)
    lows = sampler.held_lows(t, data["v(hold_p)"], data["v(hold_n)"], instants, HELD_SPAN)
    lags = sampler.tracking_lag(t, tank, data["v(hold_p)"] - data["v(hold_n)"], instants, LAG_SPAN, LAG_GUARD)
    commons = sampler.held_common_modes(t, data["v(hold_p)"], data["v(hold_n)"], instants, HOLD_CM_DELAY, HOLD_CM_SPAN)
    widths = sampler.pulse_widths(t[measured], data["v(gate)"][measured], spicerun.vdd() / 2)
    delays, pulses = sampler.pulse_timing(t, data["v(gate)"], spicerun.vdd() / 2, instants, TREF / 2)
    rows = "".join(",".join(f"{value:.6e}" for value in row) + "\n"
                   for row in zip(errors, charges, lows, lags))
    (folder / f"cycles_{tag}.csv").write_text(
        f"# written by benches/sampler.py, corner {spicerun.corner()}, vctrl {vctrl} V, code {code}\n"
        + ",".join(sampler.CYCLE_COLUMNS) + "\n" + rows)

    static, slope = sampler.static_error(errors, charges, period)
    gain = sampler.kpd(slope, tref, period)
    cpu = spicelog.cpu_seconds(log)
    for error, charge, low, lag in zip(errors, charges, lows, lags):
        print(f"# {tag}: phase error {error * 1e12:7.1f} ps, charge {charge * 1e15:8.3f} fC, "
              f"lowest held side {low:.3f} V, tracking lag {lag * 1e12:.2f} ps")
    print(f"# {tag}: tank common mode {common:.3f} V, switch gate threshold {threshold:.3f} V, "
          f"oscillator {1 / period / 1e9:.5f} GHz, reference {1 / tref / 1e6:.4f} MHz, "
          f"vctrl at the end {data['v(vctrl)'][-1]:.4f} V, gate pulse {np.mean(widths) * 1e9:.3f} ns "
          f"from {np.mean(delays) * 1e9:.3f} ns after the instant, "
          f"hold common mode {commons.min():.3f} to {commons.max():.3f} V")
    print(f"# {tag}: static error {static * 1e12:+.2f} ps (signed), Kpd {gain * 1e6:.3f} uA/rad at code {code}, "
          f"{cpu:.1f} CPU s, {cpu / (t[-1] / TREF):.1f} CPU s a reference cycle, {t.size} time points")
    result = {"static": static, "gain": gain, "code": code, "lag": float(np.mean(lags)), "cpu": cpu,
              "common": (float(commons.min()), float(commons.max())),
              "pulse_delay": float(np.mean(delays)), "pulse_width": float(np.mean(pulses))}
    if max(map(abs, targets)) * TREF / N > LOW_AT:
        result["low"] = sampler.held_low_at(errors, lows, period, LOW_AT)
    return result


def run_stepped(folder, vctrl, offset, targets, codes):
    """One run stepping phase and pw code each cycle: each cycle's phase error, charge, code and gate pulse."""
    tag = f"steps_v{vctrl:.2f}"
    log = spicerun.run(main_deck(folder, vctrl, offset, targets, list(codes)), tag, folder)
    (folder / "main.txt").rename(folder / f"{tag}.txt")
    data = spicerun.read_wrdata(folder / f"{tag}.txt")
    t = data["time"]
    measured = t > STOP
    common = float(np.mean(0.5 * (data["v(vco_p)"] + data["v(vco_n)"])[measured]))
    threshold = common + switch_threshold(folder, common)

    instants = waveform.sampling_instants(t, data["v(xsspd.boost)"], threshold, falling=True)
    instants = instants[instants > STOP]
    if instants.size != len(targets):
        raise SpiceError(f"{tag}: {instants.size} sampling instants after the start, expected {len(targets)}")
    early = sampler.tank_state(t, data["v(vco_p)"], data["v(vco_n)"], instants[0] - SETTLE_SPAN, instants[0])
    late = sampler.tank_state(t, data["v(vco_p)"], data["v(vco_n)"], t[-1] - SETTLE_SPAN, t[-1])
    sampler.check_settled(early, late, SETTLE_SWING, SETTLE_COMMON_V)

    errors, charges, period = detector.cycle_record(t, data["v(vco_p)"] - data["v(vco_n)"], data["i(vprobe)"],
                                                    instants, CHARGE_LEAD, TREF)
    delays, widths = sampler.pulse_timing(t, data["v(gate)"], spicerun.vdd() / 2, instants, TREF / 2)
    cpu = spicelog.cpu_seconds(log)
    for error, charge, code, width in zip(errors, charges, codes, widths):
        print(f"# {tag}: code {code:2d}, phase error {error * 1e12:7.1f} ps, charge {charge * 1e15:8.3f} fC, "
              f"gate pulse {width * 1e9:.3f} ns")
    print(f"# {tag}: tank swing {early[0]:.4f} V and common mode {early[1]:.4f} V before the first instant, "
          f"{late[0]:.4f} V and {late[1]:.4f} V at the end; {cpu:.1f} CPU s, {cpu / (t[-1] / TREF):.1f} CPU s "
          f"a reference cycle, {t.size} time points")
    return {"errors": errors, "charges": charges, "codes": np.array(codes), "period": period,
            "widths": widths, "delays": delays, "instants": instants, "t": t, "data": data, "cpu": cpu}


def main():
    folder = spicerun.workdir(NAME)
    seed = os.environ.get("SIGNOFF_SEED", "")
    # a mismatch sample runs at the trim's code, at vctrl 0.85 V unless SAMPLER_VCTRL names another
    vctrls = (float(os.environ.get("SAMPLER_VCTRL", MIDDLE_VCTRL)),) if seed else VCTRLS
    code = TRIM_CODES[spicerun.corner()] if seed else PW_CODE
    print(f"# corner {spicerun.corner()}, " + (f"mismatch sample, seed {seed}" if seed else "no mismatch")
          + ", vctrl " + ", ".join(f"{v} V" for v in vctrls) + f", pw code {code}")

    offset = switch_threshold(folder, THRESHOLD_GUESS_CM)
    results = {v: run_vctrl(folder, v, offset, TARGETS if v == MIDDLE_VCTRL and not seed else NEAR_TARGETS, code)
               for v in vctrls}
    cpu = sum(r["cpu"] for r in results.values())

    for vctrl, result in results.items():
        spicerun.figure("static_error_ps", abs(result["static"]) * 1e12)
    spicerun.figure("hold_cm_min_v", min(r["common"][0] for r in results.values()))
    spicerun.figure("hold_cm_max_v", max(r["common"][1] for r in results.values()))
    for vctrl, result in results.items():
        print(f"# vctrl {vctrl} V: static error {result['static'] * 1e12:+.2f} ps (signed)")
        tag = f"{vctrl:.2f}".replace(".", "p")
        spicerun.figure(f"lag_ps_{tag}", result["lag"] * 1e12)
        if seed:
            spicerun.figure("kpd_ua", result["gain"] * 1e6)
        else:
            spicerun.figure(f"kpd_ua_rad_{tag}", result["gain"] * 1e6)
        if "low" in result:
            spicerun.figure(f"held_low_v_{tag}", result["low"])

    if not seed:
        log = spicerun.run(pulse_deck(folder), "widths", folder)
        cpu += spicelog.cpu_seconds(log)
        data = spicerun.read_wrdata(folder / "pulse.txt")
        widths = sampler.pulse_widths(data["time"], data["v(gate)"], spicerun.vdd() / 2)
        if widths.size != 16:
            raise SpiceError(f"{widths.size} gate pulses for 16 codes")
        middle = results[MIDDLE_VCTRL]
        table = sampler.kpd_table(middle["gain"], widths, PW_CODE)
        print(f"# Kpd at vctrl {MIDDLE_VCTRL} V, scaled from code {PW_CODE} by each code's gate pulse")
        for entry, (width, gain) in enumerate(zip(widths, table)):
            print(f"# code {entry:2d}: pulse {width * 1e9:.3f} ns, Kpd {gain * 1e6:.3f} uA/rad")
        spicerun.figure("pulse_ns_min", widths.min() * 1e9)
        spicerun.figure("pulse_ns_max", widths.max() * 1e9)
        cpu += phase_window.report(folder, results, STOP)
    print(f"# CPU {cpu:.1f} s in all")
    spicerun.figure("cpu_s", cpu)


if __name__ == "__main__":
    main()
