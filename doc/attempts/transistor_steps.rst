Transistor run time steps
=========================

The transistor run's DCO frequency follows the trapezoidal rule's error,
which follows the step, so the run must take the same steps as the
lock-code deck that fits its codes (8 ps, none shortened). The row
``transistor_shortened_steps`` asks that under 1% of the run's steps fall
below 0.99 of 8 ps.

Attempt 1: xtrtol and abstol
----------------------------

Any XSPICE device, here the logic's bridges, forces trtol to 1. With
``set xtrtol=7`` and ``abstol=1e-9`` in the transistor deck the run took
about 38090 points with none rejected, against 40385 points and 5303
rejected at ff_cold before. Its start frequency on the lock codes fell from
298.52 to 7.29 kHz off at ff_cold (9.21 kHz at ss_hot, 3.52 kHz at tt), but
1.12 to 1.15% of its steps were still shortened at every corner (signoff sim
runs of the transistor bench outside CI, commit 1371445). Most of them follow
the corners of the FREF pulse source: ngspice takes a breakpoint at each
corner and restarts there at a tenth of the step.

Attempt 2: a reference without breakpoints
------------------------------------------

The pulse source was replaced by a behavioural source, a sine clipped by a
tanh to 40 ps edges, whose rising crossing is a DC source that the placement
alters in place of the pulse's delay. In one transistor run at tt (outside
CI, on a copy of commit 1371445) 0.37% of the steps were shortened, the
mean step was 7.982 ps, the start frequency read 1.60 kHz off and the run
locked with the same first PHE (2.04 steps). The source feeds both
closed-loop runs, and the settling run and the other corners were not run
with it, so it is not in the design yet.

Attempt 3: the clipped-sine reference in both runs
--------------------------------------------------

The clipped sine of attempt 2 (40 ps edges from 10 to 90%) now drives FREF
in both closed-loop runs, and the placement alters its DC phase source. In
the CI run of commit 01a2a50 the transistor run shortened 0.37, 0.36 and
0.37% of its steps at tt, ss_hot and ff_cold, with a mean step of 7.982 to
7.983 ps, started 0.64, 2.58 and 2.12 kHz off on its lock codes and locked
at every corner. The settling run locked at every corner too. The row
``transistor_shortened_steps`` is met.

