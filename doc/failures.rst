Design failures
===============

Each entry gives what failed, its cause and the fix.

Loop logic
----------

DTC code path too slow for one CKR period
  The single-stage calculation of the DTC code from the accumulator took
  about 22 ns at the slow Liberty corner, longer than the 20.8 ns period.
  The calculation is now split into two pipeline stages and the accumulator
  runs two cycles ahead. The worst path is 11.4 ns (Yosys and OpenSTA on the
  synthesised netlist, slow corner, not routed).

Phase acquired against the wrong DTC setting
  With the pipelined DTC, the first measurements after reset were made with
  DTC codes that the accumulator had not set. Phase is now acquired on the
  third CKR edge after the reset synchroniser releases.

Unknown fine_i during reset
  fine_i was muxed straight from its preset input, so it was unknown while
  the preset was. It is now a register that loads the preset on CKR.

Dither added with the wrong sign
  The phase error first subtracted the DTC dither, which doubles it instead of
  removing it, because a later FREF_DLY shortens the interval that the TDC
  measures. The dither is now added back. The phase detector test fails with
  the old sign (peak error 1.99 codes against its 1-code bar).

Settling too slow for the 1.5 us run
  With the gains at their 600 kHz, damping 1.0 values, a start 20 ps and
  60 kHz off left up to 1.26 codes of phase error over the last 32 of 72
  cycles in the closed-loop logic test (early and slow start). The loop filter
  now runs the first 16 cycles after the loop closes at twice the bandwidth
  with the same damping (Kp doubled, Ki quadrupled) and moves the P path's
  share into the integral when it shifts down. All four start cases then
  pass, with a worst of 0.81 codes.

Verilator two-state start
  In Verilator the resets driven by the reset synchronisers never fired from a
  two-state start, so one ``dtc_sel`` of 0000 left the logic. Logic builds for
  Verilator use ``--x-initial-edge``.

DCO
---

All codes off at 3.13 GHz
  The fixed capacitance was overestimated in the first cut. The spare
  allowance went into larger fine-bank pads and series capacitors, which also
  makes the fine step more uniform.

Fine steps misread by .meas
  ``.meas`` keeps seven digits, 10 fs at 10 ns, so fine steps read 23.6 to
  26.6 kHz where the true step was 24.8 kHz. The bench now finds crossings with
  vector arithmetic in double precision, by inverse cubic interpolation over
  four points, because a straight line between 4 ps points erred by about
  1 fs (2 kHz a cycle).

Pushing runs that did not move the supply
  ``compose ... values 0.01 -0.01`` is read as the expression 0.01 - 0.01. The
  two supply steps are now set by index.

fine_p step moving with fine_i
  A pad between the two fine-bank nodes left their common mode floating, and
  the fine_p step fell 3% as fine_i rose. This shows at large signal only, not
  in AC. Each node now has its own pad to ground (step ratio 1.003).

Binary banks drifting at the capacitor corners
  One larger cap_cmim for each bit drifts from binary at the +-10% corners,
  and ``m=`` does not multiply cap_cmim. Each bit is now an array of unit
  capacitors. The fine unit is a minimum cap_cmim with a second one from the
  switch drain to ground, which took the fine_i step ratio from 1.10 to 1.06.

Buffer too weak at ss_hot
  The first buffer (1/2 um, then 3/6 um) left ckv_p above 0.45 V with a 75%
  duty cycle at ss_hot. It is now 1.5/4 um then 4/10 um, 47 to 50% at every
  corner.

Amplitude short at ss_hot
  A 24/48 um core with a 60 ohm tail at code 8 gave 0.78 V at ss_hot. The tail
  legs are three times wider with switches near a fifth of the leg, and the
  core is 20/40 um: 0.83 V.

Pushing twice its budget
  The DCO pushes -50 MHz/V at tt against a 25 MHz/V budget. About -64 MHz/V
  comes from the amplitude following the supply (about 1.4 V/V) through the
  core's nonlinear MOS capacitance. Every core that held 0.8 V at ss_hot pushed
  -45 to -60 MHz/V, and a 4 pF tail capacitor made it worse (-61 to
  -119 MHz/V). Holding the amplitude against the supply (a regulated supply
  or a current-source tail) is the way left. It is not fixed, and the
  supply-jitter row of the model will show it.

Divider and phase counter
-------------------------

Operating point lost in the dynamic loops
  The dynamic divider and the TSPC loops have only leakage paths at DC, with
  an odd number of inversions, so the operating point went mid-rail or NaN.
  Every bench and run sets the divider's storage nodes and the counter's
  start state with ``.ic``.

Divider that did not divide
  The feedback was taken from the dynamic slave node, which shared charge
  with the master node. It now comes from a driven inverter.

Divider too slow at ss_hot
  The feedback node also drove the large output buffer, and the divider failed
  at 3.5 to 4 GHz at ss_hot. A separate feedback inverter, a small first
  buffer stage and wider pass gates fixed it.

Ripple counter too slow for the retimer
  Six TSPC stages in ripple settled in 422 ps at tt and 589 ps at ss_hot,
  after the retimer's first PHV capture point.

Bench loops that never ended
  ``let`` after ``tran`` writes into the transient plot, so the loop counters
  in the constant plot kept their old values. The bench returns to the
  constant plot with ``setplot const``. A loop that ended on a failed
  ``meas`` voided the run under sign-off, so edges are counted from the
  vectors first and only events that exist are measured.

Retimer
-------

Bench over its CPU budget
  The first retimer used 20-transistor flip-flops everywhere and took 931 s of
  CPU for a 9-cycle bench. The captured data now use latches, the CKR pulse
  comes from a 3-stage twisted ring, and the bench covers 4 reference cycles.

Flip-flops that could not be written
  Always-on weak keepers could not be overdriven through 0.3 um pass gates, so
  the slave node stalled near 0.6 V and no CKR came out. The keepers are now
  clocked and switch off during the write.

Late CKR at ss_hot
  A larger TDC_Q window gate loaded the synchroniser outputs, and one CKR came
  100 ps late at ss_hot. The gate is back at minimum size.

Stand-ins and co-simulation
---------------------------

vlnggen shim
  The stock shim shifts an ``int``, so output bits 32 and up alias bits 0 and
  up, and it frees the Verilated context on return from set-up, so
  ``$fopen`` crashed. ``sim/build_cosim.sh`` builds from a patched copy.

Verilog-A DCO phase
  OpenVAF ignores the initial condition of ``idt``, so the initial phase is
  added outside it. OpenVAF also crashes on ``ceil()``, so ``-floor(-x)``
  stands in.

XSPICE time behind the analog time
  Event delays that summed to a multiple of the 4 ps step landed within
  rounding of a time point, the step collapsed and d_cosim stopped with
  "XSPICE time is behind vtime". Every ``adc_bridge`` delay is now 1.37 ps.

Edge jitter from the time grid
  ``adc_bridge`` added up to one step (4 ps) of jitter on the DCO to divider
  edge. The Verilog-A DCO bounds its step so that time points land at the same
  phase in every cycle.

Reference lead that moved with the corner
  The FREF driver's delay moved the start phase. The closed-loop script now
  places the reference from a short run to the acquiring CKR edge, so the
  start error is measured, not assumed.

DTC
---

No delayed edge in the second wrap cycle
  The DTC wrap bench finds no FREF_DLY edge in its second reference cycle at
  every corner. The cells' reset pull-ups are too weak to clear a long path
  inside the FREF low phase in that bench. Larger reset pull-ups are being
  tried and are not in this design yet. The row ``dtc_single_edge`` stays on
  the pending list.

Snapshot and TDC
----------------

Sweep bench that stops in its edge search
  The snapshot plus TDC sweep stops with an error ("upper limit 81 should be
  80") under sign-off at every corner, so the missed-edge region has no figure
  yet. The rows ``snapshot_miss_region`` and ``snapshot_monotonic`` stay on
  the pending list.
