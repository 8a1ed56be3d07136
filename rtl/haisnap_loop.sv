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
  output logic signed [15:0] phe    // CKVD2 periods, Q6.10
);

  logic        rst_ckr_n;
  logic        rst_fref_n;
  logic [1:0]  startup;
  logic        acquire;
  logic        acquired;
  logic [5:0]  phase_int;
  logic [18:0] frac_lead;
  logic [15:0] dither;
  logic        ckr_missing;
  logic        lock_held;
  logic        realign;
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

  // Acquire phase on the third CKR edge after reset is released on CKR
  // The DTC pipeline is two cycles deep, so the third measurement is the
  // first whose DTC code came from the accumulator.
  always_ff @(posedge ckr or negedge rst_ckr_n) begin
    if (!rst_ckr_n)           startup <= '0;
    else if (startup != 2'd3) startup <= startup + 2'd1;
  end

  assign acquire  = startup == 2'd2;
  assign acquired = startup == 2'd3;

  haisnap_fcw_accumulator u_accumulator (
    .ckr        (ckr),
    .rst_n      (rst_ckr_n),
    .acquire    (acquire),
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
    .enable      (loop_on && acquired),
    .phe         (phe),
    .p_gain      (p_gain),
    .i_gain      (i_gain),
    .fine_i_init (fine_i_init),
    .fine_i      (fine_i),
    .fine_p      (fine_p),
    .realign     (realign),
    .phase_mean  (phase_mean)
  );

  haisnap_ckr_watchdog u_watchdog (
    .ckr         (ckr),
    .fref        (fref),
    .rst_n       (rst_n),
    .rst_fref_n  (rst_fref_n),
    .ckr_missing (ckr_missing)
  );

  haisnap_lock_detector u_lock (
    .ckr         (ckr),
    .rst_n       (rst_ckr_n),
    .valid       (acquired),
    .ckr_missing (ckr_missing),
    .phe         (phe),
    .tdc_gain    (tdc_gain),
    .lock        (lock_held)
  );

  // Drop lock at once when CKR stops
  assign lock = lock_held & ~ckr_missing;

endmodule
