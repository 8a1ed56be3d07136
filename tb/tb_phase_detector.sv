// Phase detector test at 2402 MHz

`timescale 1ns/1fs

module tb_phase_detector;

  // 2402 MHz: FCW = 25.0208333, CKVD2 = 1.2010 GHz
  localparam logic [23:0] FCW       = 24'(25 * 524288 + 10923);
  localparam real         TV_NS     = 1.0 / 1.2010;
  localparam real         STEP_NS   = 0.009;
  localparam logic [15:0] TDC_GAIN  = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));
  localparam real         LOCK_NS   = 5.5 * STEP_NS;

  logic rst_n;

  int passed = 0;
  int failed = 0;

  haisnap_bench #(.DITHER(1'b1)) bench_on (
    .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
    .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  haisnap_bench #(.DITHER(1'b0)) bench_off (
    .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
    .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  // Fractional parts 0 (2400 MHz) and 0.5 (2448 MHz)
  localparam logic [23:0] FCW_WHOLE = 24'(25 * 524288);
  localparam logic [23:0] FCW_HALF  = 24'(25 * 524288 + 262144);
  localparam logic [15:0] GAIN_WHOLE = 16'(int'(STEP_NS * 1.2000 * 65536.0 + 0.5));
  localparam logic [15:0] GAIN_HALF  = 16'(int'(STEP_NS * 1.2240 * 65536.0 + 0.5));

  haisnap_bench #(.DITHER(1'b1)) bench_whole (
    .rst_n, .fcw(FCW_WHOLE), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
    .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(GAIN_WHOLE), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  haisnap_bench #(.DITHER(1'b1)) bench_half (
    .rst_n, .fcw(FCW_HALF), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
    .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(GAIN_HALF), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  // A cell of 42.23 fine LSBs, as the DTC bench gives, with R = 42.25 in Q7.4
  haisnap_bench #(.DITHER(1'b1)) bench_cell (
    .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
    .dtc_k(10'd480), .dtc_r(11'd676), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s  %-44s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Run the same checks on both benches
  `define JUDGE(LABEL, BENCH) \
    judge(LABEL, BENCH.tdc_gain, BENCH.peak(0, 95), BENCH.deviation(0, 95), BENCH.tone(0, 2), BENCH.mean(64, 95), BENCH.mean(96, 127), \
          BENCH.mean(128, 159), BENCH.model.bad_dtc_code)

  `define STEPS(BENCH, PERIOD_NS) \
    begin \
      BENCH.wait_samples(96); \
      BENCH.model.delay_dco(STEP_NS); \
      BENCH.wait_samples(128); \
      BENCH.model.delay_dco(PERIOD_NS); \
      BENCH.wait_samples(160); \
    end

  task automatic judge(input string label, input logic [15:0] gain, input real worst, input real spread, input real amplitude,
                       input real on_time, input real step_late, input real period_late,
                       input int bad_codes);
    real earlier, later, cycle_codes;
    cycle_codes = 65536.0 / real'(gain);

    check({label, " PHE within 1 code over 96 cycles"}, worst <= 1.0,
          $sformatf("peak %.3f codes", worst));

    // Subtractive dither leaves only the uniform quantisation error (0.29 code rms)
    check({label, " PHE spread within 0.35 code rms"}, spread <= 0.35,
          $sformatf("%.3f codes", spread));

    check({label, " 1 MHz tone below 0.5 code"}, amplitude < 0.5,
          $sformatf("%.4f codes", amplitude));

    earlier = on_time;
    later   = step_late;
    check({label, " DCO one TDC step late: +1 code"}, (later - earlier) > 0.75 && (later - earlier) < 1.25,
          $sformatf("%.3f codes", later - earlier));

    earlier = step_late;
    later   = period_late;
    check({label, " DCO one CKVD2 period late: +1 cycle"},
          (later - earlier - cycle_codes) > -0.25 && (later - earlier - cycle_codes) < 0.25,
          $sformatf("%.4f cycles", (later - earlier) / cycle_codes));

    check({label, " DTC codes are thermometers"}, bad_codes == 0,
          $sformatf("%0d bad", bad_codes));
  endtask

  initial begin
    $display("phase detector test, FCW 0x%06h, tdc_gain %0d, T_v %.2f ps", FCW, TDC_GAIN, TV_NS * 1000.0);
    bench_on.model.set_dco(real'(FCW) / 524288.0, 0.0);
    bench_off.model.set_dco(real'(FCW) / 524288.0, 0.0);
    bench_cell.model.set_dco(real'(FCW) / 524288.0, 0.0);
    bench_cell.model.dtc_r = 42.23;
    bench_whole.model.set_dco(real'(FCW_WHOLE) / 524288.0, 0.0);
    bench_half.model.set_dco(real'(FCW_HALF) / 524288.0, 0.0);

    // Reset, then align the acquisition measurement to the lock point
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    fork
      bench_on.align_acquisition(LOCK_NS);
      bench_off.align_acquisition(LOCK_NS);
      bench_cell.align_acquisition(LOCK_NS);
      bench_whole.align_acquisition(LOCK_NS);
      bench_half.align_acquisition(LOCK_NS);
    join

    // Run 96 cycles open loop, then make the DCO one TDC step late, then one CKVD2 period late
    // Each bench counts its own samples, because CKR comes later on a longer DTC delay.
    $display("running 96 cycles on frequency, then one TDC step late, then one CKVD2 period late");
    fork
      `STEPS(bench_on, TV_NS)
      `STEPS(bench_off, TV_NS)
      `STEPS(bench_cell, TV_NS)
      `STEPS(bench_whole, 1.0 / 1.2000)
      `STEPS(bench_half, 1.0 / 1.2240)
    join

    `JUDGE("dither on: ", bench_on);
    `JUDGE("dither off:", bench_off);
    `JUDGE("cell 42.23:", bench_cell);
    `JUDGE("frac 0:    ", bench_whole);
    `JUDGE("frac 0.5:  ", bench_half);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
