#!/usr/bin/env python3
"""Sampling pump bench: zero-input charge over vctrl, Gm over hold common mode and vctrl, gain per pw code.

The charge per cycle is the integral, over each reference period, of the current through a 0 V
sense source between the pump's vctrl port and the loop filter. Every current the pump puts on
vctrl is counted (steering switches, their edges and the dump follower's inputs), and the filter
still sets vctrl, whereas its change over a few cycles would have to be split between C2 and R1-C1.
The held difference stands for the whole cycle here, while in the loop the hold lasts half a cycle
and the pump follows the tank in the other half, so the dump follower carries more load here.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import pump  # noqa: E402
from diasp.waveform import crossings  # noqa: E402

NAME = "pump"
CELLS = ["bias", "ref_buffer", "pulse_gen", "ss_pump", "loop_filter"]
FREF = 100e6
TREF = 1 / FREF
REF_DELAY = 3e-9
LEAD = 1e-9
PRINT_STEP = 2e-12
SETTLE = 2
STEP = 0.1
CODES = range(16)
ZERO_CODES = (0, 8, 15)
NOMINAL_CODE = 8
# Hold common modes while the gate is open: the sampler bench gives 0.45 to 0.55 V at ss, 0.51 to
# 0.62 V at tt and 0.58 to 0.72 V at ff (hold_cm_min_v and hold_cm_max_v). Gm is checked from 0.2 V,
# because the lower side nears ground at large errors, to a little above the sampler's highest.
HOLD_CM = {"tt": 0.55, "ss": 0.5, "ff": 0.6}
DC_CM = {"tt": (0.2, 0.4, 0.55, 0.7), "ss": (0.2, 0.35, 0.5, 0.6), "ff": (0.2, 0.4, 0.6, 0.8)}
DC_VCTRL = (0.35, 0.6, 0.85, 1.1, 1.35)
DC_STEP = 0.02
VCTRL_MAIN = 0.85
VCTRL_SIDE = (0.35, 0.6, 1.1, 1.35)


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def pwl_steps(levels, times, edge=0.1e-9):
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels[:-1], levels[1:]):
        points += [(time - edge, before), (time, after)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.5g}" for t, v in points) + ")"


def logic_load(node, tag):
    return (f"XLP{tag} {tag}_in {node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"XLN{tag} {tag}_in {node} 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58\n"
            f"CW{tag} {node} 0 15f\n")


def hold_drive(side, node, levels, times):
    """A source through 1.9 kohm of res_high_po into the sspd's 9 fF hold capacitor."""
    return (f"VH{side} {node}_src 0 {pwl_steps(levels, times)}\n"
            f"XRH{side} {node}_src {node} 0 sky130_fd_pr__res_high_po w=2 l=11 $ 1.9 kohm\n"
            f"XCH{side} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ the sspd's hold capacitor\n")


def tran_deck(folder, schedule, vctrl, name):
    """Reference chain, pulse_gen and pump into the loop filter; one (code, difference, ss_en) a cycle."""
    supply = spicerun.vdd()
    cycles = len(schedule)
    # Half a print step off the print grid: a stop time on it can leave a last step of 1e-23 s,
    # which ngspice reports as a time step too small.
    stop = (round((REF_DELAY + cycles * TREF + LEAD + 0.5e-9) / PRINT_STEP) + 0.5) * PRINT_STEP
    changes = [REF_DELAY + k * TREF - 0.5 * TREF for k in range(1, cycles)]
    codes = [code for code, _, _, _ in schedule]
    hold_p = [HOLD_CM[spicerun.corner()] + 0.5 * diff for _, diff, _, _ in schedule]
    hold_n = [HOLD_CM[spicerun.corner()] - 0.5 * diff for _, diff, _, _ in schedule]
    enable = [supply * on for _, _, on, _ in schedule]
    pw = "".join(f"VPW{bit} pw{bit}s 0 {pwl_steps([supply * bits(c)[bit] for c in codes], changes)}\n"
                 for bit in range(4))
    full_ramp = 300e-12 / 0.8
    return f"""* {NAME} bench, {name}
{spicerun.includes(CELLS, folder)}
.option method=trap
VDD vdd 0 {supply}
VDDP vddp 0 {supply}
VEN en 0 {supply}
VCAL cal 0 0
XBIAS vdd 0 en nbias pbias bias

* reference, 50 ohm source with 300 ps edges into the 1 pF pad
VREF refsrc 0 PULSE(0 {supply} {REF_DELAY - 0.5 * full_ramp:.6e} {full_ramp:.6e} {full_ramp:.6e} {TREF / 2 - full_ramp:.6e} {TREF:.6e})
RREF refsrc refin 50
CPAD refin 0 1p
XREF vdd 0 refin samp sampb ref_clk ref_buffer
CSAMP samp 0 150f $ sampler and dummy switch gates
CSAMPB sampb 0 150f
{logic_load("ref_clk", "lref")}
* codes and enables, changed half a cycle before each pulse
{pw}VSSEN ss_ens 0 {pwl_steps(enable, changes)}
{"".join(spicerun.buffered(f"P{bit}", f"pw{bit}") for bit in range(4))}{spicerun.buffered("E", "ss_en")}
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
{logic_load("ring_div", "lring")}

* held samples
{hold_drive("P", "hold_p", hold_p, changes)}{hold_drive("N", "hold_n", hold_n, changes)}
XPUMP vddp 0 hold_p hold_n gate gateb ss_en vpump nbias pbias ss_pump
VSENSE vpump vctrl 0
XFILTER vctrl 0 loop_filter
.ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl}

.control
set wr_singlescale
set wr_vecnames
tran {PRINT_STEP:.3g} {stop:.9e} 0 5p
{spicerun.stats_lines()}let ipump = i(VSENSE)
wrdata {name}.dat ipump v(ref_clk) v(gate) v(vctrl)
.endc
.end
"""


def dc_deck(folder):
    """Gm with the gate held open against a forced vctrl, at each hold common mode; filter R."""
    supply = spicerun.vdd()
    sweeps = []
    for cm in DC_CM[spicerun.corner()]:
        for sign, tag in ((1, "plus"), (-1, "minus")):
            sweeps.append(f"alter VHP dc={cm + sign * DC_STEP / 2}\nalter VHN dc={cm - sign * DC_STEP / 2}\n"
                          f"dc VCTRL {DC_VCTRL[0]} {DC_VCTRL[-1]} {DC_VCTRL[1] - DC_VCTRL[0]}\n"
                          f"wrdata dc_{cm:.2f}_{tag}.dat i(VCTRL)\n")
    return f"""* {NAME} bench, transconductance
{spicerun.includes(CELLS, folder)}
VDD vdd 0 {supply}
VDDP vddp 0 {supply}
VEN en 0 {supply}
XBIAS vdd 0 en nbias pbias bias
VHP hold_p 0 {HOLD_CM[spicerun.corner()]}
VHN hold_n 0 {HOLD_CM[spicerun.corner()]}
VG gates 0 {supply}
VGB gatebs 0 0
VSSEN ss_ens 0 {supply}
{spicerun.buffered("G", "gate")}{spicerun.buffered("H", "gateb")}{spicerun.buffered("E", "ss_en")}
XPUMP vddp 0 hold_p hold_n gate gateb ss_en vctrl nbias pbias ss_pump
VCTRL vctrl 0 {VCTRL_MAIN}
XFILTER probe 0 loop_filter
VPROBE probe 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
let ipump_supply = -i(VDDP)
print ipump_supply
ac lin 1 1g 1g
let g_hf = real(-i(VPROBE))
print g_hf
{"".join(sweeps)}{spicerun.stats_lines()}.endc
.end
"""


def main_schedule():
    """Cycles of (code, held difference, ss_en, role). The held difference changes only a few
    times, each followed by settling cycles: a change moves dump, and the dump follower's input
    capacitance carries some charge onto vctrl over the next 10 ns, which returns when the
    difference does. A measured cycle has the difference of its neighbours; codes step freely."""
    schedule = [(NOMINAL_CODE, 0.0, 1, None)] * SETTLE
    schedule += [(code, 0.0, 1, "zero") for code in ZERO_CODES] + [(ZERO_CODES[-1], 0.0, 1, None)]
    for sign, role in ((1, "plus"), (-1, "minus")):
        schedule += [(CODES[0], sign * STEP, 1, None)] * SETTLE
        schedule += [(code, sign * STEP, 1, role) for code in CODES] + [(CODES[-1], sign * STEP, 1, None)]
    schedule += [(CODES[-1], STEP, 0, None), (CODES[-1], STEP, 0, "off"), (CODES[-1], STEP, 0, None)]
    return schedule


def side_schedule():
    schedule = [(NOMINAL_CODE, 0.0, 1, None)] * SETTLE
    schedule += [(code, 0.0, 1, "zero") for code in ZERO_CODES] + [(ZERO_CODES[-1], 0.0, 1, None)]
    for sign, role in ((1, "plus"), (-1, "minus")):
        schedule += [(NOMINAL_CODE, sign * STEP, 1, None)] * SETTLE
        schedule += [(NOMINAL_CODE, sign * STEP, 1, role), (NOMINAL_CODE, sign * STEP, 1, None)]
    return schedule


def check_quiet(schedule):
    """Every measured cycle has the held difference and ss_en of both neighbours."""
    for k, (_, diff, on, role) in enumerate(schedule):
        if role is None:
            continue
        if k == 0 or k == len(schedule) - 1:
            raise ValueError(f"measured cycle {k} at an end of the run")
        if any(schedule[j][1:3] != (diff, on) for j in (k - 1, k + 1)):
            raise ValueError(f"measured cycle {k} next to a change of the held difference")


def measure(folder, name, schedule):
    """Charge and gate width of each scheduled cycle."""
    supply = spicerun.vdd()
    wave = spicerun.read_wrdata(folder / f"{name}.dat")
    t = wave["time"]
    edges = crossings(t, wave["v(ref_clk)"], supply / 2, rising=True)
    edges = edges[edges > REF_DELAY - 0.5e-9]
    if edges.size != len(schedule) + 1:
        raise spicerun.SpiceError(f"{name}: {edges.size} reference edges, {len(schedule) + 1} expected")
    charges = pump.cycle_charges(t, wave["ipump"], edges, LEAD)
    widths = pump.pulse_widths(t, wave["v(gate)"], supply / 2, edges[:-1])
    return charges, widths, wave["v(vctrl)"]


def main():
    folder = spicerun.workdir(NAME)

    # transconductance and filter R
    log = spicerun.run(dc_deck(folder), "pump_dc", folder)
    resistance = 1 / spicerun.printed(log, "g_hf")
    gm = {}
    for cm in DC_CM[spicerun.corner()]:
        plus = spicerun.read_wrdata(folder / f"dc_{cm:.2f}_plus.dat")
        minus = spicerun.read_wrdata(folder / f"dc_{cm:.2f}_minus.dat")
        if plus["v-sweep"].size != len(DC_VCTRL):
            raise spicerun.SpiceError(f"dc sweep at {cm} V has {plus['v-sweep'].size} points")
        gm[cm] = pump.transconductance(plus["i(VCTRL)"], minus["i(VCTRL)"], DC_STEP)
        print(f"# Gm at hold common mode {cm:.2f} V, vctrl " + ", ".join(f"{v:g}" for v in DC_VCTRL) + ": "
              + " ".join(f"{g * 1e6:.2f}" for g in gm[cm]) + " uA/V")
    table = np.concatenate(list(gm.values()))
    centre = gm[HOLD_CM[spicerun.corner()]][DC_VCTRL.index(VCTRL_MAIN)]

    # transient runs, one at a time so that a by-hand run takes one core
    runs = [("pump_main", main_schedule(), VCTRL_MAIN)]
    runs += [(f"pump_vctrl_{v:.2f}".replace(".", "p"), side_schedule(), v) for v in VCTRL_SIDE]
    for _, schedule, _ in runs:
        check_quiet(schedule)
    for name, schedule, vctrl in runs:
        spicerun.run(tran_deck(folder, schedule, vctrl, name), name, folder)

    zero, nominal = [], []
    for name, schedule, vctrl in runs:
        charges, widths, _ = measure(folder, name, schedule)
        picked = {}
        for k, (code, _, _, role) in enumerate(schedule):
            if role:
                picked.setdefault(role, []).append((code, charges[k], widths[k]))
        for code, charge, _ in picked["zero"]:
            zero.append(charge)
            print(f"# vctrl {vctrl:.2f} V, code {code}: zero-input charge {charge * 1e15:+.4f} fC")
        plus = np.array([charge for _, charge, _ in picked["plus"]])
        minus = np.array([charge for _, charge, _ in picked["minus"]])
        per_volt = pump.transconductance(plus, minus, STEP)
        codes = [code for code, _, _ in picked["plus"]]
        nominal.append(per_volt[codes.index(NOMINAL_CODE)])
        print(f"# vctrl {vctrl:.2f} V, code {NOMINAL_CODE}: {nominal[-1] * 1e15:.3f} fC/V")
        if name == "pump_main":
            main_per_volt = per_volt
            gate = np.array([width for _, _, width in picked["plus"]])
            off = [charge for _, charge, _ in picked["off"]]

    # gain per code at vctrl 0.85 V
    per_volt = main_per_volt
    if per_volt.size != len(CODES):
        raise spicerun.SpiceError(f"{per_volt.size} codes measured, {len(CODES)} expected")
    for code in CODES:
        print(f"# code {code:2d}: gate {gate[code] * 1e9:.3f} ns, {per_volt[code] * 1e15:.3f} fC/V, "
              f"effective width {per_volt[code] / centre * 1e9:.3f} ns")

    worst, _ = pump.worst_magnitude(zero)
    spicerun.figure("charge_zero_fc", abs(worst) * 1e15)
    spicerun.figure("charge_zero_signed_fc", worst * 1e15)
    spicerun.figure("charge_off_fc", abs(pump.worst_magnitude(off)[0]) * 1e15)
    spicerun.figure("gm_ua_per_v", centre * 1e6)
    spicerun.figure("gm_spread_pct", pump.spread_pct(table))
    spicerun.figure("kpd_vctrl_spread_pct", pump.spread_pct(nominal))
    spicerun.figure("filter_r_kohm", resistance * 1e-3)
    spicerun.figure("gm_r", centre * resistance)
    spicerun.figure("i_pump_ua", spicerun.printed(log, "ipump_supply") * 1e6)
    for code in CODES:
        spicerun.figure(f"pw_ns_code{code:02d}", gate[code] * 1e9)
    for code in CODES:
        spicerun.figure(f"kpd_ua_per_v_code{code:02d}", per_volt[code] * FREF * 1e6)


if __name__ == "__main__":
    main()
