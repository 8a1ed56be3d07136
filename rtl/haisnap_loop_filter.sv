// Loop filter

module haisnap_loop_filter (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               restart,
  input  logic               skip,
  input  logic signed [15:0] phe,
  input  logic [15:0]        tdc_gain,
  input  logic [4:0]         p_gain,
  input  logic [4:0]         i_gain,
  input  logic [6:0]         fine_i_init,
  output logic [6:0]         fine_i,
  output logic [6:0]         fine_p,
  output logic               realign,
  output logic               recentre,      // realignment by the mean
  output logic signed [15:0] phe_taken,     // PHE without a phase step, Q6.10
  output logic               settling,      // PHE in flight past a phase step
  output logic signed [18:0] phase_mean     // CKVD2 periods, Q6.13
);

  // Acquisition gear, in filter updates after the loop closes
  localparam logic [5:0] PULL_END    = 6'd4;
  localparam logic [5:0] FIRST_END   = 6'd12;
  localparam logic [5:0] SECOND_END  = 6'd24;
  localparam logic [5:0] LAST_END    = 6'd36;
  localparam logic [5:0] WATCH_START = FIRST_END;
  localparam logic [5:0] WATCH_END   = LAST_END + 6'd8;

  localparam logic [20:0] HALF_CODE = 21'h02000;

  logic [5:0]         gear_count;
  logic [1:0]         stage;
  logic [1:0]         stage_before;
  logic               pulling;
  logic               shift;
  logic               last_step;
  logic               mean_start;
  logic [4:0]         p_gear;
  logic [4:0]         i_gear;
  logic [4:0]         p_before;
  logic signed [18:0] phase_sum;
  logic signed [15:0] phe_last;
  logic signed [15:0] jump;
  logic [15:0]        jump_size;
  logic               stepped;
  logic               leaped;
  logic               jolted;
  logic               rough;
  logic [2:0]         calm;
  logic               resolving;
  logic [1:0]         in_flight;
  logic               idle;
  logic signed [18:0] offset;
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

  // Stage gains
  // Stage 0 runs Kp x8 and Ki x32, stage 1 Kp x4 and Ki x8, stage 2 Kp x2 and
  // Ki x2, then the nominal gains. Each stage has a damping of about 1.5 at
  // nominal loop gain, so the integral comes onto its code without overshoot.
  function automatic logic [4:0] p_stage(input logic [4:0] code, input logic [1:0] index);
    case (index)
      2'd0:    return raise(code, 4'd3);
      2'd1:    return raise(code, 4'd2);
      2'd2:    return raise(code, 4'd1);
      default: return code;
    endcase
  endfunction

  function automatic logic [4:0] i_stage(input logic [4:0] code, input logic [1:0] index);
    case (index)
      2'd0:    return raise(code, 4'd5);
      2'd1:    return raise(code, 4'd3);
      2'd2:    return raise(code, 4'd1);
      default: return code;
    endcase
  endfunction

  function automatic logic [1:0] stage_at(input logic [5:0] count);
    if (count < FIRST_END)  return 2'd0;
    if (count < SECOND_END) return 2'd1;
    if (count < LAST_END)   return 2'd2;
    return 2'd3;
  endfunction

  // Select the stage
  assign stage        = stage_at(gear_count);
  assign stage_before = stage_at(gear_count - 6'd1);
  assign pulling      = gear_count < PULL_END;
  assign shift        = gear_count != 6'd0 && stage != stage_before;
  assign last_step    = gear_count == LAST_END;
  assign mean_start   = gear_count == FIRST_END - 6'd8 || gear_count == SECOND_END - 6'd8 ||
                        gear_count == LAST_END - 6'd8;

  assign p_gear   = p_stage(p_gain, stage);
  assign i_gear   = i_stage(i_gain, stage);
  assign p_before = p_stage(p_gain, stage_before);

  // Take a phase step out of the phase reference while acquiring
  // A jump of over 1.5 TDC steps between two PHE samples, after four jumps
  // within one step, from the end of stage 0 to 8 cycles past the gear's
  // end, is a phase step and no frequency. PHR moves by the jump, as on a
  // realignment, so neither path sees it and the phase settles with no
  // frequency error. Dither and quantisation move PHE by at most a step.
  // Supply ripple at 5 MHz moves FREF_DLY by up to three TDC steps a cycle
  // through the DTC. A sine of 9.6 reference cycles whose jumps pass 1.5
  // steps has at most three jumps in a row within one step, so it is not
  // taken for a step. Stage 0 is not watched, because its own P path moves
  // PHE by several steps a cycle when the TDC step is small.
  // A step of over two TDC steps saturates the TDC, so its jump reads wrong.
  // The three PHE still in flight with the old DTC code are skipped, and the
  // first one with the new code is taken out as well, whatever its jump.
  assign jump      = phe - phe_last;
  assign jump_size = jump[15] ? 16'(-jump) : jump;
  assign leaped    = {jump_size, 6'd0} > {6'd0, tdc_gain} + {7'd0, tdc_gain[15:1]};
  assign jolted    = {jump_size, 6'd0} > {6'd0, tdc_gain};
  assign settling  = in_flight != 2'd0;
  assign idle      = skip || settling;
  assign stepped   = !settling && (resolving || (leaped && calm == 3'd4 && gear_count >= WATCH_START && gear_count < WATCH_END));

  // Realign at the last step by the 8-cycle mean, and at a phase step by the jump
  assign offset     = (last_step ? phase_sum : 19'sd0) + (stepped ? {jump, 3'b000} : 19'sd0);
  assign realign    = enable && !restart && !idle && (last_step || stepped);
  assign recentre   = enable && !restart && !idle && last_step;
  assign phe_taken  = stepped ? phe_last : phe;

  // Hand the P share that falls away at a step to the integral
  // The share is the drop in Kp times the 8-cycle mean, and at the last step
  // the whole stage-2 share, because there the mean also leaves the phase
  // reference. A single PHE would carry its dither along. The sum of eight
  // Q6.10 values is their mean in Q6.13. A window in which PHE jumped by over
  // one TDC step hands nothing over, because its mean then holds a phase step
  // that was too small to take out, not a frequency.
  assign phase_mean = offset;
  assign handover   = shift && !rough ? scale(20'(phase_sum), p_before) -
                                        (last_step ? 37'sd0 : scale(20'(phase_sum), p_gear)) : 37'sd0;

  // Take the offset out of the PHE that is already in flight
  assign error = {phe[15], phe, 3'b000} - 20'(offset);

  // Hold the integral while the P path pulls the start's phase in
  // A start 20 ps off would otherwise drive the stage-0 integral several codes
  // the wrong way, and the gear would end with that error still in it.
  assign p_scaled = scale(error, p_gear);
  assign i_scaled = (pulling ? 37'sd0 : scale(error, i_gear)) + handover;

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
  // A restart keeps the integral, which still holds the frequency, and a
  // skipped PHE changes nothing.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      fine_p     <= 7'd64;
      integral   <= {7'd64, 14'd0} | HALF_CODE;
      gear_count <= '0;
      phase_sum  <= '0;
      phe_last   <= '0;
      resolving  <= 1'b0;
      in_flight  <= '0;
      rough      <= 1'b0;
      calm       <= '0;
    end else if (!enable) begin
      fine_p     <= 7'd64;
      integral   <= {fine_i_init, 14'd0} | HALF_CODE;
      gear_count <= '0;
      phase_sum  <= '0;
      phe_last   <= '0;
      resolving  <= 1'b0;
      in_flight  <= '0;
      rough      <= 1'b0;
      calm       <= '0;
    end else if (restart) begin
      fine_p     <= 7'd64;
      gear_count <= '0;
      phase_sum  <= '0;
      resolving  <= 1'b0;
      in_flight  <= '0;
      calm       <= '0;
    end else if (settling) begin
      in_flight <= in_flight - 2'd1;
      resolving <= in_flight == 2'd1;
    end else if (!skip) begin
      resolving <= 1'b0;
      if (jolted || stepped) calm <= '0;
      else if (calm != 3'd4) calm <= calm + 3'd1;
      if (stepped && !resolving) in_flight <= 2'd3;
      if (mean_start)              rough <= jolted && !stepped;
      else if (jolted && !stepped) rough <= 1'b1;
      if (gear_count < WATCH_END) gear_count <= gear_count + 6'd1;
      if (mean_start)                 phase_sum <= 19'(error >>> 3);
      else if (gear_count < LAST_END) phase_sum <= phase_sum + 19'(error >>> 3);
      phe_last <= 16'(error >>> 3);
      if (p_code_next < 0)        fine_p <= 7'd0;
      else if (p_code_next > 127) fine_p <= 7'd127;
      else                        fine_p <= p_code_next[6:0];
      integral <= integral_next;
    end
  end

  assign fine_i = integral[20:14];

endmodule
