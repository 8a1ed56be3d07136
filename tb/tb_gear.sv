// Acquisition gear test with a phase step

`timescale 1ns/1fs

module tb_gear;

  localparam logic [23:0] FCW       = 24'(25 * 524288 + 10923);
  localparam real         FREF_GHZ  = 0.048;
  localparam real         TV_NS     = 1.0 / 1.2010;
  localparam real         LEAD_NS   = 0.020;
  localparam int          CYCLES    = 72;
  localparam int          SETTLED   = 64;       // |PHE| judged from here to the end
  localparam int          JUDGED    = 32;       // frequency judged over the last 32
  localparam real         LIMIT_KHZ = 20.0;
  localparam int          SEEDS     = 4;
  localparam int          STEPS     = 6;
  localparam logic [63:0] SEED_LIST = {16'hE25B, 16'h7A3C, 16'h1D0F, 16'hACE1};

  // Cases: none and 27 ps at gear cycles 20, 28 and 36 with 9 ps TDC steps,
  // then 27 ps at 20 and 28 with 13.5 ps steps as at ss_hot
  function automatic int step_cycle(input int index);
    case (index)
      0:       return -1;
      1, 4:    return 20;
      2, 5:    return 28;
      default: return 36;
    endcase
  endfunction

  function automatic real tdc_step_ns(input int index);
    return index >= 4 ? 0.0135 : 0.009;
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

  real worst   [STEPS][SEEDS];
  real drift   [STEPS][SEEDS];
  bit  flag    [STEPS][SEEDS];
  int  lock_at [STEPS][SEEDS];

  // Late fast start of the settling test: fine_i 3 codes fast, DCO 20 ps late
  for (genvar s = 0; s < STEPS; s++) begin : step
    for (genvar d = 0; d < SEEDS; d++) begin : seed
      localparam real         STEP_NS  = tdc_step_ns(s);
      localparam logic [15:0] TDC_GAIN = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));

      haisnap_bench #(.DITHER_SEED(SEED_LIST[16 * d +: 16]), .STEP_NS(STEP_NS)) bench (
        .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
        .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd5),
        .fine_i_init(7'd64)
      );

      initial begin
        bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
        bench.model.fine_i_ref = 67;
        wait (rst_n === 1'b0);
        bench.align_acquisition(5.5 * STEP_NS + LEAD_NS);
        if (step_cycle(s) >= 0) begin
          wait (bench.dut.u_filter.gear_count == 6'(step_cycle(s)));
          bench.model.delay_dco(0.027);
        end
        bench.wait_samples(CYCLES);
        worst[s][d]   = bench.peak(SETTLED, CYCLES - 1);
        drift[s][d]   = bench.frequency_khz(CYCLES - JUDGED, CYCLES - 1, FREF_GHZ);
        flag[s][d]    = bench.lock_log[CYCLES - 1];
        lock_at[s][d] = bench.lock_start(CYCLES - 1);
        finished++;
      end
    end
  end

  initial begin
    string name;

    $display("gear test: late fast start, a 27 ps DCO step at a gear cycle, settled by cycle %0d", CYCLES - 1);
    $display("judged: lock at cycle %0d and |PHE| <= 1 code over cycles %0d to %0d", CYCLES - 1, SETTLED, CYCLES - 1);
    $display("listed: frequency error over cycles %0d to %0d, and the cases over %.0f kHz", CYCLES - JUDGED, CYCLES - 1, LIMIT_KHZ);

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    wait (finished == STEPS * SEEDS);
    #1;

    for (int s = 0; s < STEPS; s++)
      for (int d = 0; d < SEEDS; d++) begin
        if (step_cycle(s) < 0) name = "no step";
        else name = $sformatf("27 ps at gear cycle %0d", step_cycle(s));
        name = $sformatf("TDC %.1f ps, %s, seed %h settles", tdc_step_ns(s) * 1000.0, name, SEED_LIST[16 * d +: 16]);
        check(name, flag[s][d] && worst[s][d] <= 1.0,
              $sformatf("lock %0d from %0d, peak %.2f codes, %6.1f kHz", flag[s][d], lock_at[s][d], worst[s][d], drift[s][d]));
      end

    for (int s = 0; s < STEPS; s++)
      for (int d = 0; d < SEEDS; d++)
        if (drift[s][d] > LIMIT_KHZ || drift[s][d] < -LIMIT_KHZ)
          $display("list  TDC %.1f ps, step at %0d, seed %h: %.1f kHz over cycles %0d to %0d",
                   tdc_step_ns(s) * 1000.0, step_cycle(s), SEED_LIST[16 * d +: 16], drift[s][d], CYCLES - JUDGED, CYCLES - 1);

    if (misses.size() != 0) begin
      $display("listed misses:");
      foreach (misses[i]) $display("  %s", misses[i]);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
