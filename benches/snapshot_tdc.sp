Snapshot and TDC against the CKVD2 edge position

* two-inverter driver
.subckt snapshot_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
.ends snapshot_bench_driver

* one TSPC input of the retimer and its wire
.subckt snapshot_bench_load vdd vss node
Xn vss node vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xp vdd node vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cwire node vss 2f
.ends snapshot_bench_load

* FREF_DLY runs a little off a CKVD2 period, so that the CKVD2 edge after it
* moves by step each cycle. The real FREF_DLY period is 20.8 ns; a CKVD2
* period is enough here because the snapshot and the TDC return to rest
* within it. CKVD2 runs for two periods before the first FREF_DLY edge to
* clear whatever state the operating point left in the flip-flops, and
* every measure skips that time.
.param ck_period = {1 / 1.22g}
.param step = 2p
.param position = 200p
.param fref_first = 1.7n
.csparam ck_period = {ck_period}
.csparam fref_first = {fref_first}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vfref fref_source 0 pulse(0 {vdd} {fref_first} 50p 50p {ck_period / 2 - 50p} {ck_period - step})
vckvd2 ck_source 0 pulse(0 {vdd} {fref_first + position - 2 * ck_period} 40p 40p {ck_period / 2 - 40p} {ck_period})
Xfref_driver drive 0 fref_source fref_dly snapshot_bench_driver
Xckvd2_driver drive 0 ck_source ckvd2 snapshot_bench_driver

Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc
Xretimer_clock drive 0 ckvd2_s snapshot_bench_load
Xcapture7 drive 0 therm7 snapshot_bench_load
Xcapture6 drive 0 therm6 snapshot_bench_load
Xcapture5 drive 0 therm5 snapshot_bench_load
Xcapture4 drive 0 therm4 snapshot_bench_load
Xcapture3 drive 0 therm3 snapshot_bench_load
Xcapture2 drive 0 therm2 snapshot_bench_load
Xcapture1 drive 0 therm1 snapshot_bench_load
Xcapture0 drive 0 therm0 snapshot_bench_load

.options method=trap

.control
set noaskquit

* measure one cycle with the edge well after FREF_DLY: the pin offset of the
* edge position, the skew it gives at the TDC and the TDC step
echo measuring the path offset
alterparam step = 0
alterparam position = 250p
reset
let stop_time = fref_first + 1.3n
tran 1p $&stop_time 0 4p
let half = v(drive)[0] / 2
let t_fref = -1
let t_ck = -1
let t_start = -1
let t_stop = -1
let skip = fref_first - 50p
let t_s3 = -1
let t_s8 = -1
let t_p2 = -1
let t_p7 = -1
meas tran t_fref when v(fref_dly)=$&half rise=1 td=$&skip
meas tran t_ck when v(ckvd2)=$&half rise=1 td=$&t_fref
meas tran t_start when v(start)=$&half rise=1 td=$&skip
meas tran t_stop when v(ckvd2_s)=$&half rise=1 td=$&skip
meas tran t_s3 when v(xtdc.start_a3)=$&half rise=1 td=$&skip
meas tran t_s8 when v(xtdc.start_a8)=$&half rise=1 td=$&skip
meas tran t_p2 when v(xtdc.stop_a2)=$&half rise=1 td=$&skip
meas tran t_p7 when v(xtdc.stop_a7)=$&half rise=1 td=$&skip
if t_fref < 0 or t_ck < 0 or t_start < 0 or t_stop < 0 or t_s3 < 0 or t_s8 < 0 or t_p2 < 0 or t_p7 < 0
  echo "error: edges of the offset cycle not found"
  quit 1
end
let pin_offset = (t_ck - t_fref) - 250p
let path = (t_ck - t_fref) - (t_stop - t_start)
let step_estimate = ((t_s8 - t_s3) - (t_p7 - t_p2)) / 5
let lock_estimate = path + 5.2 * step_estimate - pin_offset
set lock_source = "$&lock_estimate"
set offset_value = "$&pin_offset"
let path_ps = path * 1e12
echo edge minus FREF_DLY at the pins less the TDC skew: $&path_ps ps
destroy all

* sweep upward from 60 ps before the estimated lock point in steps of 2 ps
let ncycles = 82
let first = $lock_source - 60p
echo sweeping $&ncycles positions
alterparam step = 2p
alterparam position = $&first
reset
let stop_time = fref_first + ncycles * (ck_period - 2p) + 1.2n
tran 1p $&stop_time 0 4p
let half = v(drive)[0] / 2
let skip = fref_first - 50p
let pin_offset = $offset_value
let position = vector(ncycles) * 0
let code = vector(ncycles) * 0
let n = 0
while n < ncycles
  let edge = n + 1
  let t_stop = -1
  meas tran t_stop when v(ckvd2_s)=$&half rise=$&edge td=$&skip
  if t_stop < 0
    echo "error: CKVD2_S edge $&edge not found"
    quit 1
  end
  let t_read = t_stop + 590p
  let count = 0
  let bit = 0
  while bit < 8
    let level = -10
    meas tran level find v(therm$&bit) at=$&t_read
    if level < -5
      echo "error: therm$&bit not read in cycle $&n"
      quit 1
    end
    if level > half
      let count = count + 1
    end
    let bit = bit + 1
  end
  let code[n] = count
  let position[n] = first + n * 2p + pin_offset
  let n = n + 1
end

* lock point: middle of the code 5 positions
let low5 = 1
let high5 = -1
let n = 0
while n < ncycles
  if code[n] = 5
    if low5 > 0.5
      let low5 = position[n]
    end
    let high5 = position[n]
  end
  let n = n + 1
end
if low5 > 0.5
  echo "error: no position gave code 5"
  quit 1
end
let lock = (low5 + high5) / 2
let monotonic = 1
let n = 0
while n < ncycles
  let relative_ps = (position[n] - lock) * 1e12
  let this = code[n]
  echo position $&relative_ps ps code $&this
  if n > 0
    if code[n] < code[n - 1]
      let monotonic = 0
    end
  end
  let n = n + 1
end
set lock_value = "$&lock"
set sweep_first = "$&first"
let sweep_monotonic = monotonic
set monotonic_value = "$&monotonic"
destroy all

* search downward from the bottom of the sweep in steps of 5 ps for the
* first edge that is not snapped: it is passed one period late, so the code saturates
echo searching for the missed-edge region
let nsearch = 13
let first = $sweep_first - 5p
alterparam step = -5p
alterparam position = $&first
reset
let stop_time = fref_first + nsearch * (ck_period + 5p) + 1.2n
tran 1p $&stop_time 0 4p
let half = v(drive)[0] / 2
let skip = fref_first - 50p
let lock = $lock_value
let pin_offset = $offset_value
let miss_end_ps = -1e9
let miss_end_code = -1
let found = 0
let n = 0
while n < nsearch and found = 0
  let edge = n + 1
  let t_fref = -1
  let t_stop = -1
  meas tran t_fref when v(fref_dly)=$&half rise=$&edge td=$&skip
  meas tran t_stop when v(ckvd2_s)=$&half rise=$&edge td=$&skip
  if t_fref < 0 or t_stop < 0
    echo "error: edge $&edge of the search not found"
    quit 1
  end
  let t_read = t_stop + 590p
  let count = 0
  let bit = 0
  while bit < 8
    let level = -10
    meas tran level find v(therm$&bit) at=$&t_read
    if level > half
      let count = count + 1
    end
    let bit = bit + 1
  end
  let relative_ps = (first - n * 5p + pin_offset - lock) * 1e12
  let late_ps = (t_stop - t_fref) * 1e12
  echo search $&relative_ps ps code $&count CKVD2_S $&late_ps ps after FREF_DLY
  if found = 0
    if count = 8
      let found = 1
    else
      let miss_end_ps = relative_ps
      let miss_end_code = count
    end
  end
  let n = n + 1
end
if found = 0
  echo "error: no missed edge within the search"
  quit 1
end
let monotonic = $monotonic_value
echo "miss_end_ps = $&miss_end_ps"
echo "miss_end_code = $&miss_end_code"
echo "monotonic = $&monotonic"
.endc
.end
