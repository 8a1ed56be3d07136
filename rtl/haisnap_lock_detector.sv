// Lock detector

module haisnap_lock_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               valid,
  input  logic               hold,         // skip this PHE
  input  logic               realign,
  input  logic signed [18:0] phase_mean,   // realignment offset, Q6.13
  input  logic signed [15:0] phe,
  input  logic [15:0]        tdc_gain,
  output logic               lock
);

  // Drift bar on two 8-cycle sums 24 cycles apart, Q6.13 cycles
  // 40 / 8192 of a CKVD2 period is 19.5 kHz at the DCO over 24 reference
  // cycles on every channel, 4.07 ps at 2402 MHz.
  localparam logic signed [19:0] DRIFT_LIMIT = 20'sd40;

  // PHE smoothing, a pole at 2^-SMOOTH of the reference rate
  // Supply ripple reaches PHE through the DTC's delay, and at 5 MHz the loop
  // does not follow it, so a locked loop reads up to about three TDC steps
  // either way. SMOOTH = 4 takes that to about a tenth, while a 100 kHz step
  // of the DCO still clears lock in under 40 cycles. SMOOTH = 3 left rare
  // drops of a steady lock at ss_hot.
  localparam int SMOOTH = 4;

  logic signed [18:0] smooth;
  logic signed [18:0] smooth_next;
  logic signed [15:0] phe_smooth;
  logic signed [15:0] phe_seen;
  logic [15:0]        magnitude;
  logic               in_window;
  logic [2:0]         position;
  logic [1:0]         blocks;
  logic [2:0]         outside;
  logic               drifted;
  logic [1:0]         since;
  logic signed [18:0] block_sum;
  logic signed [18:0] block_done;
  logic signed [18:0] history [3];
  logic signed [18:0] history_shift [3];
  logic signed [21:0] block_part;
  logic signed [18:0] block_shift;
  logic signed [19:0] drift;
  logic               steady;

  // Smooth PHE in Q6.13
  assign smooth_next = smooth + ((19'(phe) <<< 3) - smooth >>> SMOOTH);
  assign phe_smooth  = 16'(smooth_next >>> 3);

  // Compare smoothed |PHE| with two TDC steps, the realignment's offset taken out
  assign phe_seen  = realign ? phe_smooth - 16'(phase_mean >>> 3) : phe_smooth;
  assign magnitude = phe_seen[15] ? 16'(-phe_seen) : phe_seen;
  assign in_window = {magnitude, 6'd0} <= {5'd0, tdc_gain, 1'b0};

  // Follow a realignment of the phase reference
  // From the realignment on, every PHE reads the offset lower. The sums already
  // taken, and the part of this block taken so far, this PHE included, are
  // moved by the same amount, so the drift check sees no step.
  assign block_part  = 22'(phase_mean) * $signed({1'b0, {1'b0, position} + 4'd1});
  assign block_shift = realign ? 19'(block_part >>> 3) : 19'sd0;
  always_comb begin
    for (int i = 0; i < 3; i++) history_shift[i] = realign ? history[i] - phase_mean : history[i];
  end

  // Compare the block that ends now with the one three blocks before it
  assign block_done = block_sum + 19'(phe_smooth) - block_shift;
  assign drift      = 20'(block_done) - 20'(history_shift[2]);
  assign steady     = drift <= DRIFT_LIMIT && drift >= -DRIFT_LIMIT;

  // Restart the smoothing whenever the loop is not closed
  // A realignment moves it by the same offset as the sums.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)      smooth <= '0;
    else if (!valid) smooth <= '0;
    else if (!hold)  smooth <= realign ? smooth_next - phase_mean : smooth_next;
  end

  // Count 8-cycle blocks in a row inside the window
  // Lock needs four of them (32 cycles) and a steady phase between the first
  // and the last. A window that drifts is tried again 8 cycles later. Once
  // locked, the blocks run on through single smoothed samples outside the
  // window, and lock clears on the eighth in a row or on the second block in
  // a row that drifts. One block alone is too noisy, because dither and
  // ripple scatter a single 8-cycle sum.
  // Drift clears lock only between blocks that both follow the gear's
  // realignment, because the gear changes the loop's gains there.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      position   <= '0;
      blocks     <= '0;
      outside    <= '0;
      drifted    <= 1'b0;
      since      <= '0;
      block_sum  <= '0;
      history[0] <= '0;
      history[1] <= '0;
      history[2] <= '0;
      lock       <= 1'b0;
    end else if (!valid || (lock && !in_window && outside == 3'd7)) begin
      position  <= '0;
      blocks    <= '0;
      outside   <= '0;
      drifted   <= 1'b0;
      if (!valid) since <= '0;
      block_sum <= '0;
      lock      <= 1'b0;
    end else if (!hold && !lock && !in_window) begin
      if (realign) since <= '0;
      position  <= '0;
      blocks    <= '0;
      block_sum <= '0;
    end else if (!hold) begin
      outside <= in_window ? 3'd0 : outside + 3'd1;
      if (realign) since <= '0;
      if (position == 3'd7) begin
        position   <= '0;
        block_sum  <= '0;
        history[0] <= block_done;
        history[1] <= history_shift[0];
        history[2] <= history_shift[1];
        drifted <= lock && !steady && since == 2'd3;
        if (!realign && since != 2'd3) since <= since + 2'd1;
        if (lock && !steady && drifted) begin
          blocks <= '0;
          lock   <= 1'b0;
        end else begin
          if (blocks == 2'd3 && steady) lock <= 1'b1;
          if (blocks != 2'd3) blocks <= blocks + 2'd1;
        end
      end else begin
        position   <= position + 3'd1;
        block_sum  <= block_done;
        history[0] <= history_shift[0];
        history[1] <= history_shift[1];
        history[2] <= history_shift[2];
      end
    end
  end

endmodule
