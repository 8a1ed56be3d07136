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

  logic [15:0] magnitude;
  logic        in_window;
  logic        slip;
  logic [1:0]  missing_sync;
  logic [4:0]  count;

  // Compare |PHE| with two TDC steps and with half a period
  assign magnitude = phe[15] ? 16'(-phe) : phe;
  assign in_window = {magnitude, 6'd0} <= {5'd0, tdc_gain, 1'b0};
  assign slip      = magnitude > 16'd512;

  // Bring the watchdog flag onto CKR
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) missing_sync <= '0;
    else        missing_sync <= {missing_sync[0], ckr_missing};
  end

  // Count 32 cycles in a row inside the window
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      lock  <= 1'b0;
    end else if (!valid || missing_sync[1] || slip) begin
      count <= '0;
      lock  <= 1'b0;
    end else if (!in_window) begin
      count <= '0;
    end else if (count == 5'd31) begin
      lock  <= 1'b1;
    end else begin
      count <= count + 5'd1;
    end
  end

endmodule
