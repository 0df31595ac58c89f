// Tank fitted at one corner, driven exactly only inside the sampling window
`include "disciplines.vams"
`include "constants.vams"

module vco_window(vco_p, vco_n, vctrl, window, excess);
    inout vco_p, vco_n, vctrl;
    input window;
    output excess;
    electrical vco_p, vco_n, vctrl, window, excess, core_p, core_n;

    // tuning line through the point where f0 was measured
    parameter real f0 = 3.2e9 from (0:inf);
    parameter real v0 = 0.85;
    parameter real kvco = 100e6;
    // differential peak, common mode and source impedance of each side
    parameter real amplitude = 1.0 from (0:inf);
    parameter real vcm = 0.8;
    parameter real rout = 10.0 from (0:inf);
    // tank phase at time zero, in cycles
    parameter real phase0 = 0.0;
    // varactor wells on vctrl
    parameter real cwells = 0.0 from [0:inf);
    // largest time step while the window is open, and near each sampling instant
    parameter real step_open = 5e-12 from (0:inf);
    parameter real step_fine = 1e-12 from (0:inf);
    parameter real fine_span = 0.0 from [0:inf);
    parameter real t_sample = 0.0;
    parameter real t_ref = 10e-9 from (0:inf);

    real cycles, open, offset;

    analog begin
        // excess phase in cycles, so the node stays small and f0 * t stays exact
        V(excess) <+ idt(kvco * (V(vctrl) - v0), 0.0);
        cycles = f0 * $abstime + V(excess) + phase0;

        // Outside the window the tank rests at vcm and the solver may take long steps. The
        // switch gates fall within a few tens of ps, so the steps are finer around each instant.
        open = V(window);
        offset = $abstime - t_sample;
        offset = offset - t_ref * floor(offset / t_ref + 0.5);
        if (abs(offset) < fine_span)
            $bound_step(step_fine);
        else if (open > 1e-3)
            $bound_step(step_open);
        V(core_p) <+ vcm + 0.5 * amplitude * open * sin(`M_TWO_PI * cycles);
        V(core_n) <+ vcm - 0.5 * amplitude * open * sin(`M_TWO_PI * cycles);
        I(vco_p, core_p) <+ V(vco_p, core_p) / rout;
        I(vco_n, core_n) <+ V(vco_n, core_n) / rout;

        I(vctrl) <+ ddt(cwells * V(vctrl));
    end
endmodule
