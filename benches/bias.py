#!/usr/bin/env python3
"""Bias bench: mirror currents from nbias and pbias, and start-up from en."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp.waveform import crossings  # noqa: E402

NAME = "bias"
EN_DELAY = 20e-9
STOP = 1.0e-6


def deck(folder, supply):
    return f"""* bias bench
{spicerun.includes(["bias"], folder)}
.option method=trap
Vsupply vdd 0 {supply}
Ven en 0 pulse(0 {supply} {EN_DELAY} 375p 375p 1 2)
Xbias vdd 0 en nbias pbias bias

* unit mirrors at half supply
Vnsense nd 0 {supply / 2}
XMNU nd nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpsense pd 0 {supply / 2}
XMPU pd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* fan-out, thirty units on each line and an oscillator tail diode of 0.4 mA
XMNF nf nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=30 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vnf nf 0 0.6
XMPF pf pbias vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
Vpf pf 0 1.0
XMTM tail nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP tail tail vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cline1 nbias 0 300f
Cline2 pbias 0 300f

.control
set wr_singlescale
set wr_vecnames
tran 0.2n {STOP}
{spicerun.stats_lines()}let in = -i(Vnsense)
let ip = i(Vpsense)
let isupply = -i(Vsupply)
wrdata bias.dat in ip isupply v(en)
.endc
.end
"""


def settle_time(t, value, final, tolerance=0.01):
    """First time after which value stays within tolerance of final."""
    outside = np.flatnonzero(np.abs(value - final) > tolerance * abs(final))
    if outside.size == 0:
        return t[0]
    if outside[-1] == t.size - 1:
        raise spicerun.SpiceError("never settles")
    return t[outside[-1] + 1]


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()
    spicerun.run(deck(folder, supply), NAME, folder)
    wave = spicerun.read_wrdata(folder / "bias.dat")
    t = wave["time"]

    en_edge = crossings(t, wave["v(en)"], supply / 2, rising=True)
    if en_edge.size != 1:
        raise spicerun.SpiceError(f"{en_edge.size} en edges")
    before = t < en_edge[0]
    if np.max(np.abs(wave["in"][before])) > 1e-8 or np.max(np.abs(wave["ip"][before])) > 1e-8:
        raise spicerun.SpiceError("mirror current while en is low")
    tail = t > STOP - 50e-9
    i_n = np.mean(wave["in"][tail])
    i_p = np.mean(wave["ip"][tail])
    t_n = settle_time(t, wave["in"], i_n)
    t_p = settle_time(t, wave["ip"], i_p)

    spicerun.figure("i_ref_ua", i_n * 1e6)
    spicerun.figure("i_ref_p_ua", i_p * 1e6)
    spicerun.figure("i_off_na", max(np.max(np.abs(wave["in"][before])), np.max(np.abs(wave["ip"][before]))) * 1e9)
    spicerun.figure("startup_ns", (max(t_n, t_p) - en_edge[0]) * 1e9)


if __name__ == "__main__":
    main()
