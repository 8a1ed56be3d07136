// CKR watchdog test

`timescale 1ns/1fs

module tb_watchdog;

  localparam logic [23:0] FCW      = 24'(25 * 524288 + 10923);
  localparam real         STEP_NS  = 0.009;
  localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS * 1.2010 * 65536.0 + 0.5));
  localparam real         TREF_NS  = 1.0 / 0.048;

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
    $display("%s  %-44s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  realtime last_ckr;
  realtime lock_gone;
  bit      early_drop;
  int      relocks;

  always @(posedge bench.ckr) last_ckr = $realtime;

  // Watch for a missing flag after acquisition while CKR still runs
  int false_flags = 0;

  always @(posedge bench.ckr)
    if (bench.dut.started && bench.dut.missing_sync[1] && bench.model.ckr_enable) false_flags++;

  initial begin
    $display("CKR watchdog test");
    bench.model.set_dco(real'(FCW) / 524288.0, 0.0);

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    bench.align_acquisition(5.5 * STEP_NS);

    // Lock first
    fork
      wait (bench.lock === 1'b1);
      bench.wait_samples(100);
    join_any
    disable fork;
    check("lock before CKR stops", bench.lock === 1'b1,
          $sformatf("after %0d cycles", bench.samples));

    // Hold lock for ten more cycles, then stop CKR after one of its edges
    early_drop = 1'b0;
    fork
      begin
        bench.wait_samples(bench.samples + 10);
        @(posedge bench.ckr);
        #1 bench.model.ckr_enable = 1'b0;
      end
      begin
        @(negedge bench.lock);
        early_drop = bench.model.ckr_enable;
      end
    join_any
    check("lock held while CKR runs", !early_drop, "");
    check("no missing flag while CKR runs from reset", false_flags == 0,
          $sformatf("%0d flags", false_flags));
    check("no slip counted while CKR runs", bench.slips == 4'd0, $sformatf("%0d slips", bench.slips));
    $display("CKR stopped after its edge at %.1f ns", last_ckr);

    // Lock must clear within five FREF cycles of the last CKR edge
    fork
      wait (bench.lock === 1'b0);
      #(8.0 * TREF_NS);
    join_any
    disable fork;
    lock_gone = $realtime;
    check("lock clears within 5 FREF cycles",
          bench.lock === 1'b0 && (lock_gone - last_ckr) <= 5.0 * TREF_NS,
          $sformatf("%.2f FREF cycles", (lock_gone - last_ckr) / TREF_NS));
    check("ckr_missing raised", bench.dut.ckr_missing === 1'b1, "");

    // Restart CKR ten cycles later; lock must not come back stale
    #(10.0 * TREF_NS);
    bench.model.ckr_enable = 1'b1;
    $display("CKR restarted at %.1f ns", $realtime);
    relocks = 0;
    repeat (32) begin
      @(posedge bench.ckr);
      #0.5 if (bench.lock !== 1'b0) relocks++;
    end
    check("lock stays clear for 32 CKR cycles after restart", relocks == 0,
          $sformatf("%0d cycles with lock", relocks));
    check("ckr_missing cleared after restart", bench.dut.ckr_missing === 1'b0, "");
    check("the stop counts one slip", bench.slips == 4'd1, $sformatf("%0d slips", bench.slips));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
