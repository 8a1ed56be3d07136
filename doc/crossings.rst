Corner crossings
================

The locked corners pair slow devices with low supply, heat and slow passives
(ss_hot), and fast devices with high supply, cold and fast passives
(ff_cold). The specification's ranges also allow the crossings below. CI does
not run them, because each adds a full set of block benches. Run them before
you count the corners as closed, and after any change to a block.

============  =======  ======  ===========  ========
Crossing      Devices  Supply  Temperature  Passives
============  =======  ======  ===========  ========
ss_cold       ss       1.14 V  -40 C        wcs
ff_hot_low    ff       1.14 V  85 C         bcs
ss_hot_bcs    ss       1.14 V  85 C         bcs
ff_cold_wcs   ff       1.26 V  -40 C        wcs
============  =======  ======  ===========  ========

``sim/crossings.toml`` holds these corners, the block benches and a copy of
their rows, so every figure reads as met or missed. It lives outside
``signoff/`` because CI runs every configuration there. Run all of it with
``make crossings``, or one bench at one crossing with::

    signoff sim sim/crossings.toml divider --corner ss_cold --out build/crossings/divider

The retimer bench takes its CKVD2 duty cycle, snapshot and counter delays
from the drive of reference devices at the run's corner, fitted to the PHV
capture bench, so its PHV figures at a crossing rest on that crossing's
delays.

If you change a row in ``signoff/haisnap.toml`` or the locked limits, copy
the change into ``sim/crossings.toml``.

Results
-------

Each block's bench ran once at each crossing on the schematics, outside CI,
with ``signoff sim sim/crossings.toml BENCH --corner X``. The DCO, start-up,
TDC, snapshot and TDC, PHV capture, retimer, DTC and divider benches ran on
the present circuits (the DCO with AC-coupled NMOS gates, the TDC with
precharged sense amplifier tails, the retimer whose PHV latches shut on
CKVD2). The PHV capture and retimer benches there ran while the TDC still
had its stronger stop-cell coupling. Their PHV figures at tt, ss_hot and
ff_cold read the same in CI on the present TDC. The dtc_wrap and snapshot_pulses benches ran on
the circuits of commit 140ec83 and were not run again. Every row was met
except those below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Row
     - Figure
   * - dco_startup
     - ss_cold
     - ``dco_band_end_duty_on``
     - 41.88% (45 to 55)
   * - dco_startup
     - ss_cold
     - ``dco_band_end_duty_off``
     - 44.89% (45 to 55)
   * - tdc
     - ss_cold
     - ``tdc_monotonic``
     - 0 (at least 1)

At ss_cold the tank's common mode with every bank bit on sits further below
the DCO buffer's threshold than at ss_hot, and ss_hot_bcs meets the duty row
at 45.00%. The TDC at ss_cold keeps eight codes 1 ps below their thresholds
right after a pair that set every latch, and a code holds until 1.96 ps
below. Its sense amplifiers resolve more slowly at -40 C when the start edge
arrives while their clock is high. Thresholds from rest, steps and range are
met there (largest step 10.61 ps).

.. list-table:: Figures at the crossings
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
   * - DCO pushing, up and down (MHz/V)
     - -21.0, -20.0
     - -36.4, -35.3
     - -20.8, -19.7
     - -44.0, -42.8
   * - DCO model error (kHz)
     - 10.5
     - 25.3
     - 10.5
     - 11.8
   * - DCO start-up, worse band end (ns)
     - 19.8
     - 17.8
     - 18.9
     - 17.7
   * - Largest TDC step (ps)
     - 10.61
     - 8.57
     - 12.05
     - 6.85
   * - PHV capture hold (ps)
     - 85.9
     - 141.5
     - 70.6
     - 197.0
   * - Retimer PHV hold (ps)
     - 63.8
     - 125.5
     - 61.4
     - 182.1
   * - DTC range, INL (ps)
     - 1424.5, 0.48
     - 1286.1, 0.25
     - 1667.0, 0.38
     - 924.4, 0.46
   * - Divider and counter exact up to (GHz)
     - 2.9
     - 3.5
     - 2.9
     - 3.5
