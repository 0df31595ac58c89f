* Divide-by-16 and divide-by-32 from the fitted tank's phase
*
* Each output rises LATENCY after the tank's rising zero crossing that clocks it, with a
* tanh edge of about EDGE from 10 to 90%. The phase is the fitted tank's f0*t plus its
* excess phase node (cycles) plus PHASE0, so no edge waits for a sampled crossing.
.subckt divider_phase vdd vss excess div16 div params: f0=3.2e9 phase0=0 latency=0 edge=50p
.param twopi=6.283185307179586
.param sharp16={edge * twopi * f0 / 16 / 2.2}
.param sharp32={edge * twopi * f0 / 32 / 2.2}
Bdiv16 drive16 vss V = v(vdd, vss) * 0.5 * (1 + tanh(sin(twopi * (f0 * (time - latency) + v(excess) + phase0) / 16) / sharp16))
Bdiv drive32 vss V = v(vdd, vss) * 0.5 * (1 + tanh(sin(twopi * (f0 * (time - latency) + v(excess) + phase0) / 32) / sharp32))
R16 drive16 div16 50
R32 drive32 div 50
.ends divider_phase
