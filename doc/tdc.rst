TDC
===

The TDC is an 8-stage pseudo-differential vernier. Its start line is
slower than its stop line by one step, and a StrongARM sense amplifier on
each stop node samples the start line two cells ahead, so that code k
begins where the start edge leads the stop edge by about k steps. Each
sense amplifier sets a latch that holds THERM until the next snapped edge,
and its tail is precharged while its clock is low, so a conversion leaves
no trace on the next.

TDC benches
-----------

The TDC bench places the eight thresholds t1 to t8 as the loop sees them.
The loop fires one start and stop pair a reference period, so every pair in
the bench must read as a pair from rest. The sense amplifier tails are
precharged while their clock is low, and the TDC keeps no trace of a pair
after about 1 ns, so the bench fires up to 16 pairs in one transient, 1.7 ns
apart, each at its own skew. Stop is held high for half a CKVD2 period and
start for 1 ns, as CKVD2_S and START are in the loop. THERM is read 1.5 ns
after stop, before CKR samples it. A first pair from the operating point
measures the line delays, which size the search, and the power at 48 MHz.
A coarse pass over -30 ps to nine line steps then brackets every threshold,
and each later run halves every bracket that is still wider than 0.5 ps.
A last run fires each threshold 1 to 1.5 ps below itself, each time right after a
pair that sets every latch. A sense amplifier that does not resolve leaves
its latch as it was, so a code that holds there shows hysteresis that a
pair from rest would hide.

The TDC mismatch bench reads every pair from the operating point instead,
with the same pulses, and narrows the brackets to 0.25 ps. You can use it
to check the tdc bench: at ss_hot the two agree within 0.26 ps.

| Figure | Meaning |
|---|---|
| tdc.t1_ps to t8_ps | Skew at the pins at which code k begins |
| tdc.step_ps | Largest step, the first counted from zero skew |
| tdc.mean_step_ps | t8 / 8 |
| tdc.offset_ps | t1 |
| tdc.monotonic | 1 when no reading had a bubble, no bracket inverted, no code held and every inner step is positive |
| tdc.held_codes | Codes that held 1 ps below their threshold right after code 8 |
| tdc.bubbles | Readings whose THERM word had a bubble |
| tdc.readings | Pairs fired in the search |
| tdc.late_bits | THERM bits between 10% and 90% of the supply when read |
| tdc.power_uw | Power of one pair a reference period |
| tdc.max_step_ps | Largest time step of the transients |
