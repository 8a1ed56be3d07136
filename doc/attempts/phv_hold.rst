PHV latch hold at the slow corners
==================================

The PHV latches must shut at least 50 ps before edge 1 moves the count
(``phv_capture_hold``). Bit 0 moves 150 to 170 ps after edge 1 at ss_hot
and ss_cold. Both latch controls followed CKVD2_S, which falls 380 ps after
CKVD2 at ss_hot, while the divider's CKVD2 is high for 54% of the period.
The n side therefore shut about 150 ps after edge 1, and the hold was 8.2 ps
at ss_hot and 22.3 ps at ss_cold.

Attempt 1: the n side held shut while CKVD2 is high
---------------------------------------------------

``phv_open`` became a NOR of ``gate_snap_b`` and CKVD2 (0.6/1.2 um), in
place of an inverter on ``gate_snap_b``. On the PHV capture bench the hold
was 75.97 ps at ss_hot, 90.23 at ss_cold, 120.92 at tt, 205.45 at ff_cold
and 152.16 at ff_hot_low. The write margin fell from 190.6 to 97.3 ps at
ss_hot, because the n side now opens only when CKVD2 falls. On the retimer
bench, with its stimulus taken from the corner, ``retimer_phv_write`` read
44.43 ps at ff_cold. There a 419 ps CKVD2_S is high for only 180 to 205 ps,
and the NOR's series p pair opened the n side late. Not adopted as sized.

Attempt 2: the p side from a NAND of CKVD2 and the snap buffer
--------------------------------------------------------------

A NAND of ``fast_b`` and ``snap`` drove the p side, so that it too would
shut from edge 1. On the retimer bench at ss_hot the p side shut 121 ps
after edge 1, later than from ``gate_snap_b``. The p side was open for only
222 to 234 ps, and ``retimer_phv_hold`` read 37.26 ps and
``retimer_phv_write`` -10.25 ps. Dropped.

Attempt 3: the p side from an inverter on the NOR
-------------------------------------------------

An inverter (0.5/1.5 um) on ``phv_open`` drove the p side. On the PHV
capture bench at ss_hot the p side shut 123 to 131 ps after edge 1 and the
n side 71 to 78 ps, with the inverter loading the NOR. The hold was 35.12 ps
and the write margin -22.83 ps. Dropped.

Attempt 4: a wider NOR
----------------------

The NOR of attempt 1 was widened to 0.6/2.0 um and then 1.0/2.0 um. At
ff_cold the retimer bench's write margin rose to 66.54 ps. At ss_hot the
hold fell to 44.39 and 41.41 ps, because ``gate_snap_b`` now carried 2.6
to 3.0 um of NOR input and shut the p side about 15 ps later. Not adopted.

Attempt 5: an unequal NOR (adopted)
-----------------------------------

The NOR has a 2.0 um p on CKVD2 at the supply side and a 1.6 um p on
``gate_snap_b`` next to the output, because ``gate_snap_b`` falls last when a
snapped edge is late. The n devices are 0.8 um on CKVD2 and 0.4 um on
``gate_snap_b``, which keeps ``gate_snap_b`` near its old load. PHV capture
bench: hold 110.4, 70.0, 197.4 ps at tt, ss_hot and ff_cold, and 85.9, 141.5,
70.6 and 197.0 ps at ss_cold, ff_hot_low, ss_hot_bcs and ff_cold_wcs. The
write margin is at least 123.6 ps and the setup at least 359.8 ps. On the
retimer bench ``retimer_phv_hold`` is 96.2, 61.4 and 182.1 ps at tt, ss_hot
and ff_cold, and 63.8, 125.5, 61.4 and 182.1 ps at the crossings in the same
order. ``retimer_phv_write`` is at least 60.0 ps (ff_cold_wcs), and every
other retimer row is met at all seven corners.
