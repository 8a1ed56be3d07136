Snapshot and TDC against the CKVD2 edge position

* two-inverter driver
.subckt snapshot_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
.ends snapshot_bench_driver

* FREF_DLY runs a little off one CKVD2 period (two where the snapshot needs
* longer to reset), so that the CKVD2 edge after it moves by step each cycle.
* The real FREF_DLY period is 20.8 ns, but the snapshot and the TDC return
* to rest within a period or two. Both sources are sine waves squared up by
* their drivers, because a pulse source puts four breakpoints in every period
* and costs about 12% more time points. They run from the start, and every
* measure skips the first nanosecond, in which a full cycle clears whatever
* state the operating point left in the flip-flops.
.param ck_period = {1 / 1.19g}
.param step = 2p
.param position = 430p
.param fref_first = 1n
.param multiple = 1
.param fref_period = {multiple * ck_period - step}
.csparam ck_period = {ck_period}
.csparam fref_first = {fref_first}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vfref fref_source 0 sin({vdd / 2} {vdd / 2} {1 / fref_period} 0 0 {-360 * fref_first / fref_period})
vckvd2 ck_source 0 sin({vdd / 2} {vdd / 2} {1 / ck_period} 0 0 {-360 * (fref_first + position) / ck_period})
Xfref_driver drive 0 fref_source fref_dly snapshot_bench_driver
Xckvd2_driver drive 0 ck_source ckvd2 snapshot_bench_driver

Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc

* retimer on CKVD2 and CKVD2_S
* Its enable rises through a driver once CKVD2 runs, and the count inputs sit
* at 0 through the counter's output resistance.
ven en_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
Xen_driver drive 0 en_source en snapshot_bench_driver
vcount count_rest 0 0
Rcount count_rest count 2k
Xretimer drive 0 en ckvd2 ckvd2_s count count count count count count ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer

* logic inputs and clock tree, loaded as in sim/loop_logic.spice
Xckr_tree ckr 0 cap_cmim w=5.75u l=5.75u
Xphv5_load phv5 0 cap_cmim w=1.4u l=1.4u
Xphv4_load phv4 0 cap_cmim w=1.4u l=1.4u
Xphv3_load phv3 0 cap_cmim w=1.4u l=1.4u
Xphv2_load phv2 0 cap_cmim w=1.4u l=1.4u
Xphv1_load phv1 0 cap_cmim w=1.4u l=1.4u
Xphv0_load phv0 0 cap_cmim w=1.4u l=1.4u
Xtherm7_load therm7 0 cap_cmim w=1.4u l=1.4u
Xtherm6_load therm6 0 cap_cmim w=1.4u l=1.4u
Xtherm5_load therm5 0 cap_cmim w=1.4u l=1.4u
Xtherm4_load therm4 0 cap_cmim w=1.4u l=1.4u
Xtherm3_load therm3 0 cap_cmim w=1.4u l=1.4u
Xtherm2_load therm2 0 cap_cmim w=1.4u l=1.4u
Xtherm1_load therm1 0 cap_cmim w=1.4u l=1.4u
Xtherm0_load therm0 0 cap_cmim w=1.4u l=1.4u

* The default solver, because KLU returns NaN at the first time point of
* the sweep at ss_hot, where the sine sources start half way up.
.options method=trap

.control
set noaskquit

* Every meas writes to /dev/null, so that the log holds only the figures
* printed at the end. Each measure is preset to -1 and checked.
set largest_step = "0"

* Measure one cycle with the edge 430 ps after FREF_DLY: the pin offset of
* the edge position, the skew it gives at the TDC, the TDC step and the
* reset. At 430 ps the enable is ready well before the edge at every corner,
* and the reset of the cycle before is over before FREF_DLY rises. The
* sources keep the sweep's frequencies, because the drivers' delay follows
* the slope of the sine.
echo measuring the path offset
alterparam step = 0
alterparam position = 430p
alterparam multiple = 1
reset
let stop_time = fref_first + 1.6n
tran 1p $&stop_time 0 8p
let points = length(time)
let step_ps = vecmax(time[1, points - 1] - time[0, points - 2]) * 1e12
set largest_step = "$&step_ps"
let half = v(drive)[0] / 2
let skip = fref_first - 50p
let t_fref = -1
let t_ck = -1
let t_start = -1
let t_stop = -1
let t_s3 = -1
let t_s8 = -1
let t_p2 = -1
let t_p7 = -1
let t_free = -1
meas tran t_fref when v(fref_dly)=$&half rise=1 td=$&skip > /dev/null
meas tran t_ck when v(ckvd2)=$&half rise=1 td=$&t_fref > /dev/null
meas tran t_start when v(start)=$&half rise=1 td=$&t_fref > /dev/null
meas tran t_stop when v(ckvd2_s)=$&half rise=1 td=$&t_ck > /dev/null
meas tran t_s3 when v(xtdc.start_a3)=$&half rise=1 td=$&t_start > /dev/null
meas tran t_s8 when v(xtdc.start_a8)=$&half rise=1 td=$&t_start > /dev/null
meas tran t_p2 when v(xtdc.stop_a2)=$&half rise=1 td=$&t_stop > /dev/null
meas tran t_p7 when v(xtdc.stop_a7)=$&half rise=1 td=$&t_stop > /dev/null
meas tran t_free when v(xsnapshot.reset_b)=$&half rise=1 td=$&t_ck > /dev/null
if t_fref < 0 or t_ck < 0 or t_start < 0 or t_stop < 0 or t_s3 < 0 or t_s8 < 0 or t_p2 < 0 or t_p7 < 0 or t_free < 0
  echo "error: edges of the offset cycle not found"
  quit 1
end
let pin_offset = (t_ck - t_fref) - 430p
let path = (t_ck - t_fref) - (t_stop - t_start)
let step_estimate = ((t_s8 - t_s3) - (t_p7 - t_p2)) / 5
let lock_estimate = path + 4.8 * step_estimate
let tail = t_free - t_ck
let snap_delay = t_stop - t_ck

* Space the FREF_DLY edges two periods apart if the reset of the highest
* position would still be on when the next FREF_DLY edge arrives, or if its
* CKVD2_S would come after that edge, which pairs each FREF_DLY edge with
* the CKVD2_S of the one before (at ss_hot CKVD2_S comes about 430 ps after
* its CKVD2 edge). The flip-flop needs about 30 ps after the reset ends to
* take that edge.
set multiple_value = "1"
if lock_estimate + 106p + tail + 30p > ck_period or lock_estimate + 106p + snap_delay + 30p > ck_period
  set multiple_value = "2"
end
let lock_source = lock_estimate - pin_offset
set lock_source_value = "$&lock_source"
set pin_offset_value = "$&pin_offset"
set lock_estimate_value = "$&lock_estimate"
set snap_delay_value = "$&snap_delay"
let path_ps = path * 1e12
let step_estimate_ps = step_estimate * 1e12
let snap_delay_ps = snap_delay * 1e12
let tail_ps = tail * 1e12
echo edge minus FREF_DLY at the pins less the TDC skew $&path_ps ps, step near $&step_estimate_ps ps
echo CKVD2_S $&snap_delay_ps ps and the end of the reset $&tail_ps ps after the CKVD2 edge
destroy all

* Sweep downward from 104 ps above the estimated lock point to 62 ps below it
* in steps of 2 ps, then, if no edge was missed yet, further down in steps of
* 15 ps. Each FREF_DLY edge is paired with the next CKVD2 edge, and with the
* next CKVD2_S and START rises after the last ones used. An edge that reaches
* CKVD2_S more than half a period later than in the offset cycle was passed
* one period late, and the sweep ends there. THERM is read 760 ps after CKVD2_S, because
* a sampler that sees a skew right at its threshold can take more than 600 ps
* to settle at ss_hot, and the next CKVD2_S reaches the first sampler about
* 880 ps after the last. Every run starts one step early and drops
* its first measurement, which at ss_hot still follows the operating point.
* The 2 ps sweep is a little wider than -60 to +100 ps because the estimate
* can be off by a few picoseconds.
set run_first = "$lock_source_value + 106p"
set run_step = "2p"
set run_cycles = "84"
let pass = 1
let found = 0
let monotonic = 1
let last_code = -1
let miss_end_code = -1
let miss_end_position = 0
let lock = 0
let snap_offset = 0
while pass <= 2
  let ncycles = $run_cycles + 1
  let step_size = $run_step
  let first = $run_first
  echo sweeping $&ncycles positions downward in steps of $&step_size s, $multiple_value CKVD2 periods apart
  alterparam step = -$run_step
  alterparam position = $&first
  alterparam multiple = $multiple_value
  reset
  let stop_time = fref_first + ncycles * ($multiple_value * ck_period + step_size) + 1.4n
  tran 1p $&stop_time 0 8p
  let points = length(time)
  let step_ps = vecmax(time[1, points - 1] - time[0, points - 2]) * 1e12
  if step_ps > $largest_step
    set largest_step = "$&step_ps"
  end
  let half = v(drive)[0] / 2
  let skip = fref_first - 50p
  let position = vector(ncycles) * 0
  let code = vector(ncycles) * 0
  let offset = vector(ncycles) * 0
  let measured = 0
  let last_stop = skip
  let last_start = skip

  * measure each cycle
  let n = 0
  let looking = 1
  while n < ncycles and looking = 1
    let edge = n + 1
    let t_fref = -1
    let t_ck = -1
    let t_stop = -1
    let t_start = -1
    meas tran t_fref when v(fref_dly)=$&half rise=$&edge td=$&skip > /dev/null
    if t_fref < 0
      echo "error: FREF_DLY edge $&edge not found"
      quit 1
    end
    let stop_after = t_fref
    if last_stop + 10p > stop_after
      let stop_after = last_stop + 10p
    end
    let start_after = t_fref
    if last_start + 10p > start_after
      let start_after = last_start + 10p
    end
    meas tran t_ck when v(ckvd2)=$&half rise=1 td=$&t_fref > /dev/null
    meas tran t_stop when v(ckvd2_s)=$&half rise=1 td=$&stop_after > /dev/null
    meas tran t_start when v(start)=$&half rise=1 td=$&start_after > /dev/null
    if t_ck < 0 or t_stop < 0 or t_start < 0
      echo "error: CKVD2, CKVD2_S or START edge after FREF_DLY edge $&edge not found"
      quit 1
    end
    let last_stop = t_stop
    let last_start = t_start
    if t_stop - t_ck > $snap_delay_value + ck_period / 2
      if t_ck - t_fref > $lock_estimate_value - 30p
        echo "error: FREF_DLY edge $&edge was lost, the reset was still on"
        quit 1
      end
      let looking = 0
      let found = 1
    else
      if n > 0
        let t_read = t_stop + 760p
        let count = 0
        let bit = 0
        while bit < 8
          let level = -10
          meas tran level find v(therm$&bit) at=$&t_read > /dev/null
          if level < -5
            echo "error: therm$&bit not read for FREF_DLY edge $&edge"
            quit 1
          end
          if level > half
            let count = count + 1
          end
          let bit = bit + 1
        end
        let position[measured] = t_ck - t_fref
        let code[measured] = count
        let offset[measured] = (t_stop - t_ck) - (t_start - t_fref)
        let measured = measured + 1
      end
    end
    let n = n + 1
  end

  * lock point and snap offset: middle and mean of the positions with code 5
  if pass = 1
    let low5 = 1
    let high5 = -1
    let sum5 = 0
    let count5 = 0
    let j = 0
    while j < measured
      if code[j] = 5
        if position[j] > high5
          let high5 = position[j]
        end
        if position[j] < low5
          let low5 = position[j]
        end
        let sum5 = sum5 + offset[j]
        let count5 = count5 + 1
      end
      let j = j + 1
    end
    if count5 = 0
      echo "error: no position gave code 5"
      quit 1
    end
    let lock = (low5 + high5) / 2
    let snap_offset = sum5 / count5
  end

  * print, carry the end of the snapped positions, check that codes fall monotonically
  let j = 0
  while j < measured
    let relative_ps = (position[j] - lock) * 1e12
    let this = code[j]
    echo position $&relative_ps ps code $&this
    if last_code >= 0 and this > last_code
      let monotonic = 0
    end
    let last_code = this
    let miss_end_code = this
    let miss_end_position = position[j]
    let j = j + 1
  end
  if found = 1
    let missed_ps = (t_ck - t_fref - lock) * 1e12
    echo position $&missed_ps ps edge passed one period late
  end
  if measured = 0 and pass = 1
    echo "error: no snapped position in the 2 ps sweep"
    quit 1
  end
  set lock_value = "$&lock"
  set snap_value = "$&snap_offset"
  set found_value = "$&found"
  set monotonic_value = "$&monotonic"
  set last_value = "$&last_code"
  set miss_code_value = "$&miss_end_code"
  set miss_position_value = "$&miss_end_position"
  set pass_value = "$&pass"
  destroy all

  * carry the results into the next run
  let lock = $lock_value
  let snap_offset = $snap_value
  let found = $found_value
  let monotonic = $monotonic_value
  let last_code = $last_value
  let miss_end_code = $miss_code_value
  let miss_end_position = $miss_position_value
  let pass = $pass_value + 1
  if found = 1
    let pass = 3
  else
    let next_first = miss_end_position - $pin_offset_value
    set run_first = "$&next_first"
    set run_step = "15p"
    set run_cycles = "6"
  end
end
if found = 0
  echo "error: no missed edge down to the bottom of the search"
  quit 1
end

let miss_end_ps = (miss_end_position - lock) * 1e12
let snap_offset_ps = snap_offset * 1e12
let max_step_ps = $largest_step
echo "miss_end_code = $&miss_end_code"
echo "miss_end_ps = $&miss_end_ps"
echo "monotonic = $&monotonic"
echo "snap_offset_ps = $&snap_offset_ps"
echo "max_step_ps = $&max_step_ps"
.endc
.end
