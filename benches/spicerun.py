"""Run plain ngspice decks for the DIASP benches, under signoff or stand-alone."""
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from diasp import spicelog  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def pdk_combined():
    """The kit's combined model folder; PDK_ROOT must be set."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined"
    if not path.is_dir():
        raise SystemExit(f"no sky130A models under PDK_ROOT ({path})")
    return path


# name: process, vdd, temp, res/cap
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss": ("ss", 1.71, 125, "high"),
    "ff": ("ff", 1.89, -40, "low"),
}


def corner():
    """The corner signoff gave, or the one named by hand; there is no default."""
    name = os.environ.get("SIGNOFF_CORNER")
    if name not in CORNERS:
        raise SystemExit(f"SIGNOFF_CORNER must name a corner ({', '.join(CORNERS)}), got {name!r}")
    return name


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", CORNERS[corner()][1]))


def temp():
    return float(os.environ.get("SIGNOFF_TEMP", CORNERS[corner()][2]))


def workdir(name):
    """Signoff's run folder, or build/bench/NAME/CORNER when run by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "bench" / name / corner()
    path.mkdir(parents=True, exist_ok=True)
    return path


def _own_header(folder):
    process, _, _, rescap = CORNERS[corner()]
    rc = "res_typical__cap_typical" if rescap == "typical" else f"res_{rescap}__cap_{rescap}"
    res = "nom" if rescap == "typical" else rescap
    lines = [f"* {corner()} header written by spicerun",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"continuous/parameters_fet_{process}.spice",
                 f"continuous/parameters_res_{res}.spice",
                 f"continuous/parameters_cap_{res}.spice",
                 "continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                 "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                 f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rc}.spice", f"rescap/{rc}__lin.spice"):
        lines.append(f".include {pdk_combined() / part}")
    lines += [f".temp {temp():g}", f".param vdd={vdd():g}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header(folder):
    """The corner's model header: signoff's where it gave one."""
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    return _own_header(folder)


def cells(names, folder):
    """The leaf cells: signoff's netlist where it gave one, else circuits/NAME.spice."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return [Path(os.environ["SIGNOFF_NETLIST"])]
    return [ROOT / "circuits" / f"{name}.spice" for name in names]


def includes(names, folder, levels=()):
    """.include lines for the header, the leaf cells and the level files."""
    paths = [header(folder)] + cells(names, folder) + [ROOT / "circuits" / f"{lvl}.spice" for lvl in levels]
    return "\n".join(f".include {p}" for p in paths) + "\n"


# cells already reported as taken from circuits/, so each is reported once a run
_FROM_CIRCUITS = set()


def leaf_includes(names, folder, levels=()):
    """Header, the bench's netlist, and from circuits/ any of NAMES that the netlist lacks."""
    text = includes(names, folder, levels=levels)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
        for cell in names:
            if cell.lower() not in defined:
                if cell not in _FROM_CIRCUITS:
                    print(f"# {cell} is not in the bench's netlist, so circuits/{cell}.spice is included")
                    sys.stdout.flush()
                    _FROM_CIRCUITS.add(cell)
                text += f".include {ROOT / 'circuits' / f'{cell}.spice'}\n"
    return text


ERROR_LINE = spicelog.ERROR_LINE


class SpiceError(RuntimeError):
    pass


def run_environment(folder):
    """The environment of an ngspice run in FOLDER, with one thread a run where signoff has set none."""
    env = dict(os.environ)
    if not env.get("SPICE_USERINIT_DIR"):
        # written once, so that runs side by side in one folder never read it half written
        init = Path(folder) / ".spiceinit"
        text = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        if not init.exists() or init.read_text() != text:
            scratch = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
            scratch.write_text(text)
            scratch.replace(init)
    return env


def run(deck, name, folder):
    """Run DECK (text) in batch mode; return the log text. Fails on any ngspice error."""
    folder = Path(folder)
    path = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    path.write_text(deck)
    env = run_environment(folder)
    started = time.time()
    proc = subprocess.run(["ngspice", "-b", "-o", str(log), str(path)], cwd=folder, env=env,
                          stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          )
    text = log.read_text(errors="replace") if log.exists() else ""
    text += proc.stdout.decode(errors="replace")
    bad = spicelog.errors(text)
    if proc.returncode != 0 or bad:
        raise SpiceError(f"{path}: ngspice exit {proc.returncode}: " + "; ".join(bad[:5]))
    print(f"# {name}: cpu_s {_stat(spicelog.cpu_seconds, text)}, tran_steps {_stat(spicelog.time_points, text)}, "
          f"wall_s {time.time() - started:.1f}")
    return text


def _stat(reader, text):
    try:
        return reader(text)
    except ValueError:
        return "unknown"


def tail_timer_reset(node, supply):
    """vco_core's tail-filter timer held at zero through the operating point and let go at 1 ns.

    As just after en rises, the filter's bypass is closed and takes up the charge the tail gate
    gets when the oscillation starts. A bench switch rather than an .ic, because ngspice drops an
    .ic where the operating point falls back to its transient start (whole PLL and sampler at ff).
    """
    return (f"XMTIMER {node} timer_gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"Vtimer timer_gate 0 PULSE({supply} 0 1n 100p 100p 1 2)\n")


KICK_EDGE = 10e-12
KICK_WIDTH = 40e-12


def tank_kick(node_p, node_n, charge):
    """A start-up stimulus: a 60 ps current pulse from NODE_N to NODE_P that carries CHARGE across the tank.

    The pulse is short against a quarter of the oscillator period, so the tank swings at about
    CHARGE over its capacitance at once instead of growing from noise.
    """
    return (f"Ikick {node_n} {node_p} PULSE(0 {kick_current(charge):.6g} 0 {KICK_EDGE:.3g} {KICK_EDGE:.3g} "
            f"{KICK_WIDTH:.3g} 1)\n")


def kick_current(charge):
    """Peak current of the tank kick that carries CHARGE."""
    if not (np.isfinite(charge) and charge > 0):
        raise SpiceError(f"kick charge {charge!r} must be positive")
    return charge / (KICK_WIDTH + KICK_EDGE)


def tank_kick_param(node_p, node_n, param):
    """The tank kick with its peak current in the .param PARAM, for each run of a Session to set."""
    return (f"Ikick {node_n} {node_p} PULSE(0 {{{param}}} 0 {KICK_EDGE:.3g} {KICK_EDGE:.3g} "
            f"{KICK_WIDTH:.3g} 1)\n")


def stats_lines():
    """Control lines that log the CPU time and step count of the last analysis."""
    return "rusage time totiter traniter tranpoints\n"


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SpiceError(f"{path}: {data.shape} does not match {len(names)} columns")
    return {n: data[:, i] for i, n in enumerate(names)}


def figure(name, value, fmt="{:.6g}"):
    if value is None or not np.isfinite(value):
        raise SpiceError(f"figure {name} has no finite value")
    print(f"{name} = " + fmt.format(value))
    sys.stdout.flush()


BENCH_LOGIC = """
XMBP{0}1 {1}m {1}s vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN{0}1 {1}m {1}s 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP{0}2 {1} {1}m vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN{0}2 {1} {1}m 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
"""


def buffered(tag, node):
    """Two bench inverters from an ideal edge source on NODEs to NODE."""
    return BENCH_LOGIC.format(tag, node)


def printed(log, name):
    """The value an ngspice `print` wrote for NAME in LOG."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            return float(parts[1])
    raise SpiceError(f"{name} not printed")



class Session:
    """One ngspice process in pipe mode: the deck is parsed once, then each run is a set of commands.

    A run that changes the circuit's .param values must `reset` before its analysis, which costs a
    fraction of the models' parsing that a fresh process pays again."""

    def __init__(self, deck, name, folder):
        folder = Path(folder)
        path = folder / f"{name}.spice"
        path.write_text(deck)
        self.log = folder / f"{name}.log"
        self.log.write_text("")
        self.count = 0
        env = run_environment(folder)
        self.process = subprocess.Popen(["ngspice", "-p", str(path)], cwd=folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("")

    def command(self, lines):
        """Send LINES and return what ngspice printed for them. Fails on any ngspice error."""
        self.count += 1
        marker = f"end of command {self.count}"
        self.process.stdin.write(f"{lines}\necho {marker}\n")
        self.process.stdin.flush()
        text = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"{self.log}: ngspice ended with exit {self.process.wait()}")
            if line.strip() == marker:
                break
            text.append(line)
        text = "".join(text)
        with open(self.log, "a") as handle:
            handle.write(text)
        bad = spicelog.errors(text)
        if bad:
            raise SpiceError(f"{self.log}: " + "; ".join(bad[:5]))
        return text

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.close()
        self.process.stdout.read()
        if self.process.wait() != 0:
            raise SpiceError(f"{self.log}: ngspice exit {self.process.returncode}")
