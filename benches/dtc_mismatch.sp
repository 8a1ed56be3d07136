DTC cell and fine-bit delays in one run, for mismatch samples

* One transient steps the code once a FREF cycle, while FREF is low, as the
* loop does. Cycle 0 warms up at one cell, cycles 1 to 16 run 1 to 16 cells
* at fine 0, cycles 17 to 22 run 16 cells with each fine bit alone, and
* cycles 23 to 25 run fine 63, 42 and 21 to check that the bits add.
*
* FREF runs at 200 MHz with a 2.9 ns high phase, which still holds the
* longest delay at ss_hot (2.41 ns), so that a sample costs one short run
* instead of a run a code. At tt one cell at fine 0 and sixteen cells at
* fine 63 read within 0.01 ps of the dtc bench at 48 MHz.

* the chain's operating point converges by gmin stepping, not a first Newton try
.options method=trap noopiter
.param period = 5n
.param high = 2.9n
.param settle = 1n
.csparam period = {period}
.csparam high = {high}
.param max_step = 8p
.csparam max_step = {max_step}

Vsupply vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}

* kit inverters for the FREF driver
.subckt bench_inv vdd vss in out
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt bench_inv2 vdd vss in out
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

* FREF through a two-inverter driver
Vfref fref_src 0 pulse(0 {vdd} 50p 50p 50p {high - 50p} {period})
Xfref1 vdd 0 fref_src fref_b bench_inv
Xfref2 vdd 0 fref_b fref bench_inv2
Cfref fref 0 2f

* Code bits through 2 kohm. Each changes 1 ns before the FREF rise that
* it serves, while FREF is low.
Vsel15 sel15_drive 0 pwl(0 0 {16*period - settle} 0 {16*period - settle + 50p} {vdd})
Vsel14 sel14_drive 0 pwl(0 0 {15*period - settle} 0 {15*period - settle + 50p} {vdd})
Vsel13 sel13_drive 0 pwl(0 0 {14*period - settle} 0 {14*period - settle + 50p} {vdd})
Vsel12 sel12_drive 0 pwl(0 0 {13*period - settle} 0 {13*period - settle + 50p} {vdd})
Vsel11 sel11_drive 0 pwl(0 0 {12*period - settle} 0 {12*period - settle + 50p} {vdd})
Vsel10 sel10_drive 0 pwl(0 0 {11*period - settle} 0 {11*period - settle + 50p} {vdd})
Vsel9 sel9_drive 0 pwl(0 0 {10*period - settle} 0 {10*period - settle + 50p} {vdd})
Vsel8 sel8_drive 0 pwl(0 0 {9*period - settle} 0 {9*period - settle + 50p} {vdd})
Vsel7 sel7_drive 0 pwl(0 0 {8*period - settle} 0 {8*period - settle + 50p} {vdd})
Vsel6 sel6_drive 0 pwl(0 0 {7*period - settle} 0 {7*period - settle + 50p} {vdd})
Vsel5 sel5_drive 0 pwl(0 0 {6*period - settle} 0 {6*period - settle + 50p} {vdd})
Vsel4 sel4_drive 0 pwl(0 0 {5*period - settle} 0 {5*period - settle + 50p} {vdd})
Vsel3 sel3_drive 0 pwl(0 0 {4*period - settle} 0 {4*period - settle + 50p} {vdd})
Vsel2 sel2_drive 0 pwl(0 0 {3*period - settle} 0 {3*period - settle + 50p} {vdd})
Vsel1 sel1_drive 0 pwl(0 0 {2*period - settle} 0 {2*period - settle + 50p} {vdd})
Vsel0 sel0_drive 0 {vdd}
Vfine5 fine5_drive 0 pwl(0 0
+ {22*period - settle} 0 {22*period - settle + 50p} {vdd}
+ {25*period - settle} {vdd} {25*period - settle + 50p} 0)
Vfine4 fine4_drive 0 pwl(0 0
+ {21*period - settle} 0 {21*period - settle + 50p} {vdd}
+ {22*period - settle} {vdd} {22*period - settle + 50p} 0
+ {23*period - settle} 0 {23*period - settle + 50p} {vdd}
+ {24*period - settle} {vdd} {24*period - settle + 50p} 0
+ {25*period - settle} 0 {25*period - settle + 50p} {vdd})
Vfine3 fine3_drive 0 pwl(0 0
+ {20*period - settle} 0 {20*period - settle + 50p} {vdd}
+ {21*period - settle} {vdd} {21*period - settle + 50p} 0
+ {23*period - settle} 0 {23*period - settle + 50p} {vdd}
+ {25*period - settle} {vdd} {25*period - settle + 50p} 0)
Vfine2 fine2_drive 0 pwl(0 0
+ {19*period - settle} 0 {19*period - settle + 50p} {vdd}
+ {20*period - settle} {vdd} {20*period - settle + 50p} 0
+ {23*period - settle} 0 {23*period - settle + 50p} {vdd}
+ {24*period - settle} {vdd} {24*period - settle + 50p} 0
+ {25*period - settle} 0 {25*period - settle + 50p} {vdd})
Vfine1 fine1_drive 0 pwl(0 0
+ {18*period - settle} 0 {18*period - settle + 50p} {vdd}
+ {19*period - settle} {vdd} {19*period - settle + 50p} 0
+ {23*period - settle} 0 {23*period - settle + 50p} {vdd}
+ {25*period - settle} {vdd} {25*period - settle + 50p} 0)
Vfine0 fine0_drive 0 pwl(0 0
+ {17*period - settle} 0 {17*period - settle + 50p} {vdd}
+ {18*period - settle} {vdd} {18*period - settle + 50p} 0
+ {23*period - settle} 0 {23*period - settle + 50p} {vdd}
+ {24*period - settle} {vdd} {24*period - settle + 50p} 0
+ {25*period - settle} 0 {25*period - settle + 50p} {vdd})
Rsel15 sel15_drive sel15 2k
Rsel14 sel14_drive sel14 2k
Rsel13 sel13_drive sel13 2k
Rsel12 sel12_drive sel12 2k
Rsel11 sel11_drive sel11 2k
Rsel10 sel10_drive sel10 2k
Rsel9 sel9_drive sel9 2k
Rsel8 sel8_drive sel8 2k
Rsel7 sel7_drive sel7 2k
Rsel6 sel6_drive sel6 2k
Rsel5 sel5_drive sel5 2k
Rsel4 sel4_drive sel4 2k
Rsel3 sel3_drive sel3 2k
Rsel2 sel2_drive sel2 2k
Rsel1 sel1_drive sel1 2k
Rsel0 sel0_drive sel0 2k
Rfine5 fine5_drive fine5 2k
Rfine4 fine4_drive fine4 2k
Rfine3 fine3_drive fine3 2k
Rfine2 fine2_drive fine2 2k
Rfine1 fine1_drive fine1 2k
Rfine0 fine0_drive fine0 2k

Xdtc vdd_dtc 0 fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 fref_dly dtc

* snapshot on FREF_DLY, CKVD2 held low
Vckvd2 ckvd2_rest 0 0
Rckvd2 ckvd2_rest ckvd2 2k
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Cfref_dly fref_dly 0 5f

.control
set noaskquit
let cycles = 26
let stop_time = 50p + (cycles - 1) * period + high + 100p
echo running $&cycles FREF cycles
tran $&max_step $&stop_time 0 $&max_step
let points = length(time)
let max_step_ps = vecmax(time[1, points - 1] - time[0, points - 2]) * 1e12
let half = v(vdd)[0] / 2

* count the FREF_DLY edges, one a cycle
let above = v(fref_dly) gt half
let rising = (above[1, points - 1] - above[0, points - 2]) gt 0
let edges = floor(mean(rising) * (points - 1) + 0.5)
if edges ne cycles
  echo "error: $&edges FREF_DLY edges in $&cycles cycles"
  quit 1
end

* time each cycle from the FREF rise to the FREF_DLY rise
let delay = vector(cycles) * 0
let c = 1
while c < cycles
  let edge = c + 1
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(fref)=$&half rise=$&edge > /dev/null
  meas tran t_out when v(fref_dly)=$&half rise=$&edge > /dev/null
  if t_in < 0 or t_out < 0
    echo "error: edge $&edge of FREF or FREF_DLY not found"
    quit 1
  end
  if t_out < t_in or t_out > t_in + high
    echo "error: FREF_DLY edge $&edge outside its FREF high phase"
    quit 1
  end
  let delay[c] = (t_out - t_in) * 1e12
  let shown = delay[c]
  echo cycle $&c delay $&shown ps
  let c = c + 1
end

* cells and fine bits
let coarse = delay[1, 16]
let cells = coarse[1, 15] - coarse[0, 14]
let bits = delay[17, 22] - delay[16]
let offset_ps = delay[1]
let fine63 = delay[23] - delay[16]
let fine42 = delay[24] - delay[16]
let fine21 = delay[25] - delay[16]
let miss63 = fine63 - bits[0] - bits[1] - bits[2] - bits[3] - bits[4] - bits[5]
let miss42 = fine42 - bits[1] - bits[3] - bits[5]
let miss21 = fine21 - bits[0] - bits[2] - bits[4]
let additivity_ps = abs(miss63)
if abs(miss42) > additivity_ps
  let additivity_ps = abs(miss42)
end
if abs(miss21) > additivity_ps
  let additivity_ps = abs(miss21)
end

* The bits do not quite add, because the delay bends with the total load.
* A term in the square of the fine code, fitted to codes 21, 42 and 63,
* takes that up.
let bend = (miss21 * 21^2 + miss42 * 42^2 + miss63 * 63^2) / (21^4 + 42^4 + 63^4)
let bend_error_ps = abs(miss63 - bend * 63^2)
if abs(miss42 - bend * 42^2) > bend_error_ps
  let bend_error_ps = abs(miss42 - bend * 42^2)
end
if abs(miss21 - bend * 21^2) > bend_error_ps
  let bend_error_ps = abs(miss21 - bend * 21^2)
end

* Fit offset, cell and LSB over all 16 x 64 codes, with the fine table
* built from the bits and the bend. On a full grid the fit splits into a line through the
* 16 coarse delays and one through the 64 fine delays, and the worst
* residual is the sum of the two worst of the same sign.
let u = vector(16)
let du = u - mean(u)
let dy = coarse - mean(coarse)
let cell_ps = mean(du * dy) / mean(du * du)
let coarse_residue = dy - cell_ps * du
let f = vector(64)
let table = f * 0
let bit = 0
while bit < 6
  let table = table + bits[bit] * ((floor(f / 2^bit) - 2 * floor(f / 2^(bit + 1))) eq 1)
  let bit = bit + 1
end
let table = table + bend * f * f
let df = f - mean(f)
let dt = table - mean(table)
let lsb_ps = mean(df * dt) / mean(df * df)
let fine_residue = dt - lsb_ps * df
let inl_high = vecmax(coarse_residue) + vecmax(fine_residue)
let inl_low = vecmin(coarse_residue) + vecmin(fine_residue)
let inl_ps = abs(inl_high)
if abs(inl_low) > inl_ps
  let inl_ps = abs(inl_low)
end
let inl_coarse_ps = vecmax(abs(coarse_residue))
let inl_fine_ps = vecmax(abs(fine_residue))
let cell_mean = mean(cells)
let cell_spread_ps = sqrt(mean((cells - cell_mean) * (cells - cell_mean)) * 15 / 14)
let fine_range_cells = table[63] / cell_ps

echo "offset_ps = $&offset_ps"
echo "cell_ps = $&cell_ps"
echo "lsb_ps = $&lsb_ps"
echo "inl_ps = $&inl_ps"
echo "inl_coarse_ps = $&inl_coarse_ps"
echo "inl_fine_ps = $&inl_fine_ps"
echo "cell_spread_ps = $&cell_spread_ps"
echo "fine_range_cells = $&fine_range_cells"
echo "additivity_ps = $&additivity_ps"
echo "bend_error_ps = $&bend_error_ps"
echo "max_step_ps = $&max_step_ps"
let k = 0
while k < 15
  let value = cells[k]
  set name = "cell$&k"
  echo "{$name}_ps = $&value"
  let k = k + 1
end
let k = 0
while k < 6
  let value = bits[k]
  set name = "fine_bit$&k"
  echo "{$name}_ps = $&value"
  let k = k + 1
end
.endc
.end
