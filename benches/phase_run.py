"""Phase-domain transient of the DIASP loop with pll_ctrl co-simulated in d_cosim."""
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import coldstart  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "phase_top.so"
TOP = ROOT / "tb" / "phase_top.sv"
FILTER_SOURCE = ROOT / "model" / "loop_filter.va"
FILTER_LIBRARY = ROOT / "build" / "osdi" / "loop_filter.osdi"
OSCILLATOR_SOURCE = ROOT / "model" / "phase_oscillator.va"
OSCILLATOR_LIBRARY = ROOT / "build" / "osdi" / "phase_oscillator.osdi"

PRESET_V = 0.85
LADDER_UNITS = 25.7
MAX_STEP = 2e-9
COSIM_DELAY = 2.5e-9
EDGE = 20e-12
GATE_DELAY = 1e-12
PCLK_PERIOD = 20e-9
RESET_RELEASE = 100e-9
SLIP_TAU = 0.2e-9
FLAG_TAU = 0.1e-9
BAND_CODES = 16

INPUT_PINS = ["clk_ref", "clk_cnt", "clk_div", "ring_div", "amp_hi", "phase_ok", "fll_act", "pclk", "rst_n"]
CONTROL_PINS = ["band3", "band2", "band1", "band0", "pw3", "pw2", "pw1", "pw0", "thr3", "thr2", "thr1",
                "thr0", "en", "preset", "fll_en", "ss_en", "cal", "sel"]
STATUS_PINS = ["state3", "state2", "state1", "state0", "lock", "lol", "irq", "running",
               "read_retries1", "read_retries0", "read_state3", "read_state2", "read_state1",
               "read_state0", "read_range", "read_fail", "read_lol", "read_lock"]
OUTPUT_HEADER = ["VL_DATA(,controls,17,0)", "VL_DATA(,status,17,0)"]

REQUIRED = ["fref", "band_f0", "band_kvco", "vctrl_range", "filter", "preset", "detector", "ring_period",
            "fll", "divider_latency", "amplitude", "phase_window", "vdd", "pump_headroom"]
COLD_START_STOP = 40e-6
DETECTOR_PHASES = 6
WRAPPED = "bwrapped wrapped 0 v = v(sampled) - floor(v(sampled) + 0.5)"


class PhaseRunError(RuntimeError):
    pass


def _sources():
    return [TOP, *sorted((ROOT / "rtl").glob("*.sv"))]


def build_library(library=LIBRARY):
    """pll_ctrl and its APB master through vlnggen, rebuilt when a source is newer."""
    library = Path(library)
    sources = _sources()
    if library.exists() and library.stat().st_mtime > max(path.stat().st_mtime for path in sources):
        return library

    # a folder of its own, because two benches can build at once
    library.parent.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="vlnggen_", dir=library.parent))
    result = subprocess.run(["ngspice", "vlnggen", *map(str, sources)], cwd=work, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (work / "vlnggen.log").write_text(result.stdout + result.stderr)

    # vlnggen names the library after the first .v file, and the sources are all .sv
    built = work / ".so"
    if result.returncode != 0 or not built.exists():
        raise PhaseRunError(f"vlnggen failed, see {work / 'vlnggen.log'}")
    header = (work / "_obj_dir" / "outputs.h").read_text().split()
    if [line for line in header if line.startswith("VL_DATA")] != OUTPUT_HEADER:
        raise PhaseRunError(f"Verilated outputs are not in the order the deck lists: {header}")
    os.replace(built, library)
    shutil.rmtree(work)
    return library


def build_filter(library=FILTER_LIBRARY, source=FILTER_SOURCE):
    """The model's loop filter compiled by OpenVAF, as make osdi does, rebuilt when its source is newer."""
    return build_osdi(library, source)


def build_oscillator(library=OSCILLATOR_LIBRARY, source=OSCILLATOR_SOURCE):
    """The model's oscillator compiled by OpenVAF, as make osdi does, rebuilt when its source is newer."""
    return build_osdi(library, source)


def build_osdi(library, source):
    library, source = Path(library), Path(source)
    if library.exists() and library.stat().st_mtime > source.stat().st_mtime:
        return library
    library.parent.mkdir(parents=True, exist_ok=True)
    # a file of its own, because two benches or two runs of one bench can build at once
    handle, built = tempfile.mkstemp(prefix=f"{library.stem}.", suffix=".osdi", dir=library.parent)
    os.close(handle)
    built = Path(built)
    result = subprocess.run(["openvaf", str(source), "-o", str(built)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0 or built.stat().st_size == 0:
        built.unlink()
        raise PhaseRunError(f"openvaf failed on {source}: {(result.stdout + result.stderr).strip()[-500:]}")
    os.replace(built, library)
    return library


def _check(params):
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise PhaseRunError(f"parameters missing: {', '.join(missing)}")
    for key in ("band_f0", "band_kvco", "ring_period"):
        values = params[key]
        if len(values) != BAND_CODES or not all(math.isfinite(value) for value in values):
            raise PhaseRunError(f"{key} needs {BAND_CODES} finite values")
    if not all(value > 0 for value in params["ring_period"]):
        raise PhaseRunError("ring periods must be positive")
    detector_weights(params["detector"], params["ring_period"])
    low, high = params["vctrl_range"]
    if not 0 < low < PRESET_V < high:
        raise PhaseRunError(f"vctrl range {low} to {high} V must hold the preset point")
    fll = params["fll"]
    if not fll["zone"][0] < fll["zone"][1]:
        raise PhaseRunError("the helper's dead zone is empty")
    if not all(value >= 0 for value in (*fll["charge_min"], *fll["current"])):
        raise PhaseRunError("helper charges and currents are magnitudes, never negative")
    if not 0 < params["pump_headroom"] < params["vdd"] / 2:
        raise PhaseRunError("the pumps' headroom must be positive and under half the supply")
    for key in ("r", "c1", "c2", "varactor"):
        if not params["filter"][key] > 0:
            raise PhaseRunError(f"filter {key} must be positive")


def check_detector(detector):
    """The detector tables as arrays: codes, phases (cycles) and charges (C), one row a code."""
    try:
        codes = [int(code) for code in detector["codes"]]
        phases = np.asarray(detector["phase"], dtype=float)
        charges = np.asarray(detector["charge"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise PhaseRunError(f"detector tables need codes, phase and charge: {error}") from None
    if codes != list(detector["codes"]) or not 2 <= len(codes) <= 3:
        raise PhaseRunError(f"detector tables need two or three integer pw codes, got {detector['codes']}")
    if codes != sorted(set(codes)) or not 0 <= codes[0] <= codes[-1] < BAND_CODES:
        raise PhaseRunError(f"detector codes {codes} are not ascending pw codes")
    if phases.ndim != 1 or phases.size < DETECTOR_PHASES or not np.all(np.isfinite(phases)):
        raise PhaseRunError(f"detector tables need at least {DETECTOR_PHASES} finite phases")
    if np.any(np.diff(phases) <= 0) or phases[0] < -0.5 or phases[-1] >= 0.5:
        raise PhaseRunError("detector phases must ascend within one oscillator cycle, -0.5 to 0.5")
    if charges.shape != (len(codes), phases.size) or not np.all(np.isfinite(charges)):
        raise PhaseRunError(f"detector charges need {len(codes)} rows of {phases.size} finite values")
    return codes, phases, charges


def detector_weights(detector, ring_period):
    """Weight of each measured code's table at every pw code, linear in the code's ring width.

    Codes beyond the measured ones follow the end segment."""
    codes, _, _ = check_detector(detector)
    widths = np.asarray(ring_period, dtype=float)
    measured = widths[codes]
    if np.any(np.diff(measured) <= 0):
        raise PhaseRunError(f"ring widths {measured} of the detector codes {codes} do not ascend")
    weights = np.zeros((BAND_CODES, len(codes)))
    for code, width in enumerate(widths):
        segment = 0 if len(codes) == 2 or width <= measured[1] else 1
        fraction = (width - measured[segment]) / (measured[segment + 1] - measured[segment])
        weights[code, segment] = 1 - fraction
        weights[code, segment + 1] = fraction
    return weights


def charge_line(node, phases, charges):
    """A B-source of the charge (fC) against v(wrapped) from one table, periodic in phase."""
    # ngspice's pwl() runs on along its end slopes, so the table carries its wrapped neighbours
    row = np.asarray(charges, dtype=float) * 1e15
    points = [(phases[-1] - 1, row[-1]), *zip(phases, row), (phases[0] + 1, row[0])]
    table = ", ".join(f"{phase:.9g}, {charge:.9g}" for phase, charge in points)
    return f"b{node} {node} 0 v = pwl(v(wrapped), {table})"


def detector_lines(params):
    """B-sources giving v(sample), the sampling pump's charge a reference cycle in fC, from v(sampled)
    and v(pw), gated by v(on)."""
    codes, phases, charges = check_detector(params["detector"])
    weights = detector_weights(params["detector"], params["ring_period"])
    lines = [
        "* sampling detector: the measured charge a reference cycle against phase, in fC, at each",
        "* measured code, weighted by ring width for the logic's code",
        WRAPPED,
    ]

    terms = []
    for index, code in enumerate(codes):
        lines.append(charge_line(f"q{code}", phases, charges[index]))
        lines.append(f"bweight{code} weight{code} 0 v = {_select('v(pw)', weights[:, index])}")
        terms.append(f"v(weight{code}) * v(q{code})")
    lines.append(f"bsample sample 0 v = v(on) * ({' + '.join(terms)})")
    return lines


def oscillator_lines(fref, band_f0, band_kvco, vctrl_range, search_offset=0.0, phase0=0.0):
    """The Verilog-A oscillator: v(phase) and v(rate) in cycles ahead of 32 reference cycles, from
    v(vctrl), v(band), v(on) and v(preset)."""
    low, high = vctrl_range
    return [
        "* oscillator frequency error and excess phase, in cycles",
        f"berror error 0 v = {_select('v(band)', [value - 32 * fref for value in band_f0])}",
        f"bkvco kvco 0 v = {_select('v(band)', band_kvco)}",
        f".model oscillator phase_oscillator_model target={32 * fref:.12g} vpreset={PRESET_V} vlow={low:.6g}"
        f" vhigh={high:.6g} search_offset={search_offset:.9g} phase0={phase0:.9g}",
        "noscillator vctrl error kvco on preset phase rate oscillator",
    ]


def filter_lines(values, start=None):
    """The Verilog-A loop filter on vctrl; START is C1's voltage at the start of a run."""
    line = (f".model loop_filter loop_filter_model r={values['r']:.6g} c1={values['c1']:.6g}"
            f" c2={values['c2']:.6g} cvctrl={values['varactor']:.6g}")
    return [line + ("" if start is None else f" vstart={start:.9g}"), "nfilter vctrl loop_filter"]


def sampling_line(area, window):
    """The sampling pump: v(sample) fC a reference cycle delivered over the high time of v(WINDOW),
    whose area is AREA seconds, while ss_en is high and within the pump's headroom."""
    return (f"bsampling 0 vctrl i = v(ss_en) * (max(v(sample), 0) * v(up) + min(v(sample), 0) * v(down))"
            f" * {1e-15 / area:.9g} * v({window})")


def divider_count(params):
    """d_fdiv's start count: 1 when the divided phase at the start lies in the first half of a cycle,
    so that the divide-by-32 starts high and falls at the first div16 edge."""
    start = -params["fref"] * params["divider_latency"] + params.get("initial_phase", 0.0) / 32
    return 1 if math.floor(2 * start) % 2 == 0 else 0


def _select(code, values):
    """A B-source expression picking values[code] from an analog code node."""
    text = f"{values[-1]:.9g}"
    for index in range(len(values) - 2, -1, -1):
        text = f"({code} < {index + 0.5}) ? {values[index]:.9g} : ({text})"
    return f"({text})"


def _until(moment):
    """1 until MOMENT, then 0; always 1 without one."""
    return "1" if moment is None else f"((time < {moment:.9g}) ? 1 : 0)"


def _writes_hex(registers):
    lines = []
    for address, data in registers:
        if not 0 < address < 0xff or address % 4:
            raise PhaseRunError(f"APB address {address:#x} is not a register other than CTRL")
        lines.append(f"{address:02x}{data & 0xffffffff:08x}")
    lines.append("ff00000000")
    return "\n".join(lines) + "\n"


def deck(params, library, events, filter_library=FILTER_LIBRARY, oscillator_library=OSCILLATOR_LIBRARY):
    """The model deck for one run; EVENTS is the file the digital record goes to."""
    _check(params)
    if not params.get("stop", 0) > 0:
        raise PhaseRunError("a run needs its simulated time, stop")
    if not set(params.get("stop_on", ())) <= {"lock", "fail"}:
        raise PhaseRunError(f"a run stops on lock or fail reads, not {params['stop_on']}")
    fref = params["fref"]
    tref = 1.0 / fref
    fll = params["fll"]
    zone_low, zone_high = fll["zone"]
    charge_up, charge_down = fll["charge_min"]
    current_up, current_down = fll["current"]
    latency = params["divider_latency"]
    area = tref / 2
    vdd = params["vdd"]
    headroom = params["pump_headroom"]

    on = f"v(en) * {_until(params.get('oscillator_stop'))}"
    since_edge = f"(time - {tref:.12g} * floor(time / {tref:.12g}))"
    skew_ref = f"({latency / tref:.9g} - v(phase) / 32 + nint(v(slip)))"
    fired = f"((v(skew) > {zone_high:.6g} || v(skew) < {zone_low:.6g}) ? 1 : 0)"
    charge = (f"(v(skew) > {zone_high:.6g}) ? ({charge_up * 1e15:.6g} + {current_up * 1e15:.6g}"
              f" * (v(skew) - {zone_high:.6g})) : ((v(skew) < {zone_low:.6g}) ? -({charge_down * 1e15:.6g}"
              f" + {current_down * 1e15:.6g} * ({zone_low:.6g} - v(skew))) : 0)")
    divided = f"({fref:.12g} * (time - {latency:.6g}) + v(phase) / 32)"
    window = math.sin(2 * math.pi * 32 * fref * params["phase_window"])

    lines = [
        "* DIASP phase-domain cold start with pll_ctrl in d_cosim",
        "* The logic's outputs are delayed by more than the longest time step, so d_cosim never has",
        "* to cut a step short to deliver one.",
        f".model ctrl d_cosim simulation=\"{library}\" delay={COSIM_DELAY:g}",
        f".model adc adc_bridge in_low=0.5 in_high=0.5 rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
        f".model dac dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise={EDGE:g} t_fall={EDGE:g}",
        "",
        "* reference, APB clock and reset",
        f"vrefp refp 0 pulse(0 1 {tref:.12g} {EDGE:g} {EDGE:g} {tref / 2 - EDGE:.12g} {tref:.12g})",
        f"bref ref 0 v = v(refp) * {_until(params.get('reference_stop'))}",
        f"vpclk pclk 0 pulse(0 1 {PCLK_PERIOD / 4:g} {EDGE:g} {EDGE:g} {PCLK_PERIOD / 2 - EDGE:g} {PCLK_PERIOD:g})",
        f"vrst rst 0 pwl(0 1 1n 1 {1e-9 + EDGE:g} 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} 1)",
        "",
        "* codes from the logic",
        "bband band 0 v = 8 * v(band3) + 4 * v(band2) + 2 * v(band1) + v(band0)",
        "bpw pw 0 v = 8 * v(pw3) + 4 * v(pw2) + 2 * v(pw1) + v(pw0)",
        "bthr thr 0 v = 8 * v(thr3) + 4 * v(thr2) + 2 * v(thr1) + v(thr0)",
        f"bon on 0 v = {on}",
        "",
        *oscillator_lines(fref, params["band_f0"], params["band_kvco"], params["vctrl_range"],
                          params.get("search_offset", 0.0), params.get("initial_phase", 0.0)),
        "",
        "* phase at the last reference edge, along the present frequency error",
        f"bsampled sampled 0 v = v(phase) - v(rate) * {since_edge}",
        "",
        "* helper skew at the PFD inputs",
        "* The skew steps back by a reference period when the PFD slips a cycle. The count of slips",
        "* is held on a node pulled to the nearest integer, so the helper keeps its frequency detection.",
        f"bskew skew 0 v = {latency:.6g} - (v(sampled) / 32 - nint(v(slip))) * {tref:.12g}",
        f"bslip 0 slip i = 1e-12 * ((u(-1 - {skew_ref}) - u({skew_ref} - 1)) * {2 / SLIP_TAU:.6g}"
        f" + (nint(v(slip)) - v(slip)) / {SLIP_TAU:g})",
        "cslip slip 0 1e-12",
        "",
        "* loop filter and preset",
        *filter_lines(params["filter"]),
        f"bpreset 0 vctrl i = v(preset) * ({params['preset']['v']:.6g} - v(vctrl)) / {params['preset']['r']:.6g}",
        "",
        *detector_lines(params),
        "",
        "* sampling pump and helper pump, charge per reference cycle over the half period after the edge",
        "* Either pump's current falls to zero over its headroom at the supply or at ground.",
        f"bup up 0 v = min(max(({vdd:.6g} - v(vctrl)) / {headroom:.6g}, 0), 1)",
        f"bdown down 0 v = min(max(v(vctrl) / {headroom:.6g}, 0), 1)",
        sampling_line(area, "ref"),
        f"bcharge charge 0 v = {charge}",
        f"bhelper 0 vctrl i = v(fll_en) * (max(v(charge), 0) * v(up) + min(v(charge), 0) * v(down))"
        f" / {area * 1e15:.9g} * v(ref)",
        f"bactive 0 active i = 1e-12 * (v(ref) * v(fll_en) * {fired} * (1 - v(active))"
        f" - (1 - v(fll_en)) * v(active)) / {FLAG_TAU:g}",
        "cactive active 0 1e-12",
        "",
        "* dividers: the divide-by-16 output from the divided phase, bridged and then counted",
        "* The divide-by-32 toggles at each bridged div16 edge. Its start state puts its rising edges",
        "* where the divided phase is whole, as the helper's skew assumes.",
        f"bdiv16 div16 0 v = ((2 * {divided}) - floor(2 * {divided})) < 0.5 ? 1 : 0",
        f".model half d_fdiv div_factor=2 high_cycles=1 i_count={divider_count(params)}"
        f" rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g}",
        "adivide d_clk_cnt d_clk_div half",
        "",
        "* the pulse ring's divided output, a square wave of its phase at the ring_div rate, bridged once",
        "* Twice that rate would leave half periods of 2 to 2.6 ns at the shortest codes, too close to the",
        "* 2 ns longest step to count from.",
        f"bperiod period 0 v = {_select('v(pw)', [value * 1e9 for value in params['ring_period']])}",
        "bring 0 ring i = v(cal) / (v(period) * 1e-9)",
        "cring ring 0 1",
        "bringdiv ringdiv 0 v = (v(cal) > 0.5 && (v(ring) - floor(v(ring))) < 0.5) ? 1 : 0",
        "",
        "* comparators",
        f"bamp amphi 0 v = (((v(sel) > 0.5) ? v(vctrl) : {params['amplitude']:.6g})"
        f" > {params['vdd']:.6g} * (5 + v(thr)) / {LADDER_UNITS}) ? 1 : 0",
        f"bphaseok phaseok 0 v = (v(on) * abs(sin(2 * pi * v(phase))) < {window:.6g}) ? 1 : 0",
        "",
        "* logic",
        "* Every input of the logic passes a bridge at an analog time point, clk_div one counter delay",
        "* after its div16 edge. An input between time points, as from a digital clock, makes d_cosim",
        "* evaluate twice in one call, and the output changes of the first evaluation are dropped.",
        "abridge [ref div16 ringdiv amphi phaseok active pclk rst]"
        " [d_" + " d_".join(pin for pin in INPUT_PINS if pin != "clk_div") + "] adc",
        "actrl [d_" + " d_".join(INPUT_PINS) + "] [d_" + " d_".join(CONTROL_PINS + STATUS_PINS) + "] ctrl",
        "aback [d_" + " d_".join(CONTROL_PINS) + " d_read_lock d_read_fail] [" + " ".join(CONTROL_PINS) + " lockread failread] dac",
        "",
        ".control",
        f"pre_osdi {filter_library}",
        f"pre_osdi {oscillator_library}",
        "set num_threads=1",
        *[f"stop when v({flag}read) > 0.5" for flag in params.get("stop_on", ())],
        f"tran 0.1n {params['stop']:.9g} 0 {MAX_STEP:g} uic",
        "rusage time totiter traniter tranpoints",
        "print v(vctrl)[length(v(vctrl)) - 1] v(phase)[length(v(phase)) - 1]",
        "eprvcd d_" + " d_".join(STATUS_PINS + CONTROL_PINS + ["fll_act", "phase_ok"]) + f" > {events}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(params, folder, name="phase_run"):
    """One model run; returns the digital record (name -> changes) and the CPU seconds.

    PARAMS, in SI units:
      fref                       reference frequency
      band_f0, band_kvco         16 oscillator frequencies at 0.85 V and gains, by band code
      vctrl_range                (low, high) control window, the frequency is flat outside it
      filter                     r, c1, c2 and varactor, the capacitance measured on vctrl beside
                                 the filter, for the Verilog-A filter of model/loop_filter.va
      preset                     r and v, the Thevenin resistance and voltage of vctrl_preset
      detector                   codes (two or three ascending pw codes), phase (ascending, in
                                 oscillator cycles within -0.5 to 0.5, at least six) and charge
                                 (one row a code), the sampling pump's charge a reference cycle
                                 into vctrl against v(sampled), positive when it raises vctrl
      ring_period                16 ring_div periods, by pulse code
      fll                        zone (low, high) of the skew (div edge after ref edge at the
                                 fll_pfd inputs) with no charge, charge_min (up, down) at its
                                 edges and current (up, down) beyond them
      divider_latency            oscillator phase to div edge
      amplitude                  peak detector output as level_comp sees it
      phase_window               half-width of the phase_ok window
      vdd                        supply of the comparator ladder and the pumps
      pump_headroom              voltage over which a pump's current falls to zero at either rail
      stop                       simulated time (cold_start runs 40 us unless given)
    Optional: registers [(address, data)] written before the start, stop_on ("lock", "fail"),
    reference_stop and oscillator_stop times, search_offset (a frequency offset while preset is
    high), initial_phase (oscillator cycles ahead of 32 times the reference at the start)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = build_library()
    (folder / "apb_writes.hex").write_text(_writes_hex(params.get("registers", [])))
    events = folder / f"{name}.vcd"
    if events.exists():
        events.unlink()
    log = spicerun.run(deck(params, library, events.name, build_filter(), build_oscillator()), name, folder)
    if not events.exists():
        raise PhaseRunError(f"{events} was not written")
    record = {name.removeprefix("d_"): changes
              for name, changes in coldstart.read_vcd(events.read_text()).items()}
    if not coldstart.reads_follow_states(record):
        raise PhaseRunError(f"{events}: STATUS reads do not follow the sequencer, so the co-simulation lost an output")
    return {"record": record, "cpu_s": spicerun.spicelog.cpu_seconds(log), "log": log}


def cold_start(params, folder, name="cold_start"):
    """Cold start to the first lock read: lock_time_us, the steps in us and the CPU seconds.

    The run stops at that read, or at 40 us without one, which fails."""
    result = run({"stop": COLD_START_STOP, **params, "stop_on": ("lock",)}, folder, name)
    record = result["record"]
    try:
        lock = coldstart.lock_time(record)
        steps = {step: seconds * 1e6 for step, seconds in coldstart.steps(record, lock).items()}
    except coldstart.RecordError as error:
        raise PhaseRunError(f"{name}: lock not read within the run ({error})") from error
    print(f"# {name}: fref {params['fref'] / 1e6:g} MHz, lock read {lock * 1e6:.2f} us after the start; "
          + ", ".join(f"{step} {value:.2f}" for step, value in steps.items()) + " us; "
          f"band {coldstart.bus(record, 'band', 4)[-1][1]}, pw {coldstart.bus(record, 'pw', 4)[-1][1]}")
    return {"lock_time_us": lock * 1e6, "steps_us": steps, "cpu_s": result["cpu_s"]}
