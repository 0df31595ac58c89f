// Behavioural LC oscillator, fitted to the transistor vco bench at one corner
`include "disciplines.vams"
`include "constants.vams"

module vco_behav(vco_p, vco_n, vctrl);
    inout vco_p, vco_n;
    input vctrl;
    electrical vco_p, vco_n, vctrl, core_p, core_n;

    // tuning curve around the preset point: f = f0 + kvco*(v - v0) + k2*(v - v0)^2
    parameter real f0 = 3.2e9;
    parameter real v0 = 0.85;
    parameter real kvco = 100e6;
    parameter real k2 = 0.0;
    // tank swing and source impedance seen by the loads
    parameter real amplitude = 0.5 from (0:inf);
    parameter real vcm = 0.8;
    parameter real rout = 50.0 from (0:inf);
    parameter real phase0 = 0.0;

    real dv, freq, phase;

    analog begin
        dv = V(vctrl) - v0;
        freq = f0 + kvco * dv + k2 * dv * dv;
        phase = `M_TWO_PI * (f0 * $abstime + idt(freq - f0, 0.0)) + phase0;
        V(core_p) <+ vcm + amplitude * sin(phase);
        V(core_n) <+ vcm - amplitude * sin(phase);
        I(vco_p, core_p) <+ V(vco_p, core_p) / rout;
        I(vco_n, core_n) <+ V(vco_n, core_n) / rout;
    end
endmodule
