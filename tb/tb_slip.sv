// Slip recovery test

`timescale 1ns/1fs

module tb_slip;

  localparam real         FREF_GHZ = 0.048;
  localparam real         STEP_NS  = 0.009;
  localparam real         LOCK_NS  = 5.5 * STEP_NS;
  localparam int          EVENT    = 150;      // reference cycle of the fault
  localparam int          REACH    = 40;       // cycles to |PHE| within one code
  localparam int          HOLD     = 24;       // cycles judged from there on
  localparam int          RELOCK   = 100;      // cycles to lock again
  localparam int          LENGTH   = EVENT + RELOCK + 20;
  localparam int          CHANNELS = 4;
  localparam int          FAULTS   = 4;
  localparam int          STOPPED  = 10;       // FREF cycles without CKR

  // Fractional parts 10923/2^19 (2402 MHz), 0 (2400 MHz), 0.5 (2448 MHz) and 5/12 (2440 MHz)
  function automatic logic [23:0] channel_fcw(input int channel);
    case (channel)
      0:       return 24'(25 * 524288 + 10923);
      1:       return 24'(25 * 524288);
      2:       return 24'(25 * 524288 + 262144);
      default: return 24'(25 * 524288 + 218453);
    endcase
  endfunction

  function automatic string fault_name(input int fault);
    case (fault)
      0:       return "one CKR lost";
      1:       return "one CKR added";
      2:       return $sformatf("CKR stopped %0d cycles", STOPPED);
      default: return "PHV misread by 6 once";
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

  bit  locked_before [CHANNELS][FAULTS];
  int  reach_at      [CHANNELS][FAULTS];
  real worst_after   [CHANNELS][FAULTS];
  int  fine_before   [CHANNELS][FAULTS];
  int  fine_swing    [CHANNELS][FAULTS];
  int  relock_at     [CHANNELS][FAULTS];
  int  slip_count    [CHANNELS][FAULTS];

  for (genvar c = 0; c < CHANNELS; c++) begin : channel
    for (genvar f = 0; f < FAULTS; f++) begin : fault
      localparam logic [23:0] FCW      = channel_fcw(c);
      localparam real         TV_NS    = 1.0 / (real'(FCW) / 524288.0 * FREF_GHZ);
      localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));

      haisnap_bench bench (
        .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
        .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
        .fine_i_init(7'd64)
      );

      // PHE (codes), fine_i and lock once a reference cycle, before FREF rises
      real phe_at  [LENGTH];
      int  fine_at [LENGTH];
      bit  lock_at [LENGTH];

      always @(bench.model.sampled) begin
        if (bench.model.cycle < LENGTH) begin
          phe_at[bench.model.cycle]  = real'(bench.phe) / 1024.0 / (real'(TDC_GAIN) / 65536.0);
          fine_at[bench.model.cycle] = int'(bench.fine_i);
          lock_at[bench.model.cycle] = bench.lock;
        end
      end

      initial begin
        real worst;
        bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
        bench.model.fine_i_ref = 67;
        wait (rst_n === 1'b0);
        bench.align_acquisition(LOCK_NS + 0.020);

        // Apply the fault just after the CKR edge of the event cycle
        wait (bench.model.cycle == EVENT);
        @(negedge bench.ckr);
        case (f)
          0: bench.model.ckr_drop  = 1;
          1: bench.model.ckr_extra = 1;
          3: bench.model.phv_misread = 6;
          default: begin
            bench.model.ckr_enable = 1'b0;
            wait (bench.model.cycle == EVENT + STOPPED);
            bench.model.ckr_enable = 1'b1;
          end
        endcase
        wait (bench.model.cycle == LENGTH - 1);
        #1;

        locked_before[c][f] = lock_at[EVENT];
        fine_before[c][f]   = fine_at[EVENT];
        fine_swing[c][f]    = 0;
        for (int i = EVENT; i < LENGTH; i++)
          if ((fine_at[i] - fine_at[EVENT]) ** 2 > fine_swing[c][f] ** 2)
            fine_swing[c][f] = fine_at[i] - fine_at[EVENT];

        // First cycle from which |PHE| stays within one code for HOLD cycles
        reach_at[c][f] = -1;
        for (int i = EVENT + 1; i + HOLD <= LENGTH && reach_at[c][f] < 0; i++) begin
          worst = 0.0;
          for (int j = i; j < i + HOLD; j++) if (phe_at[j] ** 2 > worst) worst = phe_at[j] ** 2;
          if (worst <= 1.0) reach_at[c][f] = i - EVENT;
        end
        worst = 0.0;
        for (int j = EVENT + REACH; j < EVENT + REACH + HOLD; j++) if (phe_at[j] ** 2 > worst) worst = phe_at[j] ** 2;
        worst_after[c][f] = $sqrt(worst);

        relock_at[c][f] = -1;
        for (int i = LENGTH - 1; i > EVENT && lock_at[i]; i--) relock_at[c][f] = i - EVENT;
        slip_count[c][f] = bench.slips;
        finished++;
      end
    end
  end

  // Start as the transistor run does: lock codes, DCO 2 TDC steps late
  int start_slips [CHANNELS];
  bit start_lock  [CHANNELS];

  for (genvar c = 0; c < CHANNELS; c++) begin : late
    localparam logic [23:0] FCW      = channel_fcw(c);
    localparam real         TV_NS    = 1.0 / (real'(FCW) / 524288.0 * FREF_GHZ);
    localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));

    haisnap_bench bench (
      .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
      .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
      .fine_i_init(7'd64)
    );

    initial begin
      bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
      bench.model.fine_i_ref = 64;
      wait (rst_n === 1'b0);
      bench.align_acquisition(LOCK_NS + 2.0 * STEP_NS);
      bench.wait_samples(100);
      start_slips[c] = bench.slips;
      start_lock[c]  = bench.lock;
      finished++;
    end
  end

  initial begin
    $display("slip recovery test: lock, then a lost, an added or a stopped CKR, or a misread PHV, at cycle %0d", EVENT);
    $display("judged: |PHE| <= 1 code over cycles %0d to %0d after the fault, fine_i within 3 codes, lock back within %0d",
             REACH, REACH + HOLD - 1, RELOCK);

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    $display("running %0d benches, %0d cycles", CHANNELS * FAULTS, LENGTH);
    wait (finished == CHANNELS * FAULTS + CHANNELS);
    #1;

    for (int c = 0; c < CHANNELS; c++)
      for (int f = 0; f < FAULTS; f++) begin
        string name;
        name = $sformatf("FCW 0x%06h, %s:", channel_fcw(c), fault_name(f));
        check({name, " locked before"}, locked_before[c][f], $sformatf("fine_i %0d", fine_before[c][f]));
        check({name, " |PHE| <= 1 code in 40 cycles"}, worst_after[c][f] <= 1.0,
              $sformatf("peak %.2f codes, within from %0d", worst_after[c][f], reach_at[c][f]));
        check({name, " fine_i within 3 codes"}, fine_swing[c][f] <= 3 && fine_swing[c][f] >= -3,
              $sformatf("moved up to %0d codes", fine_swing[c][f]));
        check({name, " lock back"}, relock_at[c][f] >= 0 && relock_at[c][f] < RELOCK,
              $sformatf("from %0d cycles after, %0d slip(s) counted", relock_at[c][f], slip_count[c][f]));
      end

    for (int c = 0; c < CHANNELS; c++)
      check($sformatf("FCW 0x%06h, start 2 TDC steps late on the lock codes: no slip", channel_fcw(c)),
            start_slips[c] == 0 && start_lock[c], $sformatf("%0d slips, lock %0d at 100 cycles", start_slips[c], start_lock[c]));

    if (misses.size() != 0) begin
      $display("listed misses:");
      foreach (misses[i]) $display("  %s", misses[i]);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
