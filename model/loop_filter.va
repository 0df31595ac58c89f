// Loop filter of the phase-domain model: R and C1 in series, C2 and the capacitance measured on vctrl beside them
`include "disciplines.vams"

module loop_filter_model(vctrl);
    inout vctrl;
    electrical vctrl, zero;

    parameter real r = 10e3 from (0:inf);
    parameter real c1 = 70.9e-12 from (0:inf);
    parameter real c2 = 2.2e-12 from [0:inf);
    // varactor wells and the blocks beside the filter, as the model bench measures them
    parameter real cvctrl = 0.0 from [0:inf);
    // C1's voltage at the start of a run under uic, whose internal node starts at zero
    parameter real vstart = 0.0;

    analog begin
        I(vctrl, zero) <+ (V(vctrl, zero) - vstart) / r;
        I(zero) <+ c1 * ddt(V(zero));
        I(vctrl) <+ (c2 + cvctrl) * ddt(V(vctrl));
    end
endmodule
