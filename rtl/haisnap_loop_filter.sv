// Loop filter

module haisnap_loop_filter (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [15:0] phe,
  input  logic [4:0]         p_gain,
  input  logic [4:0]         i_gain,
  input  logic [6:0]         fine_i_init,
  output logic [6:0]         fine_i,
  output logic [6:0]         fine_p,
  output logic               realign,
  output logic signed [18:0] phase_mean     // CKVD2 periods, Q6.13
);

  // Acquisition gear, in filter updates after the loop closes
  localparam logic [5:0] WIDE_END   = 6'd28;
  localparam logic [5:0] NARROW_END = 6'd36;
  localparam logic [5:0] MEAN_START = WIDE_END - 6'd8;

  localparam logic [20:0] HALF_CODE = 21'h02000;

  logic [5:0]         gear_count;
  logic               wide;
  logic               narrow;
  logic               first_step;
  logic               last_step;
  logic [4:0]         p_gear;
  logic [4:0]         i_gear;
  logic [4:0]         p_narrow;
  logic signed [18:0] phase_sum;
  logic signed [19:0] error;
  logic signed [36:0] p_scaled;
  logic signed [36:0] i_scaled;
  logic signed [36:0] handover;
  logic signed [22:0] p_codes;
  logic signed [23:0] p_code_next;
  logic [20:0]        integral;
  logic signed [37:0] integral_sum;
  logic [20:0]        integral_next;
  logic signed [14:0] remainder;
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [36:0] p_rounded;    // low bits fall away in rounding
  /* verilator lint_on UNUSEDSIGNAL */

  // Scale an error (Q6.13) by a gain code {m, s}, (1 + m/2) 2^s, to fine codes Q23.14
  // Nominal gains: Kp 256 {0, 8}, Ki 3 {1, 1}. With 9.6 kHz a code at CKVD2 and
  // one reference cycle of latency they give about 520 kHz and 1.2 dB of peaking.
  function automatic logic signed [36:0] scale(input logic signed [19:0] value,
                                                 input logic [4:0] code);
    logic signed [21:0] weighted;
    weighted = value * $signed({1'b0, code[4] ? 2'd3 : 2'd2});
    return 37'(weighted) <<< code[3:0];
  endfunction

  function automatic logic [4:0] raise(input logic [4:0] code, input logic [3:0] by);
    logic [4:0] sum;
    sum = {1'b0, code[3:0]} + {1'b0, by};
    return {code[4], sum[4] ? 4'hF : sum[3:0]};
  endfunction

  // Select the stage
  // Stage 0 runs Kp x4 and Ki x8, stage 1 Kp x2 and Ki x2, then the nominal gains.
  assign wide       = gear_count < WIDE_END;
  assign narrow     = !wide && gear_count < NARROW_END;
  assign first_step = gear_count == WIDE_END;
  assign last_step  = gear_count == NARROW_END;
  assign realign    = enable && last_step;

  assign p_narrow = raise(p_gain, 4'd1);
  assign p_gear   = wide ? raise(p_gain, 4'd2) : narrow ? p_narrow : p_gain;
  assign i_gear   = wide ? raise(i_gain, 4'd3) : narrow ? raise(i_gain, 4'd1) : i_gain;

  // Hand the P share that falls away at a step to the integral
  // Both steps move Kp x2 times the 8-cycle mean, which at the first step is
  // (4 - 2) Kp and at the last the whole stage-1 share, because there the mean
  // also leaves the phase reference. A single PHE would carry its dither along.
  // The sum of eight Q6.10 values is their mean in Q6.13.
  assign phase_mean = phase_sum;
  assign handover   = (first_step || last_step) ? scale(20'(phase_sum), p_narrow) : 37'sd0;

  // Take the mean out of the PHE that is already in flight
  assign error = {phe[15], phe, 3'b000} - (last_step ? 20'(phase_sum) : 20'sd0);

  assign p_scaled = scale(error, p_gear);
  assign i_scaled = scale(error, i_gear) + handover;

  // Subtract Ki PHE from the integral (Q7.14) and clamp it to the bank
  assign integral_sum  = $signed({17'd0, integral}) - 38'(i_scaled);
  assign integral_next = (integral_sum < 0)          ? 21'h000000 :
                         (integral_sum > 38'sh1FFFFF) ? 21'h1FFFFF : integral_sum[20:0];

  // Set fine_p = 64 - round(Kp PHE - remainder)
  // fine_i takes the integral rounded, and fine_p carries what rounding left
  // (-0.5 to 0.5 code), so the I path is not a whole-code staircase that the
  // P path must offset with a standing phase error. A rising code lowers the
  // DCO frequency, and a late DCO (PHE > 0) must speed up.
  assign remainder     = $signed({1'b0, integral_next[13:0]}) - 15'sd8192;
  assign p_rounded   = p_scaled - 37'(remainder) + 37'sd8192;
  assign p_codes     = p_rounded[36:14];
  assign p_code_next = 24'sd64 - 24'(p_codes);

  // Hold fine_p at its centre and the integral at the preset while open
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      fine_p     <= 7'd64;
      integral   <= {7'd64, 14'd0} | HALF_CODE;
      gear_count <= '0;
      phase_sum  <= '0;
    end else if (enable) begin
      if (gear_count <= NARROW_END) gear_count <= gear_count + 6'd1;
      if (gear_count == MEAN_START || gear_count == WIDE_END)
        phase_sum <= 19'(phe);
      else if (gear_count < NARROW_END)
        phase_sum <= phase_sum + 19'(phe);
      if (p_code_next < 0)        fine_p <= 7'd0;
      else if (p_code_next > 127) fine_p <= 7'd127;
      else                        fine_p <= p_code_next[6:0];
      integral <= integral_next;
    end else begin
      fine_p     <= 7'd64;
      integral   <= {fine_i_init, 14'd0} | HALF_CODE;
      gear_count <= '0;
      phase_sum  <= '0;
    end
  end

  assign fine_i = integral[20:14];

endmodule
