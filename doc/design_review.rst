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
     - Phase detector logic test at FCW 25.0208333 and the sign cases.
   * - DR-3
     - START copied only the arming delay, so an edge 20 ps early of lock is
       missed and PHE reads about -0.9 cycle.
     - Blocks lock
     - START through a replica of the whole snapshot path, lock at code 5 of 8.
     - Snapshot plus TDC sweep from -60 to +100 ps in 2 ps steps.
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
     - ``make open-loop`` must give locked = 0.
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
