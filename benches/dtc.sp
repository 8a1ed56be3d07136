DTC delay, range and linearity

* The operating point of the long chain converges quickly by gmin stepping and
* slowly after a failed first Newton try, so that try is skipped.
.options method=trap noopiter
.param period=20.8333n

* maximum time step, the closed-loop runs' own (their script rewrites it)
.param max_step = 8p
.csparam max_step = {max_step}

* supplies, the DTC on its own for power and supply sensitivity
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

* FREF at 48 MHz through a two-inverter driver
Vfref fref_src 0 pulse(0 {vdd} 50p 50p 50p {period/2-50p} {period})
Xfref1 vdd 0 fref_src fref_b bench_inv
Xfref2 vdd 0 fref_b fref bench_inv2
Cfref fref 0 2f  $ wire

* code bits, static levels through 2 kohm, set by the control block
Vsel15 sel15_drive 0 0
Vsel14 sel14_drive 0 0
Vsel13 sel13_drive 0 0
Vsel12 sel12_drive 0 0
Vsel11 sel11_drive 0 0
Vsel10 sel10_drive 0 0
Vsel9 sel9_drive 0 0
Vsel8 sel8_drive 0 0
Vsel7 sel7_drive 0 0
Vsel6 sel6_drive 0 0
Vsel5 sel5_drive 0 0
Vsel4 sel4_drive 0 0
Vsel3 sel3_drive 0 0
Vsel2 sel2_drive 0 0
Vsel1 sel1_drive 0 0
Vsel0 sel0_drive 0 {vdd}
Vfine5 fine5_drive 0 0
Vfine4 fine4_drive 0 0
Vfine3 fine3_drive 0 0
Vfine2 fine2_drive 0 0
Vfine1 fine1_drive 0 0
Vfine0 fine0_drive 0 0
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

* snapshot on FREF_DLY
* CKVD2 is held low, because only the arming flip-flop's clock input loads
* FREF_DLY and a running CKVD2 would multiply the time points.
Vckvd2 ckvd2_rest 0 0
Rckvd2 ckvd2_rest ckvd2 2k
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Cfref_dly fref_dly 0 5f  $ wire to the snapshot

.control
let vsup = @vsupply[dc]
let half = vsup/2
let period = 20.8333n
let failed = 0
set results = $curplot

* Pick the codes. Every coarse code appears once, each fine bit alone and
* each fine bit missing alone, and n and fine are shuffled so that the fit
* can tell the cell from the LSB. The last two repeat the mid code at 10 mV
* above and below the DTC supply. Points 0 and 1 come first because they
* set the run lengths of the others.
compose code_n values 1 16 2 3 4 5 6 7 8 9 10 11 12 13 14 15 8 8
compose code_f values 0 63 62 1 61 2 59 4 42 55 8 47 16 31 32 21 42 42
let count = length(code_n)
let nominal = 16
let delay = vector(count)*0
let power = 0
let largest_step = 0
let short_delay = 0
let long_delay = 0

* Run two FREF cycles a code from the operating point and keep the delay of
* the second edge, so the first cycle's clear is part of what is timed. A
* run stops once the second edge has passed the whole chain plus a margin.
* The rest of the second cycle repeats the first, which is checked whole.
let point = 0
while point lt count
  let n = code_n[point]
  let f = code_f[point]
  let offset_mv = 10*((point eq 16) - (point eq 17))
  let supply = vsup + offset_mv*1m

  * set the thermometer and fine codes and the DTC supply
  let bit = 0
  while bit lt 16
    let level = vsup*(bit lt n)
    alter vsel$&bit dc = $&level
    let bit = bit + 1
  end
  let bit = 0
  while bit lt 6
    let level = vsup*(floor(f/2^bit) - 2*floor(f/2^(bit+1)))
    alter vfine$&bit dc = $&level
    let bit = bit + 1
  end
  alter vdtc dc = $&supply

  * run length from the two end codes, generous until both are known
  let second_rise = 50p + period
  let expected = 1.5n
  if point eq 1
    let expected = 3.8*short_delay
  end
  if point gt 1
    let position = ((n - 1) + 1.5*f/63)/16.5
    let expected = 1.03*(short_delay + (long_delay - short_delay)*position) + 0.03*long_delay
  end
  let stop = second_rise + expected + 0.15n
  tran $&max_step $&stop 0 $&max_step
  set run = $curplot

  * count fref_dly rising edges in each cycle, and take the largest step
  let high = v(fref_dly) gt half
  let last = length(high) - 1
  let rising = (high[1,last] - high[0,last-1]) gt 0
  let moment = time[1,last]
  let later = moment ge second_rise
  let edges_first = floor(mean(rising*(1 - later))*length(rising) + 0.5)
  let edges_second = floor(mean(rising*later)*length(rising) + 0.5)
  let step_taken = vecmax(time[1,last] - time[0,last-1])

  * time the second edge, and the supply current over the first whole period
  let t_in = -1
  let t_out = -1
  let supply_current = 1
  meas tran t_in when v(fref)=$&half rise=2 > /dev/null
  meas tran t_out when v(fref_dly)=$&half rise=2 > /dev/null
  meas tran supply_current avg i(vdtc) from=0 to=$&period > /dev/null
  let missing = (t_in lt 0) + (t_out lt 0) + (supply_current gt 0)
  let edge_delay = t_out - t_in
  let shown = edge_delay*1e12
  echo "code n $&n fine $&f supply $&offset_mv mV: edges $&edges_first and $&edges_second, delay $&shown ps"

  * keep the results
  setplot $results
  let lost = {$run}.missing
  let edges_first = {$run}.edges_first
  let edges_second = {$run}.edges_second
  let step_taken = {$run}.step_taken
  if lost gt 0
    echo "error: a measure found nothing at code n $&n fine $&f"
    let failed = 1
  end
  if edges_first ne 1 or edges_second ne 1
    echo "error: not exactly one fref_dly edge a cycle at code n $&n fine $&f"
    let failed = 1
  end
  let delay[point] = {$run}.edge_delay
  if step_taken gt largest_step
    let largest_step = step_taken
  end
  if point eq 8
    let power = -{$run}.supply_current*vsup
  end
  if point eq 0
    let short_delay = delay[0]
  end
  if point eq 1
    let long_delay = delay[1]
  end
  destroy $run
  let point = point + 1
end

* Fit offset, cell and LSB over the nominal codes, as the loop calibrates K
* and R, and take the INL from what the fit leaves.
if failed eq 0
  let delay = delay*1e12
  let y = delay[0,nominal-1]
  let u = code_n[0,nominal-1] - 1
  let w = code_f[0,nominal-1]
  let du = u - mean(u)
  let dw = w - mean(w)
  let dy = y - mean(y)
  let suu = mean(du*du)
  let sww = mean(dw*dw)
  let suw = mean(du*dw)
  let suy = mean(du*dy)
  let swy = mean(dw*dy)
  let cell_ps = (suy*sww - swy*suw)/(suu*sww - suw*suw)
  let lsb_ps = (swy*suu - suy*suw)/(suu*sww - suw*suw)
  let residue = dy - cell_ps*du - lsb_ps*dw
  let inl_ps = vecmax(abs(residue))
  let range_ps = delay[1] - delay[0]
  let offset_ps = delay[0]
  let fine_range_cells = 63*lsb_ps/cell_ps
  let supply_ps_per_mv = (delay[16] - delay[17])/20
  let power_uw = power*1e6
  let max_step_ps = largest_step*1e12
  echo "range_ps = $&range_ps"
  echo "cell_ps = $&cell_ps"
  echo "lsb_ps = $&lsb_ps"
  echo "offset_ps = $&offset_ps"
  echo "fine_range_cells = $&fine_range_cells"
  echo "inl_ps = $&inl_ps"
  echo "supply_ps_per_mv = $&supply_ps_per_mv"
  echo "power_uw = $&power_uw"
  echo "max_step_ps = $&max_step_ps"
end
.endc
.end
