// Phase detector

module haisnap_phase_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               acquire,
  input  logic [7:0]         tdc_q,
  input  logic [5:0]         phv,
  input  logic [5:0]         phase_int,
  input  logic signed [18:0] phase_trim,   // Q6.13
  input  logic [15:0]        dither,
  input  logic [15:0]        tdc_gain,
  input  logic [3:0]         lock_code,
  output logic signed [15:0] phe
);

  logic [3:0]         ones;
  logic signed [5:0]  steps;
  logic [5:0]         cycles;
  logic signed [21:0] tdc_term;
  logic [21:0]        error_fine;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [21:0]        error_rounded;  // low bits fall away in rounding
  /* verilator lint_on UNUSEDSIGNAL */

  // Count the thermometer word
  always_comb begin
    ones = '0;
    for (int i = 0; i < 8; i++) ones = ones + {3'b000, tdc_q[i]};
  end

  // Decode a saturated TDC as one step beyond its range
  always_comb begin
    if (ones == 4'd0)      steps = -6'sd1 - $signed({2'b00, lock_code});
    else if (ones == 4'd8) steps = 6'sd9 - $signed({2'b00, lock_code});
    else                   steps = $signed({2'b00, ones}) - $signed({2'b00, lock_code});
  end

  // Take floor(PHR) + 1 - PHV modulo 64, zero on acquisition
  assign cycles = acquire ? 6'd0 : phase_int + 6'd1 - phv;

  // Add the terms in Q6.16
  // The dither delayed FREF_DLY, so the snapped edge came that much nearer
  // and the TDC read that much less. Adding it back removes it.
  assign tdc_term   = steps * $signed({1'b0, tdc_gain});
  assign error_fine = {cycles, 16'd0} + tdc_term + {6'd0, dither} - {phase_trim, 3'b000};

  // Round to Q6.10
  assign error_rounded = error_fine + 22'd32;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) phe <= '0;
    else        phe <= error_rounded[21:6];
  end

endmodule
