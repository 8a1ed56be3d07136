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
        │                          ▲ CKVD2          └─► RETIMER ─► CKR, TDC_Q[7:0], PHV[5:0]
        │     coil ═ DCO ═► BUFFER ─► CKV_P/N ─► DIVIDER ─► CKVD2 ─► PHASE COUNTER ─► CNT[5:0]
        │        ▲ bank and tail codes
        └────────┴──── LOGIC: loop on CKR
```

## Results

The block rows below come from `signoff run signoff/haisnap.toml` on the
schematics (no block is drawn yet), at tt, ss_hot and ff_cold. Every one of
them is met. The loop rows (jitter, spurs, settling, bandwidth, supply jitter)
need the loop model, which is not built yet, and the lock rows need the
closed-loop runs, which CI does not run yet, so they stand in
`signoff/pending` with their reasons.

| Figure | Limit | Worst | Corner | Range over corners | Source |
|---|---|---|---|---|---|
| Lowest DCO frequency (dco bench) | at most 2.38 GHz | 2.2782 GHz | ff_cold | 2.1007 to 2.2782 | schematic |
| Highest DCO frequency (dco bench) | at least 2.5 GHz | 2.6553 GHz | ss_hot | 2.6553 to 2.8269 | schematic |
| Coverage of 2.380 to 2.500 GHz (dco bench) | at least 100 % | 100 % | tt | 100 to 100 | schematic |
| Least medium-band overlap (dco bench) | at least 30 % | 38.551 % | ss_hot | 38.551 to 44.36 | schematic |
| Divider and counter exact up to (divider bench) | at least 2.9 GHz | 2.9 GHz | ss_hot | 2.9 to 4 | schematic |
| DTC range (dtc bench) | at least 840 ps | 892.7 ps | ff_cold | 892.7 to 1673 | schematic |
| Largest TDC step (tdc bench) | at most 15 ps | 12.02 ps | ss_hot | 7.002 to 12.02 | schematic |
| Shortest CKR pulse (retimer bench) | at least 3361 ps | 4149.8 ps | ff_cold | 4149.8 to 4197 | schematic |
| PHV and TDC_Q setup to CKR (retimer bench) | at least 200 ps | 1254.8 ps | ff_cold | 1254.8 to 1371.3 | schematic |
| fine_p step ratio over fine_i (dco bench) | at most 1.1  | 1.0029  | ff_cold | 1.0027 to 1.0029 | schematic |
| fine_i step ratio (dco bench) | at most 1.1  | 1.0644  | ff_cold | 1.0592 to 1.0644 | schematic |

The loop on behavioural blocks (`make loop-behavioural`: Verilog-A DCO and
DTC, XSPICE divider, counter, snapshot, TDC and retimer, the Verilated logic)
locks at tt, ss_hot and ff_cold with the tt stand-in figures, with a worst
|PHE| of 0.80 TDC step over the last 32 cycles, and gives locked = 0 with the
loop open. These are behavioural figures, not schematic ones.

## Blocks

Each analog block is one hand-written SPICE subcircuit under `circuits/`, on
the kit's sg13_lv devices, cap_cmim and rppd, with estimated wire loads. None is
drawn yet.

| Block | File | Design |
|---|---|---|
| dco | `circuits/dco.spice` | Complementary cross-coupled core, 4-bit rppd tail, binary cap_cmim banks: coarse 5 bits, medium 5 bits, fine_i and fine_p 7 bits each on their own series nodes |
| coil | `circuits/coil.spice` | Pi model of a 4 nH differential coil, Q 10 at 2.44 GHz (not a signed-off cell) |
| dco_buffer | `circuits/dco_buffer.spice` | DC-coupled inverters on each tank side |
| divider | `circuits/divider.spice` | Transmission-gate dynamic master-slave divider by two |
| phase_counter | `circuits/phase_counter.spice` | 6-bit TSPC counter of CKVD2 edges |
| dtc | `circuits/dtc.spice` | 16 gated two-inverter cells, 6-bit switched-load fine stage |
| snapshot | `circuits/snapshot.spice` | Arms on FREF_DLY, passes one CKVD2 edge, START through a replica of the whole path |
| tdc | `circuits/tdc.spice` | 8-stage pseudo-differential vernier with StrongARM flip-flops |
| retimer | `circuits/retimer.spice` | CKR two CKVD2 periods after the snapped edge, PHV and TDC_Q held for the CKR period |

`circuits/haisnap_analog.spice` connects them for the transistor run.

The loop logic is synthesisable SystemVerilog under `rtl/`: the FCW
accumulator, the phase detector, DTC control with subtractive dither, the PI
loop filter with its acquisition gear, the lock detector and a CKR watchdog on
FREF. The band search, LMS, the register block, the modes and the modulator are
not built yet, so the closed-loop runs start from preset registers.

## Closed-loop runs

`scripts/closed_loop.py` is the command for both closed-loop runs. At the
corner it is given it runs the `dco`, `divider`, `dtc` and `tdc` benches, fits
the stand-ins and the presets from their figures, places the reference with a
short run to the acquiring CKR edge, and then runs the loop. The settling run
keeps the DTC, snapshot, TDC and retimer on transistors, with the Verilog-A DCO
(`behavioural/dco_va.va`) and the XSPICE divider and counter
(`behavioural/standins.spice`). The transistor run has every analog block on
transistors with the coil. The logic joins both through d_cosim and Verilator
(`sim/`).

Both runs are too slow for CI with the present blocks, because the PSP model
costs about 13 ms of CPU for each iteration with about 1000 devices, and the
4 ps step that the DCO bench fixes gives about 375,000 time points in 1.5 us.
They run as make targets. The CPU times below were measured at tt on this
machine with other simulations running beside them. ss_hot and ff_cold have not
been timed yet.

| Run | Part | Simulated | CPU at tt |
|---|---|---|---|
| Settling run | first 20 ns | 20 ns | 113 to 134 s |
| Transistor run | reference placement | 165 ns | 1707 s |
| Transistor run | 100 ns slice | 100 ns | 1127 s |

No whole settling or transistor run has been recorded yet.

## Set-up and tests

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and
OSDI, OpenVAF, Verilator 5, Icarus Verilog 13, Yosys with read_slang, Python 3
and the `signoff` command. The project's sign-off is `signoff`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every check that failed is on `signoff/pending`.

Run the typical settling run, the main job:

    make settle

Run the tests, which is what CI does (`signoff run signoff/haisnap.toml`
after the build and the project's own tests):

    make test

Other targets: `make check` runs the logic testbenches and the script tests,
`make transistor` the transistor run at tt, `make open-loop` the settling run
with the P and I paths held, `make time-slices` times 100 ns of both runs at
every corner, and `make loop-behavioural` closes the loop on behavioural
blocks.
