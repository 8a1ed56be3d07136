// DTC code hold test

`timescale 1ns/1fs

module tb_dtc_hold;

  localparam logic [23:0] FCW      = 24'(25 * 524288 + 10923);
  localparam real         STEP_NS  = 0.009;
  localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS * 1.2010 * 65536.0 + 0.5));
  localparam int          CYCLES   = 150;

  logic rst_n;

  int passed = 0;
  int failed = 0;

  haisnap_bench bench (
    .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
    .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s  %-48s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Watch every change of the DTC code
  bit          watching    = 1'b0;
  int          changes     = 0;
  int          high_changes = 0;
  int          phase_times = 0;      // distinct change times in this low phase
  int          crowded     = 0;      // low phases with more than one change time
  int          wraps       = 0;
  int          clean_wraps = 0;
  bit          wrap_here   = 1'b0;
  realtime     last_change = -1.0;
  logic [15:0] sel_was     = 16'h0001;

  function automatic int cells(input logic [15:0] sel);
    int n = 0;
    for (int j = 0; j < 16; j++) if (sel[j] === 1'b1) n++;
    return n;
  endfunction

  always @(bench.dtc_sel or bench.dtc_fine) begin
    if (watching) begin
      changes++;
      if (bench.fref !== 1'b0) begin
        high_changes++;
        $display("  code changed with FREF high at %.3f ns", $realtime);
      end
      if ($realtime != last_change) phase_times++;
      last_change = $realtime;
      if (cells(sel_was) <= 2 && cells(bench.dtc_sel) >= 13) wrap_here = 1'b1;
    end
    sel_was = bench.dtc_sel;
  end

  // Close each low phase at the rising FREF edge
  always @(posedge bench.fref) begin
    if (watching) begin
      if (phase_times > 1) crowded++;
      if (wrap_here) begin
        wraps++;
        if (phase_times == 1) clean_wraps++;
        $display("  wrap at cycle %0d: %0d cells, fine %0d, %0d change time(s) in the low phase",
                 bench.model.cycle, cells(bench.dtc_sel), bench.dtc_fine, phase_times);
      end
    end
    phase_times = 0;
    wrap_here   = 1'b0;
  end

  initial begin
    $display("DTC hold test, FCW 0x%06h (frac wraps every 48 cycles), %0d cycles", FCW, CYCLES);
    bench.model.set_dco(real'(FCW) / 524288.0, 0.0);

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #2 watching = 1'b1;
    #100 rst_n = 1'b1;
    bench.align_acquisition(5.5 * STEP_NS);

    $display("watching dtc_sel and dtc_fine");
    bench.wait_samples(CYCLES);
    watching = 1'b0;

    check("codes change only while FREF is low", high_changes == 0,
          $sformatf("%0d changes, %0d with FREF high", changes, high_changes));
    check("at most one change time in each low phase", crowded == 0,
          $sformatf("%0d crowded phases", crowded));
    check("short-to-long wraps seen", wraps >= 3, $sformatf("%0d wraps", wraps));
    check("each wrap is one change in its low phase", clean_wraps == wraps,
          $sformatf("%0d of %0d", clean_wraps, wraps));
    check("DTC codes are thermometers", bench.model.bad_dtc_code == 0,
          $sformatf("%0d bad", bench.model.bad_dtc_code));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
