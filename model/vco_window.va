// Tank fitted at one corner, driven exactly only inside the sampling window
`include "disciplines.vams"
`include "constants.vams"

module vco_window(vco_p, vco_n, vctrl, window, excess);
    inout vco_p, vco_n, vctrl;
    output window, excess;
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
    // window: first opening, flat top and ramps, repeating every t_ref; shut when width is zero
    parameter real t_open = 0.0 from [0:inf);
    parameter real width = 0.0 from [0:inf);
    parameter real ramp = 1e-12 from (0:inf);

    real cycles, open, offset, since, until_open, bound;

    analog begin
        // excess phase in cycles, so the node stays small and f0 * t stays exact
        V(excess) <+ idt(kvco * (V(vctrl) - v0), 0.0);
        cycles = f0 * $abstime + V(excess) + phase0;

        // The window is a function of time rather than a source, because each corner of a
        // pulse source is a breakpoint after which the solver restarts from tiny steps.
        open = 0.0;
        until_open = t_ref;
        if (width > 0.0) begin
            if ($abstime < t_open)
                until_open = t_open - $abstime;
            else begin
                since = $abstime - t_open;
                since = since - t_ref * floor(since / t_ref);
                if (since < ramp)
                    open = since / ramp;
                else if (since < ramp + width)
                    open = 1.0;
                else if (since < 2.0 * ramp + width)
                    open = (2.0 * ramp + width - since) / ramp;
                else
                    until_open = t_ref - since;
            end
        end

        // Outside the window the tank rests at vcm and the solver may take long steps, but never
        // past the next opening. The switch gates fall within a few tens of ps, so the steps are
        // finer around each instant. Only one bound is set, because a later call replaces it.
        offset = $abstime - t_sample;
        offset = offset - t_ref * floor(offset / t_ref + 0.5);
        if (abs(offset) < fine_span)
            bound = step_fine;
        else if (open > 0.0)
            bound = step_open;
        else
            bound = max(until_open, step_open);
        $bound_step(bound);
        V(window) <+ open;
        V(core_p) <+ vcm + 0.5 * amplitude * open * sin(`M_TWO_PI * cycles);
        V(core_n) <+ vcm - 0.5 * amplitude * open * sin(`M_TWO_PI * cycles);
        I(vco_p, core_p) <+ V(vco_p, core_p) / rout;
        I(vco_n, core_n) <+ V(vco_n, core_n) / rout;

        I(vctrl) <+ ddt(cwells * V(vctrl));
    end
endmodule
