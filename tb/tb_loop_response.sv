// Closed-loop response to reference phase modulation

`timescale 1ns/1fs

module tb_loop_response;

  localparam logic [23:0] FCW       = 24'(25 * 524288 + 10923);
  localparam real         FREF_GHZ  = 0.048;
  localparam real         FREF_KHZ  = 48000.0;
  localparam real         TV_NS     = 1.0 / 1.2010;
  localparam real         STEP_NS   = 0.009;
  localparam logic [15:0] TDC_GAIN  = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));
  localparam real         LOCK_NS   = 5.5 * STEP_NS;
  localparam real         KV_GHZ    = 9.6e-6;
  // FREF phase modulation, ns peak
  // Two TDC steps hold the TDC and dither noise in each tone to about 0.1 dB
  // over a 960-cycle record and still leave the TDC unsaturated at every tone.
  localparam real         AMPLITUDE = 0.020;
  localparam int          LEAD_IN   = 64;        // cycles from acquisition to the modulation
  localparam int          SETTLE    = 384;       // cycles of modulation before the record
  localparam int          GAINS     = 3;
  localparam int          TONES     = 23;
  localparam int          LONGEST   = 1280;

  // Tones in kHz, each recorded over a whole number of its periods
  function automatic int tone_khz(input int index);
    case (index)
      0:  return 50;    1:  return 75;    2:  return 100;   3:  return 125;
      4:  return 150;   5:  return 200;   6:  return 250;   7:  return 300;
      8:  return 350;   9:  return 400;   10: return 450;   11: return 500;
      12: return 550;   13: return 600;   14: return 650;   15: return 700;
      16: return 750;   17: return 800;   18: return 900;   19: return 1000;
      20: return 1100;  21: return 1200;  default: return 1300;
    endcase
  endfunction

  function automatic int record_cycles(input int index);
    case (tone_khz(index))
      75:      return 1280;
      125:     return 1152;
      default: return 960;
    endcase
  endfunction

  logic rst_n;

  int passed   = 0;
  int failed   = 0;
  int finished = 0;

  real gain_db   [GAINS][TONES];
  real phase_deg [GAINS][TONES];
  int  saturated [GAINS][TONES];
  real design_db [GAINS][TONES];

  for (genvar g = 0; g < GAINS; g++) begin : gain
    for (genvar t = 0; t < TONES; t++) begin : tone
      localparam real SCALE = 0.6 + 0.4 * g;

      haisnap_bench #(.KV_GHZ(KV_GHZ * SCALE)) bench (
        .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
        .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
        .fine_i_init(7'd64)
      );

      real input_ns  [LONGEST];
      real output_ns [LONGEST];
      int  length;
      int  first = -1;

      // Store the FREF shift and the DCO's time shift on the unshifted grid
      // A DCO that follows a later FREF has less phase at a grid instant, so
      // its time shift is minus the phase excess over the CKVD2 frequency.
      always @(bench.model.sampled) begin
        int n;
        n = bench.model.cycle - first;
        if (first >= 0 && n >= 0 && n < length) begin
          input_ns[n]  = bench.model.ref_shift_ns;
          output_ns[n] = -(bench.model.dco_phase - real'(bench.model.cycle) * bench.model.fcw_value)
                         / (bench.model.fcw_value * FREF_GHZ);
          if (bench.tdc_q == 8'h00 || bench.tdc_q == 8'hFF) saturated[g][t]++;
        end
      end

      initial begin
        real level, re_in, im_in, re_out, im_out, angle, ratio_re, ratio_im, power;

        length = record_cycles(t);
        saturated[g][t] = 0;
        bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
        bench.model.ref_delay_ns = 1.2 * AMPLITUDE;
        wait (rst_n === 1'b0);
        bench.align_acquisition(LOCK_NS);

        // Start the modulation in stage 2 and record after it has settled
        bench.model.pm_start        = bench.model.cycle + LEAD_IN;
        bench.model.pm_cycles       = FREF_KHZ / real'(tone_khz(t));
        bench.model.pm_amplitude_ns = AMPLITUDE;
        first = bench.model.pm_start + SETTLE;
        wait (bench.model.cycle >= first + length);

        // Remove the mean from the output
        // Every record holds whole periods of its tone, so no window is needed.
        level = 0.0;
        for (int n = 0; n < length; n++) level += output_ns[n];
        level = level / real'(length);

        // Take one DFT bin of each and their ratio
        re_in  = 0.0;
        im_in  = 0.0;
        re_out = 0.0;
        im_out = 0.0;
        for (int n = 0; n < length; n++) begin
          angle   = 2.0 * 3.14159265358979 * real'(n) / bench.model.pm_cycles;
          re_in  += input_ns[n] * $cos(angle);
          im_in  -= input_ns[n] * $sin(angle);
          re_out += (output_ns[n] - level) * $cos(angle);
          im_out -= (output_ns[n] - level) * $sin(angle);
        end
        power    = re_in * re_in + im_in * im_in;
        ratio_re = (re_out * re_in + im_out * im_in) / power;
        ratio_im = (im_out * re_in - re_out * im_in) / power;
        gain_db[g][t]   = 10.0 * $log10(ratio_re * ratio_re + ratio_im * ratio_im);
        phase_deg[g][t] = $atan2(ratio_im, ratio_re) * 180.0 / 3.14159265358979;
        finished++;
      end
    end
  end

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s  %-44s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Divide two complex numbers
  task automatic divide(input real ar, input real ai, input real br, input real bi,
                        output real qr, output real qi);
    real norm = br * br + bi * bi;
    qr = (ar * br + ai * bi) / norm;
    qi = (ai * br - ar * bi) / norm;
  endtask

  // Find the linear design's closed-loop gain in dB
  // L = K (Kp + Ki z / (z - 1)) / (z (z - 1)) with K the loop gain times the
  // fine step times T_ref, one reference cycle of latency beyond the DCO.
  task automatic design_gain(input real scale, input real khz, output real db);
    real w, zr, zi, qr, qi, ar, ai, dr, di, lr, li, k;
    w  = 2.0 * 3.14159265358979 * khz / FREF_KHZ;
    zr = $cos(w);
    zi = $sin(w);
    k  = scale * KV_GHZ * 1.0e6 / FREF_KHZ;
    divide(zr, zi, zr - 1.0, zi, qr, qi);
    ar = 256.0 + 3.0 * qr;
    ai = 3.0 * qi;
    dr = zr * (zr - 1.0) - zi * zi;
    di = zr * zi + zi * (zr - 1.0);
    divide(k * ar, k * ai, dr, di, lr, li);
    db = 10.0 * $log10((lr * lr + li * li) / ((1.0 + lr) ** 2 + li * li));
  endtask

  // Find the first -3 dB crossing, interpolated in log frequency (0 if none)
  function automatic real bandwidth_khz(input int g, input bit linear);
    real low, high, fraction, previous, current;
    for (int t = 1; t < TONES; t++) begin
      previous = linear ? design_db[g][t - 1] : gain_db[g][t - 1];
      current  = linear ? design_db[g][t]     : gain_db[g][t];
      if (current < -3.0 && previous >= -3.0) begin
        low      = real'(tone_khz(t - 1));
        high     = real'(tone_khz(t));
        fraction = (-3.0 - previous) / (current - previous);
        return low * $pow(high / low, fraction);
      end
    end
    return 0.0;
  endfunction

  function automatic int saturations();
    int count = 0;
    for (int g = 0; g < GAINS; g++)
      for (int t = 0; t < TONES; t++) count += saturated[g][t];
    return count;
  endfunction

  function automatic real peaking_db(input int g, input bit linear);
    real top = 0.0;
    for (int t = 0; t < TONES; t++) begin
      if (!linear && gain_db[g][t] > top)  top = gain_db[g][t];
      if (linear && design_db[g][t] > top) top = design_db[g][t];
    end
    return top;
  endfunction

  initial begin
    string line;
    real   bandwidth [GAINS];
    real   peaking   [GAINS];
    real   planned   [GAINS];
    real   scale;

    $display("loop response: Kp 256, Ki 3, %.0f ps FREF phase modulation in stage 2, %0d tones at loop gain 0.6, 1.0, 1.4",
             AMPLITUDE * 1000.0, TONES);

    // Reset every bench and run all tones together
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    $display("running %0d benches, up to %0d cycles each", GAINS * TONES, LEAD_IN + SETTLE + LONGEST + 40);
    fork
      wait (finished == GAINS * TONES);
      forever begin
        #(400.0 / FREF_GHZ);
        $display("  cycle %0d, %0d of %0d benches done", gain[0].tone[0].bench.model.cycle, finished, GAINS * TONES);
      end
    join_any
    disable fork;
    #1;

    // Print the response table
    $display("  tone kHz    gain 0.6 dB (deg)   gain 1.0 dB (deg)   gain 1.4 dB (deg)");
    for (int t = 0; t < TONES; t++) begin
      line = $sformatf("  %8d", tone_khz(t));
      for (int g = 0; g < GAINS; g++)
        line = {line, $sformatf("   %7.2f (%6.1f)", gain_db[g][t], phase_deg[g][t])};
      $display("%s", line);
    end

    // Sum up each loop gain beside the linear design on the same tones
    for (int g = 0; g < GAINS; g++) begin
      scale = 0.6 + 0.4 * g;
      for (int t = 0; t < TONES; t++) design_gain(scale, real'(tone_khz(t)), design_db[g][t]);
      bandwidth[g] = bandwidth_khz(g, 1'b0);
      peaking[g]   = peaking_db(g, 1'b0);
      planned[g]   = bandwidth_khz(g, 1'b1);
      $display("loop gain %.1f: bandwidth %.0f kHz, peaking %.2f dB", scale, bandwidth[g], peaking[g]);
      $display("  linear design: bandwidth %.0f kHz, peaking %.2f dB", planned[g], peaking_db(g, 1'b1));
    end

    // Judge against the specification's rows
    // A saturated TDC would make the response look flatter than it is.
    check("TDC never saturates in the records", saturations() == 0,
          $sformatf("%0d saturated words", saturations()));

    // Track in band, so a scale or sign slip in the reading shows
    for (int g = 0; g < GAINS; g++) begin
      scale = 0.6 + 0.4 * g;
      check($sformatf("loop gain %.1f tracks at %0d kHz", scale, tone_khz(0)),
            gain_db[g][0] >= -1.0 && gain_db[g][0] <= 1.0 && phase_deg[g][0] >= -20.0 && phase_deg[g][0] <= 20.0,
            $sformatf("%.2f dB, %.1f deg", gain_db[g][0], phase_deg[g][0]));
    end
    // Stay within 10% of the linear design, so the TDC acts as a linear quantiser
    for (int g = 0; g < GAINS; g++) begin
      scale = 0.6 + 0.4 * g;
      check($sformatf("loop gain %.1f bandwidth within 10%% of design", scale),
            bandwidth[g] >= 0.9 * planned[g] && bandwidth[g] <= 1.1 * planned[g],
            $sformatf("%.0f kHz against %.0f kHz", bandwidth[g], planned[g]));
    end

    check("bandwidth at loop gain 1.0, 450 to 750 kHz", bandwidth[1] >= 450.0 && bandwidth[1] <= 750.0,
          $sformatf("%.0f kHz", bandwidth[1]));
    for (int g = 0; g < GAINS; g++) begin
      scale = 0.6 + 0.4 * g;
      check($sformatf("bandwidth at loop gain %.1f, 300 to 1300 kHz", scale),
            bandwidth[g] >= 300.0 && bandwidth[g] <= 1300.0, $sformatf("%.0f kHz", bandwidth[g]));
      check($sformatf("peaking at loop gain %.1f, at most 2 dB", scale), peaking[g] <= 2.0,
            $sformatf("%.2f dB", peaking[g]));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
