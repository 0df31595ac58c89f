* Behavioural divide-by-16 and divide-by-32 for the settling run
*
* Both outputs rise a time latency after the rising zero crossing of vco_p - vco_n that
* clocks them, and div rises with every other div16 edge. The transistor chain's div16
* leads its div by one flop delay, which this model leaves out. The slicer sees the
* crossing at the simulator's own time points, so each edge can be up to one time step late.
*
* Checked once at tt against the transistor divider, both on one 3.264 GHz tank-like sine
* at 200 steps a cycle with 30 fF on each output and latency=739p (the latency_ps of
* benches/divider.py then): every div period held 32 tank cycles and every div16 period 16,
* the model's div rose 741 ps after its clocking crossing, and its div edges sat 7 to
* 10 ps ahead of the transistor divider's modulo one tank period.
.subckt divider_behav vdd vss vco_p vco_n div16 div params: latency=400p
.param ramp=50p
.param logic_delay={max(latency - 1p - ramp / 2, 1p)}

* tank zero crossing
Atank [%vd(vco_p vco_n)] [clock] tank_slicer
.model tank_slicer adc_bridge(in_low=-1m in_high=1m rise_delay=1p fall_delay=1p)

* counters, their delay sets the latency
Adiv16 clock count16 by16
Adiv clock count32 by32
.model by16 d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay={logic_delay} fall_delay={logic_delay})
.model by32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay={logic_delay} fall_delay={logic_delay})

* outputs at the supply's levels
Aout [count16 count32] [unit16 unit32] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise={ramp} t_fall={ramp})
Bdiv16 drive16 vss V = v(unit16) * (v(vdd) - v(vss))
Bdiv drive32 vss V = v(unit32) * (v(vdd) - v(vss))
R16 drive16 div16 50
R32 drive32 div 50
.ends divider_behav
