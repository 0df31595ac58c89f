#!/usr/bin/env python3
"""Helper loop bench: fll_pfd and fll_pump into the loop filter, plus pump, filter and preset checks."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import fll_gate  # noqa: E402
from diasp.waveform import crossings  # noqa: E402

NAME = "fll"
CELLS = ["bias", "fll_pfd", "fll_pump", "loop_filter", "vctrl_preset"]
PERIOD = 10e-9
REF_START = 2e-9
EDGE = 300e-12
VCTRL_START = 0.85

# per-cycle div offsets from the replica delay, ps; None holds fll_en low with div 300 ps late
SWEEP_OFFSETS = [-400, -360, -300, -260, -230, -200, -170, -140, -120, -105, -90, -70, -40, 0,
                 40, 70, 90, 105, 120, 140, 170, 200, 230, 260, 300, 360, 400]
OFFSETS = [None, None, 0, 0, 0] + SWEEP_OFFSETS + [None, 0, 0]
SWEEP = slice(5, 5 + len(SWEEP_OFFSETS))
CLEAR = 5 + len(SWEEP_OFFSETS)
# The sequencer's flop changes fll_en just after a rising ref_clk, so the gate run moves each fll_en
# step to 0.5 ns after its ref edge. fll_en rises after edge 2 and falls after edge 4, so only edges
# 3 and 4 reach the core.
GATE_OFFSETS = [None, None, 0, 0, None, None]
GATE_PASSED = [3, 4]
GATE_SHIFT = REF_START + 0.5e-9

def pwl_clock(rising, supply, width=PERIOD / 2):
    points = [(0.0, 0.0)]
    for t in rising:
        points += [(t - EDGE / 1.6, 0.0), (t + EDGE / 1.6, supply),
                   (t + width - EDGE / 1.6, supply), (t + width + EDGE / 1.6, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def pwl_level(levels, supply, shift=0.0):
    points = [(0.0, supply * levels[0])]
    for k, level in enumerate(levels[1:], start=1):
        t = k * PERIOD + shift
        points += [(t - 0.2e-9, supply * levels[k - 1]), (t, supply * level)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def source_edges(offsets, replica):
    """Rising edges of the ref_clk and div sources, div at replica + offset (300 ps while fll_en is low)."""
    ref_rise = [REF_START + k * PERIOD for k in range(len(offsets))]
    div_rise = [t + replica + (300 if offset is None else offset) * 1e-12 for t, offset in zip(ref_rise, offsets)]
    return ref_rise, div_rise


def pfd_deck(folder, supply, offsets, replica, title, saved, enable_shift=0.0):
    """fll_pfd and fll_pump into the filter, one ref_clk edge a cycle and div at replica + offset."""
    ref_rise, div_rise = source_edges(offsets, replica)
    enable = [0 if offset is None else 1 for offset in offsets]
    stop = len(offsets) * PERIOD
    return f"""* {title}
{spicerun.includes(CELLS, folder)}
.option method=trap
Vsupply vdd 0 {supply}
Vbias_en en 0 {supply}
Xbias vdd 0 en nbias pbias bias
Vref ref_clks 0 {pwl_clock(ref_rise, supply)}
Vdiv divs 0 {pwl_clock(div_rise, supply)}
Ven fll_ens 0 {pwl_level(enable, supply, enable_shift)}
{spicerun.buffered("R", "ref_clk")}{spicerun.buffered("D", "div")}{spicerun.buffered("E", "fll_en")}
Xpfd vdd 0 ref_clk div fll_en up upb dn dnb fll_act fll_pfd
Xpump vdd 0 up upb dn dnb fll_en pump_out nbias pbias fll_pump
Vsense pump_out vctrl 0
Xfilter vctrl 0 loop_filter
XMLP act_load fll_act vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN act_load fll_act 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ic v(vctrl)={VCTRL_START} v(xfilter.zero)={VCTRL_START}

.control
set wr_singlescale
set wr_vecnames
tran 2p {stop:.6e} 0 10p
{spicerun.stats_lines()}let ipump = i(Vsense)
wrdata {title.replace(" ", "_")}.dat {saved}
.endc
.end
"""


def pump_deck(folder, supply):
    """Static up, down and idle currents against a forced vctrl."""
    return f"""* helper pump static currents
{spicerun.includes(CELLS, folder)}
.option method=trap
Vsupply vdd 0 {supply}
Vbias_en en 0 {supply}
Xbias vdd 0 en nbias pbias bias
Vup ups 0 0
Vupb upbs 0 {supply}
Vdn dns 0 0
Vdnb dnbs 0 {supply}
Ven fll_ens 0 {supply}
{spicerun.buffered("U", "up")}{spicerun.buffered("V", "upb")}{spicerun.buffered("W", "dn")}{spicerun.buffered("X", "dnb")}{spicerun.buffered("E", "fll_en")}
Xpump vdd 0 up upb dn dnb fll_en vctrl nbias pbias fll_pump
Vctrl vctrl 0 0.85

.control
set wr_singlescale
set wr_vecnames
dc Vctrl 0.35 1.35 0.05
let current = -i(Vctrl)
wrdata fll_pump_idle.dat current
alter Vup dc={supply}
alter Vupb dc=0
dc Vctrl 0.35 1.35 0.05
let current = -i(Vctrl)
wrdata fll_pump_up.dat current
alter Vup dc=0
alter Vupb dc={supply}
alter Vdn dc={supply}
alter Vdnb dc=0
dc Vctrl 0.35 1.35 0.05
let current = -i(Vctrl)
wrdata fll_pump_dn.dat current
alter Ven dc=0
dc Vctrl 0.35 1.35 0.05
let current = -i(Vctrl)
wrdata fll_pump_off.dat current
{spicerun.stats_lines()}.endc
.end
"""


def passive_deck(folder, supply):
    """Filter admittance and the preset settling from 0 V."""
    return f"""* loop filter and preset
{spicerun.includes(CELLS, folder)}
.option method=trap
Vsupply vdd 0 {supply}
Vpreset presets 0 pwl(0 0 10n 0 10.3n {supply})
{spicerun.buffered("P", "preset")}
Xpreset vdd 0 preset vctrl vctrl_preset
Xfilter vctrl 0 loop_filter
Xfilter_ac probe 0 loop_filter
Vprobe probe 0 dc 0 ac 1
.ic v(vctrl)=0 v(xfilter.zero)=0

.control
set wr_singlescale
set wr_vecnames
ac dec 1 1k 1g
let yprobe = -i(Vprobe)
let g_hf = real(yprobe[6])
let c_hf = imag(yprobe[6]) / (2 * pi * 1e9)
let c_lf = imag(yprobe[0]) / (2 * pi * 1e3)
print g_hf c_hf c_lf
tran 1n 6u 0 2n uic
{spicerun.stats_lines()}wrdata fll_preset.dat v(vctrl) v(preset)
.endc
.end
"""


def charge_per_cycle(t, current, starts):
    charges = []
    for start in starts:
        window = (t >= start - 1e-9) & (t < start + PERIOD - 1e-9)
        charges.append(np.trapezoid(current[window], t[window]))
    return np.array(charges)


def line_root(x, y):
    """x-intercept and slope of the least-squares line through (x, y)."""
    slope, offset = np.polyfit(x, y, 1)
    return -offset / slope, slope


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()

    # replica delay, from ref_clk and div to the core inputs, with fll_en stepped as the sequencer does
    spicerun.run(pfd_deck(folder, supply, GATE_OFFSETS, 0.0, "fll replica", "v(ref_clk) v(div) v(xpfd.refn) v(xpfd.divn)",
                          enable_shift=GATE_SHIFT), "fll_replica", folder)
    wave = spicerun.read_wrdata(folder / "fll_replica.dat")
    t = wave["time"]
    edges = {node: crossings(t, wave[f"v({node})"], supply / 2, rising=node in ("ref_clk", "div"))
             for node in ("ref_clk", "div", "xpfd.refn", "xpfd.divn")}
    if any(edges[node].size != len(GATE_OFFSETS) for node in ("ref_clk", "div", "xpfd.divn")):
        raise spicerun.SpiceError("replica run is missing ref, div or div core edges")
    try:
        ref_delays = fll_gate.gated_delays(edges["ref_clk"], edges["xpfd.refn"], GATE_PASSED)
    except ValueError as error:
        raise spicerun.SpiceError(f"replica gate: {error}") from error
    div_delays = (edges["xpfd.divn"] - edges["div"])[GATE_PASSED]
    replica = np.mean(ref_delays - div_delays)
    shift = fll_gate.first_edge_shift(ref_delays)
    spicerun.figure("replica_ps", replica * 1e12)
    spicerun.figure("replica_first_edge_ps", shift * 1e12)

    # The bench's buffers drive ref_clk and div into unequal loads, so the sweep's sources are moved
    # by the difference, and each skew lands at replica + offset on the nodes.
    ref_source, div_source = source_edges(GATE_OFFSETS, 0.0)
    try:
        lag = fll_gate.node_lag(ref_source, edges["ref_clk"]) - fll_gate.node_lag(div_source, edges["div"])
    except ValueError as error:
        raise spicerun.SpiceError(f"replica run: {error}") from error
    print(f"# ref_clk lags div by {lag * 1e12:.2f} ps from source to node")

    # dead zone, gain and activity flag
    spicerun.run(pfd_deck(folder, supply, OFFSETS, replica + lag, "fll sweep",
                          "ipump v(ref_clk) v(div) v(fll_en) v(fll_act) v(up) v(dn)"), "fll_sweep", folder)
    wave = spicerun.read_wrdata(folder / "fll_sweep.dat")
    t = wave["time"]
    ref_edges = crossings(t, wave["v(ref_clk)"], supply / 2, rising=True)
    div_edges = crossings(t, wave["v(div)"], supply / 2, rising=True)
    if ref_edges.size != len(OFFSETS) or div_edges.size != len(OFFSETS):
        raise spicerun.SpiceError(f"{ref_edges.size} ref and {div_edges.size} div edges, {len(OFFSETS)} expected")
    skew = (div_edges - ref_edges) * 1e12
    charge = charge_per_cycle(t, wave["ipump"], ref_edges) * 1e15
    for k, offset in enumerate(OFFSETS):
        print(f"# cycle {k}: div - ref {skew[k]:.1f} ps, fll_en {'low' if offset is None else 'high'}, charge {charge[k]:.2f} fC")

    # Fit only well outside the zone, because runt pulses at its edges fall below the line.
    sweep_skew, sweep_charge = skew[SWEEP], charge[SWEEP]
    full = np.max(np.abs(sweep_charge))
    late = (sweep_skew > sweep_skew.mean()) & (sweep_charge > 0.2 * full)
    early = (sweep_skew < sweep_skew.mean()) & (sweep_charge < -0.2 * full)
    if late.sum() < 3 or early.sum() < 3:
        raise spicerun.SpiceError(f"{late.sum()} late and {early.sum()} early cycles pump, 3 each needed for the fit")
    edge_high, slope_up = line_root(sweep_skew[late], sweep_charge[late])
    edge_low, slope_dn = line_root(sweep_skew[early], sweep_charge[early])
    centre = 0.5 * (edge_high + edge_low)
    quiet = np.abs(sweep_skew - centre) < 0.8 * 0.5 * (edge_high - edge_low)
    leak = np.max(np.abs(sweep_charge[quiet])) if quiet.any() else np.nan

    # first skew each side that pumps more than 2 fC
    pumping = np.abs(sweep_charge) > 2.0
    above, below = pumping & (sweep_skew > replica * 1e12), pumping & (sweep_skew < replica * 1e12)
    onset_high = np.min(sweep_skew[above]) if above.any() else np.nan
    onset_low = np.max(sweep_skew[below]) if below.any() else np.nan

    # activity flag
    act = wave["v(fll_act)"]
    enable = wave["v(fll_en)"]
    at = lambda time: np.interp(time, t, act)  # noqa: E731
    held_off = all(abs(charge[k]) < 2.0 and at(ref_edges[k] + PERIOD - 1.5e-9) < 0.2 * supply
                   for k, offset in enumerate(OFFSETS) if offset is None)
    quiet_start = at(ref_edges[SWEEP.start] - 1e-9) < 0.2 * supply
    set_after = at(ref_edges[SWEEP.start] + 3e-9) > 0.8 * supply
    sticky = all(at(ref_edges[k] + 5e-9) > 0.8 * supply for k in range(SWEEP.start, SWEEP.stop))
    cleared = at(ref_edges[CLEAR] + 8e-9) < 0.2 * supply and at(t[-1]) < 0.2 * supply
    if np.min(enable[t > ref_edges[CLEAR + 1]]) < 0.8 * supply:
        raise spicerun.SpiceError("fll_en did not return high")
    flag_ok = held_off and quiet_start and set_after and sticky and cleared
    print(f"# fll_act: held off {held_off}, quiet in dead zone {quiet_start}, set by pulse {set_after}, "
          f"sticky {sticky}, cleared and quiet after {cleared}")

    # half-widths about the point where div meets the replicated reference
    spicerun.figure("deadzone_ps_low", replica * 1e12 - edge_low)
    spicerun.figure("deadzone_ps_high", edge_high - replica * 1e12)
    spicerun.figure("deadzone_centre_ps", centre)
    spicerun.figure("i_up_ua", slope_up * 1e3)
    spicerun.figure("i_dn_ua", slope_dn * 1e3)
    spicerun.figure("deadzone_leak_fc", leak)
    spicerun.figure("onset_ps_low", replica * 1e12 - onset_low)
    spicerun.figure("onset_ps_high", onset_high - replica * 1e12)
    spicerun.figure("fll_act_ok", 1.0 if flag_ok else 0.0)

    # static pump currents
    spicerun.run(pump_deck(folder, supply), "fll_pump", folder)
    pump = {case: spicerun.read_wrdata(folder / f"fll_pump_{case}.dat") for case in ("idle", "up", "dn", "off")}
    vctrl = pump["up"]["v-sweep"]
    i_up, i_dn = -pump["up"]["current"], pump["dn"]["current"]
    if np.min(i_up) <= 0 or np.min(i_dn) <= 0:
        raise spicerun.SpiceError("pump current of the wrong sign")
    mismatch = np.max(np.abs(i_up - i_dn) / (0.5 * (i_up + i_dn)))
    spicerun.figure("i_up_dc_ua", np.interp(0.85, vctrl, i_up) * 1e6)
    spicerun.figure("i_dn_dc_ua", np.interp(0.85, vctrl, i_dn) * 1e6)
    spicerun.figure("pump_mismatch_pct", mismatch * 100)
    spicerun.figure("pump_idle_na", np.max(np.abs(pump["idle"]["current"])) * 1e9)
    spicerun.figure("pump_disabled_na", np.max(np.abs(pump["off"]["current"])) * 1e9)

    # filter and preset
    log = spicerun.run(passive_deck(folder, supply), "fll_passive", folder)
    g_hf, c_hf, c_lf = (spicerun.printed(log, name) for name in ("g_hf", "c_hf", "c_lf"))
    spicerun.figure("filter_r_kohm", 1e-3 / g_hf)
    spicerun.figure("filter_c1_pf", (c_lf - c_hf) * 1e12)
    spicerun.figure("filter_c2_pf", c_hf * 1e12)
    preset = spicerun.read_wrdata(folder / "fll_preset.dat")
    on = crossings(preset["time"], preset["v(preset)"], supply / 2, rising=True)
    if on.size != 1:
        raise spicerun.SpiceError("preset edge missing")
    final = preset["v(vctrl)"][-1]
    spicerun.figure("preset_final_v", final)
    for label, delay in (("500ns", 0.5e-6), ("1500ns", 1.5e-6)):
        value = np.interp(on[0] + delay, preset["time"], preset["v(vctrl)"])
        spicerun.figure(f"preset_error_mv_{label}", (0.85 - value) * 1e3)


if __name__ == "__main__":
    main()
