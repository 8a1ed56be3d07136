// Dither test on the applied DTC delay

`timescale 1ns/1fs

module tb_dither;

  localparam real         FREF_GHZ = 0.048;
  localparam real         STEP_NS  = 0.009;
  localparam real         LOCK_NS  = 5.5 * STEP_NS;
  localparam int          FIRST    = 72;
  localparam int          RECORD   = 200;
  localparam int          CHANNELS = 3;
  localparam int          SEEDS    = 2;
  localparam logic [31:0] SEED_LIST = {16'h1D0F, 16'hACE1};

  // Fractional parts 10923/2^19 (2402 MHz), 0 (2400 MHz) and 0.5 (2448 MHz)
  function automatic logic [23:0] channel_fcw(input int channel);
    case (channel)
      0:       return 24'(25 * 524288 + 10923);
      1:       return 24'(25 * 524288);
      default: return 24'(25 * 524288 + 262144);
    endcase
  endfunction

  logic rst_n;

  int passed   = 0;
  int failed   = 0;
  int finished = 0;
  string misses [$];

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else begin
      failed++;
      misses.push_back(name);
    end
    $display("%s  %-52s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  real spread   [CHANNELS][SEEDS + 1];
  int  span     [CHANNELS][SEEDS + 1];
  bit  locked   [CHANNELS][SEEDS + 1];

  // Closed loops with dither from two seeds, and one without dither
  for (genvar c = 0; c < CHANNELS; c++) begin : channel
    for (genvar d = 0; d <= SEEDS; d++) begin : seed
      localparam logic [23:0] FCW      = channel_fcw(c);
      localparam real         TV_NS    = 1.0 / (real'(FCW) / 524288.0 * FREF_GHZ);
      localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));

      haisnap_bench #(.DITHER(d < SEEDS), .DITHER_SEED(SEED_LIST[16 * (d % SEEDS) +: 16])) bench (
        .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
        .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
        .fine_i_init(7'd64)
      );

      initial begin
        bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
        bench.model.fine_i_ref = 67;
        wait (rst_n === 1'b0);
        bench.align_acquisition(LOCK_NS + 0.020);
        bench.wait_samples(RECORD);
        spread[c][d] = bench.dither_spread(FIRST, RECORD - 1);
        span[c][d]   = bench.code_span(FIRST, RECORD - 1);
        locked[c][d] = bench.lock_log[RECORD - 1];
        finished++;
      end
    end
  end

  initial begin
    $display("dither test: spread of the dither in the DTC delay that the model applied, cycles %0d to %0d",
             FIRST, RECORD - 1);

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    wait (finished == CHANNELS * (SEEDS + 1));
    #1;

    // Uniform dither over one TDC step is 0.29 code rms, and the delay's own
    // rounding adds under 0.06 code.
    for (int c = 0; c < CHANNELS; c++) begin
      for (int d = 0; d < SEEDS; d++) begin
        check($sformatf("FCW 0x%06h seed %h: applied dither >= 0.2 code rms", channel_fcw(c), SEED_LIST[16 * d +: 16]),
              spread[c][d] >= 0.2, $sformatf("%.3f codes rms, lock %0d", spread[c][d], locked[c][d]));
        check($sformatf("FCW 0x%06h seed %h: TDC spans >= 2 codes", channel_fcw(c), SEED_LIST[16 * d +: 16]),
              span[c][d] >= 2, $sformatf("%0d codes", span[c][d]));
      end

      // The reading must tell dither from none
      check($sformatf("FCW 0x%06h without dither: applied dither < 0.1 code rms", channel_fcw(c)),
            spread[c][SEEDS] < 0.1, $sformatf("%.3f codes rms, TDC spans %0d code(s)", spread[c][SEEDS], span[c][SEEDS]));
    end

    if (misses.size() != 0) begin
      $display("listed misses:");
      foreach (misses[i]) $display("  %s", misses[i]);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
