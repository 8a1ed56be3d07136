// Reset test from an unknown start

`timescale 1ns/1fs

module tb_reset;

  logic        rst_n;
  logic [23:0] fcw;
  logic [4:0]  p_gain;
  logic [4:0]  i_gain;
  logic        loop_on;
  logic [9:0]  dtc_k;
  logic [10:0] dtc_r;
  logic [15:0] tdc_gain;
  logic [3:0]  lock_code;
  logic [6:0]  fine_i_init;
  logic        fref;
  logic        ckr;
  logic [7:0]  tdc_q;
  logic [5:0]  phv;
  logic [6:0]  fine_i;
  logic [6:0]  fine_p;
  logic [15:0] dtc_sel;
  logic [5:0]  dtc_fine;
  logic        lock;
  logic [3:0]  slips;
  logic signed [15:0] phe;

  int passed   = 0;
  int failed   = 0;
  int unknowns = 0;

  haisnap_loop dut (.*);

  haisnap_phase_model model (
    .fref, .ckr, .tdc_q, .phv, .dtc_sel, .dtc_fine, .fine_i, .fine_p
  );

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed++;
    else    failed++;
    $display("%s  %-44s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // Count output bits that are X or Z
  function automatic int unknown_bits();
    logic [56:0] outputs;
    int count = 0;
    outputs = {fine_i, fine_p, dtc_sel, dtc_fine, lock, slips, phe};
    for (int i = 0; i < 57; i++) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  function automatic string values();
    return $sformatf("fine_i %0d, fine_p %0d, dtc_sel %h, dtc_fine %0d, lock %b, slips %0d, phe %0d",
                     fine_i, fine_p, dtc_sel, dtc_fine, lock, slips, phe);
  endfunction

  function automatic bit at_reset_values();
    return fine_i === 7'd64 && fine_p === 7'd64 && dtc_sel === 16'h0001
        && dtc_fine === 6'd0 && lock === 1'b0 && slips === 4'd0 && phe === 16'sd0;
  endfunction

  // Sample the outputs after every clock edge once reset has been asserted
  bit watching = 1'b0;
  int samples  = 0;
  int bad      = 0;

  always @(ckr or fref) begin
    #0.2;
    if (watching) begin
      samples++;
      if (unknown_bits() != 0) bad++;
      unknowns += unknown_bits();
    end
  end

  initial begin
    int count;

    $display("reset test: all state and inputs unknown, then rst_n low, then high");
    rst_n = 1'bx;
    {fcw, p_gain, i_gain, loop_on, dtc_k, dtc_r, tdc_gain, lock_code, fine_i_init} = 'x;

    // Assert reset with every input still unknown
    #1 rst_n = 1'b0;
    #1 count = unknown_bits();
    unknowns += count;
    check("outputs known in reset, inputs unknown", count == 0, $sformatf("%0d unknown bits", count));
    check("outputs at their reset values", at_reset_values(), values());

    // Drive the inputs and release reset
    #8;
    fcw         = 24'(25 * 524288 + 10923);
    p_gain      = 5'b01000;
    i_gain      = 5'b10001;
    loop_on     = 1'b1;
    dtc_k       = 10'd480;
    dtc_r       = 11'd560;
    tdc_gain    = 16'd709;
    lock_code   = 4'd5;
    fine_i_init = 7'd60;
    model.set_dco(real'(fcw) / 524288.0, 0.0);
    model.fine_i_ref = 60;
    watching = 1'b1;
    #100 rst_n = 1'b1;
    $display("reset released at %.1f ns", $realtime);

    // The first CKR edge out of the synchroniser loads the preset
    repeat (4) @(posedge ckr);
    #0.5 check("fine_i takes its preset", fine_i === 7'd60, $sformatf("fine_i %0d", fine_i));

    // Run 40 reference cycles
    repeat (40) @(posedge fref);
    check("outputs known after every edge, 40 cycles", bad == 0,
          $sformatf("%0d of %0d samples with unknown bits", bad, samples));

    // Assert reset again in mid-run, between clock edges
    @(posedge fref);
    #7 rst_n = 1'b0;
    #0.1 check("asynchronous reset in mid-run", at_reset_values(), values());
    #50 rst_n = 1'b1;
    repeat (10) @(posedge fref);
    check("outputs known after a second reset", bad == 0,
          $sformatf("%0d of %0d samples with unknown bits", bad, samples));

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "%0d checks failed", failed);
    $finish;
  end

endmodule
