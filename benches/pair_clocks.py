#!/usr/bin/env python3
"""Clock edges that ref_buffer and pulse_gen deliver to the sampler pair, for the pair bench's sources."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import spicerun  # noqa: E402
from spicerun import SpiceError  # noqa: E402
from pair import TANK  # noqa: E402
from sampler import switch_threshold  # noqa: E402
from diasp import waveform  # noqa: E402

NAME = "pair_clocks"
CELLS = ["bias", "ref_buffer", "pulse_gen", "sspd", "ss_pump", "phase_comp", "loop_filter"]
TREF = 10e-9
REF_DELAY = 2e-9
CYCLE = 2

# pw code that the trim picks in the loop bench at 100 MHz (clean-clone CI at fc852bc)
CODE = {"tt": 9, "ss": 5, "ff": 13}

LINES = ("samp", "sampb", "ref_clk", "gateb", "gate")


def deck(folder):
    supply = spicerun.vdd()
    corner = spicerun.corner()
    common = TANK[corner][1]
    codes = "".join(f"VPW{bit} pw{bit} 0 {supply * ((CODE[corner] >> bit) & 1)}\n" for bit in range(4))
    ramp = 300e-12 / 0.8
    return f"""* {NAME}, code {CODE[corner]}
{spicerun.includes(CELLS, folder)}
.option method=trap
VDD vdd 0 {supply}
VEN en 0 {supply}
VSSEN ss_en 0 {supply}
VCAL cal 0 0
{codes}XBIAS vdd 0 en nbias pbias bias

* reference, 50 ohm source with 300 ps edges into the 1 pF pad
VREF refsrc 0 PULSE(0 {supply} {REF_DELAY:.6g} {ramp:.6g} {ramp:.6g} {TREF / 2 - ramp:.6g} {TREF:.6g})
RREF refsrc refin 50
CPAD refin 0 1p
XREF vdd 0 refin samp sampb ref_clk ref_buffer
XLP lref_in ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN lref_in ref_clk 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CWREF ref_clk 0 15f

* the pair and the comparator as loads, the tank parked at its common mode
VTP vco_p 0 {common}
VTN vco_n 0 {common}
XSSPD vdd 0 vco_p vco_n samp sampb hold_p hold_n sspd
XPULSE vdd 0 ref_clk pw0 pw1 pw2 pw3 cal gate gateb ring_div pulse_gen
XLPR lring_in ring_div vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNR lring_in ring_div 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPUMP vdd 0 hold_p hold_n gate gateb ss_en vctrl nbias pbias ss_pump
XCOMP vdd 0 hold_p hold_n ref_clk phase_ok phase_comp
XFILTER vctrl 0 loop_filter
.ic v(vctrl)=0.85 v(xfilter.zero)=0.85

.control
set wr_singlescale
set wr_vecnames
tran 1p {REF_DELAY + (CYCLE + 1) * TREF:.6g} 0 1p
{spicerun.stats_lines()}wrdata clocks.txt v(samp) v(sampb) v(ref_clk) v(gateb) v(gate) v(xsspd.boost)
.endc
.end
"""


def main():
    folder = spicerun.workdir(NAME)
    corner = spicerun.corner()
    supply = spicerun.vdd()
    spicerun.run(deck(folder), NAME, folder)
    data = spicerun.read_wrdata(folder / "clocks.txt")

    # one reference cycle, from just before samp falls to just before it falls again
    t = data["time"]
    first = REF_DELAY + CYCLE * TREF
    cycle = (t > first - 0.5e-9) & (t < first + TREF - 0.5e-9)
    t = t[cycle]
    falls = waveform.crossings(t, data["v(samp)"][cycle], supply / 2, rising=False)
    if falls.size != 1:
        raise SpiceError(f"{falls.size} falls of samp in the cycle")
    common = TANK[corner][1]
    instants = waveform.sampling_instants(t, data["v(xsspd.boost)"][cycle], common + switch_threshold(folder, common),
                                          falling=True)
    if instants.size != 1:
        raise SpiceError(f"{instants.size} sampling instants in the cycle")

    rows = []
    for line in LINES:
        trace = data[f"v({line})"][cycle]
        transitions = []
        for rising in (True, False):
            middles = waveform.crossings(t, trace, supply / 2, rising)
            edges = waveform.transition_times(t, trace, 0.1 * supply, 0.9 * supply, rising)
            if middles.size != 1 or edges.size != 1:
                raise SpiceError(f"{line}: {middles.size} crossings and {edges.size} whole edges "
                                 f"{'up' if rising else 'down'} in the cycle")
            transitions.append((round((middles[0] - falls[0]) * 1e12), round(edges[0] * 1e12), int(rising)))
        transitions.sort()
        rows.append(f'"{line}": ({transitions[0]}, {transitions[1]})')
    print(f"# {corner}, pw code {CODE[corner]}; sampling instant {(instants[0] - falls[0]) * 1e12:.0f} ps "
          f"after samp's 50 % crossing")
    print(f'"{corner}": {{' + ",\n       ".join(rows) + "},")


if __name__ == "__main__":
    main()
