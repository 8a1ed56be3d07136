// Loop logic closed around the phase model

`timescale 1ns/1fs

module haisnap_bench #(
  parameter bit          DITHER      = 1'b1,
  parameter logic [15:0] DITHER_SEED = 16'hACE1,
  parameter real         KV_GHZ      = 9.6e-6,
  parameter real         STEP_NS     = 0.009
) (
  input  logic        rst_n,
  input  logic [23:0] fcw,
  input  logic [4:0]  p_gain,
  input  logic [4:0]  i_gain,
  input  logic        loop_on,
  input  logic [9:0]  dtc_k,
  input  logic [10:0] dtc_r,
  input  logic [15:0] tdc_gain,
  input  logic [3:0]  lock_code,
  input  logic [6:0]  fine_i_init
);

  logic        fref;
  logic        ckr;
  logic [7:0]  tdc_q;
  logic [5:0]  phv;
  logic [6:0]  fine_i;
  logic [6:0]  fine_p;
  logic [15:0] dtc_sel;
  logic [5:0]  dtc_fine;
  logic        lock;
  logic [3:0]  slips;
  logic signed [15:0] phe;

  haisnap_loop #(.DITHER(DITHER), .DITHER_SEED(DITHER_SEED)) dut (.*);

  haisnap_phase_model #(.KV_GHZ(KV_GHZ), .TDC_STEP_NS(STEP_NS)) model (
    .fref     (fref),
    .ckr      (ckr),
    .tdc_q    (tdc_q),
    .phv      (phv),
    .dtc_sel  (dtc_sel),
    .dtc_fine (dtc_fine),
    .fine_i   (fine_i),
    .fine_p   (fine_p)
  );

  // Record PHE (TDC codes), the applied DTC delay (fine LSBs), the TDC code,
  // fine_i and lock after every CKR edge from acquisition on
  real phe_codes  [0:1023];
  real delay_log  [0:1023];
  int  code_log   [0:1023];
  int  fine_log   [0:1023];
  bit  lock_log   [0:1023];
  int  samples = 0;

  function automatic real in_codes(input logic signed [15:0] value);
    return real'(value) / 1024.0 / (real'(tdc_gain) / 65536.0);
  endfunction

  always @(posedge ckr) begin
    #0.5;
    if (dut.acquired && samples < 1024) begin
      phe_codes[samples]  = in_codes(phe);
      delay_log[samples]  = model.delay_lsb;
      code_log[samples]   = $countones(tdc_q);
      fine_log[samples]   = int'(fine_i);
      lock_log[samples]   = lock;
      samples++;
    end
  end

  // Largest |PHE| over a span of samples, in codes
  function automatic real peak(input int first, input int last);
    real worst = 0.0;
    for (int i = first; i <= last; i++) begin
      if (phe_codes[i] > worst)  worst = phe_codes[i];
      if (-phe_codes[i] > worst) worst = -phe_codes[i];
    end
    return worst;
  endfunction

  function automatic real mean(input int first, input int last);
    real sum = 0.0;
    for (int i = first; i <= last; i++) sum += phe_codes[i];
    return sum / real'(last - first + 1);
  endfunction

  function automatic real deviation(input int first, input int last);
    real centre = mean(first, last);
    real sum = 0.0;
    for (int i = first; i <= last; i++) sum += (phe_codes[i] - centre) ** 2;
    return $sqrt(sum / real'(last - first + 1));
  endfunction

  // DCO frequency error at the DCO (kHz) from the least-squares slope of PHE
  // A rising PHE is a late, slow DCO, so the error is negative.
  function automatic real frequency_khz(input int first, input int last, input real fref_ghz);
    real centre = real'(first + last) / 2.0;
    real level  = mean(first, last);
    real num = 0.0;
    real den = 0.0;
    for (int i = first; i <= last; i++) begin
      num += (real'(i) - centre) * (phe_codes[i] - level);
      den += (real'(i) - centre) ** 2;
    end
    return -num / den * (real'(tdc_gain) / 65536.0) * fref_ghz * 2.0e6;
  endfunction

  // Spread of the dither in the DTC delays that the model applied, in TDC codes
  // Each delay is (1 - frac) K plus the dither, and frac moves by the FCW's
  // fraction every cycle, so the difference of two delays, that move added back
  // and wrapped into one period, is the change of dither. Independent draws
  // make its spread root 2 times the dither's own.
  function automatic real dither_spread(input int first, input int last);
    real period_lsb = real'(model.dtc_k);
    real code_lsb   = period_lsb * real'(tdc_gain) / 65536.0;
    real move       = real'(fcw[18:0]) / 524288.0 * period_lsb;
    real change;
    real sum = 0.0;
    real squares = 0.0;
    int  count = last - first;
    for (int i = first + 1; i <= last; i++) begin
      change   = delay_log[i] - delay_log[i - 1] + move;
      change   = change - period_lsb * $floor(change / period_lsb + 0.5);
      sum     += change;
      squares += change * change;
    end
    return $sqrt((squares - sum * sum / real'(count)) / real'(count) / 2.0) / code_lsb;
  endfunction

  function automatic int code_span(input int first, input int last);
    int low  = 8;
    int high = 0;
    for (int i = first; i <= last; i++) begin
      if (code_log[i] < low)  low  = code_log[i];
      if (code_log[i] > high) high = code_log[i];
    end
    return high - low + 1;
  endfunction

  // First sample from which lock stays high to the given one, -1 if none
  function automatic int lock_start(input int last);
    int first = -1;
    for (int i = last; i >= 0 && lock_log[i]; i--) first = i;
    return first;
  endfunction

  // Amplitude of one DFT bin over 96 samples, in codes
  function automatic real tone(input int first, input int bin);
    real re = 0.0;
    real im = 0.0;
    real angle;
    for (int i = 0; i < 96; i++) begin
      angle = 2.0 * 3.14159265358979 * real'(bin * i) / 96.0;
      re += phe_codes[first + i] * $cos(angle);
      im -= phe_codes[first + i] * $sin(angle);
    end
    return 2.0 / 96.0 * $sqrt(re * re + im * im);
  endfunction

  // Wait until a number of samples have been recorded
  task automatic wait_samples(input int count);
    wait (samples >= count);
    #0.1;
  endtask

  // Align the acquisition measurement to a residue (ns)
  task automatic align_acquisition(input real residue_ns);
    @(posedge dut.acquire);
    model.residue_ns = residue_ns;
    model.align_next = 1'b1;
  endtask

endmodule
