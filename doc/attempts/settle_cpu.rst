Settling run CPU time
=====================

The settling run must take at most 60 minutes of CPU a corner, block benches
included. Each attempt below was timed on a slice of the run at tt
(``--slice-ns``), with four to six other simulations running on the same
8-core machine, and projected to the whole 1.5 us run from its time points,
its Newton iterations and its CPU time per iteration. About 1130 PSP devices
sit in the DTC, snapshot, TDC and retimer, and each iteration costs 13 to
14 ms of device evaluation.

Attempt 1: step window
----------------------

The Verilog-A DCO bounds the step to 8 ps (the benches' step) from 0.3 ns
before each FREF edge to 3 ns after it, and to 20 ps elsewhere, with the time
points locked to its crossings. ``xtrtol`` is 7 and the solver is KLU.

A 120 ns slice took 6978 time points (58 a ns), 30495 iterations (4.4 a point)
and 13.3 ms an iteration: 3.4 s of CPU a simulated ns, about 5100 s for the
run.

Attempt 2: softer edges and a longer quiet step
-----------------------------------------------

Outside the window the stand-in DCO's output is a plain sine (tanh sharpness 1
instead of 6), and the step bound is 40 ps without the crossing grid, because
a crossing seen one step late there costs no accuracy. The window starts
0.8 ns before FREF, to cover the reference placement's shift of up to half a
CKVD2 period.

A 130 ns slice with seven windows took 7898 time points (61 a ns), 34244
iterations (4.3 a point) and 13.9 ms an iteration: 3.7 s a ns, about 5500 s.
The time points per reference cycle did not fall (about 1250 against 1200).

A study of the stand-ins alone, without the blocks on transistors, showed
why. Outside the window the stand-in DCO takes 27 points a ns, the divider
stand-in adds 20 and the counter stand-in 12. The divider's and counter's
``dac_bridge`` ramps each set two breakpoints an edge, and after each
breakpoint ngspice restarts at a tenth of the step and needs four to six
points to grow back. A longer quiet step therefore buys nothing while the
ramps are there.

Attempt 3: window that follows the placement, no loads on the stand-in DCO
--------------------------------------------------------------------------

The window now moves with the reference when the deck places it, so it can
start 0.3 ns before FREF. The radio and divider input capacitors on the
stand-in DCO's output were removed, because its output follows the phase
whatever the load and they only added time points.

A 130 ns slice took 7726 time points, 33787 iterations and 12.8 ms an
iteration: 3.3 s a ns, about 5000 s for the run with its benches.

Attempt 4: Newton iterations of the stand-ins, and shared block benches
----------------------------------------------------------------------

The CPU time follows the Newton iterations, not the time points: the device
load takes 92% of the run, once an iteration. Each variant below reran the
first 200 ns of the settling run at tt with the presets that CI had fitted,
placement included, and its iterations were counted (its CPU seconds moved
by 10% with the machine's load alone, 13.6 to 14.9 ms an iteration).

.. list-table::
   :header-rows: 1

   * - Variant, 200 ns at tt
     - Time points
     - Iterations
   * - Settling run as landed
     - 11734
     - 51283
   * - Counter stand-in's outputs held outside a window from FREF to 6 ns
       after it
     - 10716
     - 48847 (-4.7%)
   * - The same with ``vntol`` at 10 uV
     - 10719
     - 48399 (-5.6%)
   * - Divider stand-in sensing ``ckv_p`` alone at vdd/2
     - 11673
     - 45698 (-10.9%)
   * - Both the one-input sense and the counter window
     - 10658
     - 42929 (-16.3%)

The stand-ins alone (no block on transistors, no logic) showed where the
iterations go. The Verilog-A DCO with its windows takes 25175 iterations in
200 ns. The divider's differential input bridge adds 10603 iterations with
no time point more, and a one-input bridge on ``ckv_p`` at vdd/2 only 2829;
with the DCO alone on fixed codes both put the divider's edges at the same
times. A longer quiet step (80 or 120 ps) took 8 to 14% fewer time points
and no fewer iterations, and a sharper or softer DCO output changed them by
under 8%.

The one-input sense was not kept. In the 200 ns slice its trace parted from
the landed run's at cycle 7 (TDC code 8 against 7), and in a whole settling
run at tt the TDC then stayed saturated for 25 cycles while the loop drove
fine_i down by one code a cycle; with the differential sense the same slice
follows the landed run, cycle for cycle. Why the sense changes the loop was
not found. The counter window is kept (``behavioural/standins.spice``): its
slice follows the landed run cycle for cycle, and it runs from 1 ns before
each FREF rise to 6 ns after it, which covers the retimer's PHV latches at
every corner.

The settling and transistor runs of one corner now also share their block
benches: the first run to need a bench simulates it, the other reads it, and
each run's ``cpu_s`` still counts the benches that fit it. The benches run
side by side, one ngspice thread each, which took their wall time at tt in
CI from about 18 minutes to 7.5.

Attempt 5: exact sensing, fewer devices and no shared benches
-------------------------------------------------------------

The divider stand-in raised its event at the first time point past the
threshold, up to 4 ps late, and the DCO started on the threshold, so the two
senses of attempt 4 did not start the divider on the same edge (first CKVD2
rise at 225.15 ps with the differential sense and 664.43 ps with the
one-input sense). That, not the sense itself, is why the one-input sense
moved the loop. The Verilog-A DCO now puts a time point 0.05 ps after each
rising CKV crossing from 0.5 ns before each window to its end and starts a
quarter period from the threshold, and both senses then give every
in-window CKVD2 edge within 0.0001 ps. Each change below was measured on the
same 100 ns slice at tt, against the row named. Iterations are the figure to
compare, since the machine's load moved the CPU per iteration between 6.4
and 10.4 ms.

.. list-table::
   :header-rows: 1

   * - Change
     - Time points
     - Iterations
     - Kept
   * - Landed stand-ins and DCO, new retimer ports
     - 5402
     - 24553
     - reference
   * - Time point after every crossing, everywhere
     - 6702
     - 27805 (+13.2%)
     - replaced
   * - Divider senses ``ckv_p`` alone
     - 6702
     - 25508 (-8.3%)
     - yes
   * - ``abstol=1e-9``
     - 6745
     - 25297 (-0.8%)
     - yes
   * - Counter clocked by the divider's state
     - 6724
     - 24951 (-1.4%)
     - yes
   * - Time points on rising crossings only
     - 5827
     - 22510 (-9.8%)
     - replaced
   * - Time points only inside the windows
     - 5389 to 5552
     - 21196 to 21673
     - no, three in-window edges moved by up to 13.4 ps
   * - Rising crossings from 0.5 ns before each window to its end
     - 5403
     - 21266 (-14.8%)
     - yes
   * - Counter outputs held from 4.5 ns after FREF, not 6 ns
     - 5333
     - 21044 (-1.0%)
     - no, less margin on the PHV latches at slow corners
   * - Clipped-triangle DCO output
     - 5403
     - 21076 (-0.9%)
     - yes

Against the landed deck the slice took 14.2% fewer iterations at tt, 15.0% at
ff_cold and 14.5% at ss_hot. The retimer lost its TDC_Q latches (370 to 318
devices) and the TDC its trims and spare loads (416 to 360), which the
slices above already include in part. The closed-loop runs no longer share
their block benches: each runs its own, one after another, so a run's
``cpu_s`` is its own. A whole settling run at tt outside CI, with the tree as
it stood before the last retimer and TDC changes, took 2828 s of CPU (644 s of
benches, 2184 s of deck) and locked.

Result
------

Attempt 5 brought the settling run inside its budget. In the CI run of
commit 49a939e (a clean clone on this machine, 8 cores) it took 2637 s of CPU
at tt with its own benches (597 s of benches, 2040 s of deck), 2523 s at
ss_hot and 2680 s at ff_cold, against 3600 s, and ``.ci/run`` took 49 minutes
of wall time. Its time-out is now 80 minutes. Before attempt 5 the same run
took 5453 s at tt (4615 s of deck) and ``.ci/run`` 99 minutes.
