#!/usr/bin/env python3
"""Loop bench: vctrl preset, ten reference cycles of the transistor PLL from +50 ps and from -50 ps, and the model over them."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model as model_bench  # noqa: E402
import preset as pr  # noqa: E402
import spicerun as sr  # noqa: E402
import step_model  # noqa: E402
from sampler import switch_threshold  # noqa: E402
from settle import sampling_gate  # noqa: E402
from diasp import waveform as wf  # noqa: E402
from diasp import spicelog  # noqa: E402
from diasp import step  # noqa: E402
from diasp import tankstart, tankswing  # noqa: E402

LEAVES = ["coil", "vco_core", "vco_varactor", "vco_bank", "ref_buffer", "sspd", "ss_pump", "pulse_gen",
          "phase_comp", "fll_pfd", "fll_pump", "loop_filter", "vctrl_preset", "div_cml2", "cml2cmos",
          "div_tspc2", "div_static8", "bias", "peak_det", "level_comp"]
LEVELS = ["vco", "divider"]

FREF = float(os.environ.get("SIGNOFF_FREF", "100e6"))
N = 32
TREF = 1.0 / FREF
TVCO = TREF / N
CASE = os.environ.get("LOOP_CASE", "nominal")
# preset_code holds pw_trim's preset code, for comparison with runs made before the trim was modelled
CASES = ("nominal", "vctrl_offset", "preset_code")

START_ERROR = 50e-12
# The offset case moves the transistor runs' vctrl after the pump-off frequency run, which would
# otherwise read the offset and take it out again. The model starts from the refined preset.
VCTRL_OFFSET = 0.005
# The tank starts from a kick near the swing the preset measured at this band and vctrl, so its swing
# settles within a few ns. The bank's switch nodes and the varactors' gates and taps still settle through
# their resistors over about 8 ns and pull the frequency up by about 15 MHz after any start, so the first
# reference edge waits until under 1 MHz of that drift is left. At 20 ns the first ten-cycle run started
# 1.6 ps short of its 50 ps and corrected faster in its first cycle (tt).
STARTUP = 30e-9
HOLD_RELEASE = 5e-9
# The sspd booster charges its capacitor in the first hold, so the first reference cycle is not timed
PRECHARGE = 1
# Each run stops a quarter reference period after its last timed reference edge, because the gate falls
# about 0.5 ns after the edge and the instant needs one tank crossing after it.
OVERRUN = 0.25
DRIFT_CYCLES = 4
# The whole PLL's operating point with the pump on can fail to converge at ff, so the pump-off run's
# operating point seeds the later decks as nodesets.
SEED = "operating_point.ic"
THR_CODE = 8
# pw_trim holds its preset code until the trim runs, so the pump-off run uses it
PRESET_CODE = 8
TEN = 10
# The transistor runs start 50 ps out, where the pump's input pair runs short of headroom, so the
# model's detector is the measured charge against error from about -60 to +60 ps, not a sine fitted
# at the middle (fractions of an oscillator period).
DETECTOR_TARGETS = (0.19, -0.19, 3 / 32, -3 / 32, 1 / 32, -1 / 32)
# Trap at 50 steps an oscillator cycle runs the tank about 3 MHz slower than at 100. The pump-off run takes
# that out with vctrl like any other offset, and at code 8 the starts' error ratios moved by under 0.05 at tt.
STEPS_PER_CYCLE = 50


ROOT = Path(__file__).resolve().parent.parent

TAIL_TIMER = "xpll.xvco.xcore.delay"

def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def bits(code, width=4):
    return [(code >> k) & 1 for k in range(width)]


def netlist(folder, title, *, band, pw_code, ref_delay, vctrl_ic, kick, ss_en=1, seed=None):
    """The whole PLL with vctrl on the filter from vctrl_ic and the tank kicked with KICK coulombs, and no analysis."""
    vdd = sr.vdd()
    codes = {f"band{k}": b for k, b in enumerate(bits(band))}
    codes.update({f"pw{k}": b for k, b in enumerate(bits(pw_code))})
    codes.update({f"thr{k}": b for k, b in enumerate(bits(THR_CODE))})
    codes.update(en=1, preset=0, fll_en=0, ss_en=ss_en, cal=0, sel=0)
    lines = [f"* {title}", sr.includes(LEAVES, folder, levels=LEVELS)]
    lines.append(f".include {ROOT / 'circuits' / 'pll.spice'}")
    rise = 0.3e-9 / 0.8
    lines += [
        # rshunt and the tail nodeset only help the operating point, which fails at ff without them. With the
        # tail filter's timer held at zero, 1 Gohm is enough at every corner (10 Mohm then failed at ff), and the
        # pump-off frequency run has the same shunts, so the preset takes their pull out. KLU gives the same
        # waveforms as the default solver in three quarters of the time.
        ".option method=trap rshunt=1e9 klu",
        f"Vdd vdd 0 {vdd}",
        "* reference from 50 ohm, 300 ps edges, 1 pF of pad and wire",
        f"Vref refsrc 0 PULSE(0 {vdd} {ref_delay:.6g} {rise:.4g} {rise:.4g} {TREF / 2 - rise:.6g} {TREF:.6g})",
        "Rref refsrc refin 50",
        "Cpad refin 0 1p",
        "* codes and enables from the logic",
    ]
    lines += [f"V{name} {name} 0 {vdd * value}" for name, value in codes.items()]
    lines += ["* ADC sampler loads: 100 um of wire and 200 fF each"]
    for out in ("outp", "outn"):
        lines += [f"C{out}_near {out} 0 10f", f"R{out}_wire {out} {out}_far 25",
                  f"C{out}_far {out}_far 0 10f", f"C{out}_load {out}_far 0 200f"]
    lines += ["* logic inputs on the clocks and flags"]
    for k, net in enumerate(("ref_clk", "div", "div16", "ring_div", "amp_hi", "phase_ok", "fll_act")):
        lines.append(f"xlogic{k} vdd {net} logic_load")
    lines += [f"xpll vdd 0 refin outp outn ref_clk div div16 ring_div band0 band1 band2 band3 pw0 pw1 pw2 pw3 "
              f"thr0 thr1 thr2 thr3 en preset fll_en ss_en cal sel amp_hi phase_ok fll_act vctrl pll"]
    # start-up kick across the tank
    lines.append(sr.tank_kick("xpll.vco_p", "xpll.vco_n", kick).rstrip("\n"))
    if seed is None:
        lines.append(".nodeset v(xpll.xvco.xcore.tail)=0.1")
    else:
        lines += seed_nodesets(seed)
    lines.append(f".ic v(vctrl)={vctrl_ic:.6f} v(xpll.xfilter.zero)={vctrl_ic:.6f}")
    # The tail filter is bypassed for the first microsecond after en rises, which also keeps the
    # shunts off the tail-gate filter. An .ic on the timer was lost at ff (-40 C), where the pump-off
    # run's operating point falls back to ngspice's transient start, and the bypass then sat open.
    lines.append(sr.tail_timer_reset(TAIL_TIMER, vdd).rstrip("\n"))
    # The wells push charge onto vctrl while the oscillator starts, so a start-in-lock stimulus, the
    # refined preset voltage behind 400 ohm through a small gate, holds vctrl until HOLD_RELEASE before
    # the first reference edge. It stands in for no block: vctrl_preset has its own tap and is off
    # once band search starts. Small and slow, so that its release puts under 1 fC onto vctrl.
    release = STARTUP - HOLD_RELEASE
    lines += [
        f"Vhold hold_source 0 {vctrl_ic:.6f}",
        "Rhold hold_source hold_tap 400",
        f"Vholdn hold_n 0 PULSE({vdd} 0 {release:.6g} 1n 1n 1 2)",
        f"Vholdp hold_p 0 PULSE(0 {vdd} {release:.6g} 1n 1n 1 2)",
        "XMHN vctrl hold_n hold_tap 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "XMHP vctrl hold_p hold_tap vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        logic_load(),
    ]
    return lines


def deck(folder, title, *, t_stop, gate, save="full", write_seed=None, **circuit):
    """One run of the whole PLL with vctrl on the filter from vctrl_ic."""
    tmax = TVCO / STEPS_PER_CYCLE
    saved = ["v(xpll.vco_p)", "v(xpll.vco_n)", f"v({gate})", "v(vctrl)", "v(div)"]
    if save == "full":
        saved += ["v(outp)", "v(outn)", "i(Vdd)"]
    lines = netlist(folder, title, **circuit)
    lines += [".save " + " ".join(saved), ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    if write_seed is not None:
        # the first 2 ps give the operating point, which seeds the later decks
        lines += ["tran 1p 2p", f"wrnodev {write_seed}"]
    lines += [f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}", f"wrdata {title}.dat " + " ".join(saved),
              sr.stats_lines(), ".endc", ".end", ""]
    return "\n".join(lines)


def seed_nodesets(path):
    """A pump-off operating point written by wrnodev, as nodesets for a deck with the pump on."""
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in Path(path).read_text().splitlines()
             if line.startswith(".ic ") and TAIL_TIMER not in line]
    if len(lines) < 10:
        raise sr.SpiceError(f"{path} holds {len(lines)} node voltages")
    return lines


def logic_load():
    """A minimum inverter and 100 um of wire: the logic flop's clock or data input."""
    return """.subckt logic_load vdd in
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN out in 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwire in 0 15f
.ends logic_load"""


def simulate(folder, name, **kwargs):
    text = sr.run(deck(folder, name, **kwargs), name, folder)
    data = sr.read_wrdata(folder / f"{name}.dat")
    data["cpu_s"] = spicelog.cpu_seconds(text)
    cycles = data["time"][-1] / TREF
    swing = tankswing.settled_amplitude(*tank(data), kwargs["ref_delay"], TVCO)
    log(f"{name}: {data['cpu_s'] / cycles:.1f} CPU s a reference cycle over {cycles:.2f} cycles; tank swing "
        f"settled at {swing:.3f} V before the first reference edge")
    return data


def tank(data):
    return data["time"], data["v(xpll.vco_p)"] - data["v(xpll.vco_n)"]


def sampling_instants(data, threshold, gate):
    """The switch gate falling through the tank common mode plus the switch threshold."""
    t = data["time"]
    return wf.sampling_instants(t, data[f"v({gate})"], threshold, falling=True)


def errors_at(data, threshold, gate, after=0.0):
    t, v = tank(data)
    instants = sampling_instants(data, threshold, gate)
    rising = wf.crossings(t, v, 0.0, rising=True)
    keep = (instants > max(rising[0] + TVCO, after)) & (instants < rising[-1] - TVCO)
    return instants[keep], wf.phase_errors(instants[keep], rising)


def wrap(dt):
    return (dt + TVCO / 2) % TVCO - TVCO / 2


def start_delay(first, measured, start=START_ERROR):
    """Reference delay that turns the error measured at FIRST into START."""
    return first + wrap(start - measured)


def frequency_run(folder, band, v0, kick, threshold, gate):
    """The whole PLL with the sampling pump off: the oscillator's offset from N*fref with the sampler's load,
    and the first timed sampling instant with its phase error."""
    data = simulate(folder, "frequency", band=band, pw_code=PRESET_CODE, vctrl_ic=v0, kick=kick,
                    t_stop=STARTUP + (PRECHARGE + DRIFT_CYCLES + OVERRUN) * TREF, ref_delay=STARTUP, gate=gate,
                    ss_en=0, save="tank", write_seed=folder / SEED)
    instants, errors = errors_at(data, threshold, gate, after=STARTUP + (PRECHARGE - 0.5) * TREF)
    return wf.frequency_offset(errors, TREF, N * FREF), instants[0], errors[0], data["cpu_s"]


def locked_run(folder, name, band, pw_code, v0, kick, threshold, gate, cycles, probe, start):
    """From the preset with START of phase, CYCLES reference cycles."""
    first, measured = probe
    delay = start_delay(first, measured, start)
    data = simulate(folder, name, band=band, pw_code=pw_code, vctrl_ic=v0, kick=kick,
                    t_stop=delay + (PRECHARGE + cycles + OVERRUN) * TREF, ref_delay=delay, gate=gate, seed=folder / SEED)
    instants, errors = errors_at(data, threshold, gate, after=delay + (PRECHARGE - 0.5) * TREF)
    if len(errors) < cycles + 1:
        raise sr.SpiceError(f"{name}: only {len(errors)} sampling instants for {cycles} cycles")
    np.savetxt(folder / f"{name}_errors.csv", np.column_stack([instants, errors]), delimiter=",",
               header="t_sample_s,phase_error_s", comments="")
    log(f"{name} run (whole transistor deck): "
        f"{len(errors)} sampling instants, start {errors[0] * 1e12:.1f} ps, end {errors[-1] * 1e12:.2f} ps, "
        f"{data['cpu_s']:.0f} CPU s")
    return data, instants, errors


def ten_cycle_figures(data, instants, errors):
    """Counts, correction and power over the first ten reference cycles on transistors."""
    t, v = tank(data)
    instants, errors = instants[:TEN + 1], errors[:TEN + 1]
    rising = wf.crossings(t, v, 0.0, rising=True)
    counts = {"tank": wf.window_counts(rising, instants, TVCO / 2)}
    for out in ("outp", "outn"):
        # the buffers' delay moves their edges, so their windows sit midway between their own edges
        edges = wf.full_swing_edges(t, data[f"v({out})"], sr.vdd())
        counts[out] = wf.window_counts(edges, instants, wf.midway_shift(edges, instants, TVCO))
    span = (t >= instants[0]) & (t <= instants[-1])
    div_edges = wf.crossings(t[span], data["v(div)"][span], sr.vdd() / 2, rising=True)
    div_counts = wf.divided_counts(rising, div_edges, TVCO)
    power = wf.supply_power(t, data["i(Vdd)"], sr.vdd(), instants[0], instants[-1])
    log("ten cycles on transistors: phase error " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps")
    for name, values in counts.items():
        log(f"cycles a reference period on {name}: " + " ".join(str(int(c)) for c in values))
    log("oscillator cycles a divider period: " + " ".join(str(int(c)) for c in div_counts))
    return counts, div_counts, wf.error_ratio(errors), power


def detector_run(folder, band, pw_code, v0, vcm):
    """The sampler's charge against phase at the loop's band, retuned vctrl and pw code."""
    return model_bench.detector_gain(folder, {"band": band, "vctrl": v0, "vcm": vcm}, pw_code, FREF,
                                     targets=DETECTOR_TARGETS)


def model_agreement(folder, result, gain, pw_code, v0, transistor):
    """The model over the same cycles from each start: step_error_pct of the worst start, and its CPU seconds."""
    table = step.charge_table(gain["errors"], gain["charges"], gain["period"])
    log("detector table: " + ", ".join(f"{e * 1e12:+.1f} ps {q * 1e15:+.2f} fC" for e, q in zip(*table)))
    loop = {"fref": FREF, "kvco": result["kvco"], "c_wells": result["c_wells"], "kpd": gain["kpd"],
            "static": gain["static"], "table": table,
            "pulse_delay": gain["pulse_delay"], "pulse_width": gain["pulse_width"],
            **step_model.filter_values(folder, v0)}
    log(f"model: Kvco {loop['kvco'] / 1e6:.1f} MHz/V, wells {loop['c_wells'] * 1e12:.3f} pF, R {loop['r'] / 1e3:.2f} kohm, "
        f"C1 {loop['c1'] * 1e12:.2f} pF, C2 {loop['c2'] * 1e12:.3f} pF, Kpd {loop['kpd'] * 1e6:.3f} uA/rad at code "
        f"{pw_code}, static error {gain['static'] * 1e12:+.2f} ps, gate pulse "
        f"{loop['pulse_width'] * 1e9:.3f} ns from {loop['pulse_delay'] * 1e9:.3f} ns after the instant, "
        f"from vctrl {v0:.5f} V")

    pairs, cpu = [], 0.0
    for name, errors in transistor.items():
        modelled, seconds = step_model.run(folder, f"model_{name}", loop, {"vctrl": v0, "error": float(errors[0])}, TEN)
        cpu += seconds
        pairs.append((modelled, errors))
        log(f"start {name}, transistors: " + " ".join(f"{e * 1e12:.2f}" for e in errors) + " ps")
        log(f"start {name}, model:       " + " ".join(f"{e * 1e12:.2f}" for e in modelled) + " ps")
        log(f"start {name}, difference:  " + " ".join(f"{e * 1e12:+.2f}" for e in modelled - errors)
            + f" ps; step error {step.step_error_pct(modelled, errors):.2f} %")
    index, worst = step.worst_start(pairs)
    log(f"model against transistors: {worst:.2f} % of the start, worst from the {list(transistor)[index]} start")
    return worst, cpu


def main():
    if CASE not in CASES:
        raise SystemExit(f"unknown LOOP_CASE {CASE}")
    folder = sr.workdir("loop" if CASE == "nominal" else f"loop_{CASE}")
    started = time.time()
    log(f"corner {sr.corner()}, fref {FREF / 1e6:.3f} MHz, case {CASE}")

    result = pr.preset(folder, FREF, pr.kicked_start(folder, FREF))
    band, v0, f0, vcm = result["band"], result["vctrl"], result["f0"], result["vcm"]
    cost = {"preset": result["cpu_s"]}
    threshold = vcm + switch_threshold(folder, vcm)
    kick = tankstart.kick_charge(pr.coil_inductance(folder), f0, result["amplitude"])
    log(f"start-up: a {kick * 1e12:.3f} pC kick starts the tank at the preset's {result['amplitude']:.3f} V of swing, "
        f"{STARTUP * 1e9:.0f} ns before the first reference edge")
    gate = sampling_gate(folder)
    log(f"sampling instant: {gate} falling through {threshold:.3f} V "
        f"(tank common mode {vcm:.3f} V plus the switch threshold)")

    # The sampler's load moves the tank with the reference's phase, which the leaves alone cannot show,
    # so the oscillator's offset in the PLL is read with the pump off and vctrl moved by Kvco. The ring
    # run that sets the trim shares nothing with it, so the two run side by side (one thread each).
    with ThreadPoolExecutor(max_workers=2) as pool:
        frequency_job = pool.submit(frequency_run, folder, band, v0, kick, threshold, gate)
        trim_job = pool.submit(pr.trim, folder, result, FREF)
        offset, instant, error, cost["frequency"] = frequency_job.result()
        trim = trim_job.result()
    v_frequency = v0
    v0 -= offset / result["kvco"]
    log(f"with the sampler clocked in lock the oscillator sits {offset / 1e3:+.0f} kHz off, so vctrl moves to "
        f"{v0:.5f} V")
    v_start = v0
    if CASE == "vctrl_offset":
        v_start = v0 + VCTRL_OFFSET
        log(f"case vctrl_offset: the transistor runs start {VCTRL_OFFSET * 1e3:.0f} mV above the refined preset, "
            f"at {v_start:.5f} V, and the model at the preset")

    pw_code = trim["pw_code"]
    if CASE == "preset_code":
        pw_code = PRESET_CODE
        log(f"case preset_code: the loop runs at code {pw_code}")
    cost["ring"] = trim["cpu_s"]

    # The runs start like the pump-off run, which sets each run's reference delay: its first timed
    # error is moved by the frequency that the retuned vctrl takes out from t = 0.
    retuned = result["kvco"] * (v_frequency - v_start)
    probe = (STARTUP, wf.error_after_retune(error, instant, retuned, N * FREF))
    log(f"first timed instant at {instant * 1e9:.3f} ns: {error * 1e12:+.2f} ps with the pump off, "
        f"{probe[1] * 1e12:+.2f} ps once {retuned / 1e3:+.0f} kHz is retuned")

    # The two ten-cycle runs and the detector run share only the operating point that the pump-off run
    # wrote, so they run side by side, and their figures are read in a fixed order afterwards.
    starts = ((START_ERROR, "plus"), (-START_ERROR, "minus"))
    with ThreadPoolExecutor(max_workers=len(starts) + 1) as pool:
        runs = [pool.submit(locked_run, folder, f"ten_{name}", band, pw_code, v_start, kick, threshold, gate,
                            TEN, probe=probe, start=start) for start, name in starts]
        detector_job = pool.submit(detector_run, folder, band, pw_code, v0, vcm)
        runs = [job.result() for job in runs]
        gain = detector_job.result()

    per_cycle = []
    transistor = {}
    for (start, name), (data, instants, errors) in zip(starts, runs):
        transistor[name] = errors[:TEN + 1]
        cost[f"ten_{name}"] = data["cpu_s"]
        per_cycle.append(data["cpu_s"] * TREF / data["time"][-1])
        counts, div_counts, ratio, power = ten_cycle_figures(data, instants, errors)
        log(f"start {start * 1e12:+.0f} ps: error ratio {ratio:.3f}, power {power * 1e3:.2f} mW")
        for out in ("tank", "outp", "outn"):
            for value in counts[out]:
                sr.figure("count", value)
        for value in div_counts:
            sr.figure("div_count", value)
        sr.figure("error_ratio", ratio)
        sr.figure("power_mw", power * 1e3)
        sr.figure(f"start_error_{name}_ps", errors[0] * 1e12)

    cost["detector"] = gain["cpu_s"]
    worst, cost["model"] = model_agreement(folder, result, gain, pw_code, v0, transistor)
    sr.figure("step_error_pct", worst)

    sr.figure("preset_offset_khz", (f0 - N * FREF) / 1e3)
    sr.figure("pw_code", pw_code)
    sr.figure("trim_target", trim["target"])
    sr.figure("amp_code", trim["amp_code"])
    sr.figure("trim_out_of_range", int(trim["out_of_range"]))
    sr.figure("cpu_s_per_ref_cycle", max(per_cycle))
    sr.figure("cpu_s_total", sum(cost.values()))
    log("CPU s: " + ", ".join(f"{name} {value:.0f}" for name, value in cost.items())
        + f"; wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    main()
