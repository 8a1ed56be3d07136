Loop model
==========

The loop model runs the Verilated loop logic (``rtl/haisnap_loop.sv``, the RTL that is synthesised) against
event-driven models of the DCO, divider and phase counter, DTC, snapshot, TDC and retimer. It steps
from edge to edge, never on a time grid, so a 1 ms record of 48,000 reference cycles takes well under
a second. Time and phase are kept in ``long double``, because a double resolves only about 0.2 fs at
the phase that such a record reaches, and every code change adds its rounding. You build it with ``make model``, which gives the library ``build/model/libhaisnap_model.a``
and the front end ``build/model/haisnap_model``. ``make channel`` fits it at tt from the block
benches and runs it, a channel change among its runs (about 15 minutes of CPU, nearly all of it in
the block benches).

How the model steps
-------------------

Every reference cycle is the same chain of events:

1. At the nominal FREF edge the DCO phase is sampled for the record, and in noise runs the DCO draws
   the next cycle's phase noise.
2. FREF rises, shifted when a run modulates the reference. The DTC delays it by its offset, the
   cells that ``dtc_sel`` adds, the fine table at ``dtc_fine``, the supply term and its noise.
3. The snapshot passes the first CKVD2 rise that comes later than ``snapshot.miss_s`` after FREF_DLY.
   The TDC converts the interval, and the counter gives PHV as the rise count modulo 64.
4. CKR rises ``retimer.ckr_periods`` CKVD2 periods after the snapped edge plus ``retimer.ckr_delay_s``,
   and the logic is clocked with that cycle's TDC word and PHV.
5. The new ``fine_i`` and ``fine_p`` reach the tank ``dco.code_delay_s`` after CKR.
6. FREF falls half a reference period after it rose, which moves the DTC code in the logic.

The DCO phase is a straight line between code changes, with the supply ripple's pushing added as an
exact integral. The DCO frequency is the tank's LC resonance with the capacitance of every bank bit
that is on, and the fixed capacitance is moved so that the bench's lock codes give the bench's lock
frequency exactly.

Parameters
----------

All parameters come from one file, ``model.param``, with one ``name = value`` entry a line. The
``model`` command bench writes it from the block benches at its corner, and
``tests/cases/model_tt.param`` is a hand-written example at tt whose noise figures are placeholders.
The model stops with a message naming the entry when one is missing, unknown, repeated, has the wrong
number of values or is no number.

===========================  ==================================================================
Entry                        Source
===========================  ==================================================================
``dco.*`` capacitances       DCO bench band model (f_all_off, bit capacitances, fine LSBs)
``dco.lock_*``               DCO bench lock codes and lock frequency
``dco.pushing_hz_per_v``     DCO bench pushing at the lock codes
``dco.phase_noise_dbc_hz``   L(f) at 100 kHz and 1 MHz, an estimate from impulse sensitivity and
                             device noise
``dtc.*``                    DTC bench offset, cells, fine table and supply sensitivity; noise from
                             ``.noise``
``snapshot.*``               snapshot and TDC bench offset and missed-edge region
``tdc.*``                    TDC thresholds; noise from ``.noise``
``logic.*``                  the presets that the settling run gives the logic
===========================  ==================================================================

Fitting the model
-----------------

The command bench ``model`` (``scripts/model_fit.py``) simulates the blocks at the corner that signoff gives, writes ``model.param`` in the bench's own folder and then runs the model's ``noise``, ``transfer``, ``supply`` and ``channel`` runs on it. Every deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so a mismatch sample (``SIGNOFF_SEED`` set) reaches every block that the fit measures. The decks run one after another at the 8 ps step of the closed-loop runs, and the script fails when a deck takes another step, when a figure is missing, or when ngspice or the model fails. Nothing is shared with other benches or kept between runs.

The parameters come from these decks:

============================  =====================================  ==========================================================
Parameter                     Deck                                   How it is measured
============================  =====================================  ==========================================================
``dco.*`` bank capacitances   ``benches/dco.sp``                     Bit capacitances of the band model on the 4 nH coil,
                                                                     ``c_fixed`` from the all-off run, binary fine bits
``dco.lock_*``, pushing       ``benches/dco.sp``                     Lock codes, their frequency and the pushing at them
``divider.ckvd2_delay_s``     ``benches/divider.sp``                 CKV crossing to CKVD2 rise, the 2.44 GHz fit run
                                                                     (the sweep keeps only its first point)
``dtc.*``                     ``benches/model_dtc.sp``               One transient, one code a FREF cycle: 1 to 16 cells at
                                                                     fine 0, each fine bit alone, fine 63, and 10 mV steps
``tdc.thresholds_s``          ``benches/tdc.sp``                     Skew at which each code is reached
``snapshot.*``                ``benches/snapshot_tdc.sp``            Offset at code 5 and the lowest snapped edge position,
                                                                     swept in 4 ps steps instead of 2 ps
``dco.phase_noise_dbc_hz``    ``benches/model_dco_noise.sp``         Impulse sensitivity and .noise (estimate)
``dtc.noise_s_rms``           ``benches/model_dtc_noise.sp``         .noise per path node over its slope (estimate)
``tdc.noise_s_rms``           ``benches/model_tdc_noise.sp``         .noise per path node over its slope (estimate)
============================  =====================================  ==========================================================

The DTC deck runs FREF at 125 MHz rather than 48 MHz to keep the run short. The chain clears at once on the falling FREF, so the delays agree with the DTC bench's to 0.1 ps at tt. The path always holds one cell, so ``dtc.offset_s`` is the delay of one cell at fine 0 and ``dtc.cell_s[k]`` is what the (k + 2)th cell adds. The fine table is the sum of the measured bit weights, and the fit prints how far the measured fine 63 lies from that sum (``dtc_fine_superposition_ps``).

The DCO bench's band model is not linear in the bits (about 470 kHz at the lock codes at tt), so the model is also given the lock codes' measured frequency and moves ``c_fixed`` to meet it there. The code delay (0.3 ns) and the CKR delay after its two CKVD2 periods (0.4 ns) are fixed estimates that no deck of the fit measures.

The snapshot bench gives its offset as it stands. Its ``miss_end_ps`` is counted from the middle of code 5, so the fit adds that middle, which is the mean of thresholds 5 and 6 less the offset.

Phase noise estimate
~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the DCO's phase noise is estimated in two steps. A transient at the lock codes (DCO core, coil, buffer, divider and radio load) puts 24 kicks of 10 fC across the tank, one every six periods and a 24th, so that they walk once round the cycle. The phase step of each kick, read from the tank's zero crossings before and after it, gives the sensitivity h (radians per coulomb) against the phase in the cycle. The tank is then held through 10 mOhm at eight points of the cycle, and .noise gives the differential noise current into it at the carrier and at 100 kHz and 1 MHz. The estimate is

  L(f) = [ mean(h^2 S_white) + mean(h sqrt(S_low(f)))^2 ] / (2 (2 pi f)^2)

The estimate leaves out common-mode noise (the tail's flicker noise reaches the phase that way) and takes the device noise at each point as stationary.

The DTC and TDC estimates add, over the nodes on the path (the mid code for the DTC, both lines up to the sampler of code 5 for the TDC), each node's noise voltage from .noise at the waiting state over its whole band, divided by the node's slope at the edge. These are kT/C estimates, so they are low by the excess noise of the switching devices near the trip point, and the TDC figure leaves out the sense amplifier's own noise.

Model agreement
---------------

At the end of a whole settling run, ``scripts/closed_loop.py`` writes ``settle/model/model.param`` from the run's own block benches (the Verilog-A DCO's lock frequency and fine steps, the DTC's per-cell transfer from ``benches/model_dtc.sp``, the TDC, divider and snapshot benches, and the mean CKR delay of the run) and runs the model's ``step`` from the run's acquiring edge and first interval. The run's DCO phase error at each FREF edge n is

  e_n = e_a + T_v ((n - a) FCW - (k_n - k_a)) + (s_n - s_a)

where a is the acquiring edge, e_a its interval less the TDC's lock point, k the CKVD2 rises counted to the snapped edge, and s the DTC delay plus the interval. ``step_error_pct`` is 100 rms(model - run) / rms(run) from the acquiring cycle to the end. The step run is noiseless, so its noise entries are set off.

``step_error_pct`` must be 20% or less. Three attempts were made.

1. In the CI run of commit 01a2a50 it read 59.84, 64.35 and 33.17% at tt,
   ss_hot and ff_cold. The run's phase error ended at -2.60 ps at tt and the
   model's at 0.49 ps, because the TDC in the loop read about 4 ps earlier
   than the tdc bench's pairs 560 ps apart.
2. On the same run's files, outside CI, the TDC thresholds from rest
   (tdc_mismatch bench without mismatch) gave 30.0, 33.0 and 30.2%, and the
   DTC's per-cell transfer 28.1, 36.2 and 32.6%. The steps matched through
   the transient, but in lock the run's thresholds followed its last code
   by about 1 ps, because the old TDC's sense amplifiers had memory.
3. With the TDC's tails precharged, the tdc bench from rest and the DTC's
   per-cell transfer in the model's parameter file, the CI run of commit
   b1754eb gave 29.45, 65.77 and 17.63% (20.88% at tt on lock code 5, outside
   CI). The model follows the run within about 1 ps through the 20 ps step
   at tt and ff_cold and within 4 ps at ss_hot. In lock both wander inside
   one TDC code, which is 10 ps wide at ss_hot, and part by up to 4 ps there,
   and that wander dominates the rms. ``model_agreement`` stays on
   ``signoff/pending``.

Runs
----

Every run prints progress lines that begin with ``model:`` and its figures as ``name = number``.

============  ===================================================  ==========================================
Subcommand    What it does                                         Figures
============  ===================================================  ==========================================
``step``      The settling run's start: preset codes, reset        ``step_*``, and a per-cycle record
              released at 1 ns, first CKR at FREF edge 1,          (``--record``)
              acquisition at edge 5 with the DCO placed 20 ps
              late (or at ``--first-interval-ps``), noiseless
``noise``     1 ms in lock with DCO, DTC and TDC noise on every    ``jitter_ps``, ``frac_spur_preset_dbc``
              channel, and the same record without noise for the
              spur; with ``--spectrum FILE`` on one channel, the
              phase noise by source instead
``transfer``  3 ps sinusoidal reference phase modulation at 19     ``bandwidth_khz``, ``bandwidth_min_khz``,
              frequencies from 50 kHz to 4 MHz on every channel    ``bandwidth_max_khz``, ``peaking_db``
``supply``    10 mV at 5 MHz on the supply, noiseless, on each     ``supply_jitter_ps``, ``supply_total_pp_ps``,
              channel of ``--channel`` (a comma-separated list     ``supply_lock_held_pct``,
              of ``all``, ``preset`` and MHz) at                   ``supply_lock_from_cycle``, ``supply_runs``,
              ``--ripple-phases`` phases of the ripple, 360/N      ``supply_runs_unlocked``
              degrees apart from ``--ripple-degrees``; with
              ``--record`` on one run its per-cycle record
``channel``   2402 to 2480 MHz and back with preset band codes     ``settle_preset_us``
============  ===================================================  ==========================================

The 56 channels are BLE 2402 to 2480 MHz in 2 MHz steps and IEEE 802.15.4 2405 to 2480 MHz in 5 MHz
steps. On each channel the DTC gain K and the TDC gain scale with the CKVD2 period from the presets,
and the band codes are the nearest in the model's own capacitance model.

The readers work on the DCO phase error, sampled at every reference edge. Jitter is integrated from
10 kHz to 10 MHz over a Hann-windowed spectrum, and it is an estimate from simulated sensitivities,
never a measured random jitter. The largest tone is read through a flat-top window as a sideband
level, 20 log10(beta/2). Bandwidth is the -3 dB point of the reference-to-DCO phase transfer, found by
correlating over whole modulation periods, so the TDC quantisation, which the dither keeps linear,
averages out. ``bandwidth_khz`` is the channel farthest from 600 kHz in ratio. Supply jitter is the
peak-to-peak of the output time error's part that is coherent with the ripple, taken after the loop
has settled, and ``supply_total_pp_ps`` also holds the loop's own quantisation wander. Over the same
cycles ``supply_lock_held_pct`` is the share with the lock flag high, and ``supply_lock_from_cycle``
is the cycle from which the flag stays high to the end of the run. Over several runs each figure is
the worst run's, and ``supply_runs_unlocked`` counts the runs whose flag was not high throughout.
The model bench runs the supply on all 56 channels and on 2380 and 2500 MHz with the ripple at 0,
90, 180 and 270 degrees, 232 runs, because where the ripple stands when the loop closes is not under
the chip's control and decides whether the acquisition meets it in a calm or a steep part. Settling is the
time after which the 1 us average frequency stays within 20 kHz.

The phase noise by source (``noise --spectrum``) comes from five records of
one channel: every source on, each of the DCO, DTC and TDC alone, and none,
which leaves the TDC's quantisation. A lone source runs 20 dB above its fitted
level and is given 20 dB down again, because the quantisation is no additive
noise and would otherwise mask it. Each record is Hann-windowed and its
density averaged over ten bands a decade, as L(f) = (2 pi fc)^2 Sx(f) / 2. Use
``--cycles 480000`` (10 ms) for a smooth curve down to 10 kHz.

Limits
------

- The logic has no band search and no LMS yet. The fractional spur is therefore given with the preset
  K and R (``frac_spur_preset_dbc``), and the channel change uses preset band codes with the DCO
  phase placed at the lock point in the acquiring cycle (``settle_preset_us``). Without that placement
  a 2402 to 2480 MHz change does not settle, because the TDC saturates while the integral runs away.
- No reference spur is given. Nothing couples FREF into the tank in the model, and the record is
  sampled once a reference cycle.
- DCO noise is white and flicker FM fitted to two points of L(f), drawn once a reference cycle.
  Flicker is a sum of first-order sources from 1 kHz to 3 MHz.
- The bit capacitances add linearly around the lock point, so band codes far from it can be off by
  the bench's curvature.
- The agreement with the settling run rests on the TDC thresholds as the loop sees them. A
  threshold that moves by 0.5 ps flips a code in the transient, and at the gear's first stage one
  code moves fine_p by eight times its normal share, so the two phase errors then part by a few ps
  for several cycles.
