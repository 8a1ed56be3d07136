// Behavioural LC DCO

`include "constants.vams"
`include "disciplines.vams"

module dco_va(fine_i6, fine_i5, fine_i4, fine_i3, fine_i2, fine_i1, fine_i0,
              fine_p6, fine_p5, fine_p4, fine_p3, fine_p2, fine_p1, fine_p0,
              ckv_p, ckv_n);
    inout fine_i6, fine_i5, fine_i4, fine_i3, fine_i2, fine_i1, fine_i0;
    inout fine_p6, fine_p5, fine_p4, fine_p3, fine_p2, fine_p1, fine_p0;
    inout ckv_p, ckv_n;
    electrical fine_i6, fine_i5, fine_i4, fine_i3, fine_i2, fine_i1, fine_i0;
    electrical fine_p6, fine_p5, fine_p4, fine_p3, fine_p2, fine_p1, fine_p0;
    electrical ckv_p, ckv_n;

    parameter real l_eff = 4.0e-9 from (0:inf);
    parameter real c_base = 1.0636e-12 from (0:inf);
    parameter real c_fine_i = 17.4e-18 from [0:inf);
    parameter real c_fine_p = 17.4e-18 from [0:inf);
    parameter real phase0 = 0.0;
    parameter real vdd = 1.2 from (0:inf);
    parameter real sharpness = 6.0 from (0:inf);
    parameter integer piecewise = 0 from [0:1];
    parameter real quiet_sharpness = 6.0 from (0:inf);
    parameter real r_out = 200.0 from (0:inf);
    parameter real c_gate = 2.0e-15 from [0:inf);
    parameter real v_width = 0.02 from (0:inf);
    parameter real sense_start = 0.05e-12 from (0:inf);
    parameter integer crossings = 1 from [1:2];
    parameter real max_step = 8e-12 from (0:inf);
    parameter real quiet_step = 8e-12 from (0:inf);
    parameter real window_period = 20.8333e-9 from (0:inf);
    parameter real window_start = 0.0;
    parameter real window_length = 20.8333e-9 from (0:inf);
    parameter real grid_lead = 1.0 from [0:inf);

    real code_i, code_p, cap, freq, phase, swing, since, target, offset, softness, position;
    integer inside;

    // Read a bank bit as a smooth step at vdd/2. An event function would
    // compile under OpenVAF and then fire at the wrong time.
    analog function real level;
        input v, vmid, width;
        real v, vmid, width;
        begin
            level = 0.5 * (1.0 + tanh((v - vmid) / width));
        end
    endfunction

    analog begin
        // bank codes
        code_i = 64 * level(V(fine_i6), vdd / 2, v_width)
               + 32 * level(V(fine_i5), vdd / 2, v_width)
               + 16 * level(V(fine_i4), vdd / 2, v_width)
               +  8 * level(V(fine_i3), vdd / 2, v_width)
               +  4 * level(V(fine_i2), vdd / 2, v_width)
               +  2 * level(V(fine_i1), vdd / 2, v_width)
               +      level(V(fine_i0), vdd / 2, v_width);
        code_p = 64 * level(V(fine_p6), vdd / 2, v_width)
               + 32 * level(V(fine_p5), vdd / 2, v_width)
               + 16 * level(V(fine_p4), vdd / 2, v_width)
               +  8 * level(V(fine_p3), vdd / 2, v_width)
               +  4 * level(V(fine_p2), vdd / 2, v_width)
               +  2 * level(V(fine_p1), vdd / 2, v_width)
               +      level(V(fine_p0), vdd / 2, v_width);

        // tank frequency and phase in cycles
        cap = c_base + code_i * c_fine_i + code_p * c_fine_p;
        freq = 1.0 / (2.0 * `M_PI * sqrt(l_eff * cap));
        // OpenVAF drops the initial condition of idt, so add phase0 outside it
        phase = phase0 + idt(freq, 0.0);

        // time grid locked to the crossings
        // The divider senses CKV at the first time point past its threshold,
        // so each step is cut to land sense_start after the next crossing, in
        // equal parts of at most max_step. Then every sense of the pair sees
        // the edge at the same time, whatever the grid did before it. The
        // divider toggles on rising crossings alone, so by default
        // (crossings = 1) only those get a time point, and crossings = 2 adds
        // the falling ones.
        since = (crossings * phase - floor(crossings * phase)) / (crossings * freq);
        target = sense_start - since;
        if (target < 0.5 * sense_start)
            target = target + 1.0 / (crossings * freq);

        // Take the run's step only in a window around each reference edge
        // Outside it nothing but CKVD2 moves in the blocks on transistors, so
        // a longer step costs no accuracy where the phase is measured. The
        // grid starts grid_lead before the window, since a crossing seen late
        // just before it would move a CKVD2 edge inside it.
        offset = $abstime - window_start;
        offset = offset - window_period * floor(offset / window_period);
        inside = offset < window_length;
        softness = inside ? sharpness : quiet_sharpness;

        // OpenVAF has no ceil(), so -floor(-x) stands in for it
        if (inside)
            $bound_step(target / (-floor(1e-6 - target / max_step)));
        else if (offset > window_period - grid_lead)
            $bound_step(target / (-floor(1e-6 - target / quiet_step)));
        else
            $bound_step(quiet_step);

        // buffered outputs
        // Outside the window a softer edge needs fewer time points. Only the
        // shape changes, never the sign, so the divider sees the same crossings.
        // With piecewise = 1 the output is a clipped triangle, linear in the
        // phase between its corners, so the DCO alone converges in about two
        // Newton iterations a time point instead of three. Use it only where
        // nothing but the crossings is read, since the edge shape then
        // differs from the tank's.
        if (piecewise) begin
            position = phase + 0.25 - floor(phase + 0.25);
            swing = min(max(softness * (1.0 - 4.0 * abs(position - 0.5)), -1.0), 1.0);
        end else
            swing = tanh(softness * sin(2.0 * `M_PI * phase)) / tanh(softness);
        I(ckv_p) <+ (V(ckv_p) - 0.5 * vdd * (1.0 + swing)) / r_out;
        I(ckv_n) <+ (V(ckv_n) - 0.5 * vdd * (1.0 - swing)) / r_out;

        // bank switch gates
        I(fine_i6) <+ c_gate * ddt(V(fine_i6));
        I(fine_i5) <+ c_gate * ddt(V(fine_i5));
        I(fine_i4) <+ c_gate * ddt(V(fine_i4));
        I(fine_i3) <+ c_gate * ddt(V(fine_i3));
        I(fine_i2) <+ c_gate * ddt(V(fine_i2));
        I(fine_i1) <+ c_gate * ddt(V(fine_i1));
        I(fine_i0) <+ c_gate * ddt(V(fine_i0));
        I(fine_p6) <+ c_gate * ddt(V(fine_p6));
        I(fine_p5) <+ c_gate * ddt(V(fine_p5));
        I(fine_p4) <+ c_gate * ddt(V(fine_p4));
        I(fine_p3) <+ c_gate * ddt(V(fine_p3));
        I(fine_p2) <+ c_gate * ddt(V(fine_p2));
        I(fine_p1) <+ c_gate * ddt(V(fine_p1));
        I(fine_p0) <+ c_gate * ddt(V(fine_p0));
    end
endmodule
