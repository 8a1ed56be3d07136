// Behavioural DTC core

`include "constants.vams"
`include "disciplines.vams"

module dtc_va(fref, sel15, sel14, sel13, sel12, sel11, sel10, sel9, sel8,
              sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0,
              fine5, fine4, fine3, fine2, fine1, fine0, ramp, fired);
    inout fref, ramp, fired;
    inout sel15, sel14, sel13, sel12, sel11, sel10, sel9, sel8;
    inout sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0;
    inout fine5, fine4, fine3, fine2, fine1, fine0;
    electrical fref, ramp, fired;
    electrical sel15, sel14, sel13, sel12, sel11, sel10, sel9, sel8;
    electrical sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0;
    electrical fine5, fine4, fine3, fine2, fine1, fine0;

    parameter real vdd = 1.2 from (0:inf);
    parameter real t_offset = 40e-12 from (0:inf);
    parameter real t_cell = 60e-12 from [0:inf);
    parameter real t_lsb = 1.7e-12 from [0:inf);
    parameter real c_ramp = 151.6e-15 from (0:inf);
    parameter real r_discharge = 1e3 from (0:inf);
    parameter real r_out = 50.0 from (0:inf);
    parameter real edge_time = 2e-12 from (0:inf);
    parameter real sense_start = 3e-12 from [0:inf);
    parameter real max_step = 4e-12 from (0:inf);

    real on, delay, rate, full, window, target;

    analog function real smoothstep;
        input x;
        real x, u;
        begin
            u = min(max(x, 0.0), 1.0);
            smoothstep = u * u * (3.0 - 2.0 * u);
        end
    endfunction

    analog begin
        // delay from the codes
        // The code lines are read linearly. They sit at a rail whenever FREF
        // rises, because the logic moves them while FREF is low.
        delay = t_offset
              + t_cell / vdd * (V(sel15) + V(sel14) + V(sel13) + V(sel12)
                              + V(sel11) + V(sel10) + V(sel9) + V(sel8)
                              + V(sel7) + V(sel6) + V(sel5) + V(sel4)
                              + V(sel3) + V(sel2) + V(sel1) + V(sel0))
              + t_lsb / vdd * (32 * V(fine5) + 16 * V(fine4) + 8 * V(fine3)
                             + 4 * V(fine2) + 2 * V(fine1) + V(fine0));
        delay = max(delay, 1e-12);

        // ramp on the external capacitor
        // The current turns on smoothly over the middle of the FREF edge, since
        // a step in it would leave up to half a time step of error in the charge.
        on = smoothstep((V(fref) - 0.25 * vdd) / (0.5 * vdd));
        rate = on * 0.5 * vdd / delay;
        full = 1.0 - smoothstep((V(ramp) - 0.8 * vdd) / (0.1 * vdd));
        I(ramp) <+ -c_ramp * rate * full + (1.0 - on) * V(ramp) / r_discharge + 1e-9 * V(ramp);

        // comparator, its window scaled to give the same edge at every code
        window = 0.5 * vdd / delay * edge_time;
        I(fired) <+ (V(fired) - 0.5 * vdd * (1.0 + tanh((V(ramp) - 0.5 * vdd) / window))) / r_out;

        // time grid locked to the crossing
        // Equal steps of at most max_step land sense_start after the ramp
        // crosses, so the next block sees the edge at the same time grid
        // phase every cycle.
        if (on > 0.999 && V(ramp) < 0.5 * vdd) begin
            target = (0.5 * vdd - V(ramp)) / rate + sense_start;
            // OpenVAF has no ceil(), so -floor(-x) stands in for it
            $bound_step(target / (-floor(1e-6 - target / max_step)));
        end
    end
endmodule
