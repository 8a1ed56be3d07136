TDC step with mismatch
======================

The TDC mismatch bench places t1 to t8 from rest with three fixed-seed
samples at ss_hot. The largest step must stay at or below 15 ps in every
sample (tdc_step_mismatch), its sigma over the samples at or below 0.7 ps
(tdc_step_sigma), and no THERM word may have a bubble
(tdc_monotonic_mismatch).

Starting point
--------------

Every sense amplifier reads start node i + 2 on stop node i. At a threshold
the start rails cross about 70 ps after the sampler clock, when both input
drains have already discharged through the always-on drain link. The two
outputs then fall together (0.58 V and 0.69 V 200 ps after the clock in a
run with the tail precharged), and
the decision is a slow race against the end of the clock pulse, which small
device differences move by several ps. The tail node also recharged in weak
inversion for tens of ns, so every threshold depended on the time since the
last pair. The largest step was 22.40, 17.11 and 18.91 ps (sigma 2.69 ps),
sample 3 had bubbles, and the inner steps moved by 5.9 ps rms from nominal.

Attempt 1: tail precharge, stronger stop coupling
-------------------------------------------------

A 0.3 um pmos precharges each sense amplifier tail while its clock is low,
and the stop cells' cross coupling went from 0.3/0.4 um to 0.6/0.8 um,
which ties their rails together and brings the nominal largest step to
8.90 ps. Measured with pairs 1.7 ns apart and 250 ps pulses: largest step
10.65, 12.95 and 13.55 ps, sigma 1.53 ps, bubbles in samples 2 and 3,
inner steps 3.7 ps rms from nominal. Kept as the base of the next attempt.

Attempt 2: a sense amplifier that decides early
-----------------------------------------------

On top of attempt 1 the tail went to 2 um, the cross pair to 1.5/1 um and
the drain precharge to 0.3 um, the drain link was removed and the clock
buffer went to 0.8/1.6 um, so that the outputs part sooner. Same method as attempt 1: largest step 11.98, 12.64 and 11.32 ps, sigma
0.66 ps, bubbles in samples 2 and 3, inner steps 2.6 ps rms from nominal.

Attempt 3: attempt 2 with the offset restored
---------------------------------------------

A 0.8/1.6 um start split, against 1.75/3.5 um, puts code 1 near zero skew
again and evens the first step. Both TDC benches now hold stop high for
half a CKVD2 period and start for 1 ns, as in the loop. With the TDC
mismatch bench: largest step 11.74, 12.16 and 10.54 ps, sigma 0.84 ps,
bubbles in sample 2 (three readings), inner steps 2.9 ps rms from nominal.

Pairs 20.8 ns apart then showed that without the drain link a sense
amplifier stalls whenever the start edge arrives while its clock is high:
the side whose input turns off has no path to the tail, and the latch keeps
its old state. Right after a code-8 pair the TDC read code 5 at 23.66 ps,
where t4 is 24.66 and t5 31.58 ps from rest. A 0.4 um link removes the
stall at ss_hot (no code holds 1 ps below its threshold), though at
ss_cold codes still hold up to about 2 ps below, and the tdc bench now
checks for it. With the link, which is the adopted circuit: largest step
11.34, 13.96 and 13.72 ps, sigma 1.45 ps, bubbles in sample 2 (two
readings), inner steps 3.7 ps rms from nominal, offset sigma 2.97 ps. tdc_step_mismatch is met, tdc_step_sigma and
tdc_monotonic_mismatch are not.

Other variants tried on one or two samples
------------------------------------------

| Variant | Sample, largest step (bubbles) |
|---|---|
| Sense amplifier tail 2.4, inputs 2 um, no link, old stop cells | 2: 17.18 (0) |
| Stop cross 1.0/1.4 um, start cross 1.4/2.0 um | 2: 20.27 (0) |
| Attempt 2 with inputs 2.4/0.26 um and cross pair 2.0/1.4 um at 0.26 um | 2: 16.94, 3: 13.30 (2) |
| Attempt 2 with clock buffers 2/4 um | 2: step below 3 ps, not placed |

Analysis
--------

The same seeds put the near-zero steps at the same places with every sense
amplifier tried: between codes 2 and 3 in sample 2 (1.49, 2.94, 1.87, 0.00
and 1.09 ps over the variants) and between codes 3 and 4 or 4 and 5 in
sample 3. The line cells, the input split and the clock buffers come first
in the netlist and draw the same numbers in every variant, so that error
sits there and not in the sense amplifiers. Each stop rail is a chain of
inverters that zigzags between the two rails, so even and odd samplers are
clocked from different chains, and a difference between the chains shows
as alternating steps. Stronger stop coupling and a faster sense
amplifier halved the spread, but coupling at 1.0/1.4 um in both lines made
it worse again, because it makes both cells slower, and the drain link
that the stall needs gives some of it back. Reaching a sigma of 0.7 ps with a step near 8 ps needs
each threshold to move by well under 1 ps. The candidates are a stop line
whose samplers are clocked from both rails, longer line devices (the kit
draws 2 nm of length per device, 1.5% at 0.13 um) at the cost of speed and
power, or a per-stage threshold trim in the logic.

Adopted design
--------------

The stop cells' stronger cross coupling of attempt 1 also shortened the
TDC's range to 29 ps at ff_cold, and the loop could not acquire through that
range with 10 mV of supply ripple (``doc/failures.rst``). The stop cells are
back at 0.3/0.4 um, and the precharged tails, the sense amplifier of
attempt 3 and its 0.4 um drain link stay. With the same bench and seeds the
largest step is 12.57, 18.99 and 17.59 ps (11.93 ps without mismatch), its
sigma 3.38 ps, and no sample has bubbles. ``tdc_step_mismatch`` and
``tdc_step_sigma`` stay on ``signoff/pending``.
