Closed-loop run accuracy
========================

The settling and transistor runs in CI take an 8 ps maximum step, and the
settling run takes it only in windows around each FREF edge (0.3 ns before
to 3 ns after), with a 40 ps step elsewhere. ``make run-accuracy`` checks
what those settings cost, at tt, from the start of each run to six cycles
past acquisition (FREF edge 5).

It first runs both closed-loop runs at the CI settings, fitted at 8 ps. It
then runs each again at a 1 ps maximum step on the 8 ps run's own
``loop.param`` and ``loop_presets.txt``, so that no block bench runs again and
both runs use the same codes and stand-ins (benches ``settle_step`` and
``transistor_step`` of ``sim/accuracy.toml``, ``--params``). The
settling runs are compared on their START to CKVD2_S intervals, which must
agree within 0.2 ps once the mean offset over the compared cycles is removed,
and on their PHE, within one TDC step. The transistor run's LC DCO moves its
frequency with the step by the trapezoidal rule's error, so the two
transistor runs drift apart in phase. They are compared instead on each
block's transfer inside the run: the DTC delay for its code, the TDC code
for its interval and CKR after its CKVD2 rise, with the same bounds. A run
with fewer than six compared cycles fails the check.

Result
------

``make run-accuracy`` ran once with this method at tt, on a clone of commit
140ec83 (before the staged gear and the clipped-sine reference), with other
simulations sharing the machine's 8 cores. The settling runs compared six
cycles. They stay within the PHE bound and miss the interval bound:

.. list-table::
   :header-rows: 1

   * - FREF edge
     - Interval, 1 ps
     - Interval, 8 ps
     - PHE, 1 ps
     - PHE, 8 ps
   * - 5
     - 59.80
     - 58.60
     - 3.98
     - 3.98
   * - 6
     - 53.10
     - 52.20
     - 4.84
     - 4.84
   * - 7
     - 46.50
     - 46.40
     - 2.90
     - 2.90
   * - 8
     - 44.20
     - 42.80
     - 3.23
     - 3.23
   * - 9
     - 31.60
     - 31.20
     - 2.80
     - 2.80
   * - 10
     - 31.20
     - 29.40
     - 2.04
     - 1.08

Intervals are in ps and PHE in TDC steps. After the mean offset of
-0.967 ps is removed, the largest interval error is 0.867 ps against 0.2 ps,
and the largest PHE error is 0.97 steps against one step. The 1 ps settling
run took 924 s of CPU to six cycles past acquisition.

The 1 ps transistor run reached its end (86 minutes of wall time), but its
report stopped at cycle 7, so no transfer was compared. On the 8 ps run's
lock codes its DCO ran 2.95 MHz above the channel at CKV (1475 kHz at
CKVD2), the trapezoidal rule's shift between the two steps. The interval
fell from 46.5 ps at the acquiring cycle to 13.7 ps a cycle later, and in
cycle 7 FREF_DLY came while CKVD2 was high, so START followed CKVD2_S, which
the report deck takes as a fault from the acquiring cycle on. A transistor
comparison at 1 ps therefore needs lock codes fitted at 1 ps, or a report
that lists the transfer of such cycles.

Earlier result
--------------

The result below was made with the earlier method, in which each step fitted
its own block benches, so the two runs did not simulate the same codes.

That run compared six cycles of each run.
Both runs are outside the interval bound, and the settling run is outside
the PHE bound as well.

.. list-table::
   :header-rows: 1

   * - Run
     - Mean offset
     - Largest interval error (limit 0.2 ps)
     - Largest PHE error (limit 1 step)
   * - Settling run
     - 0.950 ps
     - 1.750 ps
     - 1.08 steps
   * - Transistor run
     - 0.450 ps
     - 2.050 ps
     - 0.97 steps

Cycle by cycle, with the intervals in ps and the PHE in TDC steps:

.. list-table::
   :header-rows: 1

   * - Run
     - FREF edge
     - Interval, 1 ps
     - Interval, 8 ps
     - PHE, 1 ps
     - PHE, 8 ps
   * - Settling run
     - 5
     - 59.00
     - 59.10
     - 3.99
     - 3.99
   * - Settling run
     - 6
     - 52.00
     - 52.80
     - 2.91
     - 2.91
   * - Settling run
     - 7
     - 47.40
     - 48.90
     - 2.91
     - 2.91
   * - Settling run
     - 8
     - 45.80
     - 48.30
     - 1.29
     - 2.37
   * - Settling run
     - 9
     - 39.90
     - 41.50
     - 1.83
     - 1.83
   * - Settling run
     - 10
     - 43.50
     - 42.70
     - 1.08
     - 1.08
   * - Transistor run
     - 5
     - 46.60
     - 46.40
     - 2.05
     - 2.05
   * - Transistor run
     - 6
     - 39.60
     - 40.20
     - 1.83
     - 1.83
   * - Transistor run
     - 7
     - 36.60
     - 37.80
     - 0.86
     - 0.86
   * - Transistor run
     - 8
     - 36.70
     - 38.60
     - 0.32
     - 1.29
   * - Transistor run
     - 9
     - 34.20
     - 35.00
     - 0.86
     - 0.86
   * - Transistor run
     - 10
     - 39.00
     - 37.40
     - 1.08
     - 0.11

The two steps do not fit the same blocks. At 1 ps the dco bench picks
medium band 6 for the channel, against band 4 at 8 ps, because the
trapezoidal rule lowers the DCO's frequency by about 3 MHz at 8 ps, and the
DTC and TDC presets differ in their last digit (R 675 against 676, TDC gain
594 against 595). Part of each difference is therefore the fit, not the
run's own step. The report prints each interval to three or four
significant digits, which is 0.1 ps at these intervals.

How the run was made
--------------------

Every run was at tt with the schematics, on this machine, with other
simulations sharing its 8 cores. ``sim/accuracy.toml`` is
``signoff/haisnap.toml`` with four times its time-outs, since the 1 ps
transistor run alone takes hours. The figures above come from commit 98f5e48
of the scripts with the decks of commit 560673b, whose placement at tt
matches that of the later decks (same reference times in 112 ns slices).

The 1 ps settling run first took 1 ps over the whole reference period
(``--window whole``). It was stopped after 33 minutes of CPU, because it
needs about 25 times the time points of the windowed run, some five hours.
It was run again with its windows at 1 ps and the 40 ps step outside them,
by running ``scripts/closed_loop.py`` in the folder of that signoff run with
its environment, and it reused the 1 ps block benches of that run. The
comparison then read both folders with ``--compare-only``.

.. list-table:: CPU time (s)
   :header-rows: 1

   * - Part
     - 8 ps
     - 1 ps
   * - Block benches (dco, divider, dtc, tdc)
     - 917
     - 4366
   * - Settling run, to six cycles past acquisition
     - 790
     - 2048
   * - Transistor run, to six cycles past acquisition
     - 1755
     - 11964
