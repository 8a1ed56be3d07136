DTC delay, range and linearity

.options method=trap noopiter
.param period=20.8333n

* supplies, the DTC on its own for power
Vsupply vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}

* kit inverter for drivers and loads
.subckt bench_inv vdd vss in out
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt bench_inv2 vdd vss in out
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=4.76u ps=5.36u
.ends

* FREF at 48 MHz through a two-inverter driver
Vfref fref_src 0 pulse(0 {vdd} 50p 50p 50p {period/2-50p} {period})
Xfref1 vdd 0 fref_src fref_b bench_inv
Xfref2 vdd 0 fref_b fref bench_inv2
Cfref fref 0 2f  $ wire

* code bits, each a level through a kit inverter, so a source at 0 sets the bit
Vsel15 sel15_b 0 {vdd}
Vsel14 sel14_b 0 {vdd}
Vsel13 sel13_b 0 {vdd}
Vsel12 sel12_b 0 {vdd}
Vsel11 sel11_b 0 {vdd}
Vsel10 sel10_b 0 {vdd}
Vsel9 sel9_b 0 {vdd}
Vsel8 sel8_b 0 {vdd}
Vsel7 sel7_b 0 {vdd}
Vsel6 sel6_b 0 {vdd}
Vsel5 sel5_b 0 {vdd}
Vsel4 sel4_b 0 {vdd}
Vsel3 sel3_b 0 {vdd}
Vsel2 sel2_b 0 {vdd}
Vsel1 sel1_b 0 {vdd}
Vsel0 sel0_b 0 0
Vfine5 fine5_b 0 {vdd}
Vfine4 fine4_b 0 {vdd}
Vfine3 fine3_b 0 {vdd}
Vfine2 fine2_b 0 {vdd}
Vfine1 fine1_b 0 {vdd}
Vfine0 fine0_b 0 {vdd}
Xsel15 vdd 0 sel15_b sel15 bench_inv
Xsel14 vdd 0 sel14_b sel14 bench_inv
Xsel13 vdd 0 sel13_b sel13 bench_inv
Xsel12 vdd 0 sel12_b sel12 bench_inv
Xsel11 vdd 0 sel11_b sel11 bench_inv
Xsel10 vdd 0 sel10_b sel10 bench_inv
Xsel9 vdd 0 sel9_b sel9 bench_inv
Xsel8 vdd 0 sel8_b sel8 bench_inv
Xsel7 vdd 0 sel7_b sel7 bench_inv
Xsel6 vdd 0 sel6_b sel6 bench_inv
Xsel5 vdd 0 sel5_b sel5 bench_inv
Xsel4 vdd 0 sel4_b sel4 bench_inv
Xsel3 vdd 0 sel3_b sel3 bench_inv
Xsel2 vdd 0 sel2_b sel2 bench_inv
Xsel1 vdd 0 sel1_b sel1 bench_inv
Xsel0 vdd 0 sel0_b sel0 bench_inv
Xfine5 vdd 0 fine5_b fine5 bench_inv
Xfine4 vdd 0 fine4_b fine4 bench_inv
Xfine3 vdd 0 fine3_b fine3 bench_inv
Xfine2 vdd 0 fine2_b fine2 bench_inv
Xfine1 vdd 0 fine1_b fine1 bench_inv
Xfine0 vdd 0 fine0_b fine0 bench_inv

Xdtc vdd_dtc 0 fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 fref_dly dtc

* replica of the snapshot's arming flip-flop and START path inputs
Xarm vdd 0 fref_dly arm_clk bench_inv2
Xstart vdd 0 fref_dly start_clk bench_inv2
Carm arm_clk 0 2f  $ wire
Cstart start_clk 0 2f  $ wire
Cfref_dly fref_dly 0 5f  $ wire to the snapshot

.control
let vsup = @vsupply[dc]
let half = vsup/2
let failed = 0
set results = $curplot

* code points: every coarse step at fine 0 (0 to 15), fine 1 and every third
* code to 63 at n = 1 (16 to 37), fine 32 and 63 at n = 16 (38, 39), fine 63
* at n = 8 (40), and fine 32 at n = 8 over a whole FREF period, for power (41)
let count = 42
let code_n = vector(count)*0
let code_f = vector(count)*0
let delay = vector(count)*0
let power = 0

* run lengths start generous and follow the delays found so far
let start_guess = 0.3n
let offset_guess = 1.5n
let cell_guess = 0.2n
let lsb_guess = 5p

let point = 0
while point < count
  let n = 1
  let f = 0
  if point < 16
    let n = point + 1
  end
  if point = 16
    let f = 1
  end
  if point > 16 and point < 38
    let f = 3*(point - 16)
  end
  if point = 38 or point = 39
    let n = 16
    let f = 32 + 31*(point = 39)
  end
  if point >= 40
    let n = 8
    let f = 63 - 31*(point = 41)
  end
  let code_n[point] = n
  let code_f[point] = f

  * set the thermometer and fine codes
  let bit = 0
  while bit < 16
    let level = vsup*(bit >= n)
    alter vsel$&bit dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit < 6
    let level = vsup*(1 - floor(f/2^bit) + 2*floor(f/2^(bit+1)))
    alter vfine$&bit dc = $&level
    let bit = bit + 1
  end

  * run past the first FREF edge, or one whole period for power
  let stop = start_guess + 1.06*(offset_guess + (n - 1)*cell_guess + f*lsb_guess) + 40p
  if point = 41
    let stop = 20.9n
  end
  tran 4p $&stop 0 4p
  set run = $curplot
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(fref)=$&half rise=1 > /dev/null
  meas tran t_out when v(fref_dly)=$&half rise=1 > /dev/null
  if t_in < 0 or t_out < 0
    echo "error: no fref_dly edge at n = $&n, fine = $&f"
    let failed = 1
  end
  let edge_delay = t_out - t_in
  if point = 41
    meas tran supply_current avg i(vdtc) from=0 to=20.8333n > /dev/null
    let power = -supply_current*vsup
  end
  echo "code n $&n fine $&f delay $&edge_delay"
  setplot $results
  let delay[point] = {$run}.edge_delay
  let power = {$run}.power
  if point = 0
    let start_guess = {$run}.t_in
    let offset_guess = delay[0]
  end
  if point = 1
    let cell_guess = delay[1] - delay[0]
  end
  if point = 16
    let lsb_guess = delay[16] - delay[0]
  end
  destroy $run
  let point = point + 1
end

* figures in ps, with K and R taken from the end points of each range
if failed = 0
  let delay = delay*1e12
  let offset_ps = delay[0]
  let cell_ps = (delay[15] - delay[0])/15
  let lsb_ps = (delay[37] - delay[0] + delay[40] - delay[7] + delay[39] - delay[15])/(3*63)
  let fine_range_cells = 63*lsb_ps/cell_ps
  let range_ps = delay[39] - delay[0]
  let residue = delay - offset_ps - (code_n - 1)*cell_ps - code_f*lsb_ps
  let inl_ps = (vecmax(residue) - vecmin(residue))/2
  let power_uw = power*1e6
  echo "range_ps = $&range_ps"
  echo "cell_ps = $&cell_ps"
  echo "lsb_ps = $&lsb_ps"
  echo "fine_range_cells = $&fine_range_cells"
  echo "inl_ps = $&inl_ps"
  echo "offset_ps = $&offset_ps"
  echo "power_uw = $&power_uw"
  echo "max_step_ps = 4"
end
.endc
.end
