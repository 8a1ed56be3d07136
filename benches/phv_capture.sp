PHV capture from the real divider, counter and snapshot

.options method=trap klu

* two-inverter driver
.subckt capture_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
.ends capture_bench_driver

* supplies
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}

* tank at 2.44 GHz into the DCO buffer
* Each tank side is a sine of 0.45 V about mid-supply through 100 ohm, about
* the DCO's own swing (0.89 V differential at ss_hot, 1.08 V at tt). A sine
* puts no breakpoints in the run.
.param fin = 2.44g
.param tank_amplitude = 0.45
.csparam ckvd2_period = {2/fin}
vtank_p tank_p_source 0 sin({vdd/2} {tank_amplitude} {fin} 0 0 0)
vtank_n tank_n_source 0 sin({vdd/2} {tank_amplitude} {fin} 0 0 180)
Rtank_p tank_p_source tank_p 100
Rtank_n tank_n_source tank_n 100
Xbuffer vdd 0 tank_p tank_n ckv_p ckv_n dco_buffer
Xradio_p ckv_p 0 cap_cmim w=5.75u l=5.75u
Xradio_n ckv_n 0 cap_cmim w=5.75u l=5.75u

* variable phase, as in the analog top
Xdivider vdd 0 ckv_p ckv_n ckvd2 ckvd2_b divider
Xcounter vdd 0 ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 phase_counter

* start the divider and the counter from a defined state
* The dynamic loops settle mid-rail without these. The counter starts at 15,
* so that the snapped edges write 20, 31, 42, 53 and 0, every bit is written
* both ways, and the last write comes on the full ripple from 63. A start with
* a clear bit below a set one gave a stray carry at the first edges, because
* that stage starts in its evaluate phase.
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}
.ic v(xcounter.bit0_b)=0 v(xcounter.bit1_b)=0 v(xcounter.bit2_b)=0
.ic v(xcounter.bit3_b)=0 v(xcounter.bit4_b)={vdd} v(xcounter.bit5_b)={vdd}

* snapshot, TDC and retimer, as in the analog top
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc
Xretimer vdd 0 en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer

* drive FREF_DLY
* Five rising edges, each 4 ns high, ahead of CKVD2 edges 5, 16, 27, 38 and
* 49. The control block places the last four from a first run up to the
* second snap, which lands 200 ps closer to its edge than the first.
.param f0 = 3.1n
.param f1 = {f0 + 22/fin + 200p}
.param f2 = 21.1n
.param f3 = 30.1n
.param f4 = 39.1n
.param high = 4n
.csparam f0 = {f0}
.csparam f1 = {f1}
vfref fref_source 0 pwl(0 0
+ {f0 - 25p} 0 {f0 + 25p} {vdd} {f0 + high - 25p} {vdd} {f0 + high + 25p} 0
+ {f1 - 25p} 0 {f1 + 25p} {vdd} {f1 + high - 25p} {vdd} {f1 + high + 25p} 0
+ {f2 - 25p} 0 {f2 + 25p} {vdd} {f2 + high - 25p} {vdd} {f2 + high + 25p} 0
+ {f3 - 25p} 0 {f3 + 25p} {vdd} {f3 + high - 25p} {vdd} {f3 + high + 25p} 0
+ {f4 - 25p} 0 {f4 + 25p} {vdd} {f4 + high - 25p} {vdd} {f4 + high + 25p} 0)
Xfref_driver drive 0 fref_source fref_dly capture_bench_driver

* raise en once CKVD2 runs
ven en_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
Xen_driver drive 0 en_source en capture_bench_driver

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

.control
set noaskquit
save ckvd2 ckvd2_s start fref_dly en ckr drive
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 phv5 phv4 phv3 phv2 phv1 phv0
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ xretimer.gate_snap_b xretimer.phv_open

* Every meas writes to /dev/null, so that the log holds the progress lines
* and the figures. Each measure is preset to -1 and checked.
let period = ckvd2_period
let snaps = 5
compose snap_edges values 5 16 27 38 49

* measure the path offset
* The first run goes up to the second snap, with FREF_DLY at its preset
* times. It gives the CKVD2 edge times, the driver's delay and the path
* offset: the CKVD2 edge position after FREF_DLY at which START and CKVD2_S
* would rise together. The second snap gives the offset, because its
* FREF_DLY comes while CKVD2 is low. A FREF_DLY edge in the high phase waits
* for CKVD2 to fall before the snapped enable releases START, which put the
* offset 30 to 45 ps high at ss_hot.
echo phv_capture: first run up to the second snapped edge
let stop_time = f1 + 1.4n
tran 1p $&stop_time 0 8p
let half = v(drive)[0] / 2
let t_first = -1
let t_fref = -1
let t_fref2 = -1
meas tran t_first when v(ckvd2)=$&half rise=5 > /dev/null
meas tran t_fref when v(fref_dly)=$&half rise=1 > /dev/null
meas tran t_fref2 when v(fref_dly)=$&half rise=2 > /dev/null
if t_first < 0 or t_fref < 0 or t_fref2 < 0
  echo "error: no CKVD2 or FREF_DLY edges in the first run"
  quit 1
end
let t_stop = -1
let t_start = -1
meas tran t_stop when v(ckvd2_s)=$&half rise=1 td=$&t_fref > /dev/null
if t_stop < t_first or t_stop > t_first + period
  echo "error: the first snap did not pass CKVD2 edge 5"
  quit 1
end
let t_stop = -1
meas tran t_stop when v(ckvd2_s)=$&half rise=1 td=$&t_fref2 > /dev/null
meas tran t_start when v(start)=$&half rise=1 td=$&t_fref2 > /dev/null
if t_stop < 0 or t_start < 0
  echo "error: no CKVD2_S or START after the second FREF_DLY edge"
  quit 1
end
let from_time = t_stop - period
let t_edge = -1
meas tran t_edge when v(ckvd2)=$&half rise=1 td=$&from_time > /dev/null
if t_edge < 0 or t_edge > t_stop
  echo "error: no CKVD2 edge before the second CKVD2_S"
  quit 1
end
let driver_delay = t_fref - f0
let path = (t_edge - t_fref2) - (t_stop - t_start)
let first_ck = t_first
let path_ps = path * 1e12
let driver_ps = driver_delay * 1e12
let position_ps = (t_edge - t_fref2) * 1e12
echo phv_capture: second snap at $&position_ps ps after FREF_DLY, path offset $&path_ps ps, driver $&driver_ps ps
set first_text = "$&first_ck"
set path_text = "$&path"
set driver_text = "$&driver_delay"
destroy all

* place the other four
* CKVD2 edges 16, 27, 38 and 49 come 80, 40, 0 and -20 ps after the path
* offset behind FREF_DLY: early, near the lock code, at code 0, and on the
* side of the missed-edge region, where the snapshot's latch resolves more
* slowly.
let t_first = $first_text
let path = $path_text
let driver_delay = $driver_text
let offsets = vector(5) * 0
let offsets[1] = 80p
let offsets[2] = 40p
let offsets[4] = -20p
let k = 1
while k < snaps
  let position = path + offsets[k]
  let edge_time = t_first + (snap_edges[k] - 5) * period
  let source_time = edge_time - position - driver_delay
  if k = 1
    alterparam f1 = $&source_time
  end
  if k = 2
    alterparam f2 = $&source_time
  end
  if k = 3
    alterparam f3 = $&source_time
  end
  if k = 4
    alterparam f4 = $&source_time
  end
  let k = k + 1
end
reset

* run all five snaps
echo phv_capture: main run, five snapped edges
let last_edge = t_first + (snap_edges[4] - 5 + 4) * period
tran 1p $&last_edge 0 8p
echo phv_capture: transient done, measuring
let period = ckvd2_period
let snaps = 5
let half = v(drive)[0] / 2
let n = length(time)
let t_before = time[0, n - 2]
let t_after = time[1, n - 1]
let max_step_ps = vecmax(t_after - t_before) * 1e12
let t_fref1 = -1
meas tran t_fref1 when v(fref_dly)=$&half rise=1 > /dev/null
if t_fref1 < 0
  echo "error: no FREF_DLY edge in the main run"
  quit 1
end
let late = t_after gt t_fref1

* find each snap
* Each FREF_DLY edge must be followed by exactly one CKVD2_S and one START
* before the next. The snapped edge is the last CKVD2 rise before CKVD2_S.
let stop_high = v(ckvd2_s) gt half
let stop_up = stop_high[1, n - 1] * (1 - stop_high[0, n - 2])
let start_high = v(start) gt half
let start_up = start_high[1, n - 1] * (1 - start_high[0, n - 2])
let snap_rise = vector(snaps)
let snapped_edge = vector(snaps)
let expected = vector(snaps)
let snaps_ok = 1
let snap_delay_max = 0
let snap_delay_min = 1
let k = 0
while k < snaps
  let number = k + 1
  let t_fref = -1
  let t_next = 1
  meas tran t_fref when v(fref_dly)=$&half rise=$&number > /dev/null
  if t_fref < 0
    echo "error: FREF_DLY edge $&number not found"
    quit 1
  end
  if k < snaps - 1
    let following = number + 1
    let t_next = -1
    meas tran t_next when v(fref_dly)=$&half rise=$&following > /dev/null
    if t_next < 0
      echo "error: FREF_DLY edge $&following not found"
      quit 1
    end
  end
  let inside = (t_after gt t_fref) * (t_after lt t_next)
  let stop_count = floor(mean(stop_up * inside) * (n - 1) + 0.5)
  let start_count = floor(mean(start_up * inside) * (n - 1) + 0.5)
  if stop_count <> 1 or start_count <> 1
    let snaps_ok = 0
    echo "phv_capture: FREF_DLY edge $&number gave $&stop_count CKVD2_S and $&start_count START pulses"
  end
  let t_stop = -1
  let t_start = -1
  meas tran t_stop when v(ckvd2_s)=$&half rise=1 td=$&t_fref > /dev/null
  meas tran t_start when v(start)=$&half rise=1 td=$&t_fref > /dev/null
  if t_stop < 0 or t_start < 0
    echo "error: no CKVD2_S or START after FREF_DLY edge $&number"
    quit 1
  end
  let snap_rise[k] = t_stop
  let from_time = t_stop - period
  let t_edge = -1
  meas tran t_edge when v(ckvd2)=$&half rise=1 td=$&from_time > /dev/null
  if t_edge < 0 or t_edge > t_stop
    echo "error: no CKVD2 edge before CKVD2_S $&number"
    quit 1
  end
  let snapped_edge[k] = t_edge
  let delay = t_stop - t_edge
  if delay > snap_delay_max
    let snap_delay_max = delay
  end
  if delay < snap_delay_min
    let snap_delay_min = delay
  end

  * expect the count before the snapped edge plus one
  let t_read = t_edge - 30p
  let count = 0
  let weight = 1
  foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
    let level = -99
    meas tran level find v($bit) at=$&t_read > /dev/null
    if level < -90
      echo "error: $bit not read before snapped edge $&k"
      quit 1
    end
    if level > half
      let count = count + weight
    end
    let weight = weight * 2
  end
  let expected[k] = (count + 1) % 64

  * read the TDC code for the log
  let t_code = t_stop + 760p
  let code = 0
  foreach bit therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
    let level = -99
    meas tran level find v($bit) at=$&t_code > /dev/null
    if level > half
      let code = code + 1
    end
  end
  let position_ps = (t_edge - t_fref) * 1e12
  let delay_ps = delay * 1e12
  let interval_ps = (t_stop - t_start) * 1e12
  let count_value = expected[k]
  echo phv_capture: snap $&k, CKVD2 edge $&position_ps ps after FREF_DLY, CKVD2_S $&delay_ps ps after it, START to CKVD2_S $&interval_ps ps, code $&code, count $&count_value
  let k = k + 1
end

* time the PHV latches against the count
* The same measures as the retimer bench. gate_snap_b rising shuts the p side
* and phv_open falling the n side, in either order. Setup runs from the last
* count change to the earlier, hold from the later to the next count change,
* and a written bit must reach mid-rail before the earlier. The first snap is
* read but not timed, because the latches start from the operating point.
let phv_ok = 1
let phv_setup = 1
let phv_hold = 1
let settle_latest = 0
let write = 0 * vector(6) + 1
let k = 0
while k < snaps
  let from_time = snap_rise[k]
  let read_time = from_time + 2.5 * period

  * read the written value
  let phv_value = 0
  let weight = 1
  foreach bit phv0 phv1 phv2 phv3 phv4 phv5
    let level = -99
    meas tran level find v($bit) at=$&read_time > /dev/null
    if level < -90
      echo "error: $bit not read after snap $&k"
      quit 1
    end
    if level > half
      let phv_value = phv_value + weight
    end
    let weight = weight * 2
  end
  if phv_value <> expected[k]
    let phv_ok = 0
  end

  * find the latch controls
  let p_shut = -1
  let n_shut = -1
  meas tran p_shut when v(xretimer.gate_snap_b)=$&half rise=1 td=$&from_time > /dev/null
  meas tran n_shut when v(xretimer.phv_open)=$&half fall=1 td=$&from_time > /dev/null
  if p_shut < 0 or n_shut < 0
    echo "error: a PHV latch control of snap $&k did not switch"
    quit 1
  end
  let early = p_shut
  let late_off = n_shut
  if n_shut < p_shut
    let early = n_shut
    let late_off = p_shut
  end

  * time each bit
  if k > 0
    let settled = 0
    let first_change = 1
    let bit_index = 0
    let old_value = expected[k - 1]
    let new_value = expected[k]
    foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
      let y = v($bit)
      let y_before = y[0, n - 2]
      let y_after = y[1, n - 1]
      let moved = ((y_before gt half) ne (y_after gt half)) * late
      let denominator = y_after - y_before + 1 - moved
      let crossing = t_before + (half - y_before) * (t_after - t_before) / denominator
      let before = moved * (crossing lt early)
      let last_change = vecmax(before * crossing)
      let after = moved * (crossing gt late_off)
      let next_change = vecmin(after * crossing + (1 - after))
      if early - last_change < phv_setup
        let phv_setup = early - last_change
      end
      if next_change - late_off < phv_hold
        let phv_hold = next_change - late_off
      end
      if next_change < first_change
        let first_change = next_change
      end
      if last_change > settled
        let settled = last_change
      end
      let old_bit = floor(old_value / 2) ne old_value / 2
      let new_bit = floor(new_value / 2) ne new_value / 2
      let old_value = floor(old_value / 2)
      let new_value = floor(new_value / 2)
      if old_bit <> new_bit
        let written = read_time
        if bit_index = 0
          let output = v(phv0)
        end
        if bit_index = 1
          let output = v(phv1)
        end
        if bit_index = 2
          let output = v(phv2)
        end
        if bit_index = 3
          let output = v(phv3)
        end
        if bit_index = 4
          let output = v(phv4)
        end
        if bit_index = 5
          let output = v(phv5)
        end
        let o_before = output[0, n - 2]
        let o_after = output[1, n - 1]
        let window = (t_after gt from_time) * (t_after lt read_time)
        let turned = ((o_before gt half) ne (o_after gt half)) * window
        let o_denominator = o_after - o_before + 1 - turned
        let o_crossing = t_before + (half - o_before) * (t_after - t_before) / o_denominator
        if mean(turned) > 0
          let written = vecmax(turned * o_crossing)
        end
        if early - written < write[bit_index]
          let write[bit_index] = early - written
        end
      end
      let bit_index = bit_index + 1
    end
    let ripple = settled - snapped_edge[k]
    if ripple > settle_latest
      let settle_latest = ripple
    end
    let ripple_ps = ripple * 1e12
    let shut_ps = (early - from_time) * 1e12

    * time the latch controls against CKVD2 for the log
    let t_fall = -1
    let t_stop_fall = -1
    let t_next = -1
    let edge_time = snapped_edge[k]
    meas tran t_fall when v(ckvd2)=$&half fall=1 td=$&edge_time > /dev/null
    meas tran t_stop_fall when v(ckvd2_s)=$&half fall=1 td=$&from_time > /dev/null
    meas tran t_next when v(ckvd2)=$&half rise=1 td=$&t_fall > /dev/null
    let stop_fall_ps = (t_stop_fall - t_fall) * 1e12
    let p_lead_ps = (t_next - p_shut) * 1e12
    let n_lead_ps = (t_next - n_shut) * 1e12
    let ckvd2_high_ps = (t_fall - edge_time) * 1e12
    echo phv_capture: snap $&k writes PHV $&phv_value, count settled $&ripple_ps ps after its CKVD2 edge, latches shut $&shut_ps ps after CKVD2_S
    let count_lag_ps = (first_change - t_next) * 1e12
    echo phv_capture: snap $&k CKVD2 high $&ckvd2_high_ps ps, CKVD2_S falls $&stop_fall_ps ps after CKVD2, p side shuts $&p_lead_ps ps and n side $&n_lead_ps ps before the next CKVD2 edge, the count moves $&count_lag_ps ps after it
  else
    echo phv_capture: snap 0 writes PHV $&phv_value
  end
  let k = k + 1
end
if vecmax(write) = 1
  echo "error: a PHV bit was never written"
  quit 1
end

* count CKR pulses for the log
let ckr_high = v(ckr) gt half
let ckr_up = ckr_high[1, n - 1] * (1 - ckr_high[0, n - 2])
let ckr_count = floor(mean(ckr_up) * (n - 1) + 0.5)
echo phv_capture: $&ckr_count CKR pulses

* report
let write_ps = write * 1e12
let phv0_write_ps = write_ps[0]
let phv1_write_ps = write_ps[1]
let phv2_write_ps = write_ps[2]
let phv3_write_ps = write_ps[3]
let phv4_write_ps = write_ps[4]
let phv5_write_ps = write_ps[5]
let phv_write_margin_ps = vecmin(write_ps)
let phv_setup_ps = phv_setup * 1e12
let phv_hold_ps = phv_hold * 1e12
let cnt_settle_ps = settle_latest * 1e12
let snap_delay_max_ps = snap_delay_max * 1e12
let snap_delay_min_ps = snap_delay_min * 1e12
echo "snaps_ok = $&snaps_ok"
echo "phv_ok = $&phv_ok"
echo "phv_setup_ps = $&phv_setup_ps"
echo "phv_hold_ps = $&phv_hold_ps"
echo "phv0_write_ps = $&phv0_write_ps"
echo "phv1_write_ps = $&phv1_write_ps"
echo "phv2_write_ps = $&phv2_write_ps"
echo "phv3_write_ps = $&phv3_write_ps"
echo "phv4_write_ps = $&phv4_write_ps"
echo "phv5_write_ps = $&phv5_write_ps"
echo "phv_write_margin_ps = $&phv_write_margin_ps"
echo "cnt_settle_ps = $&cnt_settle_ps"
echo "snap_delay_max_ps = $&snap_delay_max_ps"
echo "snap_delay_min_ps = $&snap_delay_min_ps"
echo "max_step_ps = $&max_step_ps"
.endc

.end
