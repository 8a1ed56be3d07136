// Closed-loop test with the phase model

`timescale 1ns/1fs

module tb_closed_loop;

  localparam logic [23:0] FCW      = 24'(25 * 524288 + 10923);
  localparam real         TV_NS    = 1.0 / 1.2010;
  localparam real         STEP_NS  = 0.009;
  localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));
  localparam real         LOCK_NS  = 5.5 * STEP_NS;
  localparam real         LEAD_NS  = 0.020;     // DCO early (PHE < 0) or late
  localparam real         OFFSET   = 30.0e-6;    // 60 kHz at the DCO, in GHz at CKVD2
  localparam int          CYCLES   = 72;
  localparam int          JUDGED   = 32;

  logic rst_n;

  int passed = 0;
  int failed = 0;

  // Kp = 384 {1, 8}, Ki = 8 {0, 3}
  `define BENCH(NAME, LOOP) \
    haisnap_bench NAME ( \
      .rst_n, .fcw(FCW), .p_gain(5'b11000), .i_gain(5'b00011), .loop_on(LOOP), \
      .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5), \
      .fine_i_init(7'd64) \
    );

  // Every sign of the start error, closed, and the DCO-early starts open
  `BENCH(early_fast, 1'b1)
  `BENCH(early_slow, 1'b1)
  `BENCH(late_fast,  1'b1)
  `BENCH(late_slow,  1'b1)
  `BENCH(open_fast,  1'b0)
  `BENCH(open_slow,  1'b0)

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s  %-40s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Locked: lock set at the end and |PHE| within one code over the last cycles
  `define VERDICT(NAME, EXPECT) \
    begin \
      real worst; \
      bit  flag; \
      bit  locked; \
      worst  = NAME.peak(CYCLES - JUDGED, CYCLES - 1); \
      flag   = NAME.lock_log[CYCLES - 1]; \
      locked = flag && worst <= 1.0; \
      check({`"NAME`", EXPECT ? " locks" : " stays unlocked"}, locked == EXPECT, \
            $sformatf("lock %0d, peak |PHE| %.2f codes over the last %0d, fine_i %0d", \
                      flag, worst, JUDGED, NAME.fine_i)); \
    end

  // Print one bench's PHE trace, eight cycles a line
  `define TRACE(NAME) \
    begin \
      string line; \
      $display("%s PHE (codes) and lock by cycle:", `"NAME`"); \
      for (int i = 0; i < CYCLES; i += 8) begin \
        line = $sformatf("  %2d:", i); \
        for (int j = i; j < i + 8; j++) \
          line = {line, $sformatf(" %6.2f%s", NAME.phe_codes[j], NAME.lock_log[j] ? "L" : " ")}; \
        $display("%s", line); \
      end \
    end

  `define START(NAME, SIGN_OFFSET, SIGN_LEAD) \
    begin \
      NAME.model.set_dco(real'(FCW) / 524288.0, SIGN_OFFSET * OFFSET); \
      NAME.align_acquisition(LOCK_NS + SIGN_LEAD * LEAD_NS); \
    end

  initial begin
    $display("closed-loop test, DCO 60 kHz off, 20 ps off the lock point, %0d cycles", CYCLES);
    $display("Kp 384, Ki 8; fast and slow are the DCO's offset, early and late its start phase");

    // Reset and start every bench off frequency and off the lock point
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    fork
      `START(early_fast,  1.0, -1.0)
      `START(early_slow, -1.0, -1.0)
      `START(late_fast,   1.0,  1.0)
      `START(late_slow,  -1.0,  1.0)
      `START(open_fast,   1.0, -1.0)
      `START(open_slow,  -1.0, -1.0)
    join

    $display("running %0d cycles from acquisition", CYCLES);
    early_fast.wait_samples(CYCLES);

    `TRACE(early_fast)
    `TRACE(early_slow)
    `TRACE(late_fast)
    `TRACE(late_slow)
    `VERDICT(early_fast, 1'b1)
    `VERDICT(early_slow, 1'b1)
    `VERDICT(late_fast,  1'b1)
    `VERDICT(late_slow,  1'b1)
    `VERDICT(open_fast,  1'b0)
    `VERDICT(open_slow,  1'b0)

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
