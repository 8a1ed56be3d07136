DCO pushing
===========

The DCO must push its frequency by 25 MHz/V or less at every corner, so that
10 mV of supply ripple at 5 MHz, above the loop's bandwidth, stays within the
supply-jitter row. The DCO bench gives -52 MHz/V at tt, -35 MHz/V at ss_hot
and -82 MHz/V at ff_cold, and the model turns that into 13.6, 8.75 and
22.3 ps peak to peak (model bench, signoff sim runs outside CI).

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
