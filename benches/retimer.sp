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

* start from a power-up state
* toggle 1, seen 0, seen_d 1 and the ring at 000 would keep a clock gate on
* the request and the ring alone shut. The enable synchroniser starts low, as
* either of its flip-flops high in this state starts one CKR before any
* snapped edge.
.ic v(xretimer.toggle)={vdd} v(xretimer.toggle_b)=0
.ic v(xretimer.seen)=0 v(xretimer.seen_b)={vdd} v(xretimer.seen_d)={vdd} v(xretimer.seen_d_b)=0
.ic v(xretimer.ring1)=0 v(xretimer.ring1_b)={vdd} v(xretimer.ring2)=0 v(xretimer.ring2_b)={vdd}
.ic v(xretimer.ring3)=0 v(xretimer.ring3_b)={vdd}
.ic v(xretimer.en_meta)=0 v(xretimer.en_meta_b)={vdd} v(xretimer.en_sync)=0 v(xretimer.en_sync_b)={vdd}

* drive CKVD2 at 1.22 GHz
* Edge n crosses mid-rail at 1.02 ns + n * 819.672 ps at the source. run cuts
* the high phase of edge 82 short, inside the window of the standby snapped
* edge 80, and restarts the clock inside the high phase of edge 85.
.param period=819.672p
.param stop={1.02n + 82*period + 100p}
.param restart={1.02n + 85*period + 200p}
.csparam period={period}
.csparam restart={restart}
Vckvd2 ckvd2_src 0 pulse(0 {vdd} 1n 40p 40p 369.836p {period})
Vrun run 0 pwl(0 {vdd} {stop - 20p} {vdd} {stop + 20p} 0 {restart - 20p} 0 {restart + 20p} {vdd})
Xckvd2 ckvd2_src run ckvd2 vdd 0 bench_gated_driver

* drive the snapped edges
* ckvd2_s follows CKVD2 edges 4, 29, 55 and 80 for one period, late by the
* snapshot's own delay at the corner that the supply names: the snapshot
* passes the rising edge 290 ps late at tt, 400 ps at ss_hot and 210 ps at
* ff_cold, and the falling edge 20 to 40 ps sooner. The source offsets are
* larger by what the slower CKVD2 driver takes, so that these delays hold at
* the retimer's pins.
.param snap_rise={vdd < 1.17 ? 432p : (vdd > 1.23 ? 225p : 314p)}
.param snap_fall={vdd < 1.17 ? 392p : (vdd > 1.23 ? 205p : 284p)}
.param snap_high={409.836p + snap_fall - snap_rise}
.param snap0={1.02n + 4*period + snap_rise}
.param snap1={1.02n + 29*period + snap_rise}
.param snap2={1.02n + 55*period + snap_rise}
.param snap3={1.02n + 80*period + snap_rise}
Vckvd2_s ckvd2_s_src 0 pwl(0 0
+ {snap0 - 20p} 0 {snap0 + 20p} {vdd} {snap0 + snap_high - 20p} {vdd} {snap0 + snap_high + 20p} 0
+ {snap1 - 20p} 0 {snap1 + 20p} {vdd} {snap1 + snap_high - 20p} {vdd} {snap1 + snap_high + 20p} 0
+ {snap2 - 20p} 0 {snap2 + 20p} {vdd} {snap2 + snap_high - 20p} {vdd} {snap2 + snap_high + 20p} 0
+ {snap3 - 20p} 0 {snap3 + 20p} {vdd} {snap3 + snap_high - 20p} {vdd} {snap3 + snap_high + 20p} 0)
Xckvd2_s ckvd2_s_src ckvd2_s vdd 0 bench_driver

* drive the phase count
* Binary count of the CKVD2 source edges, 1 after edge 0, running on through
* the stop. Bit k moves cnt_first + k cnt_step after the edge in either
* direction, as in the ripple counter, whose delays on the divider bench these
* cover at the corner that the supply names: the last bit moves 425 ps after
* the edge at tt, 600 ps at ss_hot and 320 ps at ff_cold.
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
Vtherm0 therm0_src 0 pwl(0 {vdd} {snap3 + 180p} {vdd} {snap3 + 220p} 0)
Vtherm1 therm1_src 0 pwl(0 {vdd} {snap1 + 230p} {vdd} {snap1 + 270p} 0
+ {snap2 + 230p} 0 {snap2 + 270p} {vdd} {snap3 + 230p} {vdd} {snap3 + 270p} 0)
Vtherm2 therm2_src 0 pwl(0 {vdd} {snap1 + 280p} {vdd} {snap1 + 320p} 0
+ {snap2 + 280p} 0 {snap2 + 320p} {vdd} {snap3 + 280p} {vdd} {snap3 + 320p} 0)
Vtherm3 therm3_src 0 pwl(0 {vdd} {snap1 + 330p} {vdd} {snap1 + 370p} 0
+ {snap2 + 330p} 0 {snap2 + 370p} {vdd} {snap3 + 330p} {vdd} {snap3 + 370p} 0)
Vtherm4 therm4_src 0 pwl(0 0 {snap0 + 380p} 0 {snap0 + 420p} {vdd}
+ {snap1 + 380p} {vdd} {snap1 + 420p} 0 {snap2 + 380p} 0 {snap2 + 420p} {vdd}
+ {snap3 + 380p} {vdd} {snap3 + 420p} 0)
Vtherm5 therm5_src 0 pwl(0 0 {snap0 + 430p} 0 {snap0 + 470p} {vdd}
+ {snap1 + 430p} {vdd} {snap1 + 470p} 0 {snap2 + 430p} 0 {snap2 + 470p} {vdd}
+ {snap3 + 430p} {vdd} {snap3 + 470p} 0)
Vtherm6 therm6_src 0 pwl(0 0 {snap2 + 480p} 0 {snap2 + 520p} {vdd}
+ {snap3 + 480p} {vdd} {snap3 + 520p} 0)
Vtherm7 therm7_src 0 pwl(0 0 {snap2 + 530p} 0 {snap2 + 570p} {vdd}
+ {snap3 + 530p} {vdd} {snap3 + 570p} 0)
Xtherm0 therm0_src therm0 vdd 0 bench_driver
Xtherm1 therm1_src therm1 vdd 0 bench_driver
Xtherm2 therm2_src therm2 vdd 0 bench_driver
Xtherm3 therm3_src therm3 vdd 0 bench_driver
Xtherm4 therm4_src therm4 vdd 0 bench_driver
Xtherm5 therm5_src therm5 vdd 0 bench_driver
Xtherm6 therm6_src therm6 vdd 0 bench_driver
Xtherm7 therm7_src therm7 vdd 0 bench_driver

* drive en
* en is high from the start and falls 12.25 periods after snapped edge 29, as
* the logic lowers it on the falling edge of FREF. The enable synchroniser
* samples en only while the clock gate is open, so snapped edge 55 still makes
* a CKR and edge 80 none. The stop comes 40.75 periods after en falls, more
* than the reference cycle plus ten periods that the logic must leave.
.param en_fall={1.02n + 41.25*period}
Ven en_src 0 pwl(0 {vdd} {en_fall - 20p} {vdd} {en_fall + 20p} 0)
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

* Steps of up to 10 ps move no figure by more than 0.6 ps against a 4 ps run
* at tt and take half the CPU.
.tran 10p 75.2n 0 10p

.control
save vdd ckr ckvd2 ckvd2_s en vretimer#branch
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 phv5 phv4 phv3 phv2 phv1 phv0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 xretimer.snap xretimer.snap_b xretimer.phv_open xretimer.phv_open_b
+ xretimer.clock xretimer.xgate.open
run
echo "retimer: transient done, measuring"

let vhalf = mean(v(vdd))/2
let n = length(time)
let t_before = time[0,n-2]
let t_after = time[1,n-1]
let max_step_ps = vecmax(t_after - t_before)*1e12
let t_end = time[n-1]

* skip the power-up state, which has settled by CKVD2 edge 2
let t_start = 3n
let late = t_after gt t_start

* count CKR pulses and snapped edges
* CKR is counted from the start and at a quarter of the supply, so that a
* pulse out of the power-up state, or a runt which never reaches mid-rail,
* still spoils the count.
let ckr_high = v(ckr) gt vhalf/2
let ckr_up = ckr_high[1,n-1]*(1 - ckr_high[0,n-2])
let ckr_count = floor(mean(ckr_up)*(n - 1) + 0.5)
let snap_high = v(ckvd2_s) gt vhalf
let snap_up = snap_high[1,n-1]*(1 - snap_high[0,n-2])*late
let snap_count = floor(mean(snap_up)*(n - 1) + 0.5)
let ckr_end = v(ckr)[n-1]
echo "retimer: $&ckr_count CKR pulses for $&snap_count snapped edges"

* expect a CKR for every snapped edge but the one after en has fallen
let snaps = 4
let pulses = 3
compose phv_expected values 5 30 56
compose code_expected values 6 1 8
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

* show the snapshot delay that the bench gives
if edges_ok = 1
  let from_time = snap_rise[0] - period
  let clock_edge = -1
  meas tran clock_edge when v(ckvd2)=$&vhalf rise=1 td=$&from_time
  if clock_edge < 0
    let edges_ok = 0
    echo "error: no CKVD2 edge before the first snapped edge"
  else
    let snap_delay_ps = (snap_rise[0] - clock_edge)*1e12
    echo "retimer: ckvd2_s rises $&snap_delay_ps ps after CKVD2 at the pins"
  end
end

* time the CKR pulses
* Pulse 0 is the first after the power-up state, pulse 2 the last before en
* falls through the synchroniser.
if edges_ok = 1
  let ckr_delay = vector(pulses)
  let ckr_width = vector(pulses)
  let ckr_delay_ps = 0
  let ckr_high_ps = 1
  let ckr_min_pulse_ps = 1
  let k = 0
  while k < pulses
    let ckr_delay[k] = ckr_rise[k] - snap_rise[k]
    if ckr_delay[k] > ckr_delay_ps
      let ckr_delay_ps = ckr_delay[k]
    end
    let ckr_width[k] = ckr_fall[k] - ckr_rise[k]
    if ckr_width[k] < ckr_min_pulse_ps
      let ckr_min_pulse_ps = ckr_width[k]
    end
    if k > 0
      if ckr_width[k] < ckr_high_ps
        let ckr_high_ps = ckr_width[k]
      end
    end
    let width_ps = ckr_width[k]*1e12
    let delay_ps = ckr_delay[k]*1e12
    echo "retimer: CKR $&k rises $&delay_ps ps after ckvd2_s and is high for $&width_ps ps"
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
  let first_read_ok = 1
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
      if k = 0
        let first_read_ok = 0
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
      if k = 0
        let first_read_ok = 0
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
    let from_time = snap_rise[k]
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
    echo "retimer: CKR $&k count settled $&settled_ps ps before ckvd2_s, upper PHV closed $&upper_ps ps after it"
    let k = k + 1
  end
  if edges_ok = 0
    echo "error: a PHV latch control did not switch"
  end
  let phv_setup_ps = phv_setup*1e12
  let phv_hold_ps = phv_hold*1e12
end

* time the clock gate
* The latched enable must have settled to within a tenth of the supply before
* every CKVD2 edge that it gates: high for edges 1 to 7 after each snapped
* edge with a CKR, low again for edge 8, and high for edge 1 of the standby
* snapped edge, whose window the stop cuts short. Each margin runs from the
* last crossing of that level before the edge, so a dip that recovers in time
* counts from its recovery.
if edges_ok = 1
  let full = 2*vhalf
  let open_level = 0.9*full
  let shut_level = 0.1*full
  let latched = v(xretimer.xgate.open)
  let latched_before = latched[0,n-2]
  let latched_after = latched[1,n-1]
  let high_turn = ((latched_before gt open_level) ne (latched_after gt open_level))
  let high_denominator = latched_after - latched_before + 1 - high_turn
  let high_cross = t_before + (open_level - latched_before)*(t_after - t_before)/high_denominator
  let low_turn = ((latched_before gt shut_level) ne (latched_after gt shut_level))
  let low_denominator = latched_after - latched_before + 1 - low_turn
  let low_cross = t_before + (shut_level - latched_before)*(t_after - t_before)/low_denominator
  let gate_margin = 1
  let held = 1
  let window_end = vector(snaps)
  let k = 0
  while k < snaps
    let from_time = snap_rise[k]
    let last = 8
    if k >= pulses
      let last = 1
    end
    let number = 1
    while number <= last
      let edge = -1
      meas tran edge when v(ckvd2)=$&vhalf rise=$&number td=$&from_time
      if edge < 0
        let edges_ok = 0
        let edge = from_time
      end
      let level = -99
      meas tran level find v(xretimer.xgate.open) at=$&edge
      if level < -90
        let edges_ok = 0
      end
      if number < 8
        let prior = high_turn*(high_cross lt edge)
        let settled = vecmax(prior*high_cross)
        let margin = edge - settled
        if level < open_level
          let later = high_turn*(high_cross gt edge)
          let margin = edge - vecmin(later*high_cross + (1 - later))
        end
      else
        let prior = low_turn*(low_cross lt edge)
        let settled = vecmax(prior*low_cross)
        let margin = edge - settled
        if level > shut_level
          let later = low_turn*(low_cross gt edge)
          let margin = edge - vecmin(later*low_cross + (1 - later))
        end
        let window_end[k] = edge - period/2
      end
      if margin < gate_margin
        let gate_margin = margin
      end
      if number = 1
        let margin_ps = margin*1e12
        echo "retimer: gate of snapped edge $&k open $&margin_ps ps before edge 1"
      end
      if number > 1
        if number < 8
          if margin < held
            let held = margin
          end
        end
      end
      if number = 8
        let margin_ps = margin*1e12
        echo "retimer: gate of snapped edge $&k shut $&margin_ps ps before edge 8"
      end
      let number = number + 1
    end
    let k = k + 1
  end
  let gate_margin_ps = gate_margin*1e12
  let held_ps = held*1e12
  echo "retimer: gate held open $&held_ps ps before edges 2 to 7 at least"
  if edges_ok = 0
    echo "error: CKVD2 edges or the latched enable not found"
  end
end

* count the gated clock edges
* Each CKR window must hold exactly edges 1 to 7. The quiet stretches run from
* the end of each window to half a period after the next snapped edge, and
* from the second edge after the restart to the end.
if edges_ok = 1
  let clock_high = v(xretimer.clock) gt vhalf
  let clock_up = clock_high[1,n-1]*(1 - clock_high[0,n-2])
  let windows_ok = 1
  let k = 0
  while k < pulses
    let inside = (t_after gt snap_rise[k])*(t_after lt window_end[k])
    let count = floor(mean(clock_up*inside)*(n - 1) + 0.5)
    echo "retimer: $&count gated clock edges in the window of snapped edge $&k"
    if count <> 7
      let windows_ok = 0
    end
    let k = k + 1
  end
  let powering = (t_after lt snap_rise[0])
  let count = floor(mean(clock_up*powering)*(n - 1) + 0.5)
  echo "retimer: $&count gated clock edges out of the power-up state"
  let restarted = -1
  meas tran restarted when v(ckvd2)=$&vhalf rise=2 td=$&restart
  if restarted < 0
    let edges_ok = 0
  end
  let quiet = 0*t_after
  let k = 0
  while k < pulses
    let next = k + 1
    let quiet = quiet + (t_after gt window_end[k])*(t_after lt snap_rise[next] + period/2)
    let k = k + 1
  end
  let quiet = quiet + (t_after gt restarted + period/2)
  let clock_toggles_quiet = floor(mean(clock_up*quiet)*(n - 1) + 0.5)
  let quiet_ns = mean(quiet)*(t_end - time[0])*1e9
  echo "retimer: $&clock_toggles_quiet gated clock edges in $&quiet_ns ns of quiet stretches"
  if edges_ok = 0
    echo "error: CKVD2 did not restart"
  end
end

* judge the first CKR after the power-up state
* It must rise and fall with the next one within a quarter period, read right
* and come with exactly seven gated edges.
if edges_ok = 1
  let first_ckr_ok = first_read_ok*windows_ok
  if abs(ckr_delay[0] - ckr_delay[1]) > period/4
    let first_ckr_ok = 0
  end
  if abs(ckr_width[0] - ckr_width[1]) > period/4
    let first_ckr_ok = 0
  end
end

* average supply power over the first reference cycle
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
  if phv_ok < 0
    let edges_ok = 0
    echo "error: PHV not read"
  end
  if tdc_q_ok < 0
    let edges_ok = 0
    echo "error: TDC_Q not read"
  end
  if power_ok = 0
    let edges_ok = 0
    echo "error: supply current not measured"
  end
end
if edges_ok = 1
  echo "setup_margin_ps = $&setup_margin_ps"
  echo "hold_margin_ps = $&hold_margin_ps"
  echo "ckr_delay_ps = $&ckr_delay_ps"
  echo "ckr_high_ps = $&ckr_high_ps"
  echo "ckr_min_pulse_ps = $&ckr_min_pulse_ps"
  echo "phv_setup_ps = $&phv_setup_ps"
  echo "phv_hold_ps = $&phv_hold_ps"
  echo "gate_margin_ps = $&gate_margin_ps"
  echo "clock_toggles_quiet = $&clock_toggles_quiet"
  echo "first_ckr_ok = $&first_ckr_ok"
  echo "phv_ok = $&phv_ok"
  echo "tdc_q_ok = $&tdc_q_ok"
  echo "power_uw = $&power_uw"
  echo "max_step_ps = $&max_step_ps"
else
  quit 1
end
.endc

.end
