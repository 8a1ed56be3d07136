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
  cycles. A first gear ran the first 16 cycles at twice the bandwidth and
  moved the P path's share into the integral at the shift. Its review showed
  that a single-cycle transfer and a phase offset left at the step decay only
  at Ki/Kp a cycle. The gear now has two stages (28 cycles at 4 Kp and 8 Ki,
  8 cycles at 2 Kp and 2 Ki), transfers the mean PHE of the last 8 cycles
  and realigns PHR by it at the last step. All 48 settling cases of
  ``tb/tb_closed_loop.sv`` pass.

Settling misses at about 2% of dither seeds
  Where stage 1 is still slewing at the last step, the integral is left up to
  2 codes off and the offset decays slowly. In a sweep of 32 seeds outside the
  project 7 of 384 cases missed (peak |PHE| 1.08 to 1.17 codes, one without a
  lock flag). This is not fixed.

Open loop locking up to about 30 kHz off
  The drift reading of the lock detector has about 1.3 ps rms of noise
  against its 4.07 ps bar, so an open loop 20 to 30 kHz off raised lock for
  some seeds. At 35 kHz and above it never did. This stays a limit, and
  ``settle.locked`` checks 20 kHz on its own.

Response flattened at small modulation
  fine_i applied only whole codes of the integral, so the P path held a
  standing phase offset and the low tones read up to 0.6 dB under the linear
  design. fine_p now carries the integral's rounding remainder.

Verilator two-state start
  In Verilator the resets driven by the reset synchronisers never fired from a
  two-state start, so one ``dtc_sel`` of 0000 left the logic. Logic builds for
  Verilator use ``--x-initial-edge``.

Lock lost right after the gear
  With lock cleared on one 8-cycle block whose drift passed the 20 kHz bar,
  18 of the 48 settling cases of ``tb/tb_closed_loop.sv`` lost lock just after
  gaining it. The drift compared blocks across the gear's last realignment,
  which moves the phase reference by the mean PHE. The stored sums now move
  with the realignment, and lock clears only on two drifting blocks in a row
  after it.

Integer-only reload after a lost CKR
  Reloading only PHR's integer part from PHV after a lost or extra CKR leaves
  the fractional part of the missed FCWs, up to half a CKVD2 period, behind a
  saturated TDC. At 2448 MHz an Icarus probe slipped 9 times in 400 cycles
  with fine_i at its rail. The loop now counts FREF edges against CKR edges
  and moves PHR by the missed FCWs, fraction included, before the integer
  reload (``tb/tb_slip.sv`` at four fractional parts).

Watchdog flag while its synchroniser fills
  After reset the CKR watchdog counted the reset value in its own
  synchroniser as idle cycles and flagged a missing CKR on the fourth FREF
  edge while CKR ran. The first recovery logic restarted every run on that
  flag just after acquisition. Idle now counts only once the synchroniser
  holds three samples after reset.

Phase-step take-out that over-corrected
  The first take-out of a phase step during acquisition also used the PHE
  that followed it, but the three PHE in flight still carry the old DTC code
  and a step over two TDC steps saturates the TDC, so it over-corrected by 1.1
  to 1.4 codes. Those three samples are now skipped and the first PHE with the
  new code is taken out as well. Samples already in the gear's mean are not
  moved, since the take-out keeps them in the same frame. ``tb/tb_gear.sv``
  passes all 24 cases since the gear below.

Acquisition lost at small TDC steps
  The phase-step take-out watched every PHE from the first filter update for
  a jump of over 1.5 TDC steps. With a 5.3 ps step the acquisition's own P
  path moves PHE by more than that each cycle, so nearly every early cycle
  was taken out as a phase step and skipped, and at loop gain 1.4 the loop
  never acquired (peak 4.9 codes, fine_i 88, one slip). The watch now starts
  after stage 0 of the gear.

Integral pulled away by the start's phase
  A start 20 ps late and 3 codes fast drove the stage-0 integral 6 codes the
  wrong way while the phase came in, and the gear ended 1 to 1.3 codes off,
  which the nominal loop holds as 0.5 to 0.7 TDC step of phase at ff_cold
  and removes only at Ki/Kp a cycle. The integral is now held for the first
  four updates while the P path pulls the phase in, and the gear has three
  stages (Kp x8 and Ki x32 to update 12, x4 and x8 to 24, x2 and x2 to 36).
  Taking the first PHE out of the phase reference instead worked as well in
  the testbench, but it left fine_p at its centre after the first update,
  which the transistor run reads as a correction of the wrong sign.
  ``tb/tb_closed_loop.sv`` now runs at TDC steps of 5.3, 7.4, 9.0 and
  10.6 ps and misses 3 of its 224 settling cases (peaks 1.07 to 1.10 codes).

Lock flag low under supply ripple
  With 10 mV of ripple at 5 MHz the model's supply run stayed locked and met
  its supply-jitter row, but the lock flag never rose at tt, ss_hot or
  ff_cold. The DTC's delay moves by 0.9 to 2.2 ps/mV (model_dtc bench), the
  loop does not follow 5 MHz, so PHE swung by about three TDC steps either
  way, outside the detector's window of two steps, and the 8-cycle sums
  that the drift test compares kept about a fifth of the swing. The
  detector now reads PHE through a first-order smoothing with a pole at
  1/16 of the reference rate, and the flag holds from cycle 514, 379 and
  751 (model, CI run of commit 1317ba2). A pole at 1/8 left 2 drops of a
  steady lock at ss_hot over 21 channels of 10,000 cycles (model outside CI,
  with the gear's phase-step take-out off so that every channel acquired).
  The supply run prints the flag's share
  (row ``model_supply_lock``), and ``tb/tb_lock.sv`` adds 27 ps of
  reference ripple to its quiet and 100 kHz cases.

Acquisition upset by supply ripple
  With 10 mV of ripple at 5 MHz present when the loop closes, PHE jumps by
  2.5 to 3.1 TDC steps from one cycle to the next, over the gear's bar of
  1.5 steps, and the gear took each jump for a phase step, moved PHR by it
  and by the ripple's swing over the four samples after it, and so hid the
  jumps from the test that blocks a rough window's handover. PHR walked off
  by several steps, the TDC saturated, the integral ran to a rail and the
  loop slipped and started again. Over the 56 channels and 2380 and
  2500 MHz, each with the ripple at four phases, 68, 72 and 63 of the 232
  supply runs never locked at tt, ss_hot and ff_cold (model, outside CI, on
  fits of the present circuits that give CI's model figures); the rows had
  judged the preset channel alone, where the loop locked late. A phase step
  now needs the four jumps before it within one step; a 5 MHz sine whose
  jumps pass 1.5 steps has at most three calm jumps in a row. All 232 runs
  then lock at every corner, from cycle 136, 235 and 197 at the latest, and
  tb/tb_gear.sv still passes its 24 phase-step cases. The supply rows run
  every channel and both range ends at four ripple phases, and
  tb/tb_acquire_ripple.sv closes the loop under 27 ps of reference ripple;
  the old test fails all 32 of its cases (planted gear_single_jump). A
  first version also held the jump's sample until the next one confirmed it
  (within one step, two at the TDC's rail). No testbench failed without the
  confirmation, at 3 to 6 TDC steps of ripple as well, and the model's runs
  all locked either way, so it was taken out again. Setting the integral to
  its 8-cycle mean at a stage change after a rough window, to bring it in
  sooner under ripple, made 6 of the ripple cases lock after cycle 200
  instead of 3 and moved the quiet settling cases of tb/tb_closed_loop.sv,
  so it was not kept.

Phase model that wrapped under ripple
  The first ripple cases of ``tb/tb_lock.sv`` put 27 ps of reference ripple
  on a loop locked at code 5 of the phase model, whose code 0 began at
  FREF_DLY, so the residue crossed zero, snapped the next CKVD2 edge and read
  PHE near a whole period off. The circuit's code 0 starts well after
  FREF_DLY. The phase model now takes a TDC zero offset, and the ripple
  cases lock on code 4 with a 0.2 ns offset.

New channels read a period off
  ``tb/tb_phase_detector.sv`` first read 0.968 cycles for one CKVD2 period late
  at a fractional part of 0, because every bench there was stepped on the
  2402 MHz bench's sample count and CKR comes later at that channel. Each
  bench now counts its own samples.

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

Band model 924 kHz off
  Every bit was measured alone from all banks off and the bands were built
  by superposition in 1/f^2, which is not linear in the bank capacitance.
  The lock codes came out 924 kHz off at tt. The bench now switches each bit
  around a band near the target, models x = (f_off/f)^2 = 1 + S + kS^2 with
  k fitted to the all-on run, takes the coarse part of every band in use from
  its own run, and simulates the lock codes and the worst overlap pairs
  directly. The largest model error is 21 kHz (ff_cold).

Overlap search that never settled
  Chasing the worst adjacent medium pair by simulation never converged,
  because the overlaps are flat to within 0.05% and the model's pick moved
  every round. The bench simulates the model's pick and its two neighbours.

Tank kick that moved the frequency
  A start of +-0.3 V on the tank set about 98 mA in the coil through the
  operating point and pumped the off switches' drains (0.85 V against 1.08 V
  settled at ss_hot). The frequency then moved by up to 685 kHz over tens of
  ns. Every run now starts the tank at +-0.05 V, and the lock runs measure
  after 20 ns, past a slower drift of about 10 kHz at ss_hot.

Pushing from the swing
  A split of the pushing by supply showed that the core alone gives -51 of
  the -52 MHz/V at tt. The swing follows the supply at 1.4 to 2.2 V/V,
  because 16 ohm of tail leaves the current to the gate voltages of the
  pairs, and their gate capacitance in triode grows with the swing. The NMOS
  pair's gates are now AC-coupled to a fixed diode bias, so the pair sets its
  own current, which took the pushing to -18, -30 and -51 MHz/V at ss_hot, tt
  and ff_cold. The PMOS pair still enters triode at the swing peaks, and its
  width is held by the duty cycle at ss_hot. Partly mended
  (``doc/attempts/dco_pushing.rst``).

Short runs drifting after the kick
  With the NMOS gates AC-coupled the swing settles over several ns after the
  bench's 0.1 V kick, and a kick off the running common mode leaves the
  coupling capacitors charged. The DCO bench's 1.5 ns runs read up to 850 kHz
  off the settled frequency with a tail current source, and -52 kHz (ss_hot)
  to +32 kHz (ff_cold) with the adopted core. The bench now centres the kick on
  the running common mode at the target and removes the offset that it
  measures at the anchor code from every short run, which leaves a model error
  of 8.7 to 15.7 kHz.

No start from en at the low band end at ss_hot
  The start-up bench raises ``en`` with no kick, from a 2 fF mismatch on one
  tank side. At ss_hot with every bank bit on (2.05 to 2.10 GHz) the tank
  read 10 uV after 500 ns, because the cross-coupled core had too little
  small-signal gain there. With the NMOS gates AC-coupled the pair keeps its
  bias at the balance point, and the tank starts in 29 ns. Code 8 gives
  0.77 V of swing there, so the band search and the wake sequence run at tail
  code 12 (0.85 V, 45.4% duty cycle).

Start-up runs stopped at their last point
  With 120 ns runs ngspice stopped the all-off run at its final time point
  ("Timestep too small") at ss_hot and tt after printing every figure, and
  signoff counted the run as failed. The runs are 150 ns long again.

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

Divider bench loaded by stand-ins
  The divider bench loaded CKVD2 with one inverter's worth of transistors and
  each count bit with one latch input, sized as the snapshot and retimer
  inputs. The bench now carries the real snapshot and retimer, on their own
  supply, with FREF_DLY arming the snapshot so that the fit run times a
  snapped edge and the retimer's ring runs after it. At tt the CKVD2 edge
  moved 0.24 ps later, its rise time from 43.9 to 46.5 ps and the count's
  rise time from 97.2 to 106.7 ps. The bench's CPU doubled, so its sweep
  keeps 2.0, 2.9 and 3.5 GHz, and the 2.44 GHz fit run stands for its own
  point. The snapshot's outputs carry 15 fF kit capacitors for the TDC
  inputs rather than the TDC itself.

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

Retimer missing its capture windows with the real snapshot delay
  The retimer bench drove CKVD2_S 40 ps after CKVD2, but the snapshot passes
  the edge 290 ps late at tt (400 ps at ss_hot). With that delay the armed
  latch never opened the upper PHV latches. The upper PHV bits are now latched
  while CKVD2_S is high and CKVD2 is low, and the bench drives CKVD2_S at the
  measured snapshot delay of each corner.

Clock gate late for the first edge
  The gate enable came 33 ps before edge 1 at tt through the toggle and
  comparison path, so CKR came a period late. CKVD2_S now opens the gate
  directly.

Clock gate shut late at ss_hot
  A five-high PMOS stack closed the gate 25 ps late. The enables are now
  active low on an NMOS stack, with a faster busy gate, and the request and
  the first ring stage overlap by construction, so the enable never dips
  between edges 1 and 2.

TDC_Q missed code 1 at ss_hot
  The window node drove too many latches. The window now opens on the
  snapped edge and the latch enables come from their own inverters.

Stray gated edge after en rises
  With ``en_sync`` on the gated clock, the first snapped edge after ``en`` rose
  moved ``en_sync`` on edge 2 just as ``token`` fell, so ``start_b`` pulsed low
  and the gate let edge 3 through (``clock_toggles_quiet`` 1 at ss_hot). No
  CKR came, but every flip-flop saw an extra clock. ``en_sync`` now takes
  ``en_meta`` on the snapped edge, while ``token`` is low.

PHV bit 0 held too briefly
  Bit 0 shut through the two-inverter snap buffer after ``ckvd2_s`` fell, and
  with CKVD2_S 419 ps late that is close to edge 1, which moves ``cnt0`` 70 to
  140 ps later. Hold was 28 ps at tt and 20 ps at ff_cold against 50 ps. Every
  PHV latch now takes ``gate_snap_b`` and one inverter.

PHV latch write too slow at ss_hot
  The upper PHV latches were open on their PMOS side, which writes a 1 to 0,
  for only 147 to 159 ps at ss_hot, because ``phv_open_b`` came from the loaded
  snap buffer about 110 ps after ``phv_open``. A write that clears bits 1, 2
  and 5 (55 to 17) was left at 0.56 V and PHV read 23 in the settling run. A
  first mend (a NOR2 on ``gate_snap_b`` and CKVD2 with an inverter after it)
  gave 46 ps of write margin at ss_hot against 50 ps. The p side now comes
  straight from ``gate_snap_b`` and the n side one inverter later, the CKVD2
  term is gone, and the latches' data devices are twice as wide, which gives
  at least 61 ps at every corner (ff_cold is the tightest, where a 419 ps
  CKVD2_S leaves ``ckvd2_s`` high for 161 to 181 ps).

State from the operating point
  Without a clear, a state with a start pending and the enable synchronised
  made a CKR on the first CKVD2 edge while ``en`` was low (2 CKR where 1 was
  due, retimer bench at ss_hot), and the transistor run at ss_hot got one more
  CKR than at tt. Every flip-flop of the retimer now clears while ``en`` is low,
  and both closed-loop runs hold ``ckr_en`` low until CKVD2 runs.

PHV window judged on driven inputs
  The retimer bench drives the count and CKVD2_S from sources, with the
  counter's delays picked by the supply and CKVD2_S 419 ps after CKVD2 at
  every corner. The PHV capture bench drives the retimer from the real DCO
  buffer, divider, phase counter, snapshot and TDC, places four snaps from
  the measured path offset (the last one 20 ps past it, on the full ripple
  from 63 to 0) and times the PHV latches as the retimer bench does.

Counter start with a stray carry
  The PHV capture bench first set the counter to 9 with the complement nodes
  alone. A stage whose clock input starts high begins in its evaluate phase,
  and with bits 1 and 2 clear below a set bit 3 the count read 20 instead of
  12 after five edges. The bench now starts from 15, where every stage below
  the top starts in its precharge phase.

Path offset from the first snap
  At ss_hot START of the first snap out of the operating point came 29 ps
  late against the later snaps, so snaps placed from it landed 29 ps further
  from the missed-edge region than meant. The bench now takes the path
  offset from the second snap.

PHV held too briefly at the slow corners
  Both sides of the PHV latches shut after CKVD2_S fell. CKVD2_S falls 380 ps
  after CKVD2 at ss_hot, and the divider's CKVD2 is high for 54% of the
  period, so the n side shut about 150 ps after edge 1. Bit 0 moved about
  160 ps after edge 1, which left 8.2 ps of hold at ss_hot and 22.3 ps at
  ss_cold on the PHV capture bench. The retimer bench did not show this,
  because its CKVD2 had a 50% duty cycle. The n side is now held shut while
  CKVD2 is high, by a NOR of CKVD2 and ``gate_snap_b``, and it shuts about
  65 ps after edge 1 at ss_hot. The hold is now 70.0 ps at ss_hot and
  85.9 ps at ss_cold.

PHV write at ff_cold with a CKVD2-gated n side
  With the n side opened by a NOR whose p pair was 1.2 um each, a late
  snapped edge at ff_cold left the n side open too briefly. CKVD2_S is high
  for only 180 to 205 ps there, and ``retimer_phv_write`` read 44.4 ps. The
  p pair is now 2.0 and 1.6 um, with ``gate_snap_b`` next to the output,
  and the margin is 61.9 ps.

Retimer bench stimulus picked by the supply
  The retimer bench chose its snapshot and counter delays by the supply, so
  ff_hot_low (1.14 V) ran on ss_hot delays. ``retimer_phv_hold`` read
  40.88 ps there, against 162.7 ps on the PHV capture bench. Its CKVD2 had a
  50% duty cycle, where the divider's is 51 to 54%. The bench now reads the
  drive of four reference devices at the operating point. From that it sets
  CKVD2's high phase, the ckvd2_s fall and the count's delays, with lines
  fitted to the PHV capture bench that err on the side of a shorter hold.

Retimer bench drivers skewing the stimulus
  With the corner's delays in place, the pins still showed the count 47 ps
  early against CKVD2 at ss_hot. CKVD2's high phase was 10 ps long, and the
  extra CKVD2 load of the NOR put ckvd2_s only 413.9 ps after CKVD2 against
  the 419 ps that the bench asks for. The gated CKVD2 driver is slower than
  the count drivers. Corrections in the same corner figure now place each
  source, and the log prints the stimulus measured at the pins.

PHV latch controls timed in a fixed order
  The retimer and PHV capture benches stopped with an error when
  ``phv_open`` fell before ``gate_snap_b`` rose. Both benches now take the
  earlier of the two controls for setup and write, and the later for hold.

Stand-ins and co-simulation
---------------------------

vlnggen shim
  The stock shim shifts an ``int``, so output bits 32 and up alias bits 0 and
  up, and it frees the Verilated context on return from set-up, so
  ``$fopen`` crashed. ``sim/build_cosim.sh`` builds from a patched copy.

Stock shim picked up in a build folder with capitals
  A clean clone under a temporary folder whose name held capitals crashed
  every closed-loop run at its first time step with a double free. The
  build's .spiceinit set vlnggen's sourcepath with ``set``, which lowers the
  path, so vlnggen compiled the stock shim, which frees the Verilated
  context after setup. The path is now set with ``setcs``, and the build
  fails unless vlnggen's log shows the patched shim.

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
  The FREF driver's delay moved the start phase. The deck now places the
  reference inside the run: it stops in the FREF low phase of the cycle before
  acquisition, measures that cycle, and moves FREF so that the acquiring cycle
  starts at the planted lead.

Placement deck read as a circuit
  ``source`` of a file of control commands replaced the loaded circuit. The
  placement and report files now start with ``*ng_script``, which ngspice
  reads as a script.

Stop that fired again on resume
  ``stop when time > t`` stays true after the stop, so ``resume`` halted at
  once. The deck deletes the stop before it resumes.

Parameter named like a subcircuit
  ``.csparam dtc_cell`` failed with "Undefined parameter", because
  ``dtc_cell`` is also a subcircuit name. The parameter is now ``cell_delay``.

Reference placed from jittery edges
  The first placement took the CKVD2 period from edges outside the window,
  where a crossing is seen up to one 40 ps step late. That put 2 ps of error
  on each period and 10 ps on the placed lead. The period now comes from the
  snapped edges of two cycles, both inside windows.

Placement after acquisition
  The first runs placed the reference one cycle after the logic had acquired
  its phase. The shift moved the snapped edge by one CKVD2 period against the
  count, and PHE read one cycle off. The logic acquires on the CKR of the
  sixth FREF edge (edge 5 from 0) once reset is released before the first
  edge, and the placement now acts in the cycle before.

Trace line without a CKR edge
  d_cosim calls the logic once at the start, so the trace had one line more
  than the run had falling CKR edges. The report counts the falling edges in
  the waveform, and the script drops that line only when the two counts
  differ by exactly one.

Reserved word in the Verilog-A DCO
  A variable named ``edge`` stopped OpenVAF, because ``edge`` is a keyword,
  and a hand-run compile left the old model in place. It is now ``softness``.

Planted lateness at the top of the TDC
  The transistor run plants the DCO 2.5 TDC steps late. With the lock point
  in the middle of code 5, that is 18.6 ps above it at tt, and the top of
  code 7 is only 19.4 ps above it, so a placement error under 1 ps read the
  TDC saturated (first PHE 3.98 steps at tt, 4.07 at ff_cold). Planting 2.0
  steps above the TDC bench's centre of code 5 still read 8 ones at tt
  (first PHE 3.98 steps, transistor run of this landing outside CI): the
  logic adds the DTC's dither back into PHE, and in lock the loop held its
  intervals about 5 ps below that centre, so the bench's centre is not the
  logic's zero. Fix: the placement aims one step lower, and the judge reads
  the lateness on the logic's own scale, from the acquiring cycle's interval
  against the mean interval and PHE of the last four cycles, and requires it
  to lie between 1.5 and 3 steps.

Start frequency read too coarsely
  The transistor run read the DCO frequency on the lock codes from 19 CKVD2
  periods at the 8 ps step. A crossing interpolated between 8 ps points errs
  by a few tenths of a ps, about 50 kHz at the DCO over that span, so the
  40 kHz bar could not be judged (tt read 60 kHz against -8.9 kHz in the DCO
  bench). Fix: the span now runs over the whole time that the logic holds the
  lock codes, from the CKR that loads the fine_i preset to the FREF edge
  after acquisition (64 periods at tt), and the period is the least-squares
  slope of every rising crossing against its count; the judge stops if the
  codes moved inside the span. At tt it read 0.06 kHz. ngspice's ``echo``
  prints six digits, so the frequency in MHz came out in steps of 10 kHz
  at CKVD2 (20 kHz at the DCO); the report now prints its offset from the
  channel's CKVD2 frequency in kHz.

Report stopped on a missing parameter
  The run report masks the steps inside the windows with the quiet step,
  which only the settling run defined, so both transistor runs that ended
  stopped in their report. Both runs now define it.

Settling run held at the TDC's top with a one-input divider sense
  To save Newton iterations the divider stand-in sensed ``ckv_p`` against
  vdd/2 rather than the difference of both outputs. On fixed codes both
  senses put the divider's edges at the same times, but in the settling run
  at tt the trace parted at cycle 7 (TDC 8 against 7), the TDC then read
  saturated for 25 cycles while the loop drove fine_i down a code a cycle,
  and the loop had not settled by cycle 44. The cause was not found, so the
  differential sense is back; a 200 ns slice with it follows the landed run
  cycle for cycle.

Count slip at ss_hot after acquisition
  In the settling run at ss_hot of the first loop's CI run the first count
  after acquisition was 22 cycles off and the loop railed. The counter
  stand-in settles 583 ps after its edge at ss_hot, and the retimer's PHV
  capture was changed for the real snapshot delay without a bench driven by
  the real divider, counter and snapshot (FL-7). The cause was the PHV latch
  write (below).

START held at ss_hot, and a placement that trusted it
  At ss_hot the TDC read saturated late in every cycle of both runs after the
  placement, with the START to CKVD2_S interval at one value (238 to 240 ps
  in the transistor run, 275 ps in the settling run). Cause: when FREF_DLY
  arrives while CKVD2 is high, the snapshot's latch holds the enable until
  CKVD2 falls, and START waits for that enable, so START then follows the
  CKVD2 fall and the interval is the same at every phase. The placement
  predicted the acquiring cycle's START from the START of the cycle before,
  which at ss_hot was held (1144 ps after FREF_DLY, against 749 ps in the
  cycles that were not), so it moved the reference by the wrong amount and
  left it in the held half. Fix: the placement measures START's delay after
  FREF_DLY in the five cycles up to the measured one, and when the measured
  cycle's START came more than 10 ps later than the least of them, it
  predicts START from FREF_DLY and that least delay. At tt and ff_cold the
  measured cycle was not held and the placement is unchanged (same
  reference times in 112 ns slices of the settling runs, and of the
  transistor run at tt). At ss_hot the acquiring cycle now reads 66.6 ps in
  the transistor run, and the loop then fails otherwise (below).

Count slips at ss_hot after acquisition
  With the placement mended, the settling run at ss_hot acquires on a placed
  interval and then slips whole CKVD2 periods: its PHE reads 0.04 cycles,
  then -5.98 cycles two cycles after acquisition and +26.05 cycles later,
  and each slip drives the fine banks to a rail. This is the PHV capture
  margin of FL-7 (the ripple counter settles in about 580 ps at ss_hot
  against an 800 ps capture window). The transistor run at ss_hot reads
  0.05 cycles and then 1.04 cycles; there the logic also runs one CKR early
  against the placement (below). A 400 ns slice at ss_hot with the
  retimer's nodes saved showed the count right and settled before the latch
  opened, and the upper PHV latches open for a 1-to-0 write for only 147 to
  159 ps, so a write that clears bits 1, 2 and 5 (55 to 17) was left half way
  and PHV read 23. Fix: the PHV write window of the retimer (under Retimer).
  The settling run at ss_hot then read every PHV right and locked (signoff
  sim of commit 1371445, |PHE| within 0.68 steps over the last 32 cycles).

CKR from the operating point
  The transistor run starts from an operating point in which the retimer's
  ring stands at 111, so CKR is high from the start, with the toggle and
  both flip-flops that carry it high. What follows depends on the corner.
  At tt (and in effect at ff_cold) the gated clock stays shut, CKR stays high
  until the first snapped edge's pulse ends at about 8 ns, and the logic,
  still in reset when CKR rose, loses that first CKR. At ss_hot the gated
  clock runs at power-up and the ring falls to 000 at 2.67 ns, so the logic
  takes the first snapped edge's CKR as well: its sequence is one CKR
  earlier against FREF than at tt, the trace has one more row (16 CKR cycles
  for 15 FREF edges), and the judge's rows, set by the runs at tt, were one
  cycle off. Starting the retimer at rest with .ic (ring 000, toggle and
  carriers low) gave the ss_hot sequence at tt too, where the placement then
  read the DTC codes of the cycle after the acquiring one; it was not kept,
  since the acquiring edge, the placement and the judge's rows would all
  have to move with it. Fix: the retimer clears every flip-flop while its
  enable is low, the analog top gives it its own enable (``ckr_en``), and
  both runs raise it at 1.5 ns, once CKVD2 runs, so the first CKR comes on
  FREF edge 1 at every corner.

Transistor run off frequency at ff_cold
  On the lock codes that the dco bench found at the 8 ps step, the
  transistor run's DCO ran 300 kHz off the channel at ff_cold over 64
  CKVD2 periods before the loop acted (240 kHz at ss_hot, 0.06 kHz at tt).
  Runs of 130 ns outside CI, on the same codes, measured the tank's
  frequency in windows of 5 to 50 ns. The DCO with the real divider,
  counter and radio load alone was within 4 kHz of the channel at ff_cold
  (6 kHz at ss_hot, 13 kHz at tt), and the transistor deck at
  ss_hot within 6 kHz from 50 to 100 ns, so the 240 kHz at ss_hot came from
  the span holding a code change (above). The transistor deck at ff_cold
  ran 270 to 340 kHz high from 20 ns on. The trapezoidal rule lowers an
  oscillator's frequency by about (w h)^2/12, some 3 MHz at 2.44 GHz and
  8 ps, so the frequency follows the step: the DCO with the divider alone
  read +348 kHz at a 7.5 ps maximum step and +671 kHz at 7 ps. The
  transistor run at ff_cold takes 5303 rejected time points against 97 at
  tt, and its mean step is 7.5 ps against 7.95 ps. Cause: the logic's XSPICE
  bridges force trtol to 1, which the settling deck undid with
  ``set xtrtol=7`` and the transistor deck did not. With that line and
  ``abstol=1e-9`` the run takes no rejected point and starts 7.29 kHz off at
  ff_cold. 1.12% of its steps are still shortened, at the FREF source's
  breakpoints (``doc/attempts/transistor_steps.rst``).

Phase wander over a step on a wide TDC code
  With the TDC read from rest, code 5 is wider than the mean step at every
  corner (8.72, 11.59 and 6.85 ps at tt, ss_hot and ff_cold against means of
  7.02, 10.04 and 5.16 ps). Locked on it, the settling run
  at ff_cold let its phase drift through the code and reached 1.24 steps of
  PHE in its last cycle, so ``settle.locked`` read 0 although the logic's
  lock flag was up. The runs now lock on code 4, the middle of the TDC's
  range, which is narrower than the mean step at every corner, and the same
  run ends within 0.62 steps.

Planted lateness under 1.5 steps on the new lock code
  Moved to code 4, the transistor run kept aiming one step below its
  2-step lateness and read 1.60, 1.73 and 1.49 steps at tt, ss_hot and
  ff_cold, so ff_cold missed its 1.5-step floor. The placement now aims half
  a step below.

Closed-loop runs outside the 1 ps bound
  ``make run-accuracy`` found the 8 ps runs at tt up to 1.75 ps (settling run)
  and 2.05 ps (transistor run) away from the 1 ps runs in their START to
  CKVD2_S intervals once the mean offset is removed, against 0.2 ps, and the
  settling run one TDC code away at one cycle. The 1 ps fit picks another
  medium band, because the trapezoidal rule's frequency error at 8 ps is
  about 3 MHz, so the two runs do not simulate the same codes. The check now
  runs the 1 ps references on the 8 ps runs' own parameter files and compares
  the transistor run on each block's transfer. It has not been run that way
  yet; the numbers are in ``doc/run_accuracy.rst``.

Retimer enable raised after FREF edge 0
  The first runs with ``ckr_en`` raised half a reference period after FREF
  edge 0 got their first CKR on FREF edge 2, because the retimer's enable
  synchroniser passes a rising enable on the snapped edge after the one that
  finds it high. The logic acquired one cycle after the placed edge and the
  TDC saturated. ``ckr_en`` now rises at 1.5 ns, before FREF edge 0.

Report counts cut short
  ``mean(x)*length(x)`` of a 0/1 vector gave 14.999999999999998 for 15 FREF
  edges in the transistor run at ff_cold, and ``while k le edges`` then wrote
  one interval less, so the judge stopped. Every count in the report and the
  placement is now rounded (``tests/cases/float_count.sp`` reproduces it).

Divider started on its threshold
  With ``phase0 = 0`` the stand-in DCO started with ``ckv_p`` on the divider's
  threshold, so the operating point decided whether the first sensed edge was
  a rise: the first CKVD2 rise came at 225.15 ps with the differential sense
  and at 664.43 ps with the one-input sense, and every later edge moved with
  it. That is why the one-input sense once moved the loop. The DCO now starts
  a quarter period from the threshold.

Edges sensed up to 4 ps late
  The stand-in DCO put a time point 4 ps after each rising crossing and the
  divider's event came at that point, while the divider's delay is fitted
  from the crossing itself. The point now lands 0.05 ps after the crossing.
  A first try placed these points only inside the windows of small steps, and
  three in-window CKVD2 edges moved by up to 13.4 ps, because a crossing just
  before a window was sensed on the 40 ps grid and toggled inside it. The
  points now start 0.5 ns before each window.

Trace reader behind the logic
  The logic's per-cycle trace gained a slip column while two runs were under
  way, and the judge, which expected seven columns, stopped both after the
  decks had ended. The reader now takes the columns from the trace's header.

Settling run short of its bar at ff_cold
  With the repairs above the settling run at ff_cold raised its lock flag and
  held 2.3 kHz, but its PHE reached 1.21 TDC steps over the last 32 cycles
  against one step. The TDC step is 5.3 ps there against 7.4 ps at tt, so the
  phase left at the end of acquisition is more steps, and the logic's
  closed-loop testbench, which runs at 9 ps only, fails 17 of its 61 checks
  with a 5.3 ps step. The three-stage gear above mends it: the CI run of
  commit 01a2a50 locks at ff_cold with 0.757 steps
  (``doc/attempts/lock_corners.rst``).

Report stopped on a held START before placement
  With the clipped-sine reference the settling run at ff_cold ran its 1.5 us,
  and then the report deck stopped on cycle 1, where FREF_DLY came while
  CKVD2 was high and START rose 15 ps after CKVD2_S. The deck took that
  order as a missing edge. A cycle before the acquiring one may have it,
  since the phase is placed only for the acquiring cycle, so such a cycle
  now gets no transfer line, and from the acquiring cycle on it still stops
  the report.

DTC
---

No delayed edge in the second wrap cycle
  The cells cleared by a ripple along the chain, about 0.8 ns a cell on the
  falling FREF, so a long code could lose the next FREF edge, and the DTC bench
  timed only the first edge of a fresh transient. Every cell now has its own
  FREF-gated pull-up on its merge node and all pull-downs share one FREF-gated
  foot, so all cells clear at once (cell 0 falls 278 ps after FREF at tt, 380
  ps at ss_hot). The DTC bench times the second FREF edge of every code, and
  the wrap bench has a static 16-cell, fine 63 case.

Edges counted as not one
  The wrap bench counted edges as mean times length, which gave 0.999, so
  every code failed. The count is now rounded.

Supply step lost in the DTC bench
  ``compose ... 10 -10`` was read as 10 - 10, so both supply runs had no
  step. The offset is now worked out from the run index.

DTC bench too slow
  The first two-cycle bench cost about 1100 s of CPU a corner with 14-device
  cells and inverter code drivers. Leaner cells, fine bits spread over the
  coarse codes with a least-squares fit, and runs that end just after the
  second edge bring it to about 200 s.

INL of 5.6 ps from a floating entry node
  The series entry stack left a node that coupling lifted to 1.24 V, which
  made the delay depend on earlier codes by 4.5 ps. One entry device fed by a
  one-stage decoder replaced the stack (INL 0.37 ps at tt).

Late first edge from a floating foot
  The first edge came about 6 ps later than in steady state, because the
  shared foot floated between edges. A precharge device holds it.

Range short at ff_cold
  The leaner cell gave 854 ps against 840 ps with little margin. The pass and
  output devices were lengthened to 0.3 and 0.28 um (908 ps, fine range 1.31
  cells).

Snapshot and TDC
----------------

Sweep bench that stops in its edge search
  The first sweep read past the end of a vector, because ``and`` in ngspice
  evaluates both sides. Its first replacement still stopped at tt (no missed
  edge found down to -86 ps) and at ss_hot (edges of its offset cycle not
  found), and read non-monotonic codes at ff_cold; which of its edge
  pairings went wrong was not traced. Fix: the sweep was rewritten so that
  each FREF_DLY edge is paired with the next CKVD2_S and START, THERM is read
  760 ps after CKVD2_S, and the first cycle is dropped. With that bench the snapshot's START goes through
  the shared flip-flop with its replica latch, and the master is cleared
  directly only while the clock is high. The sweep then gave miss_end_code
  0 and monotonic 1 at tt in a signoff sim run on this machine (missed-edge
  region down to -94.2 ps). In a run at ss_hot outside CI the 2 ps sweep
  began at -56.7 ps, not -60 ps, because the snapshot's own delay shifts the
  positions that it reaches.
  An enable that resolves at the missed-edge boundary still lets the next
  edge pass as well; the sweep's 2 ps grid does not land there.

Snapshot re-arming with a short reset
  With a reset pulse of about 100 ps and the master cleared only through its
  keeper, an intermediate snapshot passed every CKVD2 edge while FREF_DLY
  was high (7 CKVD2_S pulses in 6 ns at every corner). The master is now
  cleared directly during reset, and the pulse bench counts one CKVD2_S and
  one START a reference at every corner.

TDC bench that ignored the fitting step
  The closed-loop script runs the block benches at the run's step by
  rewriting each deck's ``max_step`` parameter, but the tdc bench wrote 8 ps
  into its ``tran`` lines, so a 1 ps fit for ``make run-accuracy`` ran the
  TDC at 8 ps and the script stopped on its step check. The bench now takes
  ``max_step`` (8 ps unless set), and its figures at tt are unchanged.

TDC offset without its trim
  Removing the trim loads on the first start rails moved every code
  transition about 25 ps earlier at tt, so the tdc bench stopped with "sweep
  does not span codes 0 to 8". The trim's load was what delayed the start
  line. The first start cell is now a narrower damped cell (1.1/2.2 um), which
  puts code 1 at 3.8, 7.2 and 1.5 ps at tt, ss_hot and ff_cold.

Alternating TDC steps without the spare buffers
  With the spare clock buffers gone, the stop line's b rails carried the
  sense amplifiers' clock buffers and its a rails nothing, so odd and even
  stages differed (steps of 4 to 10 ps at tt, 13.1 ps at ss_hot). The stop
  cell's out_b drivers are now 3.4/6.8 um, whose gates load in_a as the buffer
  loads in_b, and the largest step at ss_hot is 12.10 ps.

Sweep edges paired with the wrong CKVD2_S at ss_hot
  With the real retimer on CKVD2_S the snapshot plus TDC sweep stopped at
  ss_hot with "FREF_DLY edge 31 was lost". CKVD2_S comes 429 ps after its edge
  there, more than half the 840 ps period, while the sweep placed FREF_DLY one
  period apart, so for late positions the next FREF_DLY came before the last
  CKVD2_S and was paired with it. The old bench paired the first 31 positions
  wrongly as well and passed only because they read code 8. The sweep now
  spaces FREF_DLY two periods apart when one would not hold a CKVD2_S, and an
  edge counts as passed late only when its CKVD2_S is more than half a period
  later than in the offset cycle.

TDC thresholds read from pairs 560 ps apart
  The tdc bench fired each start and stop pair 560 ps after the last, before
  the sense amplifiers at ss_hot had recovered, and every threshold read
  7.0 to 8.8 ps later than from rest. The closed-loop runs and the model took
  their TDC gain and lock point from it. Both TDC benches now read pairs from
  rest, with the pulse lengths of the loop.

TDC thresholds that depended on the time since the last pair
  The sense amplifier's tail node fell to 0 V at each decision and then
  recharged through an input device in weak inversion: 0.72 V 1.8 ns later,
  0.82 V after 20.9 ns, against 0.975 V at the operating point. The decision
  instant follows the tail's starting voltage, so pairs 1.7 ns apart read
  about 4 ps late at ss_hot and pairs 20.8 ns apart, as in the loop, up to
  2.8 ps late against pairs from the operating point. A 0.3 um pmos now
  precharges the tail while the clock is low, and pairs 1.7 ns apart and
  pairs from the operating point agree within 0.3 ps.

TDC latches that kept their last state near a threshold
  A sense amplifier whose sampled start rails flip while its clock is high
  loses the tail path on the side whose input turns off. With the old 0.8 um
  drain link and a weak cross pair the outputs then parted only 200 ps or
  more after the clock, often after the clock pulse had ended, and neither
  set nor reset reached the latch: a latch that held 1 from the pair before
  kept it, and t3 read below 15.8 ps after pairs that gave code 3 or 4,
  against 18.41 ps from rest. Without any link the outputs stalled half way
  for good, and a code held 8 ps below its threshold. The sense amplifier
  now has a 2 um tail, a 1.5/1 um cross pair and a 0.4 um link, and no
  code holds 1 ps below its threshold at tt, ss_hot, ff_cold, ff_hot_low,
  ss_hot_bcs and ff_cold_wcs. At ss_cold codes still hold 1.96 ps below
  (not 2.35 ps below); a 0.8 um link did not change that. The tdc bench
  fires every threshold 1 ps below itself right after a code-8 pair and
  reports the codes that hold. A bench that reads every pair from the
  operating point cannot see this, because all latches start at 0 there.

TDC bench pulses shorter than the loop's
  Both TDC benches held start and stop high for 250 ps. In the loop CKVD2_S
  is high for half a CKVD2 period and START for most of a reference period.
  Because the old samplers decided while their clock was high, the short
  pulses put every threshold 2.4 to 2.8 ps late at ss_hot. The benches now
  hold stop high for 420 ps and start for 1 ns.

KLU and the snapshot plus TDC sweep
  With the new sense amplifiers, KLU returned NaN at the first time point of
  the snapshot plus TDC sweep at ss_hot, where the sine sources start half
  way up, and a node set on the TDC latches did not help. The default solver
  finds the operating point by source stepping. The bench now uses the
  default solver, at 266 to 286 s of CPU at ss_hot against 183 s before.

TDC range too short for the loop at ff_cold
  Stop cells with 0.6/0.8 um cross coupling took the largest step at ss_hot
  to 8.53 ps, but the mean step at ff_cold fell to 3.64 ps and the whole
  range to 29 ps. The model's supply run at ff_cold and at tt then never
  locked: 10 mV at 5 MHz moved FREF_DLY by up to 9 ps through the DTC, the
  interval swung past both ends of the TDC, and the gear took each swing for
  a phase step and moved the phase reference by it, until fine_i ran to its
  rail (``supply_jitter_ps`` 129.9 and 160.5 ps). The logic's closed-loop
  test at a 3.6 ps step lost 30 of its starts 20 ps early the same way. The
  stop cells are back at 0.3/0.4 um, which gives 36 ps of range and a mean
  step of 5.2 ps at ff_cold, and 12.05 ps as the largest step at ss_hot.

TDC step and DTC cells under mismatch
  Three fixed-seed samples at ss_hot gave TDC steps up to 22.4 ps against
  15 ps and one sample with bubbles. The sense amplifiers' slow, late
  decisions were part of it. With the precharged tails, the faster sense
  amplifiers and stronger stop-cell coupling the largest step was 11.34 to
  13.96 ps, with a sigma of 1.45 ps against 0.7 ps. With the weak coupling
  that the TDC range needs it is 12.57 to 18.99 ps, with no bubbles. The
  spread sits in the line cells, the input split and the clock buffers
  (``doc/attempts/tdc_mismatch.rst``). The DTC's INL after fitting offset,
  cell and LSB reads 2.9 to 4.7 ps in five samples against 2 ps, because each
  cell moves by about 1.9% on its own. Not mended.

Loop model
----------

Channel change without a phase load
  With the logic reset on a channel change and the DCO phase left where it
  was (2402 to 2480 MHz), the acquiring interval was 658 ps, the TDC sat at
  code 8 for about 60 cycles, the wide-gear integral wound fine_i to 0, and
  the loop slipped and restarted every 100 cycles without settling in
  62.5 us. The same held for 3 of 10 changes. The logic has no band search
  or phase load yet, so the model's channel run places the DCO phase at the
  lock point in the acquiring cycle, which the sequencer's phase load will do.

Model and settling run apart after acquisition
  The settling run's DCO phase error follows the model for three cycles and
  then stands about 48 ps away at tt. Inside the run the TDC reads one code
  above the tdc bench's thresholds in 29 of 67 cycles, and the logic's phase
  trim after acquisition turns those early codes into a standing offset.
  Not mended (``doc/model.rst``).

Mismatch samples ahead of the closed-loop runs in CI
  The frac_spur row asks for three mismatch samples at each corner, and
  signoff starts the model bench's twelve runs before the closed-loop runs,
  so a first CI run had not started its settling runs after 20 minutes.
  Those samples can give no figure until the logic has LMS, so the model
  bench now stops in a sample with an error, which leaves frac_spur on
  signoff/pending, and CI took 52 minutes.

1 ps transistor run off its lock codes
  make run-accuracy runs the 1 ps transistor run on the 8 ps run's lock
  codes. At 1 ps the trapezoidal rule no longer lowers the LC tank's
  frequency, so the DCO started 2.95 MHz high, the phase ran away within two
  cycles, and the report stopped at cycle 7 on a START after CKVD2_S. Not
  mended (``doc/run_accuracy.rst``).

