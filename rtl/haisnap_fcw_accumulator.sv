// FCW accumulator

module haisnap_fcw_accumulator (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               acquire,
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
  logic signed [18:0] trim_held;
  logic [1:0]         trim_left;

  // Load the integer part on acquisition so that floor(PHR) + 1 = PHV
  assign shift = acquire ? phv - 6'd1 - phase_int : 6'd0;

  // Take the mean phase error out of PHR on a realignment
  assign offset = realign ? {phase_mean, 6'd0} : 25'd0;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      lead      <= '0;
      ahead_int <= '0;
      phase_int <= '0;
    end else begin
      lead      <= lead + {1'b0, fcw} + {shift, 19'd0} - offset;
      ahead_int <= lead[24:19] + shift;
      phase_int <= ahead_int + shift;
    end
  end

  assign frac_lead = lead[18:0];

  // Trim the three measurements still in flight
  // Their DTC codes and integer parts came from PHR before the realignment, so
  // the phase detector subtracts the mean from them instead.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      trim_held <= '0;
      trim_left <= '0;
    end else if (realign) begin
      trim_held <= phase_mean;
      trim_left <= 2'd2;
    end else if (trim_left != 2'd0) begin
      trim_left <= trim_left - 2'd1;
    end
  end

  assign phase_trim = realign            ? phase_mean :
                      (trim_left != 2'd0) ? trim_held  : 19'sd0;

endmodule
