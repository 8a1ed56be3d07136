// Lock detector

module haisnap_lock_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               valid,
  input  logic               ckr_missing,
  input  logic signed [15:0] phe,
  input  logic [15:0]        tdc_gain,
  output logic               lock
);

  // Drift bar on two 8-cycle sums 24 cycles apart, Q6.13 cycles
  // 40 / 8192 of a CKVD2 period is 19.5 kHz at the DCO over 24 reference
  // cycles on every channel, 4.07 ps at 2402 MHz.
  localparam logic signed [19:0] DRIFT_LIMIT = 20'sd40;

  logic [15:0]        magnitude;
  logic               in_window;
  logic               slip;
  logic [1:0]         missing_sync;
  logic [2:0]         position;
  logic [1:0]         blocks;
  logic signed [18:0] block_sum;
  logic signed [18:0] block_done;
  logic signed [18:0] history [3];
  logic signed [19:0] drift;
  logic               steady;

  // Compare |PHE| with two TDC steps and with half a period
  assign magnitude = phe[15] ? 16'(-phe) : phe;
  assign in_window = {magnitude, 6'd0} <= {5'd0, tdc_gain, 1'b0};
  assign slip      = magnitude > 16'd512;

  // Compare the block that ends now with the one three blocks before it
  assign block_done = block_sum + 19'(phe);
  assign drift      = 20'(block_done) - 20'(history[2]);
  assign steady     = drift <= DRIFT_LIMIT && drift >= -DRIFT_LIMIT;

  // Bring the watchdog flag onto CKR
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) missing_sync <= '0;
    else        missing_sync <= {missing_sync[0], ckr_missing};
  end

  // Count 8-cycle blocks in a row inside the window
  // Lock needs four of them (32 cycles) and a steady phase between the first
  // and the last. A window that drifts is tried again 8 cycles later.
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      position   <= '0;
      blocks     <= '0;
      block_sum  <= '0;
      history[0] <= '0;
      history[1] <= '0;
      history[2] <= '0;
      lock       <= 1'b0;
    end else if (!valid || missing_sync[1] || slip) begin
      position  <= '0;
      blocks    <= '0;
      block_sum <= '0;
      lock      <= 1'b0;
    end else if (!in_window) begin
      position  <= '0;
      blocks    <= '0;
      block_sum <= '0;
    end else if (position == 3'd7) begin
      position   <= '0;
      block_sum  <= '0;
      history[0] <= block_done;
      history[1] <= history[0];
      history[2] <= history[1];
      if (blocks == 2'd3 && steady) lock <= 1'b1;
      if (blocks != 2'd3) blocks <= blocks + 2'd1;
    end else begin
      position  <= position + 3'd1;
      block_sum <= block_sum + 19'(phe);
    end
  end

endmodule
