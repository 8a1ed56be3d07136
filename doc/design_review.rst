Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each row below is a failing case that they showed,
its severity, the fix taken into the plan, and the test or run of this
project that covers it. A row whose part is not built yet says so, and the part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Damping 0.7 peaks 2.1 dB at tt and 2.7 to 2.9 dB at ss_hot, where the
       loop gain falls to about 0.7.
     - Misses ``peaking`` and ``bandwidth_typical``
     - Damping near 1.0 at tt, power-of-two gains at or above it, one cycle
       of latency budgeted.
     - Gains in ``rtl/loop_filter.sv``. Model rows not built yet
       (``loop-model``).
   * - DR-2
     - PHR minus PHV minus the residue keeps the fractional sawtooth and gives
       the TDC term the wrong sign.
     - Blocks lock on fractional channels
     - PHE = floor(PHR) + 1 - PHV + (code - lock code) * step / T_v, with
       frac and dither aligned to the DTC setting that they made.
     - ``tb/tb_phase_detector.sv`` at FCW 25.0208333 (peak 0.54 code with
       dither, 1 MHz bin 0.035 code) and the sign cases (+0.98 code for one
       step late, +1.000 cycle for one period late), row
       ``logic_phase_detector``.
   * - DR-3
     - START copied only the arming delay, so an edge 20 ps early of lock is
       missed and PHE reads about -0.9 cycle.
     - Blocks lock
     - START through a replica of the whole snapshot path, lock at code 5 of 8.
     - ``benches/snapshot_tdc.sp``, a sweep from -60 to +100 ps in 2 ps
       steps that prints the code where the missed-edge region ends (rows
       ``snapshot_miss_region`` and ``snapshot_monotonic``).
   * - DR-4
     - fine_p and fine_i shared one series node, so the fine_p step ran from
       40 to 13 kHz across fine_i.
     - Misses ``bandwidth_typical`` and ``peaking``
     - Each fine sub-bank on its own series capacitor and node, padded.
     - ``dco`` bench prints the fine_p step at fine_i 0, 64 and 127 and the
       fine_i step ratio.
   * - DR-5
     - R updated against frac gets no restoring force.
     - Misses ``frac_spur``
     - R from sign(PHE) times the position within the coarse cell.
     - Not built yet (LMS, ``logic-full``).
   * - DR-6
     - K is left one period of the old channel after a channel change.
     - Erodes ``settling``
     - Scale K by FCW_old / FCW_new on each FCW write.
     - Not built yet (``logic-full``, ``loop-model``).
   * - DR-7
     - A 64-cycle count cannot resolve one medium step, and a railed fine_i
       raised loss of lock.
     - Erodes ``settling``
     - 256-cycle count of the last two medium bits, fine_i preset from the
       count, a fine_i re-centre is not loss of lock.
     - Not built yet (sequencer, ``logic-full``).
   * - DR-8
     - A 10.5 ps mean TDC step at tt puts the largest step at ss_hot over
       15 ps.
     - Misses ``tdc_step``
     - Mean step at most 9 ps at tt.
     - ``tdc`` bench, row ``tdc_step``. The mismatch sweep is not run yet.
   * - DR-9
     - Standby lowered ``en`` before the CKR side saw it, so a runt CKR
       clocked the kept codes.
     - Blocks relock after standby
     - Request and acknowledge, CKR built only under a CKVD2-synchronised
       enable.
     - Retimer bench checks the shortest CKR pulse with ``en`` falling and
       CKVD2 stopping. Standby is not built yet (``modes``).
   * - DR-10
     - 802.15.4 needs 29 fine_p codes at ff_cold, against a 6-bit fine_p.
     - Breaks 802.15.4 transmit
     - fine_p of 7 bits, the high-point adder saturates visibly.
     - fine_p is 7 bits. The modulator is not built yet (``modulator``).
   * - DR-11
     - Without dither the TDC is a dead zone or a bang-bang detector in lock.
     - Misses ``jitter`` or the bandwidth rows
     - Subtractive dither over one TDC step through the DTC.
     - Dither in ``rtl/dtc_control.sv`` and the phase detector test with
       dither on and off. Model case not built yet.
   * - DR-12
     - The settling run started inside the lock window and would pass with the
       loop open.
     - ``lock_settle`` could pass open
     - fine_i preset 3 codes off, the reference placed 20 ps ahead at the
       acquiring cycle, locked needs |PHE| at most 1 step and a frequency
       error within 20 kHz over the last 32 cycles, the transistor run starts
       about 2 steps late (1.5 to 3 steps on the logic's PHE scale).
     - ``make open-loop`` fails unless locked = 0; its runs on the present
       blocks are recorded under FL-14 below. The open cases of
       ``tb/tb_closed_loop.sv`` never lock, and ``make loop-behavioural-open``
       (behavioural blocks, tt, the present logic) gave locked = 0 and exit 0.
   * - DR-13
     - Retimer outputs sampled on the CKR edge that captures them is a hold
       race.
     - Can corrupt PHV or TDC_Q
     - Capture on the CKVD2 edge before CKR and hold for the CKR period.
     - Retimer bench prints setup and hold margin, the transistor run counts.
   * - DR-14
     - A 20 kHz window on the instantaneous frequency never closes.
     - Makes ``settling`` unmeasurable
     - Settling judged on the frequency averaged over 1 us.
     - Not built yet (``model-readers``).
   * - DR-15
     - Trapezoidal integration shifts an LC oscillator by (wh)^2/12.
     - Erodes ``lock_transistor``
     - The benches that fit a run use the run's 8 ps maximum step.
     - Rows ``dco_max_step``, ``dtc_max_step``, ``tdc_max_step`` and
       ``divider_max_step`` read the largest step from each transient's time
       vector; the transistor run prints its frequency error on the lock
       codes before the loop acts.

Found in this project
---------------------

These cases were found while building the design. Each is a failing case of
the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P-1
     - With FREF_DLY = FREF + (1 - frac) T_v + dither, a positive dither
       shortens the interval that the TDC measures, so subtracting it in PHE
       doubles it (peak 1.99 codes at 2402 MHz).
     - Blocks lock on fractional channels
     - The dither is added back in PHE.
     - ``tb/tb_phase_detector.sv`` fails with the old sign.
   * - P-2
     - The DTC cell is rarely a whole number of fine LSBs (42.2 at tt). An
       integer R adds its rounding error once a cell, about 4 ps across the
       coarse range, half a TDC step.
     - Erodes ``lock_settle`` and ``frac_spur``
     - R carries four fractional bits (Q7.4). LMS on R is still to come.
     - ``tb/tb_phase_detector.sv`` case with a 42.23-LSB cell.
   * - P-3
     - At 600 kHz with damping 1.0 the loop settles in about three time
       constants over 1.5 us, and a start 20 ps and 60 kHz off left up to
       1.26 codes over the last 32 cycles.
     - Misses ``lock_settle``
     - Twice the bandwidth for the first 16 cycles after the loop closes,
       with the P path's share moved into the integral at the shift.
     - ``tb/tb_closed_loop.sv``, four start signs and two open cases.
   * - P-4
     - A 6-bit ripple counter of TSPC stages settles in 589 ps at ss_hot, later
       than the retimer's first PHV capture point.
     - Corrupts PHV at ss_hot
     - See the phase counter and retimer descriptions.
     - ``divider`` bench exact-count checks and the retimer bench.
   * - P-5
     - The settling run costs about 13 ms of CPU an iteration with about 1000
       PSP devices, and needs about 375,000 time points at the 4 ps step, so
       it takes hours of CPU a corner, far over its 20-minute budget.
     - ``lock_settle`` cannot run in CI
     - A window of small steps around each FREF edge, a longer step
       elsewhere, the reference placed inside the run, and a DTC and a
       retimer clock with fewer switching devices. The runs now run in CI at
       every corner, and the settling run still takes more than its 60
       minutes (``doc/attempts/settle_cpu.rst``).
     - ``cpu_s`` printed by both runs at every corner in CI.
   * - P-6
     - 10 mV of ripple at 5 MHz moves PHE about three TDC steps through the
       DTC, so the lock flag never rose.
     - Lock flag
     - The lock detector smooths PHE with a pole at 1/16.
     - Row ``model_supply_lock``; ripple cases of ``tb/tb_lock.sv``.
   * - P-7
     - At ss_hot an edge in a band at the snapshot's missed-edge boundary
       passes two CKVD2 edges, and the TDC reads code 8.
     - Margin
     - None; the lock point lies far from the boundary.
     - No bench shows it; the 2 ps sweep misses the band.
   * - P-8
     - With ripple at loop closure the gear took PHE jumps for phase steps;
       63 to 72 of 232 supply runs never locked.
     - Lock
     - A step needs the four jumps before it within one TDC step.
     - Row ``model_supply_lock`` over 232 runs; ``tb/tb_acquire_ripple.sv``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - A stopped DCO stops CKR, so the lock flag, which runs on CKR, froze at 1,
       and standby waited for an acknowledgement from the stopped side.
     - False lock, standby hangs
     - A CKR watchdog on FREF clears lock four FREF cycles after the last
       CKR. The standby part (an error flag, standby without the
       acknowledgement) belongs to mode control, which is not built yet.
     - ``tb/tb_watchdog.sv`` (lock clears 4.9 FREF cycles after the last
       CKR), row ``logic_ckr_watchdog``.
   * - R2-2
     - DTC codes that change on CKR, while FREF is still high, move the entry
       of the delay line and make a second FREF_DLY edge.
     - Extra CKR and PHR step
     - The codes move into the DTC on the falling edge of FREF.
     - ``tb/tb_dtc_hold.sv`` (row ``logic_dtc_hold``) and
       ``benches/dtc_wrap.sp``, a long-delay wrap with the change in the low
       phase. Its contrast case, with the change in the high phase, is only
       printed: the DTC with the parallel clear gives one edge there too.

Amended design: retimer clock gate and staged acquisition
---------------------------------------------------------

Two changes to the design were described here before they were built, and
then read by a reviewer who had only the specification, the plan and this
section. What the reviewer found is in the table after the descriptions.

Retimer clock gate
~~~~~~~~~~~~~~~~~~

The seven flip-flops of the retimer that run on the buffered CKVD2 (two for
the enable synchroniser, ``seen``, ``seen_d`` and the three ring stages) see
every CKVD2 edge, although they change state only in the few periods after a
snapped edge. Their clock is gated as follows.

* A request is high from the snapped edge until ``seen_d`` has taken the new
  toggle state (``toggle`` differs from ``seen_d``), and a busy term is high
  while any ring stage is set.
* The gate enable is request or busy. It passes a latch that is transparent
  while CKVD2 is low, and the buffered clock is CKVD2 and the latched enable,
  as in a standard clock-gating cell. The snapped edge arrives while CKVD2 is
  high, so the first gated rising edge is the one after the snapped edge
  (edge 1), and no partial pulse can reach the flip-flops.
* ``seen`` takes the toggle on edge 1 and ``seen_d`` on edge 2. The ring
  runs 100 110 111 011 001 000 on edges 2 to 7, so CKR is high from edge 2
  to edge 7 as before. After edge 7 the ring is 000 and the request has
  fallen, so the gate closes while CKVD2 is low after edge 7.
* The enable synchroniser samples ``en`` only while the gate is open, so a
  change of ``en`` reaches the ring one reference cycle later than before.
  The logic lowers ``en`` one reference cycle plus ten CKVD2 periods before
  the DCO stops.
* The snapshot, the PHV latches (on ``ckvd2`` itself) and the toggle
  flip-flop (on the snapped edge) keep their ungated clocks.

Staged acquisition gear
~~~~~~~~~~~~~~~~~~~~~~~

The nominal gains are set for a closed-loop bandwidth near 600 kHz with
damping near 1.0 at tt, from the fine step of about 9.6 kHz a code at CKVD2
and one reference cycle of latency: Kp 256 and Ki 3 (about 520 kHz and
1.2 dB, 1.8 dB at 0.6 of the loop gain). These alone do not settle a start
3 fine_i codes and 20 ps off within the 1.5 us run, so the loop filter starts
wide and narrows in stages:

* stage 0, the first 16 cycles after the loop closes: Kp times 4 and Ki
  times 16 (four times the bandwidth, same damping);
* stage 1, the next 16 cycles: Kp times 2 and Ki times 4;
* stage 2, from then on: the nominal gains.

At each step down, the share of the P path that falls away, (Kp_old - Kp_new)
times the PHE of that cycle, is added to the integral in the same cycle, so
fine_i + fine_p does not jump. The stage counter restarts whenever the loop is
closed again. The lock detector counts 32 cycles with |PHE| within two TDC
steps and a phase drift over the window within the drift that 20 kHz at the
DCO gives in 32 cycles (about 5.5 ps), taken as the difference of the mean
PHE of the first and last eight cycles of the window. An open loop that drifts
20 ps in 1.5 us therefore never reads as locked.

The reviewer worked the gate's timing by hand and the gear in a discrete
loop calculation with one cycle of latency, rounded codes and the dither
error, over several hundred dither seeds. No circuit was simulated in this
review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A-1
     - Moving the P share into the integral at each step leaves a phase
       offset that then decays only at Ki/Kp a cycle (85 cycles at the
       nominal gains). At 0.6 of the loop gain a start 20 ps and 3 codes off
       still reads -7.3 ps at cycle 68, and with dither 16% of seeds at
       nominal gain and 95% at 0.6 miss settle.locked.
     - Misses ``lock_settle``
     - Stage 0 of 28 cycles at Kp times 4 and Ki times 8, stage 1 of 8
       cycles at Kp times 2 and Ki times 2. At the last step PHR is realigned
       by the mean PHE of the last 8 cycles. The reviewer's model then gave
       1.3 to 2.1% of seeds failing from 0.6 to 1.4 of the loop gain.
     - ``tb/tb_closed_loop.sv`` at several seeds and loop gains,
       ``settle`` bench at every corner.
   * - A-2
     - The step-down transfer takes the PHE of one cycle, dither included,
       and moves up to 2.3 codes of noise into fine_i.
     - Misses ``lock_settle``
     - Every transfer uses the mean PHE of the last 8 cycles.
     - As A-1.
   * - A-3
     - Ki 3 read as a power-of-two register cannot be set, and Ki 4 peaks
       2.21 dB at 0.6 of the loop gain.
     - Misses ``peaking``
     - None needed in the design: the gain codes are (1 + m/2) 2^s, so 3 is
       a legal code. The plan's wording was corrected.
     - ``tb/tb_loop_response.sv`` prints bandwidth and peaking at 0.6, 1.0
       and 1.4 of the loop gain.
   * - A-4
     - Two 8-cycle means 24 cycles apart with a 5.5 ps bar pass an open loop
       up to 27 kHz off.
     - Open loop can read as locked
     - The drift bar is 4.1 ps, 20 kHz at the DCO over 24 cycles.
     - ``tb/tb_closed_loop.sv`` open cases, ``make open-loop``.
   * - A-5
     - A power-up state with toggle = 1, seen = 0 and seen_d = 1 keeps the
       gate closed, and the next snapped edge starts CKR one period early.
     - One wrong capture after power-up
     - The gate also opens while ``seen`` differs from ``seen_d``.
     - Retimer bench started from that state, row ``retimer_first_ckr``;
       rows ``retimer_gate_margin`` and ``retimer_quiet_clock``.

Review of the first loop
------------------------

The first closed loop was read as a whole, and slices of both closed-loop
runs were rerun. Each row is a case that was shown, with the fix taken and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FL-1
     - DTC cells cleared by a ripple of about 0.8 ns a cell on the falling
       FREF, so a long code lost the next FREF edge, and the dtc bench timed
       only the first edge of a fresh transient.
     - Blocks lock
     - FREF-gated clear devices in every cell.
     - ``dtc_wrap`` bench with a static 16-cell, fine 63 case (row
       ``dtc_single_edge`` at every corner); the ``dtc`` bench times the
       second FREF edge at every code.
   * - FL-2
     - The snapshot's arming flip-flop could re-arm while FREF_DLY was still
       high and pass several CKVD2 edges a reference.
     - Blocks lock
     - The master node is reset directly.
     - ``snapshot_pulses`` bench, 48 MHz FREF_DLY of the real duty cycle,
       rows ``snapshot_single_pulse_max`` and ``snapshot_single_pulse_min``
       at every corner.
   * - FL-3
     - Lock codes from a superposition of single-bit runs were 924 kHz off
       at tt, so the transistor run did not start in lock.
     - Blocks ``lock_transistor``
     - Lock codes and the band edges that set the range rows are simulated
       directly in the ``dco`` bench.
     - Row ``dco_model_error``; the transistor run prints
       ``start_freq_error_khz`` on the lock codes before the loop acts, as
       the least-squares period of about 65 CKVD2 periods over which the
       logic holds the codes (printed as its offset in kHz, since ``echo``
       keeps six digits), and ``locked`` needs it within 40 kHz (row
       ``transistor_start_frequency``, and CL-1 below).
   * - FL-4
     - Pushing of -50 MHz/V at tt and -87 MHz/V at ff_cold gives 13 and
       23 ps pp of supply jitter from the DCO alone.
     - Misses ``supply_jitter``
     - Partly fixed after three attempts (``doc/attempts/dco_pushing.rst``).
       The NMOS pair's gates are AC-coupled to a fixed diode bias, which
       gives -18, -30 and -51 MHz/V at ss_hot, tt and ff_cold. The PMOS
       pair still enters triode at the swing peaks.
     - The DCO bench prints the pushing at both polarities at the lock
       codes (rows ``dco_pushing_up`` and ``dco_pushing_down``, missed at
       tt and ff_cold and on ``signoff/pending``), and the model bench turns
       it and the DTC's supply sensitivity into ``supply_jitter`` at every
       corner.
   * - FL-5
     - Kp 384 and Ki 8 gave 851 kHz with latency and 2.09 dB at 0.6 of the
       loop gain.
     - Misses ``bandwidth_typical`` and ``peaking``
     - Kp 256 and Ki 3 with the staged acquisition gear above (A-1 to A-4).
     - ``tb/tb_loop_response.sv`` at 0.6, 1.0 and 1.4 of the loop gain
       (rows ``logic_bandwidth_*`` and ``logic_peaking_*``),
       ``tb/tb_closed_loop.sv`` (row ``logic_closed_loop``).
   * - FL-6
     - The snapshot plus TDC sweep read past the end of a vector, because
       ``and`` in ngspice evaluates both sides.
     - Leaves DR-3 without a figure
     - The sweep pairs each FREF_DLY edge with the next CKVD2_S and START
       and reads THERM 760 ps after CKVD2_S; the snapshot's START goes
       through the shared flip-flop with a replica latch.
     - Rows ``snapshot_miss_region`` and ``snapshot_monotonic`` at every
       corner, with ``snapshot_tdc_max_step`` holding the bench to 8 ps.
   * - FL-7
     - The ripple counter settles in 589 ps at ss_hot against an 800 ps
       capture window, and the retimer bench drives CKVD2_S 40 ps after CKVD2.
       The settling run at ss_hot slips whole CKVD2 periods after
       acquisition once the placement is mended (``doc/failures.rst``).
     - Blocks ``lock_settle`` and ``lock_transistor`` at ss_hot
     - The PHV write window (CL-3). The retimer bench now uses each
       corner's ripple delay and CKVD2_S 419 ps after its edge.
     - Rows ``retimer_phv_setup`` (320 ps at ss_hot), ``retimer_phv_hold``
       and ``retimer_phv_write``. The ``phv_capture`` bench drives the
       retimer from the real DCO buffer, divider, counter, snapshot and TDC
       (rows ``phv_capture_*``). Its hold time at ss_hot was 8.2 ps, because
       both sides of the PHV latches shut after CKVD2_S fell. The n side is
       now held shut while CKVD2 is high, by a NOR of CKVD2 and
       ``gate_snap_b``, and the hold is 70.0 ps at ss_hot and at least
       70 ps at every crossing (``doc/attempts/phv_hold.rst``). The
       retimer bench takes its CKVD2 duty cycle and delays from the corner.
   * - FL-8
     - The TDC step is 12.02 ps at ss_hot against 15 ps, with no room for
       layout.
     - Margin
     - The sense amplifiers' tails are precharged, so a threshold no longer
       depends on the time since the last pair or on the last code, and both
       TDC benches read pairs from rest. Stronger cross coupling in the stop
       cells brought the largest step to 8.53 ps at ss_hot, but it cut the
       range at ff_cold to 29 ps, which the loop could not acquire through
       with supply ripple (``doc/failures.rst``). With the weak coupling the
       largest step is 12.05 ps at ss_hot, so the aim of 10 ps is not met
       (``tdc-step-margin`` on ``signoff/pending``). Three attempts at the
       mismatch rows (``doc/attempts/tdc_mismatch.rst``).
     - The ``tdc`` bench from rest (row ``tdc_step``) and the
       ``tdc_mismatch`` bench, from rest, with three fixed-seed samples
       at ss_hot (rows ``tdc_step_rest``, ``tdc_step_mismatch``,
       ``tdc_step_sigma``, ``tdc_monotonic_mismatch``, the last three on
       ``signoff/pending``), and ``make tdc-mismatch`` for 30 samples a
       corner (not run yet).
   * - FL-9
     - The DCO bench checks one operating point and never starts from
       ``en``.
     - Margin
     - The ``dco_startup`` bench raises ``en`` with no kick at both band
       ends at every corner, at tail code 12, which the band search and the
       wake sequence must use. With the AC-coupled NMOS gates the tank
       starts with every bank bit on at ss_hot in 29 ns, the time that the
       wake sequence must wait.
     - Rows ``dco_startup_time``, ``dco_band_end_swing`` and
       ``dco_band_end_duty_*`` at every corner.
   * - FL-10
     - ``make check`` passed when the Python test module crashed.
     - Check that cannot fail
     - ``tests/run_tests.py`` prints the result line, and every part of
       ``make check`` without a result line counts as one failure.
     - ``make check`` with a test module that does not import gave
       ``0 passed, 1 failed`` and exit 2.
   * - FL-11
     - A swapped TDC polarity gave ``transistor.locked`` = 1.
     - Check that cannot fail
     - The first PHE must lie within one step of the planted lateness, the
       first correction must have the right sign and |PHE| must fall over
       the ten cycles. The planted lateness is read on the logic's own PHE
       scale from the run's intervals and must lie between 1.5 and 3 steps:
       with the logic's lock code 5 of 8, 2.5 steps above the TDC bench's
       centre of code 5 sat on the top threshold and read saturated.
     - ``tests/test_loop_figures.py`` (swapped sign, wrong correction,
       standing error, first error off the planted value).
   * - FL-12
     - ``settle.locked`` could read 1 after CKR had stopped.
     - Check that cannot fail
     - The run must have every expected CKR cycle and the lock pin high at
       its end.
     - ``tests/test_loop_figures.py`` (missing cycles, pin low).
   * - FL-13
     - Removing the dither passed every check.
     - Check that cannot fail
     - DR-11's own check in the logic testbench.
     - ``tb/tb_closed_loop.sv``: dither spread at least 0.2 code rms and
       TDC codes over at least two codes in lock; the dither-off case is a
       listed limit-cycle case.
   * - FL-14
     - The lock flag rose with the loop open, and the open-loop targets only
       printed.
     - Open loop can read as locked
     - The lock detector and ``settle.locked`` need a frequency error within
       20 kHz; ``make open-loop`` and ``make loop-behavioural-open`` fail
       unless locked = 0.
     - ``tb/tb_closed_loop.sv`` open cases, ``tests/test_loop_figures.py``
       (an open loop 40 kHz off within one step is not locked),
       ``make open-loop``. A first ``make open-loop`` on this landing ran at
       the lowest priority beside CI: its trace reached cycle 53 with the
       lock flag low in every cycle and the TDC saturated, then the run met
       its 100-minute time-out, printed no ``locked``, and the target failed,
       as it must without locked = 0.
       A second run at normal priority ran all 72 cycles with the lock flag high in 0 of them and gave locked = 0 (frequency error 2.7 kHz over the last 32 cycles), and the target passed.
   * - FL-15
     - ``--x-initial-edge`` was claimed but not passed, the behavioural loop
       was said to lock at three corners with only tt run, and
       ``max_step_ps`` was an echoed literal.
     - Claims with no run
     - ``sim/build_cosim.sh`` passes ``--x-initial-edge``; the README speaks
       of tt alone; every bench and run prints the largest step from its
       own time vector.
     - Row ``dco_max_step`` and the runs' ``max_step_ps``.

Amended design: retimer reset and loop recovery
-----------------------------------------------

Two repairs were described before they were built and then read by a
reviewer who had only the specification, the plan, the landed design and
the description. The retimer's ``en`` pin becomes the CKR enable (``ckr_en``
at the analog top, apart from the DCO's ``en``) and clears the ring, the
toggle, ``seen``, ``seen_d`` and the enable synchroniser while low. In the
logic, a slip (|PHE| over half a CKVD2 period) or a watchdog clear holds the
integral, centres fine_p, reloads PHR's integer part from PHV, restarts the
gear, clears lock and counts the slip. Lock counts only with the loop
closed, and the gear hands over only the PHE slope. The reviewer worked
the logic cases with Icarus probes against the landed RTL and the circuit
cases by hand from the netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR-1
     - An integer-only PHR reload leaves frac(k FCW) of phase behind a
       saturated TDC. At 2448 MHz with one CKR lost the loop slipped 9 times
       in 400 cycles with fine_i at its rail; k cannot be decoded from PHE,
       since 4 lost and 1 extra CKR differ by 0.08 cycle at 2456 MHz.
     - Blocks relock
     - The loop counts FREF edges against CKR edges (a Gray count from the
       watchdog, synchronised on CKR) and moves PHR by the missed FCWs,
       fraction included, before the integer reload.
     - ``tb/tb_slip.sv`` at fractional parts 10923/2^19, 0, 0.5 and 5/12
       (row ``logic_slip_recovery``); the planted ``slip_integer_only``
       patch fails 21 of its checks.
   * - BR-2
     - A straight-line residual over 8 samples cannot tell a phase step
       from a frequency: an 18 ps step at gear cycle 24 handed over
       -382 kHz.
     - Misses ``logic_gear_handover``
     - No slope handover. A PHE jump over 1.5 TDC steps in a calm stream
       up to gear cycle 44 is taken out of PHR (P-8), and a gear window with
       a jump over one step hands nothing over.
     - ``tb/tb_gear.sv`` (row ``logic_gear_handover``): all 24 cases pass.
   * - BR-3
     - The CKR watchdog counted its own synchroniser's reset fill as idle
       cycles and flagged a missing CKR while CKR ran, and one gap would
       have started both recovery paths.
     - False slip after reset
     - Idle counts only once the synchroniser holds three samples; the
       recovery acts on the FREF and CKR count difference on the first CKR
       back, so one gap is one slip.
     - ``tb/tb_watchdog.sv`` "no missing flag while CKR runs from reset";
       planted ``watchdog_reset_fill`` patch.
   * - BR-4
     - ``phv_open_b`` cannot be one gate on ``ckvd2_s`` through one
       inverter, and a NAND straight on ``ckvd2_s`` would load the TDC's
       stop input beyond START's replica.
     - Margin
     - The upper PHV latches take ``gate_snap_b``, the clock gate's own
       inverter on ``ckvd2_s``, and one inverter after it. ``snap_b`` was
       made smaller, so ``ckvd2_s`` carries the same gate area as before.
     - ``retimer`` bench, rows ``retimer_phv_write``,
       ``retimer_phv_setup`` and ``retimer_phv_hold``.
   * - BR-5
     - The clear ends a running CKR pulse at once, so ``ckr_en`` falling
       while CKR is high gives a runt clock.
     - Constraint on mode control
     - ``ckr_en`` may fall only on a FREF rising edge, between one CKR
       pulse and the next, and no later than the DCO's ``en``. The rule is
       written in ``circuits/retimer.spice``.
     - Not simulated. The mode control that drives ``ckr_en`` is not built
       yet (``modes`` on ``signoff/pending``).

Review of the closed loop at the corners
----------------------------------------

The closed loop was read again once it locked at tt, with runs at the corners
that failed, probes of the logic in Icarus and planted bugs. Each row is a
case that was shown, the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - CL-1
     - An XSPICE device forces trtol to 1, so the transistor run took 5303
       rejected points and a 7.45 ps mean step at ff_cold against the dco
       bench's 8.00 ps, and its DCO ran 300 kHz high by the trapezoidal
       rule's error.
     - Blocks ``lock_transistor``
     - ``set xtrtol=7`` and ``abstol=1e-9`` in the transistor deck. The
       transistor run fits its lock codes with ``benches/lock_codes.sp``
       at the run's step. The dco bench and both runs print
       ``mean_step_ps`` and ``shortened_step_pct``.
     - Rows ``transistor_start_frequency`` (40 kHz),
       ``transistor_shortened_steps`` (1%), ``dco_mean_step`` and
       ``dco_shortened_steps``. The run started 3.52, 9.21 and 7.29 kHz off
       at tt, ss_hot and ff_cold with no rejected point, but 1.12 to 1.15%
       of its steps were shortened at the FREF pulse source's breakpoints.
       With a clipped-sine reference it shortens 0.36 to 0.37% and starts
       0.64 to 2.58 kHz off (CI run of commit 01a2a50,
       ``doc/attempts/transistor_steps.rst``).
   * - CL-2
     - The retimer had no reset, so its state came from the operating point
       and the transistor run at ss_hot got 16 CKR for 15 FREF edges.
     - Blocks ``lock_transistor`` at ss_hot
     - ``en`` low clears all eight flip-flops of the retimer, at the analog
       top as ``ckr_en`` apart from the DCO's ``en``. Both runs hold
       ``ckr_en`` low until CKVD2 runs (1.5 ns, two CKVD2 rises before it).
     - ``retimer`` bench from its DC operating point and from a stuck state
       with a start pending (rows ``retimer_reset_dc_start`` and
       ``retimer_reset_stuck_start``, 3 CKR each at every corner; the stuck
       state gives 2 CKR where 1 is due without the clear). Rows
       ``transistor_ckvd2_before_ckr_en`` and
       ``settle_ckvd2_before_ckr_en``.
   * - CL-3
     - At ss_hot the upper PHV latches were open for a 1-to-0 write for only
       147 to 159 ps, so a write clearing bits 1, 2 and 5 did not finish and
       PHV read 23; the placement aimed 20 ps past lock and got 78 ps.
     - Blocks ``lock_settle`` at ss_hot
     - The PHV latches take ``ckvd2_s`` through the clock gate's inverter,
       p side first and n side one inverter later, with wider data devices.
       The placement now lands within 1.7 ps of its aim in both runs at
       every corner (CI run of commit 49a939e), and the settling run at
       ss_hot locks.
     - ``retimer`` bench writing 55 to 17 and 38 to 0 with CKVD2_S 419 ps
       after its edge at every corner (rows ``retimer_phv_write``,
       ``retimer_phv_setup``, ``retimer_phv_hold``, ``retimer_snap_delay``).
       Both runs print ``place_error_ps``, ``extra_ckr``, ``missing_ckr``,
       ``extra_ckvd2_s``, ``missing_ckvd2_s`` and ``phv_errors``, each a row.
   * - CL-4
     - The divider stand-in sensed CKV at the first time point past the
       threshold, up to 4 ps late, and the DCO started on the threshold, so
       the two senses put the first CKVD2 rise 439 ps apart.
     - Edge error of half a TDC step
     - The Verilog-A DCO puts a time point 0.05 ps after each rising CKV
       crossing, from 0.5 ns before each window of small steps to its end,
       and starts a quarter period from the threshold. Outside those spans
       the edges only clock the retimer's CKR sequence and the held counter,
       and the grid is left off there, since it costs 17% more iterations.
     - ``settle_edges`` bench at tt, two 100 ns slices with the one-input
       and the differential sense (rows ``settle_edge_senses``,
       ``settle_edge_first``, ``settle_edge_mismatch``,
       ``settle_edge_count``).
   * - CL-5
     - The two runs of a corner shared their block benches through a cache
       with lock files, started four ngspice processes each, and counted
       each other's CPU.
     - Breaks the rules, wall time
     - Each run simulates its own benches one after another in its own
       folder; no cache.
     - ``tests/test_closed_loop.py`` (benches one at a time in the run's
       folder, no file outside it); ``.ci/run`` samples the ngspice processes
       every 5 s and prints the most at once.
   * - CL-6
     - One lost or extra CKR sent the loop off for tens of microseconds, and
       a 10-cycle CKR stop never relocked.
     - Blocks relock
     - See BR-1: the FREF and CKR count difference moves PHR by the missed
       FCWs, then the integral is held, fine_p centred, the gear restarted
       and the slip counted in ``slips``.
     - ``tb/tb_slip.sv`` (row ``logic_slip_recovery``).
   * - CL-7
     - Lock rose with the loop open.
     - Open loop can read as locked
     - Lock counts only with the loop closed and past acquisition, and
       clears after 8 samples outside its window or on two drifting blocks.
     - ``tb/tb_lock.sv`` (row ``logic_lock_validity``); planted
       ``lock_ignores_loop_on`` and ``lock_ignores_drift`` patches.
   * - CL-8
     - The gear's handover turned a 27 ps phase step into 47 to 74 kHz.
     - Misses ``lock_settle``
     - See BR-2: phase steps are taken out of PHR during acquisition and a
       window with a jump hands nothing over.
     - ``tb/tb_gear.sv`` (row ``logic_gear_handover``): all 24 cases pass
       with the three-stage gear that holds the integral for its first four
       updates.
   * - CL-9
     - Patches that stopped the dither reaching the DTC, removed it, or reset
       fine_p to 0 passed the logic rows.
     - Checks that cannot fail
     - The dither is judged on the DTC delay the phase model applies;
       ``reset_failures`` is its own row; channels at fractional parts 0 and
       0.5 in the phase detector, closed-loop, dither and slip testbenches.
     - ``dither_not_applied`` and ``dither_removed`` fail
       ``tb/tb_dither.sv`` "applied dither >= 0.2 code rms";
       ``fine_p_reset_zero`` fails ``tb/tb_reset.sv`` "outputs at their
       reset values" (``reset_failures`` 2). ``scripts/planted_logic.sh``
       applies every patch under ``tests/cases`` in ``make check`` (row
       ``logic_planted``).
   * - CL-10
     - Every PSP device costs CPU on every Newton iteration, and the divider
       and counter stand-ins' events add a third of the iterations.
     - CI time
     - The retimer's TDC_Q latches are gone (the logic samples THERM on
       CKR), the TDC's trims and spare loads are replaced by sizing
       (retimer 370 to 318, TDC 416 to 360 devices), the divider senses
       ``ckv_p`` alone, the counter is clocked by the divider's state, and
       ``abstol=1e-9``: 14 to 15% fewer iterations on a 100 ns slice at every
       corner.
     - Rows ``retimer_therm_setup`` and ``retimer_therm_hold``;
       ``doc/attempts/settle_cpu.rst``; the README's table of ``cpu_s``.
   * - CL-11
     - Block benches loaded their outputs with stale replicas.
     - Margin
     - The dtc and dtc_wrap benches load FREF_DLY with the snapshot, the
       snapshot benches load CKVD2_S and START with the TDC and retimer, the
       dco bench loads the buffer with the divider and phase counter, and
       THERM, PHV and CKR carry the logic's input loads.
     - Each bench includes its load from ``circuits/``. The divider bench
       carries the real snapshot and retimer. The retimer bench keeps its
       CNT and CKVD2_S sources for its stuck-state and restart cases, and the
       ``phv_capture`` bench drives the retimer from the real DCO buffer,
       divider, counter, snapshot and TDC (rows ``phv_capture_*``).
   * - CL-12
     - ``.ci/run`` took 99 to 105 minutes of its 120.
     - CI time
     - CL-4, CL-5 and CL-10.
     - ``.ci/run`` prints its wall time at its end: 49 minutes on a clean clone
       of commit 49a939e on 8 cores, with at most 8 ngspice processes at
       once (sampled every 5 s), and 40 minutes for commit 7687c8f with the
       model bench at every corner.
   * - CL-13
     - The transistor run's report counted its FREF edges as a float
       (14.999999999999998) and stopped one cycle short.
     - Check that cannot run
     - Every count in the report and the placement is rounded.
     - ``tests/test_report_counts.py`` with ``tests/cases/float_count.sp``;
       ``tests/test_report_deck.py`` runs the report on a deck of known
       waveforms.
