// Acquisition under supply ripple
// A 5 MHz sine on the reference phase from the first cycle, as 10 mV of
// supply ripple gives through the DTC, with the loop closing at four phases
// of it, and the same with a 27 ps DCO step at gear cycle 20 on top.

`timescale 1ns/1fs

module tb_acquire_ripple;

  localparam logic [23:0] FCW           = 24'(25 * 524288 + 10923);
  localparam real         TV_NS         = 1.0 / 1.2010;
  localparam real         STEP_NS       = 0.009;
  localparam logic [15:0] TDC_GAIN      = 16'(int'(STEP_NS / TV_NS * 65536.0 + 0.5));
  localparam real         LEAD_NS       = 0.020;
  localparam real         RIPPLE_NS     = 3.0 * STEP_NS;   // peak, the PHE swing of 10 mV in the model
  localparam real         RIPPLE_CYCLES = 9.6;             // 5 MHz
  localparam real         TDC_ZERO_NS   = 0.2;             // residue at the bottom of code 0
  localparam int          PHASES        = 4;
  localparam int          RECORD        = 400;
  localparam int          HELD_FROM     = 200;             // lock judged from here to the end
  localparam int          SEEDS         = 4;
  localparam logic [63:0] SEED_LIST     = {16'hE25B, 16'h7A3C, 16'h1D0F, 16'hACE1};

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
    $display("%s  %-64s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  int held  [2][PHASES][SEEDS];
  int from  [2][PHASES][SEEDS];
  int slips [2][PHASES][SEEDS];

  // Late fast start of the settling test: fine_i 3 codes fast, DCO 20 ps late
  // Lock code 4, in the middle of the TDC, and code 0 starting well after
  // FREF_DLY, as in the circuit, so that the ripple does not wrap the residue.
  for (genvar s = 0; s < 2; s++) begin : step
    for (genvar q = 0; q < PHASES; q++) begin : phase
      for (genvar d = 0; d < SEEDS; d++) begin : seed
        haisnap_bench #(.DITHER_SEED(SEED_LIST[16 * d +: 16]), .STEP_NS(STEP_NS)) bench (
          .rst_n, .fcw(FCW), .p_gain(5'b01000), .i_gain(5'b10001), .loop_on(1'b1),
          .dtc_k(10'd480), .dtc_r(11'd560), .tdc_gain(TDC_GAIN), .lock_code(4'd4),
          .fine_i_init(7'd64)
        );

        initial begin
          bench.model.set_dco(real'(FCW) / 524288.0, 0.0);
          bench.model.fine_i_ref      = 67;
          bench.model.tdc_offset_ns   = TDC_ZERO_NS;
          bench.model.ref_delay_ns    = 1.2 * RIPPLE_NS;
          bench.model.pm_start        = 0;
          bench.model.pm_cycles       = RIPPLE_CYCLES;
          bench.model.pm_phase        = 2.0 * 3.14159265358979 * real'(q) / real'(PHASES);
          bench.model.pm_amplitude_ns = RIPPLE_NS;
          wait (rst_n === 1'b0);
          bench.align_acquisition(TDC_ZERO_NS + 4.5 * STEP_NS + LEAD_NS);
          if (s == 1) begin
            wait (bench.dut.u_filter.gear_count == 6'd20);
            bench.model.delay_dco(0.027);
          end
          bench.wait_samples(RECORD);
          held[s][q][d] = 0;
          for (int i = HELD_FROM; i < RECORD; i++) held[s][q][d] += bench.lock_log[i];
          from[s][q][d]  = bench.lock_start(RECORD - 1);
          slips[s][q][d] = int'(bench.slips);
          finished++;
        end
      end
    end
  end

  initial begin
    $display("acquisition test: late fast start under %.0f ps of 5 MHz reference ripple from the first cycle,",
             RIPPLE_NS * 1e3);
    $display("the loop closing at %0d phases of it", PHASES);
    $display("judged: lock high over cycles %0d to %0d and no slip, without and with a 27 ps DCO step at gear cycle 20",
             HELD_FROM, RECORD - 1);

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    wait (finished == 2 * PHASES * SEEDS);
    #1;

    for (int s = 0; s < 2; s++)
      for (int q = 0; q < PHASES; q++)
        for (int d = 0; d < SEEDS; d++) begin
          string step_name;
          step_name = s == 1 ? ", 27 ps step" : "";
          check($sformatf("ripple at %0d deg%s, seed %h: locked over cycles %0d to %0d", 360 * q / PHASES,
                          step_name, SEED_LIST[16 * d +: 16], HELD_FROM, RECORD - 1),
                held[s][q][d] == RECORD - HELD_FROM && slips[s][q][d] == 0,
                $sformatf("locked from %0d, high in %0d of %0d cycles, %0d slip(s)", from[s][q][d], held[s][q][d],
                          RECORD - HELD_FROM, slips[s][q][d]));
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
