// Closed-loop settling test with the phase model

`timescale 1ns/1fs

module tb_closed_loop;

  localparam logic [23:0] FCW       = 24'(25 * 524288 + 10923);
  localparam real         FREF_GHZ  = 0.048;
  localparam real         TV_NS     = 1.0 / 1.2010;
  localparam real         LEAD_NS   = 0.020;      // DCO early (PHE < 0) or late
  localparam int          OFF_CODES = 3;          // fine_i preset off the lock code
  localparam real         KV_GHZ    = 9.6e-6;     // nominal fine step at CKVD2
  localparam int          CYCLES    = 72;         // the 1.5 us settling run
  localparam int          JUDGED    = 32;
  localparam real         LIMIT_KHZ = 20.0;
  localparam int          RECORD    = 200;        // open loop and lock figures run on

  // TDC steps on the logic's scale: ff_cold, tt and ss_hot from rest, the
  // same from pairs 560 ps apart, and an older bench value
  localparam int          STEPS  = 7;
  localparam real         PLAIN_STEP_NS = 0.009;

  function automatic real step_ns(input int index);
    case (index)
      0:       return 0.0052;
      1:       return 0.0053;
      2:       return 0.007;
      3:       return 0.0074;
      4:       return 0.009;
      5:       return 0.01;
      default: return 0.0106;
    endcase
  endfunction

  function automatic logic [15:0] gain_of(input real step, input real period_ns);
    return 16'(int'(step / period_ns * 65536.0 + 0.5));
  endfunction

  // Loop gains 0.6, 1.0 and 1.4, four dither seeds, four starts
  localparam int          GAINS  = 3;
  localparam int          SEEDS  = 4;
  localparam int          STARTS = 4;
  localparam int          CASES  = GAINS * SEEDS * STARTS;
  localparam logic [63:0] SEED_LIST = {16'hE25B, 16'h7A3C, 16'h1D0F, 16'hACE1};

  logic rst_n;

  int passed   = 0;
  int failed   = 0;
  int finished = 0;
  string misses [$];

  // Figures of every closed case, filled when its run ends
  real   worst    [STEPS][CASES];
  real   drift    [STEPS][CASES];
  bit    flag     [STEPS][CASES];
  int    lock_at  [STEPS][CASES];
  int    fine_end [STEPS][CASES];
  int    restarts [STEPS][CASES];
  string label    [STEPS][CASES];

  function automatic string start_name(input int start);
    return {start / 2 == 0 ? "late " : "early", start % 2 == 0 ? " fast" : " slow"};
  endfunction

  // Closed cases: start fine_i 3 codes off and the DCO 20 ps off the lock point
  for (genvar t = 0; t < STEPS; t++) begin : step
    localparam real         STEP_NS  = step_ns(t);
    localparam logic [15:0] TDC_GAIN = gain_of(STEP_NS, TV_NS);
    localparam real         LOCK_NS  = 5.5 * STEP_NS;

    for (genvar g = 0; g < GAINS; g++) begin : gain
      for (genvar d = 0; d < SEEDS; d++) begin : seed
        for (genvar k = 0; k < STARTS; k++) begin : start
          localparam int  INDEX = (g * SEEDS + d) * STARTS + k;
          localparam real SCALE = 0.6 + 0.4 * g;
          localparam int  SHIFT = (k % 2 == 0) ? OFF_CODES : -OFF_CODES;
          localparam real LEAD  = (k / 2 == 0) ? LEAD_NS : -LEAD_NS;

          haisnap_bench #(.DITHER_SEED(SEED_LIST[16 * d +: 16]), .KV_GHZ(KV_GHZ * SCALE), .STEP_NS(STEP_NS)) bench (
            .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
            .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
            .fine_i_init(7'd64)
          );

          // Place the lock code so that fine_i 64 is fast (SHIFT > 0) or slow
          initial begin
            label[t][INDEX] = $sformatf("TDC %.1f ps, gain %.1f seed %h %s", STEP_NS * 1000.0, SCALE,
                                        SEED_LIST[16 * d +: 16], start_name(k));
            bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
            bench.model.fine_i_ref = 64 + SHIFT;
            wait (rst_n === 1'b0);
            bench.align_acquisition(LOCK_NS + LEAD);
            bench.wait_samples(RECORD);
            worst[t][INDEX]    = bench.peak(CYCLES - JUDGED, CYCLES - 1);
            drift[t][INDEX]    = bench.frequency_khz(CYCLES - JUDGED, CYCLES - 1, FREF_GHZ);
            flag[t][INDEX]     = bench.lock_log[CYCLES - 1];
            lock_at[t][INDEX]  = bench.lock_start(CYCLES - 1);
            fine_end[t][INDEX] = bench.fine_i;
            restarts[t][INDEX] = bench.slips;
            finished++;
          end
        end
      end
    end
  end

  // Fractional parts 0 (2400 MHz) and 0.5 (2448 MHz) at nominal gain, seed ace1, four starts
  localparam int CHANNEL_CASES = 2 * STARTS;

  real   channel_worst [STEPS][CHANNEL_CASES];
  real   channel_drift [STEPS][CHANNEL_CASES];
  bit    channel_flag  [STEPS][CHANNEL_CASES];
  int    channel_lock  [STEPS][CHANNEL_CASES];
  string channel_label [STEPS][CHANNEL_CASES];

  for (genvar t = 0; t < STEPS; t++) begin : channel_step
    localparam real STEP_NS = step_ns(t);
    localparam real LOCK_NS = 5.5 * STEP_NS;

    for (genvar c = 0; c < 2; c++) begin : channel
      for (genvar k = 0; k < STARTS; k++) begin : start
        localparam int          INDEX    = c * STARTS + k;
        localparam logic [23:0] CH_FCW   = 24'(25 * 524288 + c * 262144);
        localparam real         CH_TV_NS = 1.0 / (real'(CH_FCW) / 524288.0 * FREF_GHZ);
        localparam logic [15:0] CH_GAIN  = gain_of(STEP_NS, CH_TV_NS);
        localparam int          SHIFT    = (k % 2 == 0) ? OFF_CODES : -OFF_CODES;
        localparam real         LEAD     = (k / 2 == 0) ? LEAD_NS : -LEAD_NS;

        haisnap_bench #(.STEP_NS(STEP_NS)) bench (
          .rst_n, .fcw(CH_FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
          .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(CH_GAIN), .lock_code(4'd5),
          .fine_i_init(7'd64)
        );

        initial begin
          channel_label[t][INDEX] = $sformatf("TDC %.1f ps, FCW 0x%06h %s", STEP_NS * 1000.0, CH_FCW, start_name(k));
          bench.model.set_dco(real'(CH_FCW) / 524288.0, 0.0);
          bench.model.fine_i_ref = 64 + SHIFT;
          wait (rst_n === 1'b0);
          bench.align_acquisition(LOCK_NS + LEAD);
          bench.wait_samples(CYCLES);
          channel_worst[t][INDEX] = bench.peak(CYCLES - JUDGED, CYCLES - 1);
          channel_drift[t][INDEX] = bench.frequency_khz(CYCLES - JUDGED, CYCLES - 1, FREF_GHZ);
          channel_flag[t][INDEX]  = bench.lock_log[CYCLES - 1];
          channel_lock[t][INDEX]  = bench.lock_start(CYCLES - 1);
          finished++;
        end
      end
    end
  end

  // Open cases: P and I held, fine_i 3 codes off, never locked
  int open_locks [STEPS][STARTS];
  int open_first [STEPS][STARTS];

  for (genvar t = 0; t < STEPS; t++) begin : open_step
    localparam real         STEP_NS  = step_ns(t);
    localparam logic [15:0] TDC_GAIN = gain_of(STEP_NS, TV_NS);
    localparam real         LOCK_NS  = 5.5 * STEP_NS;

    for (genvar k = 0; k < STARTS; k++) begin : open
      localparam int  SHIFT = (k % 2 == 0) ? OFF_CODES : -OFF_CODES;
      localparam real LEAD  = (k / 2 == 0) ? LEAD_NS : -LEAD_NS;

      haisnap_bench #(.STEP_NS(STEP_NS)) bench (
        .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b0),
        .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
        .fine_i_init(7'd64)
      );

      initial begin
        bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
        bench.model.fine_i_ref = 64 + SHIFT;
        wait (rst_n === 1'b0);
        bench.align_acquisition(LOCK_NS + LEAD);
        bench.wait_samples(RECORD);
        open_locks[t][k] = 0;
        open_first[t][k] = -1;
        for (int i = RECORD - 1; i >= 0; i--)
          if (bench.lock_log[i]) begin
            open_locks[t][k]++;
            open_first[t][k] = i;
          end
        finished++;
      end
    end
  end

  // Dither off at nominal gain, kept to show the limit cycle
  haisnap_bench #(.DITHER(1'b0), .STEP_NS(PLAIN_STEP_NS)) plain (
    .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
    .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(gain_of(PLAIN_STEP_NS, TV_NS)), .lock_code(4'd5),
    .fine_i_init(7'd64)
  );

  initial begin
    plain.model.set_dco(real'(FCW) / 524288.0, 0.0);
    plain.model.fine_i_ref = 64 + OFF_CODES;
    wait (rst_n === 1'b0);
    plain.align_acquisition(5.5 * PLAIN_STEP_NS + LEAD_NS);
    plain.wait_samples(RECORD);
    finished++;
  end

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else begin
      failed++;
      misses.push_back(name);
    end
    $display("%s  %-58s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  initial begin
    string detail;
    int    slip_total;

    $display("closed-loop test: Kp 256, Ki 3, staged acquisition, %0d cycles judged on the last %0d",
             CYCLES, JUDGED);
    $display("starts fine_i %0d codes off (fast or slow DCO) and %.0f ps off (late or early DCO)",
             OFF_CODES, LEAD_NS * 1000.0);
    $display("at each TDC step (5.2, 5.3, 7.0, 7.4, 9.0, 10.0, 10.6 ps): %0d closed cases (loop gain 0.6, 1.0, 1.4 by %0d seeds by %0d starts), %0d on fractional parts 0 and 0.5, %0d open",
             CASES, SEEDS, STARTS, CHANNEL_CASES, STARTS);

    // Reset every bench, then run them together
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    $display("running %0d cycles from acquisition", RECORD);
    wait (finished == STEPS * (CASES + CHANNEL_CASES + STARTS) + 1);
    #1;

    // Judge the settling as the settling run does
    $display("settling: lock at the end, |PHE| <= 1 code and |f error| <= %.0f kHz over cycles %0d to %0d",
             LIMIT_KHZ, CYCLES - JUDGED, CYCLES - 1);
    for (int t = 0; t < STEPS; t++) begin
      $display("TDC step %.1f ps", step_ns(t) * 1000.0);
      for (int i = 0; i < CASES; i++)
        check({label[t][i], " settles"},
              flag[t][i] && worst[t][i] <= 1.0 && (drift[t][i] <= LIMIT_KHZ && drift[t][i] >= -LIMIT_KHZ),
              $sformatf("lock %0d from %0d, peak %.2f codes, %6.1f kHz, fine_i %0d",
                        flag[t][i], lock_at[t][i], worst[t][i], drift[t][i], fine_end[t][i]));

      for (int i = 0; i < CHANNEL_CASES; i++)
        check({channel_label[t][i], " settles"},
              channel_flag[t][i] && channel_worst[t][i] <= 1.0 &&
              (channel_drift[t][i] <= LIMIT_KHZ && channel_drift[t][i] >= -LIMIT_KHZ),
              $sformatf("lock %0d from %0d, peak %.2f codes, %6.1f kHz", channel_flag[t][i], channel_lock[t][i],
                        channel_worst[t][i], channel_drift[t][i]));
    end

    // Normal acquisition never reads as a slip
    slip_total = 0;
    for (int t = 0; t < STEPS; t++)
      for (int i = 0; i < CASES; i++) slip_total += restarts[t][i];
    check("no slip counted in any closed case", slip_total == 0, $sformatf("%0d slips", slip_total));

    // Open loop must never read as locked
    for (int t = 0; t < STEPS; t++)
      for (int k = 0; k < STARTS; k++) begin
        if (open_first[t][k] < 0) detail = $sformatf("no lock in %0d cycles", RECORD);
        else detail = $sformatf("%0d of %0d cycles locked from %0d", open_locks[t][k], RECORD, open_first[t][k]);
        check($sformatf("TDC %.1f ps, open %s never locks", step_ns(t) * 1000.0, start_name(k)),
              open_locks[t][k] == 0, detail);
      end

    $display("list  dither off, limit-cycle case: applied dither %.3f code rms, TDC spans %0d code(s), PHE %.3f code rms, lock %0d",
             plain.dither_spread(CYCLES, RECORD - 1), plain.code_span(CYCLES, RECORD - 1),
             plain.deviation(CYCLES, RECORD - 1), plain.lock_log[RECORD - 1]);

    if (misses.size() != 0) begin
      $display("listed misses:");
      foreach (misses[i]) $display("  %s", misses[i]);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
