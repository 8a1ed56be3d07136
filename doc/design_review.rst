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
       steps that prints the code where the missed-edge region ends.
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
     - fine_i preset 3 codes off, locked needs |PHE| at most 1 step over the
       last 32 cycles, the transistor run starts 2 to 3 steps late.
     - ``make open-loop`` must give locked = 0. The loop on behavioural
       blocks gave locked = 0 open and 1 closed at tt. The open settling run
       on transistors is not recorded yet.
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
     - The DCO bench and every run use the same 4 ps maximum step.
     - ``dco`` bench prints ``max_step_ps``; the transistor run prints its
       first-cycle frequency error.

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
     - Not fixed. The runs are make targets outside CI, and CI keeps the rows
       on the pending list.
     - ``make time-slices`` times 100 ns of each run.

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
       phase and, for contrast, in the high phase.
