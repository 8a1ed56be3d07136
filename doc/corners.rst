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

Note that the retimer bench picks its snapshot and counter delays from the
supply (1.14 V reads as ss_hot), so at a crossing its PHV figures rest on
ss_hot delays. The PHV capture bench takes them from the real divider,
counter and snapshot, and is the one to read for the PHV window there.

If you change a row in ``signoff/haisnap.toml`` or the locked limits, copy
the change into ``sim/crossings.toml``.

Results
-------

Each block's bench ran once at each crossing on the schematics, outside CI,
with ``signoff sim sim/crossings.toml BENCH --corner X``, on the circuits
of commit 140ec83, which later commits leave unchanged. Every row was met
except those below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Row
     - Figure
   * - phv_capture
     - ss_cold
     - ``phv_capture_hold``
     - 22.26 ps (at least 50)
   * - retimer
     - ff_hot_low
     - ``retimer_phv_hold``
     - 40.88 ps (at least 50)
   * - dco
     - ff_cold_wcs
     - ``dco_model_error``
     - 51 kHz (at most 50)

The PHV hold at ss_cold has the cause of ``phv_capture_hold`` at ss_hot: the
divider's CKVD2 is high for 54% of its period at slow corners, and the PHV
latches shut after the next CKVD2 edge. The retimer bench's miss at
ff_hot_low comes from its ss_hot stimulus delays at 1.14 V, and the PHV
capture bench gives 162.7 ps there. The TDC step was 10.96 ps at ss_cold,
8.99 ps at ff_hot_low, 12.10 ps at ss_hot_bcs and 7.13 ps at ff_cold_wcs.
The divider counted exactly up to 2.9 GHz at ss_cold and ss_hot_bcs and
3.5 GHz at the other two. The DCO covered the band at every crossing, with
at least 39.2% of medium-band overlap.

Not run at the crossings: the dtc and snapshot_tdc benches (their shorter
benches dtc_wrap and snapshot_pulses ran), and the PHV capture bench at
ss_hot_bcs and ff_cold_wcs.
