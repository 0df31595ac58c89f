#!/usr/bin/env python3
"""Bias bench: mirror currents from nbias and pbias, and start-up from en."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spicerun  # noqa: E402
from diasp import startup  # noqa: E402
from diasp import spicelog  # noqa: E402

NAME = "bias"
EN_DELAY = 20e-9
STOP = 2.0e-6
WINDOW = 50e-9
TOLERANCE = 0.01

# design point: 80 uA a line into eight units
UNIT_UA = 10.0

# Corners and temperatures put the unit current at 0.66 to 1.6 times its design value,
# and the stuck first cut at 0.05, so a current outside half to twice is a wrong state.
RUNNING_LOW = 0.5
RUNNING_HIGH = 2.0

OFF_LIMIT = 10e-9
KICK_FRACTION = 0.01

KICK = "@m.xbias.xms3.msky130_fd_pr__nfet_01v8[id]"
CORE = "@m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]"


def deck(folder, supply):
    return f"""* bias bench
{spicerun.includes(["bias"], folder)}
.option method=trap
Vsupply vdd 0 {supply}
Ven ens 0 pulse(0 {supply} {EN_DELAY} 375p 375p 1 2)
{spicerun.buffered("en", "en")}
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
save all {KICK} {CORE}
tran 0.2n {STOP}
{spicerun.stats_lines()}let in = -i(Vnsense)
let ip = i(Vpsense)
let isupply = -i(Vsupply)
let ikick = {KICK}
let icore = {CORE}
wrdata bias.dat in ip isupply ikick icore v(en)
.endc
.end
"""


def main():
    folder = spicerun.workdir(NAME)
    supply = spicerun.vdd()
    log = spicerun.run(deck(folder, supply), NAME, folder)
    wave = spicerun.read_wrdata(folder / "bias.dat")
    t = wave["time"]
    lines = {"in": wave["in"], "ip": wave["ip"]}

    try:
        edge = startup.enable_edge(t, wave["v(en)"], supply)
        if edge < EN_DELAY:
            raise ValueError(f"en rose at {edge:g} s, before its source")
        off = max(startup.off_current(t, current, EN_DELAY) for current in lines.values())
        if off > OFF_LIMIT:
            raise ValueError(f"mirror current of {off:g} A while en is low")
        finals = {name: startup.final_value(t, current, WINDOW) for name, current in lines.items()}
        startup.check_running(finals, UNIT_UA * 1e-6, RUNNING_LOW, RUNNING_HIGH)
        start = startup.startup_time(t, wave["v(en)"], lines, supply, WINDOW, TOLERANCE)
        kick = startup.final_value(t, wave["ikick"], WINDOW)
        core = startup.final_value(t, wave["icore"], WINDOW)
        startup.check_released(kick, core, KICK_FRACTION)
    except ValueError as error:
        raise spicerun.SpiceError(str(error)) from error

    spicerun.figure("i_ref_ua", finals["in"] * 1e6)
    spicerun.figure("i_ref_p_ua", finals["ip"] * 1e6)
    spicerun.figure("i_core_ua", core * 1e6)
    spicerun.figure("i_kick_na", kick * 1e9)
    spicerun.figure("i_off_na", off * 1e9)
    spicerun.figure("startup_ns", start * 1e9)
    spicerun.figure("cpu_s", spicelog.cpu_seconds(log))


if __name__ == "__main__":
    main()
