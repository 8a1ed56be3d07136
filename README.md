# haisnap

haisnap is a fractional-N all-digital PLL for the 2.4 GHz radio of a Bluetooth
Low Energy and IEEE 802.15.4 sensor node, as hard IP on IHP SG13G2. It
synthesises 2.380 to 2.500 GHz from a 48 MHz reference at 1.2 V. An LC DCO with
binary capacitor banks is divided by two to CKVD2, a DTC delays the reference by
the accumulated fractional phase, and a snapshot circuit passes the next CKVD2
edge to a short vernier TDC. The loop logic runs on CKR, the snapped edge
retimed two CKVD2 periods later.

```
 FREF ─► DTC ─► FREF_DLY ─┬─► SNAPSHOT ─► CKVD2_S ─┬─► TDC stop        TDC ─► THERM[7:0]
        ▲ dtc codes       └─► replica path ─► START ┼─► TDC start
        │                          ▲ CKVD2          └─► RETIMER ─► CKR, TDC_Q[7:0], PHV[5:0]
        │     coil ═ DCO ═► BUFFER ─► CKV_P/N ─► DIVIDER ─► CKVD2 ─► PHASE COUNTER ─► CNT[5:0]
        │        ▲ bank and tail codes
        └────────┴──── LOGIC: loop on CKR
```

## Results

No figure has been signed off yet. The open rows are listed in
`signoff/pending`, which CI prints.

## Set-up and tests

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and
OSDI, OpenVAF, Verilator 5, Icarus Verilog 13, Yosys and the `signoff` command.
The project's sign-off is `signoff`. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
check that failed is on `signoff/pending`.

Run the tests, which is what CI does:

    make test
