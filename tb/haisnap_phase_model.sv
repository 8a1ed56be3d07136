// Behavioural phase model around the loop logic

`timescale 1ns/1fs

module haisnap_phase_model #(
  parameter real  FREF_GHZ     = 0.048,
  parameter real  TDC_STEP_NS  = 0.009,
  parameter real  KV_GHZ       = 9.6e-6,    // CKVD2 shift for one fine code
  parameter int   COUNT_OFFSET = 37
) (
  output logic        fref,
  output logic        ckr,
  output logic [7:0]  tdc_q,
  output logic [5:0]  phv,
  input  logic [15:0] dtc_sel,
  input  logic [5:0]  dtc_fine,
  input  logic [6:0]  fine_i,
  input  logic [6:0]  fine_p
);

  // Settings, written by the testbench
  real fcw_value    = 25.0;     // CKVD2 cycles a reference cycle
  real offset_ghz   = 0.0;      // CKVD2 offset with fine_i = fine_i_ref, fine_p = 64
  int  fine_i_ref   = 64;
  int  dtc_k        = 480;      // fine LSBs in one CKVD2 period
  real dtc_r        = 35.0;     // fine LSBs in one coarse cell
  bit  ckr_enable   = 1'b1;
  int  ckr_drop     = 0;        // CKR pulses to leave out
  int  ckr_extra    = 0;        // CKR pulses to add, one after a FREF fall
  int  phv_misread  = 0;        // added to the next PHV only
  bit  align_next   = 1'b0;     // set the next residue to residue_ns
  real residue_ns   = 0.0495;
  real ref_delay_ns = 0.0;      // fixed FREF delay, at least the modulation amplitude
  real pm_amplitude_ns = 0.0;   // sinusoidal FREF phase modulation, off at 0
  real pm_cycles    = 0.0;      // its period in reference cycles
  int  pm_start     = 0;        // its first reference cycle
  real pm_phase     = 0.0;      // its phase there, radians
  real tdc_offset_ns = 0.0;     // residue at the bottom of code 0

  // Observations, read by the testbench
  int  cycle        = 0;
  int  code         = 0;
  real residue      = 0.0;      // snapped edge minus FREF_DLY, ns
  int  bad_dtc_code = 0;
  real delay_lsb    = 0.0;      // DTC delay applied to this cycle's FREF, fine LSBs
  real ref_shift_ns = 0.0;      // this cycle's FREF shift, delay excluded
  real dco_phase    = 0.0;      // DCO phase at this cycle's unshifted FREF edge
  event sampled;

  // DCO phase in CKVD2 cycles, linear between code changes
  real phase_base   = 0.0;
  real time_base    = 0.0;
  real frequency    = 1.2;
  real dtc_lsb_ns   = 0.0;

  function automatic real phase_at(input real t);
    return phase_base + frequency * (t - time_base);
  endfunction

  function automatic real frequency_now();
    return fcw_value * FREF_GHZ + offset_ghz
           - KV_GHZ * real'((int'(fine_i) - fine_i_ref) + (int'(fine_p) - 64));
  endfunction

  // Retune the DCO whenever a code moves
  task automatic retune();
    phase_base = phase_at($realtime);
    time_base  = $realtime;
    frequency  = frequency_now();
  endtask

  always @(fine_i or fine_p) retune();

  // Set the DCO's nominal frequency and offset
  task automatic set_dco(input real fcw, input real offset);
    phase_base = phase_at($realtime);
    time_base  = $realtime;
    fcw_value  = fcw;
    offset_ghz = offset;
    frequency  = frequency_now();
  endtask

  // Make the DCO late by a time (ns)
  task automatic delay_dco(input real late_ns);
    phase_base = phase_base - late_ns * frequency;
  endtask

  // Count the coarse cells and check the thermometer
  function automatic int cells(input logic [15:0] sel);
    int n = 0;
    for (int j = 0; j < 16; j++) if (sel[j] === 1'b1) n++;
    return n;
  endfunction

  initial begin
    real t_nominal, t_ref, delay_ns, phase_dly, period;
    longint edge_index;
    int n;

    fref  = 1'b0;
    ckr   = 1'b0;
    tdc_q = '0;
    phv   = '0;
    #(0.25 / FREF_GHZ);
    retune();

    forever begin
      // Sample the DCO on the unshifted grid, then shift FREF
      // No code moves between the last CKR edge and this instant, so the
      // phase is exact.
      t_nominal    = $realtime;
      dco_phase    = phase_at(t_nominal);
      ref_shift_ns = 0.0;
      if (pm_amplitude_ns != 0.0 && cycle >= pm_start)
        ref_shift_ns = pm_amplitude_ns * $sin(2.0 * 3.14159265358979 * real'(cycle - pm_start) / pm_cycles + pm_phase);
      -> sampled;
      #(ref_delay_ns + ref_shift_ns);

      // Rise FREF and delay it in the DTC
      t_ref = $realtime;
      fref  = 1'b1;
      n     = cells(dtc_sel);
      if (n < 1 || dtc_sel !== (16'hFFFF >> (16 - n))) begin
        bad_dtc_code++;
        $display("  model: DTC code %h is no thermometer at %.3f ns", dtc_sel, $realtime);
      end
      dtc_lsb_ns = 1.0 / (fcw_value * FREF_GHZ) / real'(dtc_k);
      delay_lsb  = real'(n - 1) * dtc_r + real'(dtc_fine);
      delay_ns   = delay_lsb * dtc_lsb_ns;

      // Place the DCO for a requested residue
      if (align_next) begin
        phase_dly  = phase_at(t_ref + delay_ns);
        phase_base = phase_base + ($ceil(phase_dly) - residue_ns * frequency - phase_dly);
        align_next = 1'b0;
      end

      // Snap the first CKVD2 edge after FREF_DLY and measure the residue
      phase_dly  = phase_at(t_ref + delay_ns);
      edge_index = longint'($floor(phase_dly)) + 1;
      residue    = (real'(edge_index) - phase_dly) / frequency;
      code       = int'($floor((residue - tdc_offset_ns) / TDC_STEP_NS));
      if (code < 0) code = 0;
      if (code > 8) code = 8;
      period     = 1.0 / frequency;

      // Retime: data one CKVD2 period after the snapped edge, CKR one more
      #(delay_ns + residue + period);
      tdc_q = 8'(16'h00FF >> (8 - code));
      phv   = 6'((edge_index + COUNT_OFFSET + phv_misread) % 64);
      phv_misread = 0;
      #(period);
      if (ckr_drop > 0) ckr_drop--;
      else if (ckr_enable) ckr = 1'b1;
      #(5.0 * period);
      ckr = 1'b0;

      // Fall FREF at half the reference period
      #(0.5 / FREF_GHZ - ($realtime - t_ref));
      fref = 1'b0;

      // Add a spurious CKR with the same data
      if (ckr_extra > 0) begin
        ckr_extra--;
        #(2.0 * period);
        ckr = 1'b1;
        #(5.0 * period);
        ckr = 1'b0;
      end
      #(1.0 / FREF_GHZ - ($realtime - t_nominal));
      cycle++;
    end
  end

endmodule
