#!/usr/bin/env python3
"""Oscillator bench: every bank code at both ends of the control window and ramped across it, on real loads."""
import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import tuning  # noqa: E402

NAME = "vco"
CELLS = ["coil", "vco_core", "vco_varactor", "vco_bank", "bias",
         "div_cml2", "cml2cmos", "sspd", "peak_det"]
CODES = range(16)
WINDOW = (0.35, 1.35)
F_CENTRE = 3.2e9

# Every run starts from its own operating point with vctrl at one end of the window. A code
# switched in a running oscillator settles slowly, because the off nodes of the bank move
# through 50 kohm: at tt, code 0 switched to 8 was still 12 MHz off 37 ns later. After the
# start the varactor gates settle with a time constant near 10 ns. Against 60 ns holds at tt,
# the 18 ns held ends of codes 0, 7 and 15 read 5.1, 3.0 and 1.8 MHz low, about twice the
# drift the bench logs, and alike within 0.3 MHz at both ends of a code.
# 4.5 ps keeps 50 steps a cycle up to 4.4 GHz, clear of the fastest code (3.58 GHz at tt -40 C 1.71 V).
STEP = 4.5e-12
SETTLE = 18e-9
RAMP_TIME = 4e-9
CYCLES = 10
MIN_STEPS = 50

START = {"up": WINDOW[0], "down": WINDOW[1]}


def code_bits(code, supply):
    return [supply if code >> bit & 1 else 0.0 for bit in range(4)]


def deck(folder, supply, direction, codes=CODES):
    begin = START[direction]
    end = WINDOW[1] if direction == "up" else WINDOW[0]
    stop = SETTLE + RAMP_TIME
    runs = []
    for code in codes:
        alters = "".join(f"alter vband{bit} dc = {value:g}\n" for bit, value in enumerate(code_bits(code, supply)))
        runs.append(f"""{alters}tran {STEP} {stop} 0 {STEP}
let vdiff = v(vco_p) - v(vco_n)
let vcm = 0.5 * (v(vco_p) + v(vco_n))
let iosc = -i(Vosc)
wrdata {direction}{code}.dat vdiff vcm v(vctrl) iosc
destroy all
""")
    return f"""* vco bench, every code from vctrl = {begin} V
{spicerun.includes(CELLS, folder, levels=["vco"])}
.option method=trap

* supplies, the oscillator level on its own source
Vosc vdd_osc 0 {supply}
Vload vdd 0 {supply}
Ven en 0 {supply}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0

* control held at one end, then ramped to the other
Vctrl vctrl 0 pwl(0 {begin} {SETTLE} {begin} {stop} {end})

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

* start-up kick, 2 mA across the tank for 0.2 ns
Ikick vco_n vco_p pulse(0 2m 0 20p 20p 200p 1)
* tail filter bypassed at the start, as for the first microsecond after en rises in the product
{spicerun.tail_timer_reset('xvco.xcore.delay', supply)}
.save v(vco_p) v(vco_n) v(vctrl) i(Vosc)

.control
set wr_singlescale
set wr_vecnames
{"".join(runs)}{spicerun.stats_lines()}.endc
.end
"""


def simulate(folder, text, direction):
    spicerun.run(text, direction, folder)
    return {code: spicerun.read_wrdata(folder / f"{direction}{code}.dat") for code in CODES}


def run_folder(folder, direction):
    path = folder / direction
    path.mkdir(exist_ok=True)
    return path


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()

    # The two decks run side by side, each in its own folder with its own header and init file
    folders = {direction: run_folder(folder, direction) for direction in START}
    decks = {direction: deck(folders[direction], supply, direction) for direction in START}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {direction: pool.submit(simulate, folders[direction], decks[direction], direction)
                for direction in START}
        records = {direction: job.result() for direction, job in jobs.items()}
    result = tuning.bench_figures(records["up"], records["down"], SETTLE, CYCLES, MIN_STEPS, *WINDOW, F_CENTRE)
    for line in result.lines:
        print(f"# {line}")

    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "f_hz", "ramp"])
        writer.writerows((code, f"{v:.5f}", f"{f:.6e}", ramp) for code, v, f, ramp in result.rows)

    cpu_s = sum(usage.ru_utime + usage.ru_stime
                for usage in map(resource.getrusage, (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)))
    steps = sum(record["time"].size for runs in records.values() for record in runs.values())
    print(f"# {2 * len(CODES)} runs of {(SETTLE + RAMP_TIME) * 1e9:g} ns, {steps} time steps, "
          f"{cpu_s:.1f} CPU s in this bench and its ngspice runs")
    for name, value in result.figures.items():
        spicerun.figure(name, value)
    spicerun.figure("cpu_s", cpu_s)
    spicerun.figure("tran_steps", steps)


if __name__ == "__main__":
    main()
