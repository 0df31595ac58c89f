#!/usr/bin/env python3
"""Oscillator bench: every bank code at both ends of the control window and ramped across it, on real loads."""
import csv
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import settle as st  # noqa: E402
from diasp import spicelog, tankstart, tuning  # noqa: E402

NAME = "vco"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias",
         "div_cml2", "cml2cmos", "sspd", "peak_det"]
CODES = range(16)
WINDOW = (0.35, 1.35)
F_CENTRE = 3.2e9

# Each code starts afresh at each end of the control window. A code switched in a running
# oscillator settles slowly, because the off nodes of the bank move through 50 kohm, and so does a
# vctrl step, because it moves the varactor gates, which settle through 5 kohm.
# 4.5 ps keeps 50 steps a cycle up to 4.4 GHz, clear of the fastest code (3.58 GHz at tt -40 C 1.71 V).
STEP = 4.5e-12
RAMP_TIME = 4e-9
CYCLES = 10
MIN_STEPS = 50

# Started from its operating point, the oscillator reaches its amplitude in 3 ns, but the tank
# common mode and the tail then move the varactor gates' coupling capacitors and the tail gate,
# and the frequency still rises 2 MHz in 3 ns after 18 ns (tt, code 8). So one run, code 8 from
# rest at the low end, is held until those nodes are near their settled values. Every other run
# starts its tank common mode and tail at the values its neighbour settled to, with a kick to the
# neighbour's amplitude, and the high end starts from code 8 at the low end. After 8 ns at tt the
# frequency then moves under 0.2 MHz between the halves of the held cycles. What remains comes
# from the varactor gates and taps settling through their resistors: code 1 at the low end reads
# 0.5 MHz above where it is 30 ns after its start, against 6.2 MHz below for a start from rest
# held 18 ns.
CALIBRATION_CODE = 8
CALIBRATION_HOLD = 20e-9
SETTLE = 8e-9
# settled: under 0.25 MHz and 1 % between the halves of the held cycles
STEADY = (0.25e6, 0.01)
TAIL = "xvco.xcore.tail"
COLUMNS = ["vdiff", "vcm", "v(vctrl)", "iosc", f"v({TAIL})"]

ENDS = {"up": WINDOW[0], "down": WINDOW[1]}


def code_bits(code, supply):
    return [supply if code >> bit & 1 else 0.0 for bit in range(4)]


def coil_inductance(folder):
    """Differential inductance of the coil in the netlist the bench simulates."""
    for path in spicerun.cells(["coil"], folder):
        found = re.search(r"^\.subckt\s+coil\b.*?^\.ends", Path(path).read_text(), re.S | re.M | re.I)
        if found:
            return st.inductance(found.group(0))
    raise spicerun.SpiceError("no coil subcircuit in the netlist")


def circuit(folder, supply, direction, hold, bands, start):
    """The oscillator and its loads, vctrl held at one end of the window until HOLD and then ramped."""
    begin = ENDS[direction]
    end = WINDOW[1] if direction == "up" else WINDOW[0]
    return f"""* vco bench, vctrl from {begin} V
{spicerun.includes(CELLS, folder, levels=["vco"])}
.option method=trap

* supplies, the oscillator level on its own source
Vosc vdd_osc 0 {supply}
Vload vdd 0 {supply}
Ven en 0 {supply}
{bands}
* control held at one end, then ramped to the other
Vctrl vctrl 0 pwl(0 {begin} {hold} {begin} {hold + RAMP_TIME} {end})

Xbias vdd 0 en nbias pbias bias
Xvco vdd_osc 0 vco_p vco_n vctrl band0 band1 band2 band3 nbias en vco

* divider input stage and its converter, TSPC clock input as an inverter stand-in
Xdiv vdd 0 vco_p vco_n half_p half_n nbias div_cml2
Xconv vdd 0 half_p half_n half nbias cml2cmos
XMTP half_b half vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTN half_b half 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Chalf half_b 0 2f

* output buffers into the ADC sampler, 200 fF and 100 um of wire each
Xoutp vdd 0 vco_p vco_n outp nbias cml2cmos
Xoutn vdd 0 vco_n vco_p outn nbias cml2cmos
Coutp outp 0 215f
Coutn outn 0 215f

* The sampler is held tracking (samp high), so its dummy holds. The dummy tracks whenever
* the main switch holds, so this is the tank load at every point of the reference cycle.
Vsamp samp 0 {supply}
Vsampb sampb 0 0
Xsspd vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XMHP 0 hold_p 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN 0 hold_n 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* peak detector, comparator input as a gate stand-in
Xpeak vdd 0 vco_p vco_n amp nbias peak_det
XMAMP 0 amp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

{start}* tail filter bypassed at the start, as for the first microsecond after en rises in the product
{spicerun.tail_timer_reset('xvco.xcore.delay', supply)}
.save v(vco_p) v(vco_n) v(vctrl) i(Vosc) v({TAIL})
"""


def run_lines(stop, name):
    """Control lines of one run: the transient, its record and its cost."""
    return f"""tran {STEP} {stop} 0 {STEP}
let vdiff = v(vco_p) - v(vco_n)
let vcm = 0.5 * (v(vco_p) + v(vco_n))
let iosc = -i(Vosc)
wrdata {name}.dat {" ".join(COLUMNS)}
{spicerun.stats_lines()}"""


def rest_deck(folder, supply):
    """Code 8 at the low end from rest, with a small kick."""
    bands = "".join(f"Vband{bit} band{bit} 0 {value:g}\n"
                    for bit, value in enumerate(code_bits(CALIBRATION_CODE, supply)))
    start = "* start-up kick, 2 mA across the tank for 0.2 ns\nIkick vco_n vco_p pulse(0 2m 0 20p 20p 200p 1)\n"
    return (circuit(folder, supply, "up", CALIBRATION_HOLD, bands, start)
            + f"""
.control
set wr_singlescale
set wr_vecnames
{run_lines(CALIBRATION_HOLD, "calibration")}.endc
.end
""")


def chain_deck(folder, supply, direction):
    """The circuit with the bank code and the start as parameters that each run sets."""
    bands = "".join(f"Vband{bit} band{bit} 0 {{band{bit}}}\n" for bit in range(4))
    # Both tank nodes start at one voltage, so the coil carries no current at the start. The values
    # below only let the deck parse: every run sets all seven before its reset.
    start = ("* start near a neighbour's settled state: tank common mode, tail and a kick to its amplitude\n"
             ".param band0=0 band1=0 band2=0 band3=0 start_cm=0 start_tail=0 kick=0\n"
             + spicerun.tank_kick_param("vco_p", "vco_n", "kick")
             + f".ic v(vco_p)={{start_cm}} v(vco_n)={{start_cm}} v({TAIL})={{start_tail}}\n")
    return circuit(folder, supply, direction, SETTLE, bands, start) + ".end\n"


def start_parameters(code, start, supply, inductance):
    """The .param values of one run: its bank code, and the start from a neighbour's settled STATE."""
    charge = tankstart.kick_charge(inductance, start["frequency"], start["amplitude"])
    values = {f"band{bit}": value for bit, value in enumerate(code_bits(code, supply))}
    values.update(start_cm=start["vcm"], start_tail=start["tail"], kick=spicerun.kick_current(charge))
    return values


def settled_state(record, t_stop):
    state = tuning.held_state(record, t_stop, CYCLES, ["vcm", f"v({TAIL})"])
    return dict(state, tail=state[f"v({TAIL})"])


def calibration(folder, supply):
    """Code 8 from rest at the low end, held until the slow nodes are near their settled values."""
    spicerun.run(rest_deck(folder, supply), "calibration", folder)
    record = spicerun.read_wrdata(folder / "calibration.dat")
    state = settled_state(record, CALIBRATION_HOLD)
    print(f"# code {CALIBRATION_CODE} from rest after {CALIBRATION_HOLD * 1e9:g} ns: "
          f"{state['frequency'] / 1e9:.5f} GHz "
          f"moving {state['drift'] / 1e6:+.3f} MHz, {state['amplitude']:.4f} V, common mode {state['vcm']:.4f} V, "
          f"tail {state['tail']:.4f} V")
    return record, state


def end_chain(folder, supply, direction, inductance, first):
    """Every code at one end of the window, each started from its neighbour's settled state, and
    code 8 from FIRST, in one ngspice process."""
    session = spicerun.Session(chain_deck(folder, supply, direction), direction, folder)
    session.command("set wr_singlescale\nset wr_vecnames")
    records, states = {}, {}
    for codes in (range(CALIBRATION_CODE, -1, -1), range(CALIBRATION_CODE + 1, 16)):
        start = states.get(CALIBRATION_CODE, first)
        for code in codes:
            name = f"{direction}{code}"
            values = start_parameters(code, start, supply, inductance)
            text = session.command("".join(f"alterparam {key}={value:.6g}\n" for key, value in values.items())
                                   + "reset\n" + run_lines(SETTLE + RAMP_TIME, name))
            print(f"# {name}: cpu_s {spicelog.cpu_seconds(text)}, tran_steps {spicelog.time_points(text)}")
            records[code] = spicerun.read_wrdata(folder / f"{name}.dat")
            # fails unless the run settled before its ramp
            tuning.end_run(records[code], SETTLE, CYCLES, STEADY, MIN_STEPS)
            states[code] = start = settled_state(records[code], SETTLE)
    session.close()
    return records, states[CALIBRATION_CODE]


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()
    inductance = coil_inductance(folder)

    (folder / "calibration").mkdir(exist_ok=True)
    calibration_record, start = calibration(folder / "calibration", supply)
    records = {}
    for direction in ENDS:
        (folder / direction).mkdir(exist_ok=True)
        records[direction], start = end_chain(folder / direction, supply, direction, inductance, start)
    result = tuning.bench_figures(records["up"], records["down"], SETTLE, CYCLES, STEADY, MIN_STEPS, *WINDOW,
                                  F_CENTRE)
    for line in result.lines:
        print(f"# {line}")

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_hz", "ramp"])
        writer.writerows((code, f"{v:.5f}", f"{f:.6e}", ramp) for code, v, f, ramp in result.rows)

    cpu_s = sum(usage.ru_utime + usage.ru_stime
                for usage in map(resource.getrusage, (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)))
    steps = sum(record["time"].size for runs in records.values() for record in runs.values())
    steps += calibration_record["time"].size
    print(f"# {2 * len(CODES)} runs of {(SETTLE + RAMP_TIME) * 1e9:g} ns after one of "
          f"{CALIBRATION_HOLD * 1e9:g} ns from rest, {steps} time steps, "
          f"{cpu_s:.1f} CPU s in this bench and its ngspice runs")
    for name, value in result.figures.items():
        spicerun.figure(name, value)
    spicerun.figure("cpu_s", cpu_s)
    spicerun.figure("tran_steps", steps)


if __name__ == "__main__":
    main()
