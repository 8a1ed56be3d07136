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

* Sweep downward from 100 ps after the estimated lock point in steps of 2 ps,
* then, if no edge was missed yet, further down in steps of 5 ps. Below the
* missed-edge region an edge is passed one period late and its reset then
* swallows the next FREF_DLY edge, so there only every other position is
* measured. Each START rise is paired with its FREF_DLY edge and the next
* CKVD2_S rise.
set run_first = "$lock_source + 100p"
set run_step = "2p"
set run_cycles = "81"
let lock = 0
let found = 0
let pass = 1
let monotonic = 1
let miss_end_ps = 1e9
let miss_end_code = -1
let last_code = -1
let ncodes = 0
while pass <= 2
  let ncycles = $run_cycles
  let first = $run_first
  let step_size = $run_step
  echo sweeping $&ncycles positions downward in steps of $&step_size s
  alterparam step = -$run_step
  alterparam position = $&first
  reset
  let stop_time = fref_first + ncycles * (ck_period + step_size) + 1.5n
  tran 1p $&stop_time 0 4p
  let half = v(drive)[0] / 2
  let skip = fref_first - 50p
  let pin_offset = $offset_value
  let fref_rise = vector(ncycles) * 0
  let ck_rise = vector(ncycles + 2) * 0
  let start_rise = vector(ncycles) * 0
  let stop_rise = vector(ncycles) * 0

  * edge lists
  let n = 0
  while n < ncycles
    let edge = n + 1
    let t_edge = -1
    meas tran t_edge when v(fref_dly)=$&half rise=$&edge td=$&skip
    if t_edge < 0
      echo "error: FREF_DLY edge $&edge not found"
      quit 1
    end
    let fref_rise[n] = t_edge
    let n = n + 1
  end
  let n = 0
  while n < ncycles + 2
    let edge = n + 1
    let t_edge = -1
    meas tran t_edge when v(ckvd2)=$&half rise=$&edge td=$&skip
    let ck_rise[n] = t_edge
    let n = n + 1
  end
  let nstart = 0
  let looking = 1
  while looking = 1 and nstart < ncycles
    let edge = nstart + 1
    let t_edge = -1
    let t_other = -1
    meas tran t_edge when v(start)=$&half rise=$&edge td=$&skip
    meas tran t_other when v(ckvd2_s)=$&half rise=$&edge td=$&skip
    if t_edge < 0 or t_other < 0 or t_other > stop_time - 600p
      let looking = 0
    else
      let start_rise[nstart] = t_edge
      let stop_rise[nstart] = t_other
      let nstart = nstart + 1
    end
  end

  * pair each measurement with its reference edge and read the code
  let position = vector(nstart) * 0
  let code = vector(nstart) * 0
  let missed = vector(nstart) * 0
  let i = 0
  let m = 0
  let j = 0
  while j < nstart
    while i < ncycles - 1 and fref_rise[i + 1] < start_rise[j]
      let i = i + 1
    end
    while m < ncycles + 1 and ck_rise[m] < fref_rise[i]
      let m = m + 1
    end
    if stop_rise[j] - ck_rise[m] > ck_period / 2
      let missed[j] = 1
    end
    let t_read = stop_rise[j] + 590p
    let count = 0
    let bit = 0
    while bit < 8
      let level = -10
      meas tran level find v(therm$&bit) at=$&t_read
      if level < -5
        echo "error: therm$&bit not read for measurement $&j"
        quit 1
      end
      if level > half
        let count = count + 1
      end
      let bit = bit + 1
    end
    let code[j] = count
    let position[j] = first - i * step_size + pin_offset
    let j = j + 1
  end

  * lock point: middle of the snapped positions with code 5, from the first run
  if pass = 1
    let low5 = 1
    let high5 = -1
    let j = 0
    while j < nstart
      if code[j] = 5 and missed[j] = 0
        if position[j] > high5
          let high5 = position[j]
        end
        if position[j] < low5
          let low5 = position[j]
        end
      end
      let j = j + 1
    end
    if high5 < 0
      echo "error: no position gave code 5"
      quit 1
    end
    let lock = (low5 + high5) / 2
    set lock_value = "$&lock"
  end

  * print, find the end of the missed-edge region, check that codes fall monotonically
  let j = 0
  while j < nstart
    let relative_ps = (position[j] - lock) * 1e12
    let this = code[j]
    if missed[j] = 1
      echo position $&relative_ps ps code $&this edge passed one period late
      let found = 1
    else
      if found = 0
        echo position $&relative_ps ps code $&this
        let miss_end_ps = relative_ps
        let miss_end_code = this
        if last_code >= 0 and this > last_code
          let monotonic = 0
        end
        let last_code = this
      end
    end
    let j = j + 1
  end
  set found_value = "$&found"
  set monotonic_value = "$&monotonic"
  set miss_end_value = "$&miss_end_ps"
  set miss_code_value = "$&miss_end_code"
  set last_value = "$&last_code"
  let bottom_position = position[nstart - 1]
  set bottom_value = "$&bottom_position"
  set pass_value = "$&pass"
  destroy all

  * carry the results into the next run
  let lock = $lock_value
  let found = $found_value
  let monotonic = $monotonic_value
  let miss_end_ps = $miss_end_value
  let miss_end_code = $miss_code_value
  let last_code = $last_value
  let bottom = $bottom_value
  let pass = $pass_value
  if found = 1
    let pass = 3
  else
    let pass = pass + 1
    let next_first = bottom - $offset_value - 5p
    set run_first = "$&next_first"
    set run_step = "5p"
    set run_cycles = "12"
  end
end
if found = 0
  echo "error: no missed edge down to the bottom of the search"
  quit 1
end
echo "miss_end_ps = $&miss_end_ps"
echo "miss_end_code = $&miss_end_code"
echo "monotonic = $&monotonic"
.endc
.end
