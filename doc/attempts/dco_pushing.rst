DCO pushing
===========

The DCO must push its frequency by 25 MHz/V or less at every corner, so that
10 mV of supply ripple at 5 MHz, above the loop's bandwidth, stays within the
supply-jitter row. The first design gave -52 MHz/V at tt, -35 MHz/V at
ss_hot and -82 MHz/V at ff_cold, and the model turned that into 13.6, 8.75
and 22.3 ps peak to peak (model bench, signoff sim runs outside CI). After
three attempts the adopted design gives -30, -18 and -51 MHz/V, so the budget
is met at ss_hot only and the rows ``dco_pushing_up`` and
``dco_pushing_down`` stay on ``signoff/pending``.

Cause
-----

Short transients at the lock codes (tt, tail code 8, supply 20 mV either way)
split the pushing by which supply moves:

.. list-table::
   :header-rows: 1

   * - Supply stepped
     - Pushing (MHz/V)
   * - Every supply
     - -52
   * - Core alone
     - -51
   * - Bank switch pull-ups alone
     - +3.5
   * - Buffer alone
     - -3.5
   * - Code drivers alone
     - -2

With 16 ohm of rppd tail at code 8 the core's current is set by the gate
voltages of the pairs across the supply, so its swing follows the supply at
1.4 V/V (2.0 to 2.2 V/V at ss_hot). The gate capacitance of the pairs in
triode at the swing peaks grows with it. No tail code helps: code 1 still
gives -32 MHz/V at 0.77 V of swing. An ideal tail current of 1.3 mA gives
+4 to +5 MHz/V at every corner with 0.93 V of swing, so the swing is the
whole cause.

Attempt 1: a tail current that does not follow the supply
---------------------------------------------------------

The NMOS pair's gates were AC-coupled (cap_cmim 14 um by 14 um, 21 kohm of
rppd to a bias of two NMOS diodes at 0.73 V), and a tail source
(sg13_lv_nmos 2 um by 0.3 um, m = 100) was placed between the pair and the
binary rppd legs, which then degenerate it, so the tail code still trims the
current (0.61 to 1.60 mA at tt). Its gate came from a threshold-referenced
current that moves by 2% a volt. At the lock codes, from short decks, the
pushing was -11.0 and -13.7 MHz/V (up and down) at ss_hot, -11.0 and -14.0 at
tt, and -14.7 and -19.3 at ff_cold.

The DCO bench at tt met every row except ``dco_model_error`` (73 kHz against
50 kHz), because the coupling capacitors keep the kick's common-mode error for
5 to 10 ns at about 40 kHz a mV. The start-up deck at ss_hot found the tank
still growing at 150 ns with every bank bit off, because the tank's common
mode had to fall from the supply through the same capacitors. The swing at
ss_hot (0.82 V) and the duty cycle (47%) left little margin. The design was
not adopted, and the bench was not run at ss_hot and ff_cold with it.

Other candidates were dropped after short decks: an NMOS MOS capacitor on each
tank node with its drain and source two diode drops below the supply met tt
and ss_hot but left ff_cold at -32 to -44 MHz/V; the same with a fixed gate
bias over-compensated ss_hot once ff_cold was met; a smaller core lost the
0.8 V swing at ss_hot; a DC-coupled core with a reference-biased tail source
had no headroom at ss_hot (0.70 V of swing).

Attempt 2: attempt 1 with a fast gate bias
------------------------------------------

Attempt 1's coupling was made faster (cap_cmim 10 um by 10 um, 2.6 kOhm of
rppd, about 0.5 ns), and its diode bias stiffer (5 kOhm feed, 0.1 mA). At the
lock codes at tt the pushing fell to -3.7 and -5.7 MHz/V (up and down) with
0.92 V of swing. Short decks then showed why the DCO bench's short runs drift.
A tail current source makes the core current-limited, and its swing settles
slowly after the bench's kick: at tt it fell from 0.99 V to 0.92 V over about
4 ns. The frequency follows the swing, so a run that starts counting 1.5 ns
after the kick read 140 kHz below the settled frequency with the kick centred
on the running common mode, and 850 kHz below it with the kick at vdd/2. A
faster coupling did not change this. With the stiffer bias the ss_hot swing
fell to 0.65 V with a 56% duty cycle, and with every bank bit on at ss_hot the
reference's start-up device took over 40 ns to move its loop, so the tank did
not start. The attempt was dropped.

Attempt 3: AC-coupled NMOS gates without a tail source
------------------------------------------------------

The tail source and its reference were removed. The NMOS pair's gates are
AC-coupled (cap_cmim 10 um by 10 um, 2.6 kOhm of rppd) to two NMOS diodes fed
from en through 5 kOhm, so the pair itself sets the current from a bias near
0.70 V at every corner, which moves by 0.19 to 0.28 V/V with vdd. The tail
legs were made four times as long (rppd 3 um by 4.8 um), so that they
degenerate the pair and the tail code trims its current. The pairs were widened to 52 um (PMOS) and 30 um (NMOS): the PMOS
width sets the tank common mode against the buffer's threshold, and the NMOS
width gives the gain to start with every bank bit on at ss_hot.

The DCO bench's short runs still settle after the kick, by -52 kHz at ss_hot,
-0.3 kHz at tt and +32 kHz at ff_cold at the anchor code, so the bench centres
the kick on the running common mode and removes the offset that it measures
at the anchor code.

.. list-table:: DCO bench at the lock codes, tail code 8
   :header-rows: 1

   * - Corner
     - Pushing up (MHz/V)
     - Pushing down (MHz/V)
     - Swing (V)
     - Duty cycle (%)
     - Power (mW)
     - Model error (kHz)
   * - ss_hot
     - -17.9
     - -17.2
     - 0.916
     - 49.8
     - 2.28
     - 8.7
   * - tt
     - -30.2
     - -29.2
     - 1.044
     - 52.2
     - 2.82
     - 15.7
   * - ff_cold
     - -50.7
     - -49.7
     - 1.151
     - 52.8
     - 3.37
     - 13.3

The attempt was adopted, because it met every DCO row and every start-up row
at tt, ss_hot and ff_cold, met the DCO rows at the four crossings, and cut
the pushing by 38 to 47%. It meets the 25 MHz/V budget at ss_hot only. At the
ss_cold crossing the band-end duty cycles are 44.9% (all off) and 41.9% (all
on), under 45%. The bias and the gate resistors add noise to the pair's
current: the model's phase-noise estimate at tt, from the noise bench run
outside CI, is -92.4 and -117.1 dBc/Hz at 100 kHz and 1 MHz, 5.0 and 3.0 dB
worse than before.

In short decks the pushing of this family followed the PMOS width, because
the PMOS pair still enters triode at the swing peaks, while the duty cycle with
every bank bit on at ss_hot needs that width. The bias diodes and tail legs
differ slightly between the rows.

.. list-table:: Short decks, lock codes of the earlier design, ff_cold pushing
   :header-rows: 1

   * - PMOS width (um)
     - ss_hot, tt, ff_cold pushing (MHz/V)
     - Every bit on at ss_hot: swing (V), duty cycle (%)
   * - 40
     - -8, -17, -31
     - 0.73, 34 (tail code 15)
   * - 48
     - -14, -25, -43
     - 0.82, 45 (tail code 15)
   * - 52
     - -17, -29, -49
     - 0.84, 46 (tail code 12)
   * - 56
     - -21, -35, -60
     - 0.88, 48 (tail code 15)

Other candidates were dropped after short decks. Gates DC-coupled to the other
tank node through rppd in parallel with a cap_cmim, with a current source
shifting them up, keep no charge from the kick, but the gates then follow vdd
with the tank and tt gave -31 MHz/V. An NMOS MOS capacitor of 20 um by 0.5 um
on each tank node, its drain and source 0.7 V below vdd, brought ff_cold only
from -82 to -65 MHz/V. A gate bias from 0.13 um diodes tracked the pair no
better and drew up to 50% more current.
