// Oscillator of the phase-domain model: its phase ahead of 32 reference cycles, in cycles, from the
// chosen band's frequency error and Kvco at the preset point
`include "disciplines.vams"

module phase_oscillator_model(vctrl, error, kvco, on, preset, phase, rate);
    input vctrl, error, kvco, on, preset;
    output phase, rate;
    electrical vctrl, error, kvco, on, preset, phase, rate;

    // 32 times the reference frequency
    parameter real target = 3.2e9 from (0:inf);
    parameter real vpreset = 0.85;
    // the frequency is flat outside the control window
    parameter real vlow = 0.35;
    parameter real vhigh = 1.35;
    // frequency offset while preset is high, and the phase at the start
    parameter real search_offset = 0.0;
    parameter real phase0 = 0.0;

    real vc, excess;

    analog begin
        vc = min(max(V(vctrl), vlow), vhigh);
        excess = V(on) * (V(error) + target + V(kvco) * (vc - vpreset) + search_offset * V(preset)) - target;
        V(rate) <+ excess;
        // Under uic the idt of OpenVAF starts from zero whatever its initial condition, so the start
        // phase is added to the integral
        V(phase) <+ phase0 + idt(excess);
    end
endmodule
