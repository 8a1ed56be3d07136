// Loop filter

module haisnap_loop_filter #(
  parameter int ACQUIRE_CYCLES = 16
) (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [15:0] phe,
  input  logic [4:0]         p_gain,
  input  logic [4:0]         i_gain,
  input  logic [6:0]         fine_i_init,
  output logic [6:0]         fine_i,
  output logic [6:0]         fine_p
);

  localparam logic [17:0] INTEGRAL_RESET = {7'd64, 11'h400};

  logic signed [32:0] p_scaled;
  logic signed [32:0] i_scaled;
  logic signed [21:0] p_codes;
  logic signed [22:0] p_code_next;
  logic [17:0]        integral;
  logic [17:0]        integral_preset;
  logic signed [33:0] integral_sum;
  logic [17:0]        integral_next;
  logic [4:0]         p_gear;
  logic [4:0]         i_gear;
  logic [5:0]         gear_count;
  logic               wide;
  logic               shift_down;
  logic signed [32:0] p_handover;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [32:0] p_rounded;    // low bits fall away in rounding
  /* verilator lint_on UNUSEDSIGNAL */

  // Scale PHE (Q6.10) by a gain code {m, s}, (1 + m/2) * 2^s, to fine codes Q22.11
  // Gain design: the fine step is near 10 kHz at CKVD2 and T_ref = 20.83 ns.
  // A 600 kHz bandwidth needs alpha = 2 pi 600 kHz T_ref = 0.079, so
  // Kp = alpha / (10 kHz T_ref) = 380, coded as 384 = {1, 8}. Damping 1.0
  // needs rho = alpha^2 / 4 = 1.56e-3, so Ki = rho / (10 kHz T_ref) = 7.5,
  // coded as 8 = {0, 3}.
  function automatic logic signed [32:0] scale(input logic signed [15:0] error,
                                                 input logic [4:0] code);
    logic signed [17:0] weighted;
    weighted = error * $signed({1'b0, code[4] ? 2'd3 : 2'd2});
    return 33'(weighted) <<< code[3:0];
  endfunction

  function automatic logic [3:0] raise(input logic [3:0] shift, input logic [3:0] by);
    logic [4:0] sum;
    sum = {1'b0, shift} + {1'b0, by};
    return sum[4] ? 4'hF : sum[3:0];
  endfunction

  // Run acquisition at twice the bandwidth, same damping
  // Kp doubles and Ki quadruples for the first cycles after the loop closes, which
  // settles a 20 ps, 60 kHz start inside 1.5 us. At the shift down the P path's
  // share that falls away moves into the integral, so the DCO code does not jump.
  assign wide       = (gear_count < 6'(ACQUIRE_CYCLES));
  assign shift_down = (gear_count == 6'(ACQUIRE_CYCLES));
  assign p_gear     = wide ? {p_gain[4], raise(p_gain[3:0], 4'd1)} : p_gain;
  assign i_gear     = wide ? {i_gain[4], raise(i_gain[3:0], 4'd2)} : i_gain;
  assign p_handover = shift_down ? scale(phe, p_gain) : 33'sd0;

  assign p_scaled = scale(phe, p_gear);
  assign i_scaled = scale(phe, i_gear) + p_handover;

  // Set fine_p = 64 - round(Kp * PHE)
  // A rising code lowers the DCO frequency, and a late DCO (PHE > 0) must speed up.
  assign p_rounded   = p_scaled + 33'sd1024;
  assign p_codes     = $signed(p_rounded[32:11]);
  assign p_code_next = 23'sd64 - p_codes;

  // Subtract Ki * PHE from the integral (Q7.11) and clamp it to the bank
  assign integral_preset = {fine_i_init, 11'h400};
  assign integral_sum    = $signed({16'd0, integral}) - 34'(i_scaled);
  assign integral_next   = (integral_sum < 0)         ? 18'h00000 :
                           (integral_sum > 34'sh3FFFF) ? 18'h3FFFF : integral_sum[17:0];

  // Hold fine_p at its centre and the integral at the preset's centre while open
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      fine_p     <= 7'd64;
      integral   <= INTEGRAL_RESET;
      gear_count <= 6'd0;
    end else if (enable) begin
      if (gear_count <= 6'(ACQUIRE_CYCLES)) gear_count <= gear_count + 6'd1;
      if (p_code_next < 0)        fine_p <= 7'd0;
      else if (p_code_next > 127) fine_p <= 7'd127;
      else                        fine_p <= p_code_next[6:0];
      integral <= integral_next;
    end else begin
      fine_p     <= 7'd64;
      integral   <= integral_preset;
      gear_count <= 6'd0;
    end
  end

  assign fine_i = integral[17:11];

endmodule
