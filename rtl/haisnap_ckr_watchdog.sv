// CKR watchdog

module haisnap_ckr_watchdog (
  input  logic       ckr,
  input  logic       fref,
  input  logic       rst_n,
  input  logic       rst_fref_n,
  output logic       ckr_missing,
  output logic [7:0] fref_gray
);

  logic       toggle;
  logic [2:0] seen;
  logic [1:0] fill;
  logic [1:0] idle;
  logic [7:0] fref_count;
  logic [7:0] count_next;

  // Toggle once a CKR cycle
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  // Synchronise the toggle and count FREF cycles without a change
  // The synchroniser and the edge detector take three FREF edges, so two
  // idle counts flag a CKR that has not come for four FREF cycles. Idle
  // cycles count only once the synchroniser holds three samples taken after
  // reset, because its reset value is no sign of a stopped CKR.
  always_ff @(posedge fref or negedge rst_fref_n) begin
    if (!rst_fref_n) begin
      seen <= '0;
      fill <= '0;
      idle <= '0;
    end else begin
      seen <= {seen[1:0], toggle};
      if (fill != 2'd3)                          fill <= fill + 2'd1;
      if (seen[2] != seen[1] || fill != 2'd3)    idle <= '0;
      else if (idle != 2'd3)                     idle <= idle + 2'd1;
    end
  end

  assign ckr_missing = idle[1];

  // Count FREF cycles in Gray code for the CKR side
  assign count_next = fref_count + 8'd1;

  always_ff @(posedge fref or negedge rst_fref_n) begin
    if (!rst_fref_n) begin
      fref_count <= '0;
      fref_gray  <= '0;
    end else begin
      fref_count <= count_next;
      fref_gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
