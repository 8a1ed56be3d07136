Lock at the corners
===================

Both closed-loop runs must lock at tt, ss_hot and ff_cold. Each attempt
below is a whole run at the corner named, with its figures and what was
changed before it.

Settling run at ss_hot
----------------------

1. CI run of commit 74c3286. The START to CKVD2_S interval stayed at 275 ps
   after the placement, because the placement trusted a START that the
   snapshot had held until CKVD2 fell. locked = 0.
2. CI run of commit 25e4a2f, with the placement predicting START from
   FREF_DLY in that case. The acquiring cycle was placed, then PHV read 23
   for a count of 17 (PHE -5.98 cycles) and later +26.05 cycles, and the
   fine banks railed. A 400 ns slice showed the count right and the upper
   PHV latches open for a 1-to-0 write for only 147 to 159 ps. locked = 0.
3. signoff sim of commit 1371445, with the PHV write window mended, the
   retimer clear, exact CKV sensing and the recovery logic. Every CKR,
   CKVD2_S and PHV was right, placement error 1.15 ps, |PHE| within 0.68
   steps over the last 32 cycles, 4.47 kHz. locked = 1.

Settling run at ff_cold
-----------------------

1. CI run of commit 74c3286: lock from 0.919 us, 0.91 steps, 0.79 kHz.
   locked = 1.
2. CI run of commit 25e4a2f: the run reached its 100-minute time-out with
   other simulations on the machine, and printed no figure.
3. signoff sim of commit 1371445: every CKR, CKVD2_S and PHV right,
   placement error 0.37 ps, lock flag from 1.252 us, 2.3 kHz, but |PHE|
   reached 1.21 steps over the last 32 cycles (bar 1 step). The TDC reads
   mostly code 4 from cycle 30 on, with the PHE about 0.5 step below zero,
   and fine_i plus fine_p stays at 128 or 129. locked = 0. The same run at
   tt read 0.968 steps (0.54 steps in the CI run of 74c3286).
4. signoff sim with the three-stage gear (the logic of commit b87f8cc: four
   updates on P alone, then Kp x8 and Ki x32, x4 and x8, x2 and x2 to update
   36, phase-step watch from update 12) and the clipped-sine reference. The
   1.5 us ran out with the lock flag from 0.835 us, |PHE| within 0.757 steps
   over the last 32 cycles, 1.43 kHz and no slip, read from the logic trace.
   ngspice then stopped in the report deck on cycle 1, before the placement,
   where START rose 15 ps after the snapshot edge, so the run printed no
   figures and locked was not judged. 3208 s of CPU. The report deck now
   lists no transfer for such a cycle before the acquiring one.
5. CI run of commit 01a2a50, the same logic and reference with the report
   deck mended: locked = 1, lock flag from 0.835 us, |PHE| within 0.757
   steps over the last 32 cycles, 1.43 kHz, placement error 0.47 ps, every
   CKR, CKVD2_S and PHV right. The same run locked at tt (0.538 steps,
   2.17 kHz) and ss_hot (0.832 steps, 18.64 kHz).

The TDC step at ff_cold is 5.3 ps on the logic's scale, against 7.4 ps at tt
and 10.6 ps at ss_hot, so the run's one-step bar is tightest there. The
phase left at the end of acquisition decays at about Ki/Kp a cycle, and the
same picoseconds are more steps. ``tb/tb_closed_loop.sv`` runs its settling
cases with a 9 ps step only. Run by hand with a 5.3 ps step (a copy of the
testbench with only that constant changed, Icarus), the logic of commit
1371445 failed 17 of its 61 checks (peaks of 1.2 to 4.9 codes, up to
-95 kHz, mostly the early starts) and the logic of commit 5c26738 failed 10.
The gear now starts with four updates on P alone and watches for phase
steps only from update 12, and ``tb/tb_closed_loop.sv`` runs its settling
cases at 5.3, 7.4, 9.0 and 10.6 ps, where it misses 2, 1, 0 and 0 of 56.

Transistor run at ss_hot and ff_cold
------------------------------------

1. CI run of commit 74c3286: at ss_hot the retimer's operating point gave
   16 CKR for 15 FREF edges and the logic ran one CKR early against the
   placement; at ff_cold the DCO started 298.52 kHz off the channel on the
   dco bench's codes. locked = 0 at both.
2. signoff sim outside CI with ``xtrtol=7`` and the retimer clear, but with
   ``ckr_en`` raised after FREF edge 0: the first CKR came on edge 2, the
   logic acquired one cycle after the placed edge and the TDC saturated.
   Start frequency 10.33 kHz (ff_cold) and 0.50 kHz (ss_hot) off.
3. signoff sim of commit 1371445, ``ckr_en`` at 1.5 ns: locked = 1 at both
   (start 7.29 and 9.21 kHz off, first PHE 1.06 and 1.97 steps against a
   planted 2.01 and 2.17 steps, every count right).
4. CI run of commit 01a2a50, with the three-stage gear and the clipped-sine
   reference: locked = 1 at both (start 2.58 and 2.12 kHz off, first PHE
   1.97 and 1.06 steps against a planted 2.41 and 1.80 steps, 0.36 and
   0.37% of the steps shortened).
