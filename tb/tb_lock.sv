// Lock validity test

`timescale 1ns/1fs

module tb_lock;

  localparam logic [23:0] FCW       = 24'(25 * 524288 + 10923);
  localparam real         FREF_GHZ  = 0.048;
  localparam real         TV_NS     = 1.0 / 1.2010;
  localparam real         STEP_NS   = 0.009;
  localparam logic [15:0] TDC_GAIN  = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));
  localparam real         LOCK_NS   = 5.5 * STEP_NS;
  localparam int          RECORD    = 400;
  localparam int          DRIFT_AT  = 200;     // sample of the frequency step
  localparam real         DRIFT_GHZ = 50.0e-6; // 100 kHz at the DCO
  localparam int          DROP_BY   = 40;
  localparam int          SEEDS     = 4;
  localparam real         RIPPLE_NS = 3.0 * STEP_NS;  // reference ripple, peak
  localparam real         RIPPLE_CYCLES = 9.6;        // 5 MHz
  localparam int          RIPPLE_AT = 100;            // sample where the ripple starts
  localparam real         TDC_ZERO_NS = 0.2;          // residue at the bottom of code 0
  localparam logic [63:0] SEED_LIST = {16'hE25B, 16'h7A3C, 16'h1D0F, 16'hACE1};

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
    $display("%s  %-48s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Open loop on the lock code and one fine code either side
  int open_locks [3];
  int open_first [3];

  for (genvar k = 0; k < 3; k++) begin : open
    haisnap_bench bench (
      .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
      .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
      .fine_i_init(7'd64)
    );

    initial begin
      bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
      bench.model.fine_i_ref = 64 + k - 1;
      wait (rst_n === 1'b0);
      bench.align_acquisition(LOCK_NS);
      bench.wait_samples(RECORD);
      open_locks[k] = 0;
      open_first[k] = -1;
      for (int i = RECORD - 1; i >= 0; i--)
        if (bench.lock_log[i]) begin
          open_locks[k]++;
          open_first[k] = i;
        end
      finished++;
    end
  end

  // Closed loop, quiet or with a 100 kHz step of the DCO in lock, up or down,
  // without and with a 5 MHz sine on the reference phase from sample 100 on,
  // as supply ripple gives through the DTC
  // With ripple the lock code is 4, in the middle of the TDC, and code 0
  // starts well after FREF_DLY, as in the circuit, so that the ripple does not
  // wrap the residue.
  int lock_from  [2][SEEDS][3];
  int lock_held  [2][SEEDS][3];
  int drop_after [2][SEEDS][3];

  for (genvar r = 0; r < 2; r++) begin : ripple
    localparam logic [3:0] CODE = r ? 4'd4 : 4'd5;
    localparam real        ZERO = r ? TDC_ZERO_NS : 0.0;

    for (genvar d = 0; d < SEEDS; d++) begin : seed
      for (genvar k = 0; k < 3; k++) begin : step
        haisnap_bench #(.DITHER_SEED(SEED_LIST[16 * d +: 16])) bench (
          .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
          .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(CODE),
          .fine_i_init(7'd64)
        );

        initial begin
          bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
          bench.model.fine_i_ref    = 67;
          bench.model.tdc_offset_ns = ZERO;
          bench.model.ref_delay_ns  = r ? 1.2 * RIPPLE_NS : 0.0;
          wait (rst_n === 1'b0);
          bench.align_acquisition(ZERO + (real'(CODE) + 0.5) * STEP_NS + 0.020);
          bench.wait_samples(RIPPLE_AT);
          if (r) begin
            bench.model.pm_start        = bench.model.cycle + 1;
            bench.model.pm_cycles       = RIPPLE_CYCLES;
            bench.model.pm_amplitude_ns = RIPPLE_NS;
          end
          bench.wait_samples(DRIFT_AT);
          if (k != 0) bench.model.set_dco(real'(FCW) / 524288.0, k == 1 ? DRIFT_GHZ : -DRIFT_GHZ);
          bench.wait_samples(RECORD);
          lock_from[r][d][k] = bench.lock_start(RIPPLE_AT);
          lock_held[r][d][k] = 0;
          for (int i = 72; i < (k == 0 ? RECORD : DRIFT_AT); i++) lock_held[r][d][k] += bench.lock_log[i];
          drop_after[r][d][k] = -1;
          for (int i = RECORD - 1; i >= DRIFT_AT; i--) if (!bench.lock_log[i]) drop_after[r][d][k] = i - DRIFT_AT;
          finished++;
        end
      end
    end
  end

  initial begin
    $display("lock test: open loop on and next to the lock code, closed loop with a 100 kHz DCO step, with and without reference ripple");

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    $display("running %0d cycles from acquisition", RECORD);
    wait (finished == 3 + 6 * SEEDS);
    #1;

    // Open loop never locks
    for (int k = 0; k < 3; k++)
      check($sformatf("open loop, fine_i %0d code(s) off, never locks", k - 1), open_locks[k] == 0,
            open_first[k] < 0 ? $sformatf("no lock in %0d cycles", RECORD)
                              : $sformatf("%0d of %0d cycles locked from %0d", open_locks[k], RECORD, open_first[k]));

    // Closed loop holds lock while quiet and drops it on the step
    for (int r = 0; r < 2; r++)
      for (int d = 0; d < SEEDS; d++) begin
        string name;
        name = $sformatf("seed %h", SEED_LIST[16 * d +: 16]);
        if (r) name = $sformatf("%s %.0f ps ripple", name, RIPPLE_NS * 1e3);
        check($sformatf("%s quiet: lock held over cycles 72 to %0d", name, RECORD - 1),
              lock_held[r][d][0] == RECORD - 72,
              $sformatf("locked from %0d, high in %0d of %0d cycles", lock_from[r][d][0], lock_held[r][d][0],
                        RECORD - 72));
        for (int k = 1; k < 3; k++)
          check($sformatf("%s %s 100 kHz: lock clears within %0d cycles", name, k == 1 ? "up" : "down", DROP_BY),
                lock_held[r][d][k] == DRIFT_AT - 72 && drop_after[r][d][k] >= 0 && drop_after[r][d][k] < DROP_BY,
                $sformatf("locked from %0d, cleared %0d cycles after the step", lock_from[r][d][k],
                          drop_after[r][d][k]));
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
