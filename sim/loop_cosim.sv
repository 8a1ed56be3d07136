// Loop logic for co-simulation

// d_cosim takes one input and one output vector, MSB first, because vlnggen
// orders separate ports as they fall in the Verilated header.
module loop_cosim (
  input  logic [16:0] from_analog,  // ckr, fref, rst_n, tdc_q[7:0], phv[5:0]
  output logic [37:0] to_analog     // fine_i[6:0], fine_p[6:0], dtc_sel[15:0], dtc_fine[5:0], lock, settled
);

  localparam string PRESET_FILE = "loop_presets.txt";
  localparam string TRACE_FILE  = "loop_trace.txt";
  localparam int    SETTLE_CYCLES = 32;

  logic        ckr;
  logic        fref;
  logic        rst_n;
  logic [7:0]  tdc_q;
  logic [5:0]  phv;

  logic [4:0]  fcw_int;
  logic [18:0] fcw_frac;
  logic [4:0]  p_gain;
  logic [4:0]  i_gain;
  logic        loop_on;
  logic [9:0]  dtc_k;
  logic [10:0] dtc_r;
  logic [15:0] tdc_gain;
  logic [3:0]  lock_code;
  logic [6:0]  fine_i_init;

  logic [6:0]  fine_i;
  logic [6:0]  fine_p;
  logic [15:0] dtc_sel;
  logic [5:0]  dtc_fine;
  logic        lock;
  logic [3:0]  slips;
  logic signed [15:0] phe;
  logic [15:0] phe_magnitude;
  logic        settled;

  integer      trace;
  integer      cycle;
  integer      run_length;

  assign {ckr, fref, rst_n, tdc_q, phv} = from_analog;
  assign to_analog = {fine_i, fine_p, dtc_sel, dtc_fine, lock, settled};

  // Read the presets, one "value name" pair a line
  // One library serves every corner and run, so the presets come from the
  // run folder rather than from parameters.
  initial begin : read_presets
    integer presets;
    integer fields;
    integer value;
    string  name;
    int     seen;

    {fcw_int, fcw_frac, p_gain, i_gain, loop_on} = '0;
    {dtc_k, dtc_r, tdc_gain, lock_code, fine_i_init} = '0;
    seen = 0;
    presets = $fopen(PRESET_FILE, "r");
    if (presets == 0) $fatal(1, "loop_cosim: cannot open %s", PRESET_FILE);
    while (!$feof(presets)) begin
      fields = $fscanf(presets, "%d %s\n", value, name);
      if (fields == 2) begin
        seen = seen + 1;
        case (name)
          "fcw_int":     fcw_int     = value[4:0];
          "fcw_frac":    fcw_frac    = value[18:0];
          "p_gain":      p_gain      = value[4:0];
          "i_gain":      i_gain      = value[4:0];
          "loop_on":     loop_on     = value[0];
          "dtc_k":       dtc_k       = value[9:0];
          "dtc_r":       dtc_r       = value[10:0];
          "tdc_gain":    tdc_gain    = value[15:0];
          "lock_code":   lock_code   = value[3:0];
          "fine_i_init": fine_i_init = value[6:0];
          default:       $fatal(1, "loop_cosim: unknown preset %s", name);
        endcase
      end
    end
    $fclose(presets);
    if (seen != 10) $fatal(1, "loop_cosim: %0d presets in %s, 10 expected", seen, PRESET_FILE);

    trace = $fopen(TRACE_FILE, "w");
    $fwrite(trace, "# cycle phe_cycles lock fine_i fine_p tdc_ones phv slips\n");
    cycle = 0;
    run_length = 0;
    settled = 1'b0;
  end

  haisnap_loop u_loop (
    .ckr         (ckr),
    .fref        (fref),
    .rst_n       (rst_n),
    .tdc_q       (tdc_q),
    .phv         (phv),
    .fcw         ({fcw_int, fcw_frac}),
    .p_gain      (p_gain),
    .i_gain      (i_gain),
    .loop_on     (loop_on),
    .dtc_k       (dtc_k),
    .dtc_r       (dtc_r),
    .tdc_gain    (tdc_gain),
    .lock_code   (lock_code),
    .fine_i_init (fine_i_init),
    .fine_i      (fine_i),
    .fine_p      (fine_p),
    .dtc_sel     (dtc_sel),
    .dtc_fine    (dtc_fine),
    .lock        (lock),
    .slips       (slips),
    .phe         (phe)
  );

  // Compare |PHE| (Q6.10 cycles) with one TDC step (Q0.16 cycles)
  assign phe_magnitude = phe[15] ? 16'(-phe) : phe;

  // Trace each CKR cycle and flag 32 cycles in a row within one step
  // The falling edge sees the registers that the rising edge loaded.
  always @(negedge ckr) begin
    $fwrite(trace, "%0d %.6f %0d %0d %0d %0d %0d %0d\n", cycle, $itor(phe) / 1024.0, lock,
            fine_i, fine_p, $countones(tdc_q), phv, slips);
    $fflush(trace);
    cycle = cycle + 1;
    if ({6'd0, phe_magnitude, 6'd0} <= {12'd0, tdc_gain}) run_length = run_length + 1;
    else                                                   run_length = 0;
    settled = rst_n && run_length >= SETTLE_CYCLES;
  end

endmodule
