"""Jitter estimate at a corner: oscillator impulse sensitivity, block noise at bias points, loop shaping."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun as sr  # noqa: E402
from diasp import noise as nz  # noqa: E402
from diasp import settle as st  # noqa: E402
from diasp import spicelog  # noqa: E402
from diasp import waveform as wf  # noqa: E402

CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias", "div_cml2", "cml2cmos", "peak_det",
         "ref_buffer", "sspd", "ss_pump"]
N = 32
BAND_LOW, BAND_HIGH = 10e3, 50e6

# kick transient
# At ss, band 7 and vctrl 0.85 V, 200 steps a cycle and 32 kicks eight cycles apart gave an rms
# sensitivity 2% above this setting's, and 50 steps a cycle 0.3% above it, so 100 steps a cycle
# holds the run near 16 CPU s.
STEPS_PER_CYCLE = 100
SETTLE = 6e-9
FIT_START = 4e-9
KICKS = 24
KICK_CYCLES = 6
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
# Fits skip 0.6 ns after each kick, while the amplitude recovers, and 50 ps before the next.
# Gaps of 0.4 and 0.8 ns moved the rms sensitivity by 1%.
GAP = 0.6e-9
GUARD = 50e-12
HARMONICS = 5
BIAS_POINTS = 8

# pushing: the oscillator's frequency against its tail current, from two runs with nbias moved by
# a small current either way; 50 steps a cycle serve for a frequency. The loads share nbias, but
# with their own bias copy the pushing changed by under 1% (ss, band 7, vctrl 0.77 V).
PUSH_CURRENT = 1e-6
PUSH_STEPS_PER_CYCLE = 50
PUSH_STOP = 20e-9
PUSH_WINDOW = (10e-9, 20e-9)

# noise sweeps
SWEEP = "dec 5 1k 20g"
HOLD_BIAS_OHMS = 10e6

REF_EDGE = 0.3e-9 / 0.8
# The sampling edge passes three inverters in the receiver and two in the sampler's own buffer.
# Each stage's own noise at its output, with refin set so that this output sits at mid-supply,
# over its slope there, is its share of the edge's jitter. The source resistor counts with the
# first stage. The stage's noise is integrated over its whole band, which a fast edge does not
# leave it time to build up, so this share is an upper estimate.
# The sampler's buffer follows too much gain to be set from refin, so a second sampler, driven
# from a DC source at samp, serves for its noise; the slopes come from the first. Its stages are
# found by their gate and output nodes, since the drawn sampler's devices are renumbered.
REF_STAGES = (("xref.ref1b", "xref.ref1b", "Vref", r"xref\.xm[pn]1\b|^rref$"),
              ("xref.ref2", "xref.ref2", "Vref", r"xref\.xm[pn]2\b"),
              ("samp", "samp", "Vref", r"xref\.xm[pn]3\b"),
              ("xsspd2.samp_n", "xsspd.samp_n", "Vsamp2", ("samp", "samp_n")),
              ("xsspd2.sampd", "xsspd.sampd", "Vsamp2", ("samp_n", "sampd")))

BIAS_DEVICES = "xbias"
# devices on one tank node, whose slow noise drives the tank the same way at every phase
ONE_SIDE_DEVICES = r"xvco\.xcore\.xm[np][12]\.|xvco\.x(varactor|bank|coil)\."


def log(text):
    print(f"# {text}")
    sys.stdout.flush()


def _setting(corner, key, index):
    if corner not in sr.CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    value = os.environ.get(f"SIGNOFF_{key}")
    return float(value) if value else float(sr.CORNERS[corner][index])


def includes(header_path, netlist_path):
    """Header, the netlist, and from circuits/ any cell the netlist lacks, with the oscillator level."""
    header_path, netlist_path = Path(header_path), Path(netlist_path)
    for path in (header_path, netlist_path):
        if not path.exists():
            raise sr.SpiceError(f"{path} does not exist")
    lines = [f".include {header_path}", f".include {netlist_path}"]
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_path.read_text())}
    for cell in CELLS:
        if cell.lower() not in defined:
            log(f"{cell} is not in the netlist, so circuits/{cell}.spice is included")
            lines.append(f".include {sr.ROOT / 'circuits' / f'{cell}.spice'}")
    lines.append(f".include {sr.ROOT / 'circuits' / 'vco.spice'}")
    return "\n".join(lines) + "\n"


def band_sources(band, vdd):
    if not 0 <= int(band) <= 15:
        raise ValueError("band must be a 4-bit code")
    return "".join(f"Vband{k} band{k} 0 {vdd * ((int(band) >> k) & 1)}\n" for k in range(4))


def kick_schedule(f_nominal):
    """Kick centres KICK_CYCLES periods apart plus 5/KICKS of one, so their phases spread over the cycle."""
    period = 1 / f_nominal
    spacing = (KICK_CYCLES + 5 / KICKS) * period
    return SETTLE + spacing * np.arange(KICKS), spacing


def kick_pwl(times):
    """Triangular current kicks of KICK_CHARGE, alternating in sign."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for k, centre in enumerate(times):
        sign = 1 if k % 2 == 0 else -1
        points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {sign * peak:.6e}",
                   f"{centre + KICK_WIDTH / 2:.6e} 0"]
    return " ".join(points)


def tank_loads(vdd):
    """The tank's next stages as in the PLL. The sampler is held with both switches open, so that
    no reference edge moves the phase between kicks."""
    return f"""Xcml vdd 0 vco_p vco_n half_p half_n nbias div_cml2
Xconv vdd 0 half_p half_n half nbias cml2cmos
XLHP half_b half vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLHN half_b half 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xoutp vdd 0 vco_p vco_n outp nbias cml2cmos
Xoutn vdd 0 vco_n vco_p outn nbias cml2cmos
Coutp_near outp 0 10f
Routp_wire outp outp_far 25
Coutp_far outp_far 0 210f
Coutn_near outn 0 10f
Routn_wire outn outn_far 25
Coutn_far outn_far 0 210f
Xpeak vdd 0 vco_p vco_n amp nbias peak_det
XMAMP 0 amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsamp samp 0 0
Vsampb sampb 0 0
Xsspd vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XMHP 0 hold_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN 0 hold_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


def kick_deck(inc, vdd, band, vctrl, f_nominal, push=None):
    """The oscillator leaves with KICKS charge kicks, or with none and PUSH amperes into nbias."""
    times, spacing = kick_schedule(f_nominal)
    if push is None:
        title, name, stop, steps = f"isf: oscillator leaves with {KICKS} charge kicks", "isf", times[-1] + spacing, STEPS_PER_CYCLE
        kicks = f"Ikick vco_n vco_p PWL({kick_pwl(times)})"
    else:
        title, name, stop, steps = f"push: oscillator leaves, {push:+.3g} A into nbias", f"push{push:+.0e}", PUSH_STOP, PUSH_STEPS_PER_CYCLE
        kicks = f"Inb 0 nbias DC {push:.6g}"
    tmax = 1 / f_nominal / steps
    text = f"""* {title}
{inc}.option method=trap
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{band_sources(band, vdd)}Vvctrl vctrl 0 {vctrl:.6f}
Xbias vdd 0 en nbias pbias bias
Xvco vdd 0 vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco
{tank_loads(vdd)}
* start-up kick, then the measuring kicks through a 1 Mohm source or the push
Istart vco_n vco_p PULSE(0 2m 0 20p 20p 200p 1)
{kicks}
Rkick vco_n vco_p 1meg
* the tail filter's timer at zero, as after en rises: the bypass takes up the start-up charge
{sr.tail_timer_reset('xvco.xcore.delay', vdd)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {tmax:.4g} {stop:.6g} 0 {tmax:.4g}
{sr.stats_lines()}let vdiff = v(vco_p) - v(vco_n)
wrdata {name}.dat vdiff v(vco_p) v(vco_n)
.endc
.end
"""
    return text, times


def tank_noise_deck(inc, vdd, band, vctrl, points):
    """The oscillator level and its bias with both tank nodes forced at each bias point; the
    short-circuit currents go to CCVS outputs so that .noise can read them."""
    runs = []
    for k, (vp, vn) in enumerate(points):
        runs.append(f"alter Vp dc = {vp:.6f}\nalter Vn dc = {vn:.6f}\nnoise v(isp,isn) Vp {SWEEP} 1\n"
                    f"setplot previous\nwrite tank{k}.raw\n")
    # common-mode current at the balanced point, for the pushing path
    balanced = 0.5 * (points[0][0] + points[0][1])
    runs.append(f"alter Vp dc = {balanced:.6f}\nalter Vn dc = {balanced:.6f}\n")
    for k, push in enumerate((-PUSH_CURRENT, PUSH_CURRENT)):
        runs.append(f"alter Inb dc = {push:.6g}\nop\nlet icm{k} = i(Vp) + i(Vn)\nprint icm{k}\n")
    runs.append(f"alter Inb dc = 0\nnoise v(icm) Vp {SWEEP} 1\nsetplot previous\nwrite tankcm.raw\n")
    return f"""* tank noise at the cycle's bias points
{inc}.options sparse
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{band_sources(band, vdd)}Vvctrl vctrl 0 {vctrl:.6f}
Xbias vdd 0 en nbias pbias bias
Xvco vdd 0 vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco
Inb 0 nbias DC 0
Vp vco_p 0 DC {points[0][0]:.6f} AC 1
Vn vco_n 0 {points[0][1]:.6f}
Hp isp 0 Vp 1
Hn isn 0 Vn 1
Hpc icm icm_n Vp 1
Hnc icm_n 0 Vn 1

.control
set filetype=ascii
{"".join(runs)}{sr.stats_lines()}.endc
.end
"""


def loop_noise_deck(inc, vdd, vctrl, vcm):
    """Pump output current into vctrl and the hold nodes' noise at their bias points."""
    return f"""* sampler and pump noise at their bias points
{inc}.options sparse
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en nbias pbias bias

* pump steering into vctrl, holds forced at the tank common mode, both samplers open
Vtank vco 0 {vcm:.6f}
Vzero zero 0 0
Vone one 0 {vdd}
Xsspd1 vdd 0 vco vco zero zero hold1_p hold1_n sspd
Vhp hold1_p 0 DC {vcm:.6f} AC 1
Vhn hold1_n 0 {vcm:.6f}
Xpump1 vdd 0 hold1_p hold1_n one zero one vctrl1 nbias pbias ss_pump
Vvctrl vctrl1 0 {vctrl:.6f}
Hpump ipump 0 Vvctrl 1

* held sample: the holds on {HOLD_BIAS_OHMS:.0e} ohm from the common mode, whose noise on the hold
* capacitance integrates to kT/C whatever the resistance
Xsspd2 vdd 0 vco vco zero zero hold2_p hold2_n sspd
Rhp hold2_p vco {HOLD_BIAS_OHMS:.0e}
Rhn hold2_n vco {HOLD_BIAS_OHMS:.0e}
Xpump2 vdd 0 hold2_p hold2_n zero one one vctrl2 nbias pbias ss_pump
Vvctrl2 vctrl2 0 DC {vctrl:.6f} AC 1

.control
set filetype=ascii
noise v(ipump) Vhp {SWEEP} 1
setplot previous
write pump.raw
noise v(hold2_p,hold2_n) Vvctrl2 {SWEEP} 1
setplot previous
write hold.raw
{sr.stats_lines()}.endc
.end
"""


SWEPT = {"Vref": "v(refsrc)", "Vsamp2": "v(samp2)"}


def ref_noise_deck(inc, vdd, vcm):
    """Reference receiver from the 50 ohm source into the sampler and a logic input: one rising
    edge for the slopes, then each stage's noise with refin where that stage's output is at mid-supply."""
    half = vdd / 2
    nodes = " ".join(f"v({edge})" for _, edge, _, _ in REF_STAGES)
    stages = ""
    for source in ("Vref", "Vsamp2"):
        stages += f"dc {source} 0 {vdd} 10m\n"
        stages += "".join(f"meas dc coarse{k} find {SWEPT[source]} when v({node})={half:.6f}\n"
                          f"set coarse{k} = $&coarse{k}\n"
                          for k, (node, _, driver, _) in enumerate(REF_STAGES) if driver == source)
    for k, (node, _, source, _) in enumerate(REF_STAGES):
        stages += f"""let low = $coarse{k} - 0.01
let high = $coarse{k} + 0.01
dc {source} $&low $&high 0.1m
meas dc trip{k} find {SWEPT[source]} when v({node})={half:.6f}
alter {source} dc = $&trip{k}
op
print v({node})
noise v({node}) {source} {SWEEP} 1
setplot previous
write ref{k}.raw
"""
    return f"""* reference receiver noise at its stages' trip points
{inc}.options sparse
Vdd vdd 0 {vdd}
Vtank vco 0 {vcm:.6f}
Vref refsrc 0 DC 0 AC 1 PULSE(0 {vdd} 1n {REF_EDGE:.4g} {REF_EDGE:.4g} 2n 5n)
Rref refsrc refin 50
Cpad refin 0 1p
Xref vdd 0 refin samp sampb ref_clk ref_buffer
Xsspd vdd 0 vco vco samp sampb hold_p hold_n sspd
XMHP 0 hold_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN 0 hold_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLRP ref_clk_b ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLRN ref_clk_b ref_clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
CLR ref_clk 0 15f
Vsamp2 samp2 0 DC 0 AC 1
Vsampb2 sampb2 0 0
Xsspd2 vdd 0 vco vco samp2 sampb2 hold2_p hold2_n sspd
XMHP2 0 hold2_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN2 0 hold2_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 3n 0 1p
wrdata edge.dat {nodes}
dc Vref 0 {vdd} 10m
{stages}{sr.stats_lines()}.endc
.end
"""


def _signs():
    return np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)


def run_kicks(folder, inc, vdd, band, vctrl, f_nominal):
    """Sensitivity fit, the steady cycle before the first kick, and the run's cost."""
    text, times = kick_deck(inc, vdd, band, vctrl, f_nominal)
    log_text = sr.run(text, "isf", folder)
    data = sr.read_wrdata(folder / "isf.dat")
    t, vdiff = data["time"], data["vdiff"]
    phases, steps, period = nz.kick_steps(t, vdiff, times, FIT_START, GAP, GUARD)
    fit = nz.isf_fit(phases, steps / (KICK_CHARGE * _signs()), HARMONICS)
    cycle = nz.cycle_points(t, vdiff, data["v(vco_p)"], data["v(vco_n)"], times[0] - KICK_WIDTH, BIAS_POINTS)
    return {"fit": fit, "phases": phases, "steps": steps, "period": period, "cycle": cycle,
            "cpu_s": spicelog.cpu_seconds(log_text)}


def split_bias(parts):
    """The bias line's devices and the others."""
    bias = {d: v for d, v in parts.items() if re.search(BIAS_DEVICES, d)}
    return bias, {d: v for d, v in parts.items() if d not in bias}


def run_push(folder, inc, vdd, band, vctrl, f_nominal, push):
    """Mean frequency with PUSH amperes into nbias."""
    text, _ = kick_deck(inc, vdd, band, vctrl, f_nominal, push)
    name = f"push{push:+.0e}"
    log_text = sr.run(text, name, folder)
    data = sr.read_wrdata(folder / f"{name}.dat")
    return {"frequency": wf.mean_frequency(data["time"], data["vdiff"], *PUSH_WINDOW),
            "cpu_s": spicelog.cpu_seconds(log_text)}


def tank_psd(folder, fit, cycle, push, log_text, f0, offsets):
    """Free-running phase PSD of the oscillator, from the tank's own devices and from the bias line.

    White noise of every device and the slow noise of the devices on one tank node reach the phase
    through the impulse sensitivity. Slow noise that moves the tail current, whichever device it
    comes from, moves the frequency as the pushing runs do, through the common mode and the
    amplitude, which differential kicks do not see.
    """
    g = nz.isf_value(fit, cycle["phases"])
    white = {"oscillator": np.zeros(BIAS_POINTS), "bias": np.zeros(BIAS_POINTS)}
    flicker = {}
    for k in range(BIAS_POINTS):
        plot = nz.read_raw(folder / f"tank{k}.raw")[0]
        f = plot["frequency"]
        for device, (slow, other) in nz.contributions(plot).items():
            group = "bias" if re.search(BIAS_DEVICES, device) else "oscillator"
            # the CCVS outputs give i_p - i_n, twice the differential-mode current
            white[group][k] += nz.log_interp([f0], f, other / 4)[0]
            if re.search(ONE_SIDE_DEVICES, device):
                amplitude = np.sqrt(nz.log_interp(offsets, f, slow / 4))
                flicker.setdefault(device, np.zeros((BIAS_POINTS, offsets.size)))[k] = amplitude
    if not flicker:
        raise sr.SpiceError("the tank noise run has no devices on the tank nodes")

    gain = nz.pushing_gain(push[0]["frequency"], push[1]["frequency"],
                           sr.printed(log_text, "icm0"), sr.printed(log_text, "icm1"))
    plot = nz.read_raw(folder / "tankcm.raw")[0]
    f = plot["frequency"]
    result = {}
    for group, devices in zip(("bias", "oscillator"), split_bias(nz.contributions(plot))):
        slow, other = nz.group_sum(devices, ".")
        common = nz.pushing_psd(offsets, gain, nz.log_interp(offsets, f, slow + other))
        rows = np.array(list(flicker.values())) if group == "oscillator" else np.zeros((1, BIAS_POINTS, offsets.size))
        result[group] = nz.oscillator_psd(offsets, g, white[group], rows) + common
    return result, gain


def loop_psds(folder, log_text, loop, cycle, offsets, vdd, netlist_text):
    """Input-referred phase PSDs of the pump, the held sample, the bias into the pump and the
    reference receiver, in radians of oscillator phase."""
    fref, kpd = loop["fref"], loop["kpd"]
    amplitude = cycle["amplitude"]
    f0 = N * fref
    out = {}

    # pump: gain from the hold input, duty from kpd = Gm A D
    plot = nz.read_raw(folder / "pump.raw")[0]
    f = plot["frequency"]
    low = (f >= 1e4) & (f <= 1e6)
    if low.sum() < 2:
        raise sr.SpiceError("the pump sweep has no points between 10 kHz and 1 MHz")
    gm = float(np.median(plot["onoise_spectrum"][low] / plot["inoise_spectrum"][low]))
    duty = kpd / (gm * amplitude)
    if not 0 < duty < 0.5:
        raise sr.SpiceError(f"pump duty {duty:.3g} from Kpd {kpd:.3g} A/rad, Gm {gm:.3g} A/V and "
                            f"amplitude {amplitude:.3g} V is not a pulse")
    width = duty / fref
    for name, devices in zip(("bias_pump", "pump"), split_bias(nz.contributions(plot))):
        flicker, other = nz.group_sum(devices, ".")
        current = nz.gated_white(f, other, fref, width) + duty**2 * nz.log_interp(offsets, f, flicker)
        out[name] = current / kpd**2

    # held sample, differential
    plot = nz.read_raw(folder / "hold.raw")[0]
    variance = nz.total_variance(plot["frequency"], plot["onoise_spectrum"] ** 2)
    out["sampler"] = np.full(offsets.size, nz.sampled_psd(variance / amplitude**2, fref))

    # reference receiver, stage by stage
    edge = sr.read_wrdata(folder / "edge.dat")
    white, timing, slopes = 0.0, np.zeros(offsets.size), []
    for k, (node, slope_node, _, devices) in enumerate(REF_STAGES):
        level = sr.printed(log_text, f"v({node})")
        if abs(level / vdd - 0.5) > 0.1:
            raise sr.SpiceError(f"{node} sits at {level:.3f} V at its trip point, not near mid-supply")
        slope = nz.edge_slope(edge["time"], edge[f"v({slope_node})"], level, 0.0)
        plot = nz.read_raw(folder / f"ref{k}.raw")[0]
        if isinstance(devices, tuple):
            devices = nz.device_pattern("xsspd2", nz.stage_devices(netlist_text, "sspd", *devices))
        flicker, other = nz.group_sum(nz.contributions(plot), devices)
        white += nz.total_variance(plot["frequency"], other) / slope**2
        timing += nz.log_interp(offsets, plot["frequency"], flicker) / slope**2
        slopes.append(slope)
    timing += nz.sampled_psd(white, fref)
    out["reference"] = (2 * np.pi * f0) ** 2 * timing
    return out, {"gm": gm, "duty": duty, "hold_sigma_v": float(np.sqrt(variance)), "ref_slopes": slopes,
                 "ref_sigma_fs": float(np.sqrt(white) * 1e15)}


LOOP_KEYS = ("kpd", "kvco", "r", "c1", "c2", "cvar", "fref", "band", "vctrl")


def noise_budget(workdir, header_path, netlist_path, corner, loop):
    """Jitter estimate at one corner for the loop the model fitted there.

    loop holds kpd (A/rad of oscillator phase), kvco (Hz/V), r, c1, c2 (the filter), cvar (the
    capacitance the varactor and its neighbours add on vctrl), fref, and band and vctrl (the
    oscillator's operating point). Returns the jitter of each source and the total in ps rms over
    10 kHz to 50 MHz, and the output phase PSD of each source on the offsets.
    """
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise ValueError(f"loop lacks {', '.join(missing)}")
    folder = Path(workdir)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = _setting(corner, "VDD", 1)
    temp_c = _setting(corner, "TEMP", 2)
    inc = includes(header_path, netlist_path)
    f0 = N * loop["fref"]
    offsets = np.logspace(np.log10(BAND_LOW) - 0.5, np.log10(BAND_HIGH) + 0.5, 301)

    # oscillator sensitivity and pushing, then the noise runs at its bias points, two at a time
    operating = (folder, inc, vdd, loop["band"], loop["vctrl"], f0)
    with ThreadPoolExecutor(max_workers=2) as pool:
        kick_job = pool.submit(run_kicks, *operating)
        push_jobs = [pool.submit(run_push, *operating, sign * PUSH_CURRENT) for sign in (-1, 1)]
        kicks = kick_job.result()
        cycle = kicks["cycle"]
        points = list(zip(cycle["v_p"], cycle["v_n"]))
        decks = {"tank": tank_noise_deck(inc, vdd, loop["band"], loop["vctrl"], points),
                 "pumpnoise": loop_noise_deck(inc, vdd, loop["vctrl"], cycle["vcm"]),
                 "refnoise": ref_noise_deck(inc, vdd, cycle["vcm"])}
        jobs = {name: pool.submit(sr.run, text, name, folder) for name, text in decks.items()}
        push = [job.result() for job in push_jobs]
        logs = {name: job.result() for name, job in jobs.items()}

    free, pushing = tank_psd(folder, kicks["fit"], cycle, push, logs["tank"], f0, offsets)
    netlist_text = Path(netlist_path).read_text()
    if not re.search(r"(?im)^\.subckt\s+sspd\s", netlist_text):
        netlist_text = (sr.ROOT / "circuits" / "sspd.spice").read_text()
    inputs, details = loop_psds(folder, logs["refnoise"], loop, cycle, offsets, vdd, netlist_text)
    shape = nz.transfers(offsets, loop)
    psd = {"oscillator": free["oscillator"] * shape["oscillator"],
           "sspd_pump": (inputs["pump"] + inputs["sampler"]) * shape["input"],
           "reference": inputs["reference"] * shape["input"],
           "filter_r": nz.thermal_voltage_psd(loop["r"], temp_c) * shape["resistor"],
           "bias": free["bias"] * shape["oscillator"] + inputs["bias_pump"] * shape["input"]}
    jitter = {name: nz.jitter_ps(offsets, value, f0, BAND_LOW, BAND_HIGH) for name, value in psd.items()}
    total = nz.jitter_ps(offsets, sum(psd.values()), f0, BAND_LOW, BAND_HIGH)

    gamma_norm = cycle["amplitude"] / ((2 * np.pi / cycle["period"]) ** 2 * tank_inductance(netlist_path))
    cpu = kicks["cpu_s"] + sum(run["cpu_s"] for run in push) + sum(spicelog.cpu_seconds(text) for text in logs.values())
    result = {"jitter_ps": jitter, "total_ps": total, "offsets": offsets, "psd": psd,
              "free_running": free, "f0": f0, "corner": corner,
              "isf": {"rms": kicks["fit"]["rms"], "dc": kicks["fit"]["dc"],
                      "gamma_rms": kicks["fit"]["rms"] * gamma_norm, "gamma_dc": kicks["fit"]["dc"] * gamma_norm},
              "amplitude": cycle["amplitude"], "vcm": cycle["vcm"], "period": cycle["period"],
              "details": dict(details, pushing_hz_per_a=pushing), "cpu_s": cpu, "loop": dict(loop)}
    write_psd(result, folder / "noise_psd.txt")
    return result


def tank_inductance(netlist_path):
    """Differential inductance of the coil the run simulates."""
    for path in (Path(netlist_path), sr.ROOT / "circuits" / "coil.spice"):
        found = re.search(r"^\.subckt\s+coil\b.*?^\.ends", Path(path).read_text(), re.S | re.M | re.I)
        if found:
            return st.inductance(found.group(0))
    raise sr.SpiceError("no coil subcircuit")


def report(result):
    """Logged lines of the estimate, for the bench that prints jitter_ps."""
    log("jitter is an estimate from simulated sensitivities (oscillator kicks and pushing) and device noise "
        "(.noise at bias points), shaped by the loop's transfer functions; ngspice's transient is noiseless")
    log("not counted: the noise of the tank's loads, the booster device after the sampler's buffer, "
        "the helper loop (silent in lock) and the reference source's own phase noise")
    isf = result["isf"]
    log(f"oscillator at {result['f0'] / 1e9:.4f} GHz target, {1e-9 / result['period']:.4f} GHz free-running, "
        f"{result['amplitude']:.3f} V peak differential, {result['vcm']:.3f} V common mode; "
        f"ISF Gamma_rms {isf['gamma_rms']:.3f}, Gamma_dc {isf['gamma_dc']:+.4f}")
    d = result["details"]
    log(f"pump Gm {d['gm'] * 1e6:.1f} uA/V, duty {d['duty']:.4f}; held sample {d['hold_sigma_v'] * 1e3:.3f} mV rms; "
        f"reference stages at " + ", ".join(f"{x * 1e-9:.1f}" for x in d["ref_slopes"])
        + f" mV/ps, {d['ref_sigma_fs']:.1f} fs of white jitter an edge")
    offsets = result["offsets"]
    at_1m = {name: 10 * float(np.interp(6.0, np.log10(offsets), np.log10(value / 2)))
             for name, value in result["free_running"].items()}
    log(f"free-running oscillator estimate at 1 MHz: {at_1m['oscillator']:.1f} dBc/Hz from its own devices, "
        f"{at_1m['bias']:.1f} dBc/Hz from the bias line; pushing {d['pushing_hz_per_a'] / 1e9:+.2f} MHz/mA "
        f"of the tank's common-mode current")
    for name, value in result["jitter_ps"].items():
        log(f"estimate {name}: {value:.4f} ps rms, 10 kHz to 50 MHz")
    log(f"estimate total: {result['total_ps']:.4f} ps rms at {result['corner']}; noise runs {result['cpu_s']:.1f} CPU s")


def write_psd(result, path):
    """The output phase noise of each source in dBc/Hz, as a table for doc/phase_noise.py."""
    names = list(result["psd"])
    loop = result["loop"]
    columns = [result["offsets"]] + [10 * np.log10(result["psd"][n] / 2) for n in names]
    run = "signoff" if os.environ.get("SIGNOFF_NETLIST") else "by_hand"
    header = (f"estimate from simulated sensitivities and device noise, written by benches/noise.py\n"
              f"run {run} corner {result['corner']} fref {loop['fref']:.6g} total_ps {result['total_ps']:.6g} "
              f"kpd {loop['kpd']:.6g} kvco {loop['kvco']:.6g} r {loop['r']:.6g} c1 {loop['c1']:.6g} "
              f"c2 {loop['c2']:.6g} cvar {loop['cvar']:.6g} band {loop['band']} vctrl {loop['vctrl']:.6g}\n"
              "jitter_ps " + " ".join(f"{n} {result['jitter_ps'][n]:.6g}" for n in names) + "\n"
              "offset_hz " + " ".join(names))
    np.savetxt(path, np.column_stack(columns), header=header, fmt="%.6e")
