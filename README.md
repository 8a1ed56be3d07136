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

RESULTS_TABLE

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
| phase_counter | `circuits/phase_counter.spice` | 6-bit TSPC ripple counter of CKVD2 edges |
| dtc | `circuits/dtc.spice` | 16 gated cells with a parallel clear on the falling FREF, unused cells held off, 6-bit switched-load fine stage |
| snapshot | `circuits/snapshot.spice` | Arms on FREF_DLY, passes one CKVD2 edge and cannot re-arm while FREF_DLY is high, START through a replica of the whole path |
| tdc | `circuits/tdc.spice` | 8-stage pseudo-differential vernier with StrongARM flip-flops |
| retimer | `circuits/retimer.spice` | CKR two CKVD2 periods after the snapped edge, PHV and TDC_Q held for the CKR period, ring clocked only from the snapped edge until CKR has fallen |

`circuits/haisnap_analog.spice` connects them for the transistor run.

The loop logic is synthesisable SystemVerilog under `rtl/`: the FCW
accumulator, the phase detector, DTC control with subtractive dither, the PI
loop filter, the lock detector and a CKR watchdog on FREF. The nominal gains
are Kp 256 and Ki 3, near 520 kHz and 1.2 dB of peaking with the measured fine
step. After the loop closes, the filter runs 28 cycles at 4 Kp and 8 Ki and 8
cycles at 2 Kp and 2 Ki, moving the mean P share of the last 8 cycles into the
integral at each step and realigning PHR at the last. Lock needs 32 cycles
within two TDC steps and a phase drift under 20 kHz at the DCO. The band search,
LMS, the register block, the modes and the modulator are not built yet, so the
closed-loop runs start from preset registers.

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
| Transistor | every analog block and the coil | none | lock codes from the `dco` bench, DCO 2.5 TDC steps late, ten cycles from acquisition |

The logic acquires its phase on the sixth FREF edge. Each deck stops in the
FREF low phase of the cycle before, measures that cycle's START to CKVD2_S
interval and CKVD2 period, reads the DTC code of both cycles, and moves FREF
so that the acquiring cycle starts at the planted error. The settling run takes
the 8 ps step only in a window from 0.3 ns before each FREF edge to 3 ns after
it, and up to 40 ps elsewhere, where only CKVD2 moves.

`settle.locked` is 1 when every expected CKR cycle came, the lock pin is high
at the end, and over the last 32 cycles |PHE| stays within one TDC step and the
frequency error within 20 kHz. `transistor.locked` is 1 when the DCO starts
within 40 kHz of the channel on the lock codes, every cycle counts right, the
first PHE lies within one step of the planted 2.5 steps, the first correction
has the right sign and |PHE| falls over the ten cycles.

CPU_TABLE

## Set-up and tests

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and
OSDI, OpenVAF, Verilator 5, Icarus Verilog 13, Yosys with read_slang, Python 3
and the `signoff` command. The project's sign-off is `signoff`. The last line
of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every check that failed is on `signoff/pending`.

Run the typical settling run, the main job (about an hour and a half of one
core):

    make settle

Run the tests, which is what CI does (`signoff run signoff/haisnap.toml`
after the build and the project's own tests):

    make test

Other targets: `make check` runs the logic testbenches and the script tests,
`make transistor` the transistor run at tt, `make open-loop` the settling run
with the P and I paths held (it fails unless locked = 0), `make time-slices`
times 100 ns of both runs at every corner, `make run-accuracy` compares both
runs with 1 ps runs, and `make loop-behavioural` closes the loop on behavioural
blocks at tt.
