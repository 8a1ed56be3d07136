// haisnap loop logic

module haisnap_loop #(
  parameter bit          DITHER      = 1'b1,
  parameter logic [15:0] DITHER_SEED = 16'hACE1    // never zero
) (
  input  logic        ckr,
  input  logic        fref,
  input  logic        rst_n,
  input  logic [7:0]  tdc_q,
  input  logic [5:0]  phv,
  input  logic [23:0] fcw,
  input  logic [4:0]  p_gain,
  input  logic [4:0]  i_gain,
  input  logic        loop_on,
  input  logic [9:0]  dtc_k,
  input  logic [10:0] dtc_r,        // one DTC cell in fine LSBs, Q7.4
  input  logic [15:0] tdc_gain,
  input  logic [3:0]  lock_code,
  input  logic [6:0]  fine_i_init,
  output logic [6:0]  fine_i,
  output logic [6:0]  fine_p,
  output logic [15:0] dtc_sel,
  output logic [5:0]  dtc_fine,
  output logic        lock,
  output logic [3:0]  slips,        // recoveries since reset, saturating
  output logic signed [15:0] phe    // CKVD2 periods, Q6.10
);

  logic        rst_ckr_n;
  logic        rst_fref_n;
  logic [1:0]  startup;
  logic        started;
  logic        acquire;
  logic        acquired;
  logic        closed;
  logic [5:0]  phase_int;
  logic [18:0] frac_lead;
  logic [15:0] dither;
  logic        ckr_missing;
  logic [1:0]  missing_sync;
  logic [7:0]  fref_gray;
  logic [7:0]  gray_sync [2];
  logic [7:0]  fref_seen;
  logic [7:0]  ckr_count;
  logic [7:0]  lag;
  logic [7:0]  lag_ref;
  logic signed [7:0] missed;
  logic [15:0] magnitude;
  logic        slip;
  logic        slipped;
  logic        restart;
  logic        lock_held;
  logic        realign;
  logic        recentre;
  logic signed [15:0] phe_taken;
  logic        settling;
  logic signed [18:0] phase_mean;
  logic signed [18:0] phase_trim;

  // Release reset on each clock
  haisnap_reset_sync u_reset_ckr (
    .clk        (ckr),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ckr_n)
  );

  haisnap_reset_sync u_reset_fref (
    .clk        (fref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fref_n)
  );

  // Count the FREF cycles that CKR has missed
  // CKR rises 2 to 4 ns after each FREF edge, so the Gray count is settled
  // when CKR samples it. FREF count minus CKR count stays fixed while every
  // FREF edge gives one CKR, and it moves by one for each lost CKR and back by
  // one for each extra CKR, up to 127 either way.
  function automatic logic [7:0] binary(input logic [7:0] gray);
    logic [7:0] value;
    value[7] = gray[7];
    for (int i = 6; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
    return value;
  endfunction

  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) begin
      gray_sync[0] <= '0;
      gray_sync[1] <= '0;
      ckr_count    <= '0;
    end else begin
      gray_sync[0] <= fref_gray;
      gray_sync[1] <= gray_sync[0];
      ckr_count    <= ckr_count + 8'd1;
    end
  end

  assign fref_seen = binary(gray_sync[1]);
  assign lag       = fref_seen - ckr_count;
  assign missed    = $signed(lag - lag_ref);

  // Detect a slip, |PHE| over half a CKVD2 period with the loop closed
  // This catches a wrong count that the FREF count cannot see. The filter and
  // the lock detector skip a single such PHE, which a misread PHV also gives,
  // and a second one in a row restarts the loop.
  assign magnitude = phe[15] ? 16'(-phe) : phe;
  assign slip      = closed && magnitude > 16'd512;

  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) slipped <= 1'b0;
    else            slipped <= slip && !restart;
  end

  // Restart on a missed or extra CKR, or on a second slip
  // The accumulator moves by the missed FCWs, fraction included, and the
  // integer part is then reloaded from PHV as on acquisition, once the DTC
  // code comes from the moved accumulator. The filter holds its integral and
  // centres fine_p meanwhile, and the gear starts again.
  assign restart = started && (missed != 8'sd0 || (slip && slipped));

  // Acquire phase on the third CKR edge after reset or a restart
  // The DTC pipeline is two cycles deep, so the third measurement is the
  // first whose DTC code came from the accumulator.
  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) begin
      startup <= '0;
      started <= 1'b0;
      lag_ref <= '0;
      slips   <= '0;
    end else begin
      if (restart)              startup <= '0;
      else if (startup != 2'd3) startup <= startup + 2'd1;
      if (acquire) started <= 1'b1;
      if (!started || restart) lag_ref <= lag;
      if (restart && acquired && slips != 4'hF) slips <= slips + 4'd1;
    end
  end

  assign acquire  = startup == 2'd2;
  assign acquired = startup == 2'd3;
  assign closed   = loop_on && acquired;

  haisnap_fcw_accumulator u_accumulator (
    .ckr        (ckr),
    .rst_n      (rst_ckr_n),
    .acquire    (acquire),
    .advance    (restart ? missed : 8'sd0),
    .realign    (realign),
    .phase_mean (phase_mean),
    .phv        (phv),
    .fcw        (fcw),
    .phase_int  (phase_int),
    .frac_lead  (frac_lead),
    .phase_trim (phase_trim)
  );

  haisnap_phase_detector u_detector (
    .ckr        (ckr),
    .rst_n      (rst_ckr_n),
    .acquire    (acquire),
    .tdc_q      (tdc_q),
    .phv        (phv),
    .phase_int  (phase_int),
    .phase_trim (phase_trim),
    .dither     (dither),
    .tdc_gain   (tdc_gain),
    .lock_code  (lock_code),
    .phe        (phe)
  );

  haisnap_dtc_control #(
    .DITHER    (DITHER),
    .LFSR_SEED (DITHER_SEED)
  ) u_dtc (
    .ckr        (ckr),
    .fref       (fref),
    .rst_ckr_n  (rst_ckr_n),
    .rst_fref_n (rst_fref_n),
    .frac_lead  (frac_lead),
    .tdc_gain   (tdc_gain),
    .dtc_k      (dtc_k),
    .dtc_r      (dtc_r),
    .dither     (dither),
    .dtc_sel    (dtc_sel),
    .dtc_fine   (dtc_fine)
  );

  haisnap_loop_filter u_filter (
    .ckr         (ckr),
    .rst_n       (rst_ckr_n),
    .enable      (loop_on && started),
    .restart     (!acquired || restart),
    .skip        (slip),
    .phe         (phe),
    .tdc_gain    (tdc_gain),
    .p_gain      (p_gain),
    .i_gain      (i_gain),
    .fine_i_init (fine_i_init),
    .fine_i      (fine_i),
    .fine_p      (fine_p),
    .realign     (realign),
    .recentre    (recentre),
    .phe_taken   (phe_taken),
    .settling    (settling),
    .phase_mean  (phase_mean)
  );

  haisnap_ckr_watchdog u_watchdog (
    .ckr         (ckr),
    .fref        (fref),
    .rst_n       (rst_n),
    .rst_fref_n  (rst_fref_n),
    .ckr_missing (ckr_missing),
    .fref_gray   (fref_gray)
  );

  // Bring the watchdog flag onto CKR
  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n) missing_sync <= '0;
    else            missing_sync <= {missing_sync[0], ckr_missing};
  end

  haisnap_lock_detector u_lock (
    .ckr         (ckr),
    .rst_n       (rst_ckr_n),
    .valid       (closed && !slip && !restart && !missing_sync[1]),
    .hold        (settling),
    .realign     (recentre),
    .phase_mean  (phase_mean),
    .phe         (phe_taken),
    .tdc_gain    (tdc_gain),
    .lock        (lock_held)
  );

  // Drop lock at once when CKR stops
  assign lock = lock_held & ~ckr_missing;

endmodule
