# haisnap

haisnap is a fractional-N all-digital PLL for the 2.4 GHz radio of a Bluetooth
Low Energy and IEEE 802.15.4 sensor node, as hard IP on IHP SG13G2. It
synthesises 2.380 to 2.500 GHz from a 48 MHz reference at 1.2 V. An LC DCO with
binary capacitor banks is divided by two to CKVD2. A DTC delays the reference by
the accumulated fractional phase, and a snapshot circuit passes the next CKVD2
edge to a short vernier TDC. The loop logic runs on CKR, the snapped edge
retimed two CKVD2 periods later, and steers the DCO's fine banks through a PI
filter.

```
 FREF ─► DTC ─► FREF_DLY ─┬─► SNAPSHOT ─► CKVD2_S ─┬─► TDC stop        TDC ─► THERM[7:0]
        ▲ dtc codes       └─► replica path ─► START ┼─► TDC start
        │                          ▲ CKVD2          └─► RETIMER ─► CKR, PHV[5:0]
        │     coil ═ DCO ═► BUFFER ─► CKV_P/N ─► DIVIDER ─► CKVD2 ─► PHASE COUNTER ─► CNT[5:0]
        │        ▲ bank and tail codes
        └────────┴──── LOGIC: loop on CKR ◄── THERM, PHV
```

## Results

The rows below come from one run of `.ci/run` on a clean clone of commit
6dfe530 on this machine (8 cores, empty HOME), at tt, ss_hot and ff_cold, on
the schematics (no block is drawn yet). Its `signoff run` ended SIGNOFF OPEN
(spec 110 of 125 items passed) with every failure on `signoff/pending`, and
its `make check` gave 822 passed, 0 failed and 12 listed misses. It took 93
minutes of wall time because an earlier, stopped `.ci/run` still ran beside it
for its first 70 minutes (up to 16 ngspice processes at once); the `cpu_s`
rows count each run's own CPU.

| Figure | Limit | Worst | Corner | tt, ss_hot, ff_cold | Source |
|---|---|---|---|---|---|
| Lowest DCO frequency (dco bench) | at most 2.38 GHz | 2.2740 GHz | ff_cold | 2.1783, 2.0907, 2.2740 | schematic |
| Highest DCO frequency (dco bench) | at least 2.5 GHz | 2.6242 GHz | ss_hot | 2.7116, 2.6242, 2.8014 | schematic |
| Coverage of 2.380 to 2.500 GHz (dco bench) | at least 100 % | 100 % | all | 100, 100, 100 | schematic |
| Least medium-band overlap (dco bench) | at least 30 % | 37.09 % | ss_hot | 40.69, 37.09, 43.07 | schematic |
| Band model against direct runs (dco bench) | at most 50 kHz | 15.72 kHz | tt | 15.72, 8.72, 13.28 | schematic |
| Lock codes for 2.44 GHz, direct (dco bench) | within 11 kHz | -3.39 kHz | ss_hot | 1.53, -3.39, -2.70 | schematic |
| Pushing at the lock codes, up and down (dco bench) | within 25 MHz/V | -50.7 MHz/V | ff_cold | -30.2 and -29.2, -17.9 and -17.2, -50.7 and -49.7 | schematic |
| Start-up from `en`, worse band end, tail code 12 (dco_startup bench) | at most 100 ns | 29.0 ns | ss_hot | 18.9, 29.0, 12.1 | schematic |
| Swing and duty cycle with every bank bit on (dco_startup bench) | at least 0.8 V, 45 to 55 % | 0.849 V, 45.37 % | ss_hot | 1.036 V 50.52 %, 0.849 V 45.37 %, 1.178 V 51.50 % | schematic |
| Divider and counter exact up to (divider bench, real snapshot and retimer loads) | at least 2.9 GHz | 2.9 GHz | ss_hot | 3.5, 2.9, 3.5 | schematic |
| DTC range (dtc bench, second FREF edge) | at least 840 ps | 908.0 ps | ff_cold | 1247.3, 1697.7, 908.0 | schematic |
| DTC fine range (dtc bench) | at least 1.2 cells | 1.30 cells | ff_cold | 1.49, 1.65, 1.30 | schematic |
| DTC INL after the fit (dtc bench) | at most 2 ps | 0.484 ps | ff_cold | 0.369, 0.464, 0.484 | schematic |
| DTC INL with mismatch, 3 samples (dtc_mismatch bench) | at most 2 ps | 4.72 ps | ss_hot | ss_hot only: 4.72, 3.82, 2.92 | schematic, mismatch |
| Largest TDC step, pairs from rest (tdc bench) | at most 15 ps | 12.05 ps | ss_hot | 9.10, 12.05, 6.85 | schematic |
| Largest TDC step with mismatch, 3 samples (tdc_mismatch bench) | at most 15 ps | 18.99 ps | ss_hot | ss_hot only: 12.57, 18.99, 17.59 | schematic, mismatch |
| TDC code after the missed-edge region (snapshot_tdc bench) | at most 1 | 0 | all | 0, 0, 0 (at ss_hot the snapshot passes two CKVD2 edges in a narrow band at its missed-edge boundary, where the TDC reads code 8; the bench's 2 ps sweep does not show it) | schematic |
| Shortest CKR pulse (retimer bench) | at least 3361 ps | 4161.9 ps | ff_cold | 4198.3, 4244.8, 4161.9 | schematic |
| PHV write, setup and hold (retimer bench, stimulus from the corner) | 50, 200, 50 ps | 61.9, 308.0, 61.4 ps | | write 99.3, 132.2, 61.9; hold 96.2, 61.4, 182.1 | schematic |
| PHV write, setup and hold (phv_capture bench, real divider, counter and snapshot) | 50, 200, 50 ps | 125.7, 359.9, 70.0 ps | | write 171.5, 140.7, 125.7; hold 110.4, 70.0, 197.4 | schematic |
| Integrated jitter, 10 kHz to 10 MHz (model, an estimate) | at most 3 ps | 0.761 ps | ss_hot | 0.614, 0.761, 0.442 | model |
| Closed-loop bandwidth, worst channel (model) | 450 to 750 kHz at tt, 300 to 1300 kHz | 465.8 kHz | ff_cold | 473.3, 474.2, 465.8 (all channels 465.8 to 642.0) | model |
| Peaking, worst channel (model) | at most 2 dB | 1.49 dB | tt | 1.49, 1.43, 1.46 | model |
| Supply jitter, 10 mV at 5 MHz, worst of 232 runs: 56 channels and 2380 and 2500 MHz, ripple at four phases (model) | at most 15 ps pp | 13.94 ps | ff_cold | 7.91, 4.91, 13.94 | model |
| Lock flag high over the supply run's 2000 measured cycles, least of the same 232 runs (model) | 100 % | 100 % | all | 100, 100, 100 (held from cycle 136, 235, 197 at the latest) | model |
| Fractional spur with the preset DTC gain, before LMS (model) | at most -35 dBc | -51.70 dBc | tt | -51.70, -53.19, -60.28 | model |
| Model against the settling run, 20 ps step (`step_error_pct`) | at most 20 % | 65.77 % | ss_hot | 29.57, 65.77, 17.63 | model and settling run |

The closed-loop runs of the same CI run:

| Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Settling run locked (`lock_settle_typical`, `lock_settle`) | 1 | 1 | 1 | 1 | settling run, transistor DTC, snapshot, TDC and retimer |
| Lock flag from (settling run) | | 0.773 us | 0.773 us | 0.773 us | settling run |
| \|PHE\| over the last 32 cycles, frequency error (settling run) | 1 step, 20 kHz | 0.913 steps, 3.94 kHz | 0.877 steps, 8.73 kHz | 0.620 steps, 3.16 kHz | settling run |
| Placement error (both runs) | within 3 ps | 2.89 ps, 0.46 ps | 1.95 ps, 0.99 ps | 1.21 ps, 1.27 ps | settling run, transistor run |
| Extra or missing CKR and CKVD2_S, PHV errors (both runs) | 0 | 0 | 0 | 0 | both runs |
| Transistor run locked (`lock_transistor_typical`, `lock_transistor`) | 1 | 1 | 1 | 1 | transistor run |
| Start frequency on the lock codes, off the channel | 40 kHz | 3.58 kHz | 21.50 kHz | 10.19 kHz | transistor run, 64 CKVD2 periods |
| Planted lateness and first PHE | within 1 step | 2.07 and 2.05 steps | 2.15 and 1.99 steps | 2.28 and 2.01 steps | transistor run |
| Mean step, steps shortened below 0.99 of 8 ps | 1 % | 7.982 ps, 0.37 % | 7.983 ps, 0.36 % | 7.982 ps, 0.37 % | transistor run |
| Analog power (`power_analog`) | at most 20 mW | 3.591 mW | 2.948 mW | 4.267 mW | transistor run, schematic |
| Transistor run `cpu_s` (benches, deck) | 2400 s | 1521 s (403, 1119) | 1470 s (413, 1057) | 1509 s (482, 1026) | transistor run |
| Settling run `cpu_s` (benches, deck) | 3600 s | 2876 s (1053, 1823) | 2900 s (1220, 1680) | 2998 s (1130, 1868) | settling run |
| Model bench `cpu_s` (fit, model) | | 915 s (847, 69) | 974 s (906, 68) | 952 s (883, 69) | model bench |

The settling run's mean step in its windows sits under 8 ps because the
stand-in DCO places a time point just after each CKV crossing. Both
closed-loop runs lock on TDC code 4, the middle of the TDC's range. The
model's settling run comparison, the DCO's pushing budget, the TDC and DTC
mismatch rows and the rows of the logic that is not built yet are on
`signoff/pending` with their causes. The supply jitter, the PHV hold and the
DCO's start-up at every band end, which were open before, are met.

## Blocks

Each analog block is one hand-written SPICE subcircuit under `circuits/`, on
the kit's sg13_lv devices, cap_cmim and rppd, with estimated wire loads. None is
drawn yet.

| Block | File | Design |
|---|---|---|
| dco | `circuits/dco.spice` | Complementary cross-coupled core with the NMOS gates AC-coupled to a diode bias from `en`, 4-bit rppd tail that degenerates the NMOS pair, binary cap_cmim banks: coarse 5 bits, medium 5 bits, fine_i and fine_p 7 bits each on their own series nodes |
| coil | `circuits/coil.spice` | Pi model of a 4 nH differential coil, Q 10 at 2.44 GHz (not a signed-off cell) |
| dco_buffer | `circuits/dco_buffer.spice` | DC-coupled inverters on each tank side |
| divider | `circuits/divider.spice` | Transmission-gate dynamic master-slave divider by two |
| phase_counter | `circuits/phase_counter.spice` | 6-bit TSPC ripple counter of CKVD2 edges |
| dtc | `circuits/dtc.spice` | 16 gated cells with a parallel clear on the falling FREF, unused cells held off, 6-bit switched-load fine stage |
| snapshot | `circuits/snapshot.spice` | Arms on FREF_DLY, passes one CKVD2 edge (except in a narrow band at its missed-edge boundary at ss_hot, where it passes two) and cannot re-arm while FREF_DLY is high, START through a replica of the whole path |
| tdc | `circuits/tdc.spice` | 8-stage pseudo-differential vernier with StrongARM flip-flops, their tails precharged so that a conversion leaves no trace, whose set-reset latches hold THERM until the next snapped edge (`doc/tdc.rst`) |
| retimer | `circuits/retimer.spice` | CKR two CKVD2 periods after the snapped edge, PHV held for the CKR period with the latches' n side shut while CKVD2 is high, ring clocked only from the snapped edge until CKR has fallen, every flip-flop cleared while `en` is low |

`circuits/haisnap_analog.spice` connects them for the transistor run. Its
`en` enables the DCO and `ckr_en` the retimer. The loop runs the DCO at tail
code 8. Raise the tail code to 12 while the band search and the wake sequence
run, because with every bank bit on at ss_hot code 8 gives 0.77 V of swing
(start-up deck at code 8, run outside CI) and code 12 gives 0.85 V (CI), and wait at least 29 ns after `en` rises (start-up
bench, ss_hot, worse band end). Raise `ckr_en` once CKVD2 runs,
and lower it only on a FREF rising edge and no later than `en`, because the
retimer's clear ends a running CKR pulse at once. The logic samples THERM
directly on CKR.

The loop logic is synthesisable SystemVerilog under `rtl/`: the FCW
accumulator, the phase detector, DTC control with subtractive dither, the PI
loop filter, the lock detector and a CKR watchdog on FREF. The nominal gains
are Kp 256 and Ki 3, near 520 kHz and 1.2 dB of peaking with the measured fine
step. After the loop closes, the filter runs four updates on the P path alone
at 8 Kp with the integral held, then 8 updates at 8 Kp and 32 Ki, 12 at 4 Kp
and 8 Ki, and 12 at 2 Kp and 2 Ki. From update 12 to 8 updates past the
gear, a PHE jump of over 1.5 TDC steps that follows four jumps within one
step is a phase step and is taken out of PHR. Supply ripple at 5 MHz moves
PHE by up to three steps a cycle, with at most three calm jumps in a row,
so it is not taken for a step; under such ripple a real phase step is not
taken out either, and the loop pulls it in through both paths. A stage
change hands the P share over to the integral only
when its window held no jump over one step. The lock detector reads PHE through a
first-order smoothing with a pole at 1/16 of the reference rate, because
supply ripple at 5 MHz moves FREF_DLY through the DTC's supply sensitivity
and a locked loop then reads up to about three TDC steps of PHE either way.
Lock needs 32 cycles of smoothed PHE within two TDC steps and a phase drift
under 20 kHz at the DCO, counts only with the loop closed, and clears after 8
smoothed samples outside its window, on two drifting blocks in a row, or at
once on a slip or a lost CKR.
The logic counts FREF edges against CKR edges. A lost, extra or stopped CKR
moves PHR by the missed FCWs, holds the integral, centres fine_p, restarts the
gear and adds one to the `slips` count. The band search
with its phase load, LMS, the register block, the modes and the modulator are
not built yet, so the closed-loop runs start from preset registers. Until the
phase load exists, the loop locks only from a placed phase, as in both
closed-loop runs. Under 27 ps of 5 MHz reference ripple from the first cycle
(`tb/tb_acquire_ripple.sv`), 3 of 32 acquisitions lock only at cycle 217 to
248, because stage 0's wide integral follows the ripple and the nominal loop
takes about 200 cycles to bring it back (`signoff/pending`).

## Closed-loop runs

Both runs are plain ngspice decks, `benches/settle.sp` and
`benches/transistor.sp`, which you can rerun by hand in a folder that holds
their two input files. `scripts/closed_loop.py` is the signoff command of both
benches: at the corner it is given it runs the block benches that the run
needs at the run's 8 ps step, fits the lock codes, the stand-ins and the logic
presets from their figures, writes `loop.param` and `loop_presets.txt`, runs
the deck and judges the cycles. The logic joins both decks through d_cosim and
Verilator (`sim/`).

| Run | On transistors | Stand-ins | Start |
|---|---|---|---|
| Settling | DTC, snapshot, TDC, retimer | Verilog-A DCO (`behavioural/dco_va.va`), XSPICE divider and counter (`behavioural/standins.spice`) | fine_i 3 codes above the lock code, reference 20 ps ahead, 1.5 us |
| Transistor | every analog block and the coil | none | lock codes from `benches/lock_codes.sp`, DCO about 2 TDC steps late, ten cycles from acquisition |

Both runs hold `ckr_en` low until 1.5 ns, when CKVD2 runs, so the first CKR
comes on FREF edge 1. The logic acquires its phase on the sixth FREF edge. Each deck stops in the
FREF low phase of the cycle before, measures that cycle's START to CKVD2_S
interval and CKVD2 period, reads the DTC code of both cycles, and moves FREF
so that the acquiring cycle starts at the planted error. The settling run takes
the 8 ps step only in a window from 0.3 ns before each FREF edge to 3 ns after
it, and up to 40 ps elsewhere, where only CKVD2 moves. Its Verilog-A DCO puts
a time point 0.05 ps after each rising CKV crossing from 0.5 ns before each
window to its end, so the divider stand-in, which senses `ckv_p` alone, toggles
on the exact crossing. The counter stand-in is clocked by the divider's state,
and its outputs follow the count from 1 ns before each FREF rise to 6 ns after
it and hold otherwise, because only the retimer's PHV latches read them,
inside that window. The transistor deck sets `xtrtol=7`, since any XSPICE
device otherwise forces trtol to 1 and shortens the steps, and the
trapezoidal rule's frequency error would then differ from that of the deck
that fitted the lock codes. The reference is a sine clipped by a tanh to
40 ps edges, so that ngspice takes no breakpoint at its corners, and the
placement moves its phase through a DC source.

Each run simulates the block benches that fit it in its own folder, one
after another, so a command bench never runs more than one ngspice process,
and its `cpu_s` counts its own benches and deck.

`settle.locked` is 1 when every expected CKR cycle came, the lock pin is high
at the end, and over the last 32 cycles |PHE| stays within one TDC step and the
frequency error within 20 kHz. `transistor.locked` is 1 when the DCO starts
within 40 kHz of the channel on the lock codes, every cycle counts right, the
acquiring cycle was placed 1.5 to 3 TDC steps late, the first PHE lies within
one step of that lateness, the first correction has the right sign and |PHE|
falls over the ten cycles. The start frequency is the least-squares period of
the about 65 CKVD2 periods over which the logic holds the lock codes, before
the loop acts. The lateness is read on the logic's own PHE scale: the acquiring
cycle's START to CKVD2_S interval less the mean interval of the last four
cycles, plus their mean PHE, because the logic adds the DTC's dither back into
PHE and its zero therefore lies off the TDC bench's centre of the lock code.
The runs lock on code 4, in the middle of the TDC's range, because that code
is narrower than the mean step at every corner. On code 5, which is wider than
the mean step at every corner, the settling run at ff_cold wandered to 1.24
steps of PHE in lock (`signoff sim` of the settle bench outside CI, on the
present circuits with lock code 5).

The settling run's CPU follows its Newton iterations, which the stand-ins'
events, the window of 8 ps steps and the devices on transistors set
(`doc/attempts/settle_cpu.rst`). With the exact sensing, the one-input
divider sense, the counter clocked by the divider and 108 devices fewer in
the retimer and the TDC it needs 14 to 15% fewer iterations than before, and
both runs now stay inside their CPU budgets of 60 and 40 minutes a corner,
block benches included (table above). The settling run's time-out is 80
minutes of wall time and the transistor run's 60.

## Loop model

`model/` holds the loop model, a C++17 library with a command-line front end
(`build/model/haisnap_model`) that runs the Verilated loop logic against
event-driven models of the DCO, divider and counter, DTC, snapshot, TDC and
retimer. The command bench `model` (`scripts/model_fit.py`) fits its
parameters from the block benches at each corner, writes `model.param` and
runs it: 1 ms noise records on all 56 channels, the reference-to-DCO phase
transfer on all 56 channels, 10 mV of supply ripple at 5 MHz on all 56
channels and 2380 and 2500 MHz with the ripple at four phases when the loop
closes, and a channel change. `doc/model.rst` describes how it steps, how each parameter is
measured, and its limits. Its noise figures are estimates from simulated
sensitivities and device noise, never measured random jitter.

## Set-up and tests

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and
OSDI, OpenVAF, Verilator 5, Icarus Verilog 13, Yosys with read_slang, Python 3
and the `signoff` command. The project's sign-off is `signoff`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every check that failed is on `signoff/pending`.

Fit the model at tt and run it, the main job (about 15 minutes of CPU on one
ngspice thread, nearly all in the block benches; among its figures,
`settle_preset_us` is the channel change from 2402 to 2480 MHz and back):

    make channel

`settle_preset_us` places the DCO phase at the lock point in the acquiring
cycle, which stands in for the band search's phase load, not built yet.
Without that placement the loop does not acquire from the DCO phase as it
comes, because the TDC is saturated over most of the CKVD2 period, and the
model's change from 2402 to 2480 MHz does not settle.

Run the tests, which is what CI does (`signoff run signoff/haisnap.toml`
after the build and the project's own tests):

    make test

Other targets: `make check` runs the logic testbenches, the planted logic
bugs, the script tests, the model's tests and the planted model bugs, `make settle` the settling run at
tt (about 42 minutes of CPU), `make transistor` the transistor run at tt,
`make open-loop` the settling run with the P and I paths held (it fails
unless locked = 0), `make time-slices` times 100 ns of both runs at every
corner, `make run-accuracy` compares both runs with 1 ps runs on the same
parameter files (`doc/run_accuracy.rst`), `make tdc-mismatch` and
`make dtc-mismatch` run 30 mismatch samples of the TDC and DTC benches at
every corner (not run yet), `make crossings` runs the block benches at the
corner crossings of `sim/crossings.toml` (`doc/crossings.rst`), and
`make loop-behavioural` closes the loop on behavioural blocks at tt.
`make run-accuracy` ran once before the staged gear and the clipped-sine
reference. `make open-loop` and `make loop-behavioural` were not run again
after the changes recorded in `doc/design_review.rst` (review of the closed
loop at the corners), and the latter still uses the earlier retimer stand-in
with TDC_Q.

A failed case of the project's own tests that stands quoted as
`"part: case"` in `signoff/pending` is a listed miss: `make check` prints it
and does not fail on it, and fails when a listed case passes again, so that
it leaves the list.

### Plots

The figures in `doc/` are made outside CI with
`make plots PLOT_PYTHON=VENV/bin/python`. PLOT_PYTHON must be a Python with
matplotlib, which you can install in a venv of your own
(`python3 -m venv VENV && VENV/bin/pip install matplotlib`). Run
`make settle` and `make channel` first, because the lock plot reads the
settling run in `build/loop/settle` and the noise plot uses the model's tt
parameters. The target runs `benches/dco_tuning.sp` through `sim/plots.toml`
at every coarse and medium code at tt (about 50 minutes of one core) and at
the band edges alone at ss_hot and ff_cold.

| Figure | Content | Source |
|---|---|---|
| `doc/tuning_tt.png` | DCO frequency against medium code, one curve per coarse code, fine codes 64 and tail 8, tt | schematic, dco_tuning bench on the DCO of commit b1754eb |
| `doc/tuning_corners.png` | Band edges and the fine ranges at coarse and medium 16, at each corner, against 2.380 to 2.500 GHz | schematic, the same |
| `doc/lock_tt.png` | DCO frequency error and PHE of the settling run at tt, with acquisition and lock marked | settling run of the CI run of commit b1754eb |
| `doc/phase_noise_tt.png` | Phase noise at 2440 MHz, total and by source, 10 ms record | model estimate, on the tt fit of the same CI run |

