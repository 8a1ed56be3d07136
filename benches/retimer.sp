Retimer testbench

.options method=trap

.subckt bench_inv a y vdd vss wn=0.5u wp=1u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends bench_inv

.subckt bench_driver in out vdd vss
Xfirst in mid vdd vss bench_inv wn=0.5u wp=1u
Xsecond mid out vdd vss bench_inv wn=1u wp=2u
.ends bench_driver

* CKVD2 driver with a NAND2 first stage, so that the clock can stop mid-cycle
.subckt bench_gated_driver in run out vdd vss
XMpa mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpb mid run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMna mid in stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMnb stack run vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xsecond mid out vdd vss bench_inv wn=1.5u wp=3u
.ends bench_gated_driver

* D input of a kit flip-flop (sg13g2_dfrbp_1)
.subckt bench_d_input d vdd vss
XMp data_b d vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
XMn data_b d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
Cdata_b data_b vss 1f
Cwire d vss 1.5f
.ends bench_d_input

* supply the retimer apart from the bench
Vretimer vdd_retimer 0 {vdd}
Vbench vdd 0 {vdd}

* device under test
Xretimer vdd_retimer 0 en ckvd2 ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ phv5 phv4 phv3 phv2 phv1 phv0 retimer

* drive CKVD2 at 1.22 GHz
* Edge n crosses mid-rail at 1.02 ns + n * 819.672 ps at the source. run stops the
* clock twice in a high phase: for standby with en low (edges 60 to 63) and during
* the CKR pulse of the snapped edge 82, after en has fallen (edges 86 to 88).
Vckvd2 ckvd2_src 0 pulse(0 {vdd} 1n 40p 40p 369.836p 819.672p)
Vrun run 0 pwl(0 {vdd} 50344.3p {vdd} 50384.3p 0 52885.2p 0 52925.2p {vdd}
+ 71696.7p {vdd} 71736.7p 0 73622.9p 0 73662.9p {vdd})
Xckvd2 ckvd2_src run ckvd2 vdd 0 bench_gated_driver

* drive the snapped edges
* ckvd2_s rises 40 ps after CKVD2 edges 6, 31, 57 and 82 and falls 40 ps after the
* falling edge of the same period.
Vckvd2_s ckvd2_s_src 0 pwl(0 0 5958.0p 0 5998.0p {vdd} 6367.9p {vdd} 6407.9p 0
+ 26449.8p 0 26489.8p {vdd} 26859.7p {vdd} 26899.7p 0 47761.3p 0 47801.3p {vdd} 48171.1p {vdd} 48211.1p 0
+ 68253.1p 0 68293.1p {vdd} 68663.0p {vdd} 68703.0p 0)
Xckvd2_s ckvd2_s_src ckvd2_s vdd 0 bench_driver

* drive the phase count
* Binary count of the CKVD2 source edges, 1 after edge 0. Bit k moves
* cnt_first + k cnt_step after the edge in either direction, as in the ripple
* counter, whose delays on the divider bench these cover at the corner that the
* supply names: the last bit moves 425 ps after the edge at tt, 600 ps at ss_hot
* and 320 ps at ff_cold.
.param period=819.672p
.param cnt_first={vdd < 1.17 ? 140p : (vdd > 1.23 ? 70p : 100p)}
.param cnt_step={vdd < 1.17 ? 92p : (vdd > 1.23 ? 50p : 65p)}
Vcnt0 cnt0_src 0 pulse(0 {vdd} {1.02n + cnt_first - 20p} 40p 40p {period - 40p} {2*period})
Vcnt1 cnt1_src 0 pulse(0 {vdd} {1.02n + period + cnt_first + cnt_step - 20p} 40p 40p
+ {2*period - 40p} {4*period})
Vcnt2 cnt2_src 0 pulse(0 {vdd} {1.02n + 3*period + cnt_first + 2*cnt_step - 20p} 40p 40p
+ {4*period - 40p} {8*period})
Vcnt3 cnt3_src 0 pulse(0 {vdd} {1.02n + 7*period + cnt_first + 3*cnt_step - 20p} 40p 40p
+ {8*period - 40p} {16*period})
Vcnt4 cnt4_src 0 pulse(0 {vdd} {1.02n + 15*period + cnt_first + 4*cnt_step - 20p} 40p 40p
+ {16*period - 40p} {32*period})
Vcnt5 cnt5_src 0 pulse(0 {vdd} {1.02n + 31*period + cnt_first + 5*cnt_step - 20p} 40p 40p
+ {32*period - 40p} {64*period})
Xcnt0 cnt0_src cnt0 vdd 0 bench_driver
Xcnt1 cnt1_src cnt1 vdd 0 bench_driver
Xcnt2 cnt2_src cnt2 vdd 0 bench_driver
Xcnt3 cnt3_src cnt3 vdd 0 bench_driver
Xcnt4 cnt4_src cnt4 vdd 0 bench_driver
Xcnt5 cnt5_src cnt5 vdd 0 bench_driver

* drive the thermometer word
* Codes 4, then 6 1 8 0 from the snapped edges on. Bit i moves 200 + 50 i ps after
* ckvd2_s rises.
Vtherm0 therm0_src 0 pwl(0 {vdd} 68453.1p {vdd} 68493.1p 0)
Vtherm1 therm1_src 0 pwl(0 {vdd} 26699.8p {vdd} 26739.8p 0 48011.3p 0 48051.3p {vdd} 68503.1p {vdd} 68543.1p 0)
Vtherm2 therm2_src 0 pwl(0 {vdd} 26749.8p {vdd} 26789.8p 0 48061.3p 0 48101.3p {vdd} 68553.1p {vdd} 68593.1p 0)
Vtherm3 therm3_src 0 pwl(0 {vdd} 26799.8p {vdd} 26839.8p 0 48111.3p 0 48151.3p {vdd} 68603.1p {vdd} 68643.1p 0)
Vtherm4 therm4_src 0 pwl(0 0 6358.0p 0 6398.0p {vdd} 26849.8p {vdd} 26889.8p 0 48161.3p 0 48201.3p {vdd}
+ 68653.1p {vdd} 68693.1p 0)
Vtherm5 therm5_src 0 pwl(0 0 6408.0p 0 6448.0p {vdd} 26899.8p {vdd} 26939.8p 0 48211.3p 0 48251.3p {vdd}
+ 68703.1p {vdd} 68743.1p 0)
Vtherm6 therm6_src 0 pwl(0 0 48261.3p 0 48301.3p {vdd} 68753.1p {vdd} 68793.1p 0)
Vtherm7 therm7_src 0 pwl(0 0 48311.3p 0 48351.3p {vdd} 68803.1p {vdd} 68843.1p 0)
Xtherm0 therm0_src therm0 vdd 0 bench_driver
Xtherm1 therm1_src therm1 vdd 0 bench_driver
Xtherm2 therm2_src therm2 vdd 0 bench_driver
Xtherm3 therm3_src therm3 vdd 0 bench_driver
Xtherm4 therm4_src therm4 vdd 0 bench_driver
Xtherm5 therm5_src therm5 vdd 0 bench_driver
Xtherm6 therm6_src therm6 vdd 0 bench_driver
Xtherm7 therm7_src therm7 vdd 0 bench_driver

* drive en
* en rises after the clock has started (0.41 periods after edge 2). It falls 0.4
* periods before snapped edge 57, so that the synchronised enable falls just as
* that edge's start would rise, and rises again after the standby stop. Its last
* fall, 0.63 periods after snapped edge 82, lands the synchronised enable on the
* very edge that starts CKR.
Ven en_src 0 pwl(0 0 2975.4p 0 3015.4p {vdd} 47393.4p {vdd} 47433.4p 0 53795.1p 0 53835.1p {vdd}
+ 68729.5p {vdd} 68769.5p 0)
Xen en_src en vdd 0 bench_driver

* load CKR with the clock tree of the logic
XMtree_p tree ckr vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMtree_n tree ckr 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Ctree tree 0 20f
* wire, which with the root buffer makes about 50 fF
Cckr_wire ckr 0 41f

* load TDC_Q and PHV with logic inputs
Xload_q7 tdc_q7 vdd 0 bench_d_input
Xload_q6 tdc_q6 vdd 0 bench_d_input
Xload_q5 tdc_q5 vdd 0 bench_d_input
Xload_q4 tdc_q4 vdd 0 bench_d_input
Xload_q3 tdc_q3 vdd 0 bench_d_input
Xload_q2 tdc_q2 vdd 0 bench_d_input
Xload_q1 tdc_q1 vdd 0 bench_d_input
Xload_q0 tdc_q0 vdd 0 bench_d_input
Xload_phv5 phv5 vdd 0 bench_d_input
Xload_phv4 phv4 vdd 0 bench_d_input
Xload_phv3 phv3 vdd 0 bench_d_input
Xload_phv2 phv2 vdd 0 bench_d_input
Xload_phv1 phv1 vdd 0 bench_d_input
Xload_phv0 phv0 vdd 0 bench_d_input

.tran 4p 76.9n 0 4p

.control
save vdd ckr ckvd2 ckvd2_s en vretimer#branch
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 phv5 phv4 phv3 phv2 phv1 phv0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 xretimer.snap xretimer.snap_b xretimer.phv_open xretimer.phv_open_b
run
echo "retimer: transient done, measuring"

let vhalf = mean(v(vdd))/2
let n = length(time)
let t_before = time[0,n-2]
let t_after = time[1,n-1]
let max_step_ps = vecmax(t_after - t_before)*1e12

* skip the power-up state, which has cleared by CKVD2 edge 5
let t_start = 5.53n
let late = t_after gt t_start

* count CKR pulses and snapped edges
* CKR is counted at a quarter of the supply, so that a runt which never reaches
* mid-rail still spoils the count.
let ckr_high = v(ckr) gt vhalf/2
let ckr_up = ckr_high[1,n-1]*(1 - ckr_high[0,n-2])*late
let ckr_count = floor(mean(ckr_up)*(n - 1) + 0.5)
let snap_high = v(ckvd2_s) gt vhalf
let snap_up = snap_high[1,n-1]*(1 - snap_high[0,n-2])*late
let snap_count = floor(mean(snap_up)*(n - 1) + 0.5)
let ckr_end = v(ckr)[n-1]
echo "retimer: $&ckr_count CKR pulses for $&snap_count snapped edges"

* expect a CKR for every snapped edge but the one with en low
let snaps = 4
let pulses = 3
compose snap_of values 0 1 3
compose phv_expected values 7 32 19
compose code_expected values 6 1 0
let edges_ok = 1
if ckr_count <> pulses
  let edges_ok = 0
end
if snap_count <> snaps
  let edges_ok = 0
end
if ckr_end > vhalf
  let edges_ok = 0
end

* find the edges
if edges_ok = 1
  let snap_rise = vector(snaps)
  let k = 0
  while k < snaps
    let number = k + 1
    let edge = -1
    meas tran edge when v(ckvd2_s)=$&vhalf rise=$&number td=$&t_start
    if edge < 0
      let edges_ok = 0
    end
    let snap_rise[k] = edge
    let k = k + 1
  end
  let ckr_rise = vector(pulses)
  let ckr_fall = vector(pulses)
  let k = 0
  while k < pulses
    let number = k + 1
    let edge = -1
    meas tran edge when v(ckr)=$&vhalf rise=$&number td=$&t_start
    if edge < 0
      let edges_ok = 0
    end
    let ckr_rise[k] = edge
    let fall = -1
    meas tran fall when v(ckr)=$&vhalf fall=1 td=$&edge
    if fall < 0
      let edges_ok = 0
    end
    let ckr_fall[k] = fall
    let k = k + 1
  end
end
if edges_ok = 0
  echo "error: CKR pulses or snapped edges are not as driven"
end

* time the CKR pulses
* Pulses 0 and 1 run on a steady clock. Pulse 2 starts as en falls and spans
* the second clock stop.
if edges_ok = 1
  let ckr_delay_ps = 0
  let ckr_high_ps = 1
  let ckr_min_pulse_ps = 1
  let k = 0
  while k < pulses
    let snap = snap_of[k]
    let delay = ckr_rise[k] - snap_rise[snap]
    if delay > ckr_delay_ps
      let ckr_delay_ps = delay
    end
    let width = ckr_fall[k] - ckr_rise[k]
    if width < ckr_min_pulse_ps
      let ckr_min_pulse_ps = width
    end
    if k < 2
      if width < ckr_high_ps
        let ckr_high_ps = width
      end
    end
    let width_ps = width*1e12
    echo "retimer: CKR $&k high for $&width_ps ps"
    let k = k + 1
  end
  let ckr_delay_ps = ckr_delay_ps*1e12
  let ckr_high_ps = ckr_high_ps*1e12
  let ckr_min_pulse_ps = ckr_min_pulse_ps*1e12
end

* read TDC_Q and PHV at each CKR rising edge
if edges_ok = 1
  let phv_ok = 1
  let tdc_q_ok = 1
  let k = 0
  while k < pulses
    let at_edge = ckr_rise[k]
    let phv_value = 0
    let weight = 1
    foreach bit phv0 phv1 phv2 phv3 phv4 phv5
      let level = -99
      meas tran level find v($bit) at=$&at_edge
      if level < -90
        let phv_ok = -1
      end
      if level > vhalf
        let phv_value = phv_value + weight
      end
      let weight = weight*2
    end
    if phv_value <> phv_expected[k]
      if phv_ok = 1
        let phv_ok = 0
      end
    end
    let code_value = 0
    let weight = 1
    foreach bit tdc_q0 tdc_q1 tdc_q2 tdc_q3 tdc_q4 tdc_q5 tdc_q6 tdc_q7
      let level = -99
      meas tran level find v($bit) at=$&at_edge
      if level < -90
        let tdc_q_ok = -1
      end
      if level > vhalf
        let code_value = code_value + weight
      end
      let weight = weight*2
    end
    if code_value <> 2^code_expected[k] - 1
      if tdc_q_ok = 1
        let tdc_q_ok = 0
      end
    end
    echo "retimer: CKR $&k reads PHV $&phv_value and TDC_Q $&code_value"
    let k = k + 1
  end
end

* measure every TDC_Q and PHV change against every CKR rising edge
if edges_ok = 1
  let setup = 1
  let hold = 1
  foreach bit tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 phv5 phv4 phv3 phv2 phv1 phv0
    let y = v($bit)
    let y_before = y[0,n-2]
    let y_after = y[1,n-1]
    let moved = ((y_before gt vhalf) ne (y_after gt vhalf))*late
    let denominator = y_after - y_before + 1 - moved
    let crossing = t_before + (vhalf - y_before)*(t_after - t_before)/denominator
    let k = 0
    while k < pulses
      let offset = ckr_rise[k] - crossing
      let earlier = moved*(offset gt 0)
      let later = moved*(offset lt 0)
      let setup_here = vecmin(earlier*offset + (1 - earlier))
      let hold_here = vecmin(later*(-offset) + (1 - later))
      if setup_here < setup
        let setup = setup_here
      end
      if hold_here < hold
        let hold = hold_here
      end
      let k = k + 1
    end
  end
  let setup_margin_ps = setup*1e12
  let hold_margin_ps = hold*1e12
  if setup = 1
    let edges_ok = 0
  end
  if hold = 1
    let edges_ok = 0
  end
  if edges_ok = 0
    echo "error: no TDC_Q or PHV change on one side of the CKR edges"
  end
end

* time the PHV latches against the count
* Bit 0 closes as ckvd2_s falls, the upper bits on the next CKVD2 rising edge.
* Setup runs to the earlier of a latch's two controls, hold from the later.
if edges_ok = 1
  let open_high = v(xretimer.phv_open) gt vhalf
  let open_up = open_high[1,n-1]*(1 - open_high[0,n-2])*late
  let open_count = floor(mean(open_up)*(n - 1) + 0.5)
  if open_count <> snap_count
    let edges_ok = 0
    echo "error: the upper PHV latches opened $&open_count times for $&snap_count snapped edges"
  end
end
if edges_ok = 1
  let phv_setup = 1
  let phv_hold = 1
  let k = 0
  while k < pulses
    let snap = snap_of[k]
    let from_time = snap_rise[snap]
    let first_off = -1
    let second_off = -1
    let upper_off = -1
    let upper_off_b = -1
    meas tran first_off when v(xretimer.snap_b)=$&vhalf rise=1 td=$&from_time
    meas tran second_off when v(xretimer.snap)=$&vhalf fall=1 td=$&from_time
    meas tran upper_off when v(xretimer.phv_open)=$&vhalf fall=1 td=$&from_time
    meas tran upper_off_b when v(xretimer.phv_open_b)=$&vhalf rise=1 td=$&from_time
    if first_off < 0
      let edges_ok = 0
    end
    if second_off < 0
      let edges_ok = 0
    end
    if upper_off < 0
      let edges_ok = 0
    end
    if upper_off_b < 0
      let edges_ok = 0
    end
    let settled = 0
    let bit_index = 0
    foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
      let early = upper_off
      let late_off = upper_off_b
      if upper_off_b < upper_off
        let early = upper_off_b
        let late_off = upper_off
      end
      if bit_index = 0
        let early = first_off
        let late_off = second_off
        if second_off < first_off
          let early = second_off
          let late_off = first_off
        end
      end
      let bit_index = bit_index + 1
      let y = v($bit)
      let y_before = y[0,n-2]
      let y_after = y[1,n-1]
      let moved = ((y_before gt vhalf) ne (y_after gt vhalf))*late
      let denominator = y_after - y_before + 1 - moved
      let crossing = t_before + (vhalf - y_before)*(t_after - t_before)/denominator
      let before = moved*(crossing lt early)
      let last_change = vecmax(before*crossing)
      let after = moved*(crossing gt late_off)
      let next_change = vecmin(after*crossing + (1 - after))
      if early - last_change < phv_setup
        let phv_setup = early - last_change
      end
      if next_change - late_off < phv_hold
        let phv_hold = next_change - late_off
      end
      if last_change > settled
        let settled = last_change
      end
    end
    let settled_ps = (settled - from_time)*1e12
    let upper_ps = (upper_off - from_time)*1e12
    echo "retimer: CKR $&k count settled $&settled_ps ps after ckvd2_s, upper PHV closed at $&upper_ps ps"
    let k = k + 1
  end
  if edges_ok = 0
    echo "error: a PHV latch control did not switch"
  end
  let phv_setup_ps = phv_setup*1e12
  let phv_hold_ps = phv_hold*1e12
end

* average supply power over the first reference cycle after warm-up
let power_ok = 0
if edges_ok = 1
  let from_time = snap_rise[0]
  let to_time = snap_rise[1]
  let supply = 1
  meas tran supply avg vretimer#branch from=$&from_time to=$&to_time
  if supply < 0
    let power_ok = 1
    let power_uw = -supply*2*vhalf*1e6
  end
end

* report
if edges_ok = 1
  echo "setup_margin_ps = $&setup_margin_ps"
  echo "hold_margin_ps = $&hold_margin_ps"
  echo "ckr_delay_ps = $&ckr_delay_ps"
  echo "ckr_high_ps = $&ckr_high_ps"
  echo "ckr_min_pulse_ps = $&ckr_min_pulse_ps"
  echo "phv_setup_ps = $&phv_setup_ps"
  echo "phv_hold_ps = $&phv_hold_ps"
  if phv_ok >= 0
    echo "phv_ok = $&phv_ok"
  else
    echo "error: PHV not read"
  end
  if tdc_q_ok >= 0
    echo "tdc_q_ok = $&tdc_q_ok"
  else
    echo "error: TDC_Q not read"
  end
end
if power_ok = 1
  echo "power_uw = $&power_uw"
else
  echo "error: supply current not measured"
end
echo "max_step_ps = $&max_step_ps"
if edges_ok = 0
  quit 1
end
.endc

.end
