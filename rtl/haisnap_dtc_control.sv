// DTC control

module haisnap_dtc_control #(
  parameter bit          DITHER    = 1'b1,
  parameter logic [15:0] LFSR_SEED = 16'hACE1
) (
  input  logic        ckr,
  input  logic        fref,
  input  logic        rst_ckr_n,
  input  logic        rst_fref_n,
  input  logic [18:0] frac_lead,
  input  logic [15:0] tdc_gain,
  input  logic [9:0]  dtc_k,
  input  logic [10:0] dtc_r,
  output logic [15:0] dither,
  output logic [15:0] dtc_sel,
  output logic [5:0]  dtc_fine
);

  logic [15:0] lfsr;
  logic [15:0] lfsr_next;
  logic [15:0] dither_scaled;
  logic [15:0] dither_lead;
  logic [15:0] dither_ahead;
  logic [19:0] span;
  logic [10:0] delay;
  logic [10:0] delay_held;
  logic [14:0] remainder;
  logic [3:0]  quotient;
  logic [5:0]  fine_next;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [14:0] fine_rounded;    // low bits fall away in rounding
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] sel_next;
  logic [15:0] sel_held;
  logic [5:0]  fine_held;
  // Low product bits fall away in rounding
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] dither_product;
  logic [19:0] span_rounded;
  logic [22:0] delay_product;
  /* verilator lint_on UNUSEDSIGNAL */

  // Step the LFSR eight times a cycle (x^16 + x^14 + x^13 + x^11 + 1)
  // so that successive dither bytes share no bits.
  function automatic logic [15:0] leap(input logic [15:0] state);
    logic [15:0] next = state;
    for (int i = 0; i < 8; i++)
      next = {next[14:0], next[15] ^ next[13] ^ next[12] ^ next[10]};
    return next;
  endfunction

  assign lfsr_next = leap(lfsr);

  // Scale the dither to one TDC step, Q0.16 cycles
  assign dither_product = {8'd0, lfsr[7:0]} * {8'd0, tdc_gain};
  assign dither_scaled  = DITHER ? dither_product[23:8] : 16'd0;

  // Form the delay 1 - frac + dither in cycles, Q1.19
  assign span = 20'h80000 - {1'b0, frac_lead} + {1'b0, dither_lead, 3'b000};

  // Round to Q1.12 and scale by K to fine LSBs
  assign span_rounded  = span + 20'd64;
  assign delay_product = span_rounded[19:7] * dtc_k;
  assign delay         = delay_product[22:12] + {10'd0, delay_product[11]};

  // Divide by R, Q7.4
  // R keeps four fractional bits because a cell is rarely a whole number of
  // fine LSBs, and a rounded R would add its error once for every cell.
  // An overflowing quotient stops at 15 and leaves delay - 15 R as the
  // remainder, so the coarse code clamps at 16 cells.
  always_comb begin
    remainder = {delay_held, 4'd0};
    quotient  = '0;
    for (int i = 3; i >= 0; i--) begin
      if (remainder >= ({4'd0, dtc_r} << i)) begin
        remainder   = remainder - ({4'd0, dtc_r} << i);
        quotient[i] = 1'b1;
      end
    end
  end

  // Round and clamp the fine code and build the thermometer, n = quotient + 1 cells
  assign fine_rounded = remainder + 15'd8;
  assign fine_next    = (fine_rounded[14:4] > 11'd63) ? 6'd63 : fine_rounded[9:4];

  always_comb begin
    for (int j = 0; j < 16; j++) sel_next[j] = (j <= int'(quotient));
  end

  // Register the pipeline on CKR
  // The dither is drawn three cycles ahead of its measurement and follows the
  // delay through the pipeline, so the phase detector removes exactly the
  // dither that the DTC added. The reset code is the shortest delay.
  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) begin
      lfsr         <= LFSR_SEED;
      dither_lead  <= '0;
      dither_ahead <= '0;
      dither       <= '0;
      delay_held   <= '0;
      sel_held     <= 16'h0001;
      fine_held    <= '0;
    end else begin
      lfsr         <= lfsr_next;
      dither_lead  <= dither_scaled;
      dither_ahead <= dither_lead;
      dither       <= dither_ahead;
      delay_held   <= delay;
      sel_held     <= sel_next;
      fine_held    <= fine_next;
    end
  end

  // Move the code into the DTC while FREF is low
  // A code change while FREF is high would launch a second delayed edge.
  // CKR rises 2 to 4 ns after FREF and FREF falls 10.4 ns after it rises,
  // so the CKR registers are settled when this edge samples them.
  always_ff @(negedge fref or negedge rst_fref_n) begin
    if (!rst_fref_n) begin
      dtc_sel  <= 16'h0001;
      dtc_fine <= '0;
    end else begin
      dtc_sel  <= sel_held;
      dtc_fine <= fine_held;
    end
  end

endmodule
