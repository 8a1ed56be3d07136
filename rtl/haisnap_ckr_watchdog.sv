// CKR watchdog

module haisnap_ckr_watchdog (
  input  logic ckr,
  input  logic fref,
  input  logic rst_n,
  input  logic rst_fref_n,
  output logic ckr_missing
);

  logic       toggle;
  logic [2:0] seen;
  logic [1:0] idle;

  // Toggle once a CKR cycle
  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  // Synchronise the toggle and count FREF cycles without a change
  // The synchroniser and the edge detector take three FREF edges, so two
  // idle counts flag a CKR that has not come for four FREF cycles.
  always_ff @(posedge fref or negedge rst_fref_n) begin
    if (!rst_fref_n) begin
      seen <= '0;
      idle <= '0;
    end else begin
      seen <= {seen[1:0], toggle};
      if (seen[2] != seen[1]) idle <= '0;
      else if (idle != 2'd3)  idle <= idle + 2'd1;
    end
  end

  assign ckr_missing = idle[1];

endmodule
