// FCW accumulator

module haisnap_fcw_accumulator (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               acquire,
  input  logic signed [7:0]  advance,      // missed reference cycles
  input  logic               realign,
  input  logic signed [18:0] phase_mean,   // Q6.13
  input  logic [5:0]         phv,
  input  logic [23:0]        fcw,
  output logic [5:0]         phase_int,
  output logic [18:0]        frac_lead,
  output logic signed [18:0] phase_trim    // Q6.13
);

  // PHR, 6 integer bits (modulo 64) and 19 fractional bits
  // The accumulator runs two cycles ahead of the measurement, because the DTC
  // code takes two CKR cycles to compute. Only the integer part is delayed to
  // the measurement.
  logic [24:0]        lead;
  logic [5:0]         ahead_int;
  logic [5:0]         shift;
  logic [24:0]        offset;
  logic [24:0]        catch_up;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [27:0] catch_product;    // whole cycles fall away
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [18:0] trim_last;
  logic signed [18:0] trim_older;

  // Load the integer part on acquisition so that floor(PHR) + 1 = PHV
  assign shift = acquire ? phv - 6'd1 - phase_int : 6'd0;

  // Take the realignment offset out of PHR
  assign offset = realign ? {phase_mean, 6'd0} : 25'd0;

  // Catch up by the missed FCWs
  // Only the fraction matters, because the acquisition that follows reloads
  // the integer part.
  assign catch_product = $signed({1'b0, fcw[18:0]}) * advance;
  assign catch_up      = {6'd0, catch_product[18:0]};

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      lead      <= '0;
      ahead_int <= '0;
      phase_int <= '0;
    end else begin
      lead      <= lead + {1'b0, fcw} + {shift, 19'd0} - offset + catch_up;
      ahead_int <= lead[24:19] + shift;
      phase_int <= ahead_int + shift;
    end
  end

  assign frac_lead = lead[18:0];

  // Trim the three measurements still in flight
  // Their DTC codes and integer parts came from PHR before the realignment, so
  // the phase detector subtracts the offset from them instead. Realignments on
  // nearby cycles add up.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      trim_last  <= '0;
      trim_older <= '0;
    end else begin
      trim_last  <= realign ? phase_mean : 19'sd0;
      trim_older <= trim_last;
    end
  end

  assign phase_trim = (realign ? phase_mean : 19'sd0) + trim_last + trim_older;

endmodule
