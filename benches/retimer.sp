Retimer testbench

.options method=trap klu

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

* copy of the snapshot's output stage, for CKVD2_S and START
.subckt bench_snap_driver in out vdd vss
Xfirst in gate vdd vss bench_inv wn=1u wp=2u
XMn out gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp out gate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
Cgate gate vss 1f
.ends bench_snap_driver

* supply each retimer apart from the bench
Vretimer vdd_retimer 0 {vdd}
Vstuck vdd_stuck 0 {vdd}
Vbench vdd 0 {vdd}

* retimers under test
* Both take the same inputs. Xretimer starts from its DC operating point and
* carries every timing figure, Xstuck starts from a forced state and only has
* its CKR pulses counted.
Xretimer vdd_retimer 0 en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer
Xstuck vdd_stuck 0 en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr_stuck
+ phv5_stuck phv4_stuck phv3_stuck phv2_stuck phv1_stuck phv0_stuck retimer

* force the stuck state
* The ring at rest with a start pending: seen ahead of seen_d, the toggle ahead
* of seen_d, and the enable already synchronised. Without a clear this state
* starts CKR on the first CKVD2 edge, while en is still low. A stuck ring
* alone (101) makes no extra rising edge, as it runs back to rest with CKR
* already high.
.ic v(xstuck.ring1)=0 v(xstuck.ring1_b)={vdd} v(xstuck.ring2)=0 v(xstuck.ring2_b)={vdd}
.ic v(xstuck.ring3)=0 v(xstuck.ring3_b)={vdd}
.ic v(xstuck.toggle)={vdd} v(xstuck.toggle_b)=0
.ic v(xstuck.seen)={vdd} v(xstuck.seen_b)=0 v(xstuck.seen_d)=0 v(xstuck.seen_d_b)={vdd}
.ic v(xstuck.en_meta)={vdd} v(xstuck.en_meta_b)=0 v(xstuck.en_sync)={vdd} v(xstuck.en_sync_b)=0

* pick the corner's delays
* The stimulus follows the real divider, snapshot and counter at the run's
* corner through two figures that the control block reads from the reference
* devices at the operating point: ref_kohm, half the supply times the sum of
* the reciprocal n and p currents with the gates at the rails, and mid_kohm,
* the same with 0.6 of the supply on the gates, which brings in the
* threshold. Each delay is a line in them fitted to the PHV capture bench at
* tt, ss_hot, ff_cold, ss_cold and ff_hot_low, then moved to the side that
* shortens the PHV hold, so it lies up to 6 ps beyond those figures. Four
* lines in ref_kohm, from this bench at ss_hot, make up for its own drivers:
* CKVD2 reaches the pins 8.5 ps per kohm later than the count, its high phase
* grows 1.2 ps per kohm, ckvd2_s reaches them 3.2 ps per kohm sooner than
* CKVD2 does, and its driver falls 0.92 ps per kohm later than it rises.
Vref_n vdd ref_n 0
XMref_n ref_n vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vref_p ref_p vdd 0
XMref_p 0 0 ref_p ref_p sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vmid_gate_n mid_gate_n 0 {0.6*vdd}
Vmid_gate_p mid_gate_p 0 {0.4*vdd}
Vmid_n vdd mid_n 0
XMmid_n mid_n mid_gate_n 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vmid_p mid_p vdd 0
XMmid_p 0 mid_gate_p mid_p mid_p sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.param ckvd2_high=442p
.param ckvd2_skew=7p
.param snap_fall=380p
.param snap_offset=444p
.param snap_trim=6p
.param cnt_first=160p
.param cnt_lag=53p
.param cnt_step=88p

* drive CKVD2 at 1.22 GHz
* Edge n crosses mid-rail at 1.02 ns + n * 819.672 ps at the source, and CKVD2
* stays high at the pins for ckvd2_high, as long as the real divider's high
* phase (54 % at ss_hot). run cuts the high phase of edge 102 short, inside the
* window of the standby snapped edge 100, and restarts the clock inside the
* high phase of edge 105.
.param period=819.672p
.param first_edge=1.02n
.param stop={first_edge + 102*period + 100p}
.param restart={first_edge + 105*period + 200p}
.param finish={first_edge + 111*period}
.csparam period={period}
.csparam restart={restart}
.csparam finish={finish}
Vckvd2 ckvd2_src 0 pulse(0 {vdd} 1n 40p 40p {ckvd2_high - ckvd2_skew - 40p} {period})
Vrun run 0 pwl(0 {vdd} {stop - 20p} {vdd} {stop + 20p} 0 {restart - 20p} 0 {restart + 20p} {vdd})
Xckvd2 ckvd2_src run ckvd2 vdd 0 bench_gated_driver

* drive the snapped edges
* ckvd2_s follows CKVD2 edges 3, 14, 40, 61, 87 and 100, at every corner as
* late as the snapshot makes it at ss_hot: 419 ps after CKVD2 at the
* retimer's pins. It falls as the snapshot lets it, snap_fall after CKVD2
* falls after edges 3, 40 and 87, and 20 ps sooner after the others, which
* shuts the PHV latches early. snap_offset adds the difference between the two
* drivers.
.param snap_long={ckvd2_high + snap_fall - 419p - snap_trim}
.param snap_short={snap_long - 20p}
.param snap0={first_edge + 3*period + snap_offset}
.param snap1={first_edge + 14*period + snap_offset}
.param snap2={first_edge + 40*period + snap_offset}
.param snap3={first_edge + 61*period + snap_offset}
.param snap4={first_edge + 87*period + snap_offset}
.param snap5={first_edge + 100*period + snap_offset}
Vckvd2_s ckvd2_s_src 0 pwl(0 0
+ {snap0 - 20p} 0 {snap0 + 20p} {vdd} {snap0 + snap_long - 20p} {vdd} {snap0 + snap_long + 20p} 0
+ {snap1 - 20p} 0 {snap1 + 20p} {vdd} {snap1 + snap_short - 20p} {vdd} {snap1 + snap_short + 20p} 0
+ {snap2 - 20p} 0 {snap2 + 20p} {vdd} {snap2 + snap_long - 20p} {vdd} {snap2 + snap_long + 20p} 0
+ {snap3 - 20p} 0 {snap3 + 20p} {vdd} {snap3 + snap_short - 20p} {vdd} {snap3 + snap_short + 20p} 0
+ {snap4 - 20p} 0 {snap4 + 20p} {vdd} {snap4 + snap_long - 20p} {vdd} {snap4 + snap_long + 20p} 0
+ {snap5 - 20p} 0 {snap5 + 20p} {vdd} {snap5 + snap_short - 20p} {vdd} {snap5 + snap_short + 20p} 0)
Xckvd2_s ckvd2_s_src ckvd2_s vdd 0 bench_snap_driver

* drive START
* START leads each snapped edge by 30, 45, 10, 62, 0 and 20 ps at the
* sources, so that the TDC moves THERM on every snapped edge.
Vstart start_src 0 pwl(0 0
+ {snap0 - 50p} 0 {snap0 - 10p} {vdd} {snap0 + snap_long - 20p} {vdd} {snap0 + snap_long + 20p} 0
+ {snap1 - 65p} 0 {snap1 - 25p} {vdd} {snap1 + snap_short - 20p} {vdd} {snap1 + snap_short + 20p} 0
+ {snap2 - 30p} 0 {snap2 + 10p} {vdd} {snap2 + snap_long - 20p} {vdd} {snap2 + snap_long + 20p} 0
+ {snap3 - 82p} 0 {snap3 - 42p} {vdd} {snap3 + snap_short - 20p} {vdd} {snap3 + snap_short + 20p} 0
+ {snap4 - 20p} 0 {snap4 + 20p} {vdd} {snap4 + snap_long - 20p} {vdd} {snap4 + snap_long + 20p} 0
+ {snap5 - 40p} 0 {snap5} {vdd} {snap5 + snap_short - 20p} {vdd} {snap5 + snap_short + 20p} 0)
Xstart start_src start vdd 0 bench_snap_driver

* measure the phase with the TDC
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc

* drive the phase count
* The count after CKVD2 edge n is n + 41 modulo 64, so the snapped edges
* write 44, 55, 17, 38, 0 and 13: bits 1, 2 and 5 clear on the third and the
* fifth. Bit k moves cnt_first + k cnt_step after the edge in either
* direction, as in the ripple counter. cnt_first is the earliest count change
* on the PHV capture bench, and the last bit moves as late as on the divider
* bench (600 ps after the edge at ss_hot, 320 ps at ff_cold).
Vcnt0 cnt0_src 0 pulse(0 {vdd} {first_edge + cnt_first + cnt_lag - 20p} 40p 40p {period - 40p} {2*period})
Vcnt1 cnt1_src 0 pulse(0 {vdd} {first_edge + period + cnt_first + cnt_lag + cnt_step - 20p} 40p 40p
+ {2*period - 40p} {4*period})
Vcnt2 cnt2_src 0 pulse(0 {vdd} {first_edge + 3*period + cnt_first + cnt_lag + 2*cnt_step - 20p} 40p 40p
+ {4*period - 40p} {8*period})
Vcnt3 cnt3_src 0 pulse({vdd} 0 {first_edge + 7*period + cnt_first + cnt_lag + 3*cnt_step - 20p} 40p 40p
+ {8*period - 40p} {16*period})
Vcnt4 cnt4_src 0 pulse(0 {vdd} {first_edge + 7*period + cnt_first + cnt_lag + 4*cnt_step - 20p} 40p 40p
+ {16*period - 40p} {32*period})
Vcnt5 cnt5_src 0 pulse({vdd} 0 {first_edge + 23*period + cnt_first + cnt_lag + 5*cnt_step - 20p} 40p 40p
+ {32*period - 40p} {64*period})
Xcnt0 cnt0_src cnt0 vdd 0 bench_driver
Xcnt1 cnt1_src cnt1 vdd 0 bench_driver
Xcnt2 cnt2_src cnt2 vdd 0 bench_driver
Xcnt3 cnt3_src cnt3 vdd 0 bench_driver
Xcnt4 cnt4_src cnt4 vdd 0 bench_driver
Xcnt5 cnt5_src cnt5 vdd 0 bench_driver

* drive en
* en is low from the start, so snapped edge 3 comes while the state is
* cleared. It rises 5.6 periods before snapped edge 14, which then only
* carries it through the synchroniser, so the first CKR comes from edge 40.
* It falls 12.25 periods after snapped edge 87, while CKR is low, and the
* standby snapped edge 100 makes none.
.param en_rise={first_edge + 8.4*period}
.param en_fall={first_edge + 99.25*period}
Ven en_src 0 pwl(0 0 {en_rise - 20p} 0 {en_rise + 20p} {vdd} {en_fall - 20p} {vdd} {en_fall + 20p} 0)
Xen en_src en vdd 0 bench_driver

* load CKR, PHV and THERM as in sim/loop_logic.spice
XCckr_tree ckr 0 cap_cmim w=5.75u l=5.75u
XCckr_tree_stuck ckr_stuck 0 cap_cmim w=5.75u l=5.75u
XCphv5 phv5 0 cap_cmim w=1.4u l=1.4u
XCphv4 phv4 0 cap_cmim w=1.4u l=1.4u
XCphv3 phv3 0 cap_cmim w=1.4u l=1.4u
XCphv2 phv2 0 cap_cmim w=1.4u l=1.4u
XCphv1 phv1 0 cap_cmim w=1.4u l=1.4u
XCphv0 phv0 0 cap_cmim w=1.4u l=1.4u
XCphv5_stuck phv5_stuck 0 cap_cmim w=1.4u l=1.4u
XCphv4_stuck phv4_stuck 0 cap_cmim w=1.4u l=1.4u
XCphv3_stuck phv3_stuck 0 cap_cmim w=1.4u l=1.4u
XCphv2_stuck phv2_stuck 0 cap_cmim w=1.4u l=1.4u
XCphv1_stuck phv1_stuck 0 cap_cmim w=1.4u l=1.4u
XCphv0_stuck phv0_stuck 0 cap_cmim w=1.4u l=1.4u
XCtherm7 therm7 0 cap_cmim w=1.4u l=1.4u
XCtherm6 therm6 0 cap_cmim w=1.4u l=1.4u
XCtherm5 therm5 0 cap_cmim w=1.4u l=1.4u
XCtherm4 therm4 0 cap_cmim w=1.4u l=1.4u
XCtherm3 therm3 0 cap_cmim w=1.4u l=1.4u
XCtherm2 therm2 0 cap_cmim w=1.4u l=1.4u
XCtherm1 therm1 0 cap_cmim w=1.4u l=1.4u
XCtherm0 therm0 0 cap_cmim w=1.4u l=1.4u

* Steps of up to 10 ps move no figure by more than 2.1 ps against the 8 ps of
* the closed-loop runs at ss_hot, for 7% less CPU.
.tran 10p {finish} 0 10p

.control

* set the delays from the reference devices
op
let ref_kohm = v(vdd)/2*(1/abs(i(vref_n)) + 1/abs(i(vref_p)))/1000
let mid_kohm = v(vdd)/2*(1/abs(i(vmid_n)) + 1/abs(i(vmid_p)))/1000
if ref_kohm < 1 or ref_kohm > 20 or mid_kohm < 5 or mid_kohm > 200
  echo "error: the reference devices read $&ref_kohm and $&mid_kohm kohm, so the operating point failed"
  quit 1
end
let high_value = (394.1 + 7.81*ref_kohm)*1e-12
let fall_value = (35.82 + 53.686*ref_kohm + 0.424*mid_kohm)*1e-12
let first_value = (11 + 24.2*ref_kohm)*1e-12
let last_value = (55 + 88.2*ref_kohm)*1e-12
let step_value = (last_value - first_value)/5
let skew_value = 1.2e-12*ref_kohm
let offset_value = 424e-12 + 3.2e-12*ref_kohm
let lag_value = 8.5e-12*ref_kohm
let trim_value = 0.92e-12*ref_kohm
let high_ps = high_value*1e12
let fall_ps = fall_value*1e12
let first_ps = first_value*1e12
let last_ps = last_value*1e12
echo "retimer: reference devices give $&ref_kohm and $&mid_kohm kohm: CKVD2 high $&high_ps ps, ckvd2_s falls $&fall_ps ps after CKVD2, the count moves $&first_ps to $&last_ps ps after an edge"
alterparam ckvd2_high = $&high_value
alterparam snap_fall = $&fall_value
alterparam cnt_first = $&first_value
alterparam cnt_step = $&step_value
alterparam ckvd2_skew = $&skew_value
alterparam snap_offset = $&offset_value
alterparam cnt_lag = $&lag_value
alterparam snap_trim = $&trim_value
reset

save vdd ckr ckr_stuck ckvd2 ckvd2_s en vretimer#branch
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 phv5 phv4 phv3 phv2 phv1 phv0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 xretimer.gate_snap_b xretimer.phv_open
+ xretimer.clock xretimer.xgate.open
echo "retimer: main run"
run
echo "retimer: transient done, measuring"

let vhalf = mean(v(vdd))/2
let n = length(time)
let t_before = time[0,n-2]
let t_after = time[1,n-1]
let max_step_ps = vecmax(t_after - t_before)*1e12
let t_end = time[n-1]
let t_start = 3n
let late = t_after gt t_start

* count CKR pulses and snapped edges
* CKR is counted from the start and at a quarter of the supply, so that a
* pulse out of the starting state, or a runt which never reaches mid-rail,
* still spoils the count.
let ckr_high = v(ckr) gt vhalf/2
let ckr_up = ckr_high[1,n-1]*(1 - ckr_high[0,n-2])
let ckr_count_dc_start = floor(mean(ckr_up)*(n - 1) + 0.5)
let stuck_high = v(ckr_stuck) gt vhalf/2
let stuck_up = stuck_high[1,n-1]*(1 - stuck_high[0,n-2])
let ckr_count_stuck_start = floor(mean(stuck_up)*(n - 1) + 0.5)
let snap_high = v(ckvd2_s) gt vhalf
let snap_up = snap_high[1,n-1]*(1 - snap_high[0,n-2])*late
let snap_count = floor(mean(snap_up)*(n - 1) + 0.5)
let ckr_end = v(ckr)[n-1]
let stuck_end = v(ckr_stuck)[n-1]
echo "retimer: $&ckr_count_dc_start CKR pulses from the DC start, $&ckr_count_stuck_start from the stuck start, for $&snap_count snapped edges"

* expect a CKR from snapped edges 2 to 4
* Edge 0 comes while en is low and edge 1 carries en through the
* synchroniser. Edge 5 comes after en has fallen.
let snaps = 6
let pulses = 3
let first_pulse = 2
let ckr_count_expected = pulses
compose count_expected values 44 55 17 38 0 13
let edges_ok = 1
if ckr_count_dc_start <> pulses
  let edges_ok = 0
end
if snap_count <> snaps
  let edges_ok = 0
end
if ckr_end > vhalf
  let edges_ok = 0
end
if edges_ok = 0
  echo "error: CKR pulses from the DC start or snapped edges are not as driven"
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
  if edges_ok = 0
    echo "error: a CKR or snapped edge was not found"
  end
end

* time the snapped edges against CKVD2 at the pins
if edges_ok = 1
  let snap_delay_ps = 1e6
  let k = 0
  while k < snaps
    let from_time = snap_rise[k] - period
    let clock_edge = -1
    meas tran clock_edge when v(ckvd2)=$&vhalf rise=1 td=$&from_time
    if clock_edge < 0
      let edges_ok = 0
      let clock_edge = from_time
    end
    let delay_ps = (snap_rise[k] - clock_edge)*1e12
    if delay_ps < snap_delay_ps
      let snap_delay_ps = delay_ps
    end
    let k = k + 1
  end
  echo "retimer: ckvd2_s rises at least $&snap_delay_ps ps after CKVD2 at the pins"
  if edges_ok = 0
    echo "error: no CKVD2 edge before a snapped edge"
  end
end

* time the CKR pulses
* Pulse 0 is the first after en rises, pulse 2 the last before it falls.
if edges_ok = 1
  let ckr_delay = vector(pulses)
  let ckr_width = vector(pulses)
  let ckr_delay_ps = 0
  let ckr_min_pulse_ps = 1
  let k = 0
  while k < pulses
    let ckr_delay[k] = ckr_rise[k] - snap_rise[k + first_pulse]
    if ckr_delay[k] > ckr_delay_ps
      let ckr_delay_ps = ckr_delay[k]
    end
    let ckr_width[k] = ckr_fall[k] - ckr_rise[k]
    if ckr_width[k] < ckr_min_pulse_ps
      let ckr_min_pulse_ps = ckr_width[k]
    end
    let width_ps = ckr_width[k]*1e12
    let delay_ps = ckr_delay[k]*1e12
    echo "retimer: CKR $&k rises $&delay_ps ps after ckvd2_s and is high for $&width_ps ps"
    if ckr_delay[k] < 0
      let edges_ok = 0
    end
    if ckr_delay[k] > 4*period
      let edges_ok = 0
    end
    let k = k + 1
  end
  let ckr_delay_ps = ckr_delay_ps*1e12
  let ckr_min_pulse_ps = ckr_min_pulse_ps*1e12
  if edges_ok = 0
    echo "error: a CKR pulse does not follow its snapped edge"
  end
end

* read PHV and THERM at each CKR rising edge
if edges_ok = 1
  let phv_ok = 1
  let first_read_ok = 1
  let read_ok = 1
  let k = 0
  while k < pulses
    let at_edge = ckr_rise[k]
    let phv_value = 0
    let weight = 1
    foreach bit phv0 phv1 phv2 phv3 phv4 phv5
      let level = -99
      meas tran level find v($bit) at=$&at_edge
      if level < -90
        let read_ok = 0
      end
      if level > vhalf
        let phv_value = phv_value + weight
      end
      let weight = weight*2
    end
    if phv_value <> count_expected[k + first_pulse]
      let phv_ok = 0
      if k = 0
        let first_read_ok = 0
      end
    end
    let code_value = 0
    foreach bit therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
      let level = -99
      meas tran level find v($bit) at=$&at_edge
      if level < -90
        let read_ok = 0
      end
      if level > vhalf
        let code_value = code_value + 1
      end
    end
    echo "retimer: CKR $&k reads PHV $&phv_value and THERM code $&code_value"
    let k = k + 1
  end
  if read_ok = 0
    let edges_ok = 0
    echo "error: PHV or THERM not read"
  end
end

* time every THERM and PHV change against every CKR rising edge
if edges_ok = 1
  let therm_setup = 1
  let therm_hold = 1
  let read_setup = 1
  let read_hold = 1
  let therm_moves = 0
  let index = 0
  foreach bit therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 phv5 phv4 phv3 phv2 phv1 phv0
    let y = v($bit)
    let y_before = y[0,n-2]
    let y_after = y[1,n-1]
    let moved = ((y_before gt vhalf) ne (y_after gt vhalf))*late
    let denominator = y_after - y_before + 1 - moved
    let crossing = t_before + (vhalf - y_before)*(t_after - t_before)/denominator
    let setup = 1
    let hold = 1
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
    if index < 8
      let therm_moves = therm_moves + mean(moved)*length(moved)
      if setup < therm_setup
        let therm_setup = setup
      end
      if hold < therm_hold
        let therm_hold = hold
      end
    end
    if setup < read_setup
      let read_setup = setup
    end
    if hold < read_hold
      let read_hold = hold
    end
    let index = index + 1
  end
  let therm_setup_ps = therm_setup*1e12
  let therm_hold_ps = therm_hold*1e12
  let setup_margin_ps = read_setup*1e12
  let hold_margin_ps = read_hold*1e12
  echo "retimer: THERM crossed mid-rail $&therm_moves times"
  if therm_setup = 1
    let edges_ok = 0
  end
  if therm_hold = 1
    let edges_ok = 0
  end
  if edges_ok = 0
    echo "error: no THERM change on one side of the CKR edges"
  end
end

* time the PHV latches against the count
* Every snapped edge writes the latches, whether en is high or not.
* gate_snap_b rising shuts the p side and phv_open falling the n side, in
* either order. Setup runs to the earlier control, hold from the later, and a
* written bit must reach mid-rail at its output before the earlier. PHV is
* read 2.5 periods after each snapped edge. The first snapped edge is read but
* not timed, because the latches start from the DC operating point.
if edges_ok = 1
  let open_high = v(xretimer.phv_open) gt vhalf
  let open_up = open_high[1,n-1]*(1 - open_high[0,n-2])*late
  let open_count = floor(mean(open_up)*(n - 1) + 0.5)
  if open_count <> snap_count
    let edges_ok = 0
    echo "error: the PHV latches opened $&open_count times for $&snap_count snapped edges"
  end
end
if edges_ok = 1
  let write = 0*vector(6) + 1
  let phv_setup = 1
  let phv_hold = 1
  let k = 0
  while k < snaps
    let from_time = snap_rise[k]
    let read_time = from_time + 2.5*period

    * read the written value
    let phv_value = 0
    let weight = 1
    foreach bit phv0 phv1 phv2 phv3 phv4 phv5
      let level = -99
      meas tran level find v($bit) at=$&read_time
      if level < -90
        let edges_ok = 0
      end
      if level > vhalf
        let phv_value = phv_value + weight
      end
      let weight = weight*2
    end
    if phv_value <> count_expected[k]
      let phv_ok = 0
    end

    * find the latch controls
    let p_shut = -1
    let n_shut = -1
    let opened = -1
    let opened_b = -1
    meas tran p_shut when v(xretimer.gate_snap_b)=$&vhalf rise=1 td=$&from_time
    meas tran n_shut when v(xretimer.phv_open)=$&vhalf fall=1 td=$&from_time
    meas tran opened when v(xretimer.phv_open)=$&vhalf rise=1 td=$&from_time
    meas tran opened_b when v(xretimer.gate_snap_b)=$&vhalf fall=1 td=$&from_time
    if p_shut < 0
      let edges_ok = 0
    end
    if n_shut < 0
      let edges_ok = 0
    end
    if opened < 0
      let edges_ok = 0
    end
    if opened_b < 0
      let edges_ok = 0
    end
    if opened > n_shut
      let edges_ok = 0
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
      let old_value = count_expected[k - 1]
      let new_value = count_expected[k]
      foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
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
        if next_change < first_change
          let first_change = next_change
        end
        if last_change > settled
          let settled = last_change
        end
        let old_bit = floor(old_value/2) ne old_value/2
        let new_bit = floor(new_value/2) ne new_value/2
        let old_value = floor(old_value/2)
        let new_value = floor(new_value/2)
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
          let o_before = output[0,n-2]
          let o_after = output[1,n-1]
          let inside = (t_after gt from_time)*(t_after lt read_time)
          let turned = ((o_before gt vhalf) ne (o_after gt vhalf))*inside
          let o_denominator = o_after - o_before + 1 - turned
          let o_crossing = t_before + (vhalf - o_before)*(t_after - t_before)/o_denominator
          if mean(turned) > 0
            let written = vecmax(turned*o_crossing)
          end
          if early - written < write[bit_index]
            let write[bit_index] = early - written
          end
        end
        let bit_index = bit_index + 1
      end
      let settled_ps = (from_time - settled)*1e12
      let shut_ps = (early - from_time)*1e12
      let n_open_ps = (n_shut - opened)*1e12
      let p_open_ps = (p_shut - opened_b)*1e12
      echo "retimer: snapped edge $&k writes PHV $&phv_value, count settled $&settled_ps ps before ckvd2_s, latches shut $&shut_ps ps after it, open $&n_open_ps ps on the n side and $&p_open_ps ps on the p side"

      * time the stimulus at the pins for the log
      let edge_from = from_time - period
      let t_edge = -1
      let t_fall = -1
      let t_stop_fall = -1
      let t_next = -1
      meas tran t_edge when v(ckvd2)=$&vhalf rise=1 td=$&edge_from
      meas tran t_fall when v(ckvd2)=$&vhalf fall=1 td=$&t_edge
      meas tran t_stop_fall when v(ckvd2_s)=$&vhalf fall=1 td=$&from_time
      meas tran t_next when v(ckvd2)=$&vhalf rise=1 td=$&t_fall
      let high_ps = (t_fall - t_edge)*1e12
      let stop_fall_ps = (t_stop_fall - t_fall)*1e12
      let p_lead_ps = (t_next - p_shut)*1e12
      let n_lead_ps = (t_next - n_shut)*1e12
      let count_lag_ps = (first_change - t_next)*1e12
      echo "retimer: snapped edge $&k at the pins: CKVD2 high $&high_ps ps, ckvd2_s falls $&stop_fall_ps ps after CKVD2, p side shuts $&p_lead_ps ps and n side $&n_lead_ps ps before the next CKVD2 edge, the count moves $&count_lag_ps ps after it"
    end
    let k = k + 1
  end
  if edges_ok = 0
    echo "error: a PHV latch control did not switch in order or PHV was not read"
  end
  let phv_setup_ps = phv_setup*1e12
  let phv_hold_ps = phv_hold*1e12
  let write_ps = write*1e12
  let phv0_write_ps = write_ps[0]
  let phv1_write_ps = write_ps[1]
  let phv2_write_ps = write_ps[2]
  let phv3_write_ps = write_ps[3]
  let phv4_write_ps = write_ps[4]
  let phv5_write_ps = write_ps[5]
  let phv_write_margin_ps = vecmin(write_ps)
  if vecmax(write) = 1
    let edges_ok = 0
    echo "error: a PHV bit was never written"
  end
end

* time the clock gate
* The latched enable must have settled to within a tenth of the supply before
* every CKVD2 edge that it gates: high for edges 1 to 7 after each snapped
* edge with a CKR and low again for edge 8. Each margin runs from the last
* crossing of that level before the edge, so a dip that recovers in time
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
    let window_end[k] = from_time + 2.5*period
    if k >= first_pulse
      if k < first_pulse + pulses
        let number = 1
        while number <= 8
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
      end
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
* Each CKR window must hold exactly edges 1 to 7. A snapped edge without a CKR
* may pass edges 1 and 2. Every other stretch from 3 ns on is quiet, except
* from the standby snapped edge, whose window the stop cuts short, to half a
* period after the second edge after the restart.
if edges_ok = 1
  let clock_high = v(xretimer.clock) gt vhalf
  let clock_up = clock_high[1,n-1]*(1 - clock_high[0,n-2])
  let windows_ok = 1
  let k = 0
  while k < pulses
    let index = k + first_pulse
    let inside = (t_after gt snap_rise[index])*(t_after lt window_end[index])
    let count = floor(mean(clock_up*inside)*(n - 1) + 0.5)
    echo "retimer: $&count gated clock edges in the window of snapped edge $&index"
    if count <> 7
      let windows_ok = 0
    end
    let k = k + 1
  end
  let restarted = -1
  meas tran restarted when v(ckvd2)=$&vhalf rise=2 td=$&restart
  if restarted < 0
    let edges_ok = 0
    echo "error: CKVD2 did not restart"
  end
  let busy = 0*t_after
  let k = 0
  while k < snaps - 1
    let busy = busy + (t_after gt snap_rise[k])*(t_after lt window_end[k])
    let k = k + 1
  end
  let busy = busy + (t_after gt snap_rise[snaps - 1])*(t_after lt restarted + period/2)
  let quiet = late*(busy eq 0)
  let clock_toggles_quiet = floor(mean(clock_up*quiet)*(n - 1) + 0.5)
  let quiet_ns = mean(quiet)*(t_end - time[0])*1e9
  echo "retimer: $&clock_toggles_quiet gated clock edges in $&quiet_ns ns of quiet stretches"
end

* judge the first CKR after en rises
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

* average supply power over the first reference cycle with a CKR
let power_ok = 0
if edges_ok = 1
  let from_time = snap_rise[first_pulse]
  let to_time = snap_rise[first_pulse + 1]
  let supply = 1
  meas tran supply avg vretimer#branch from=$&from_time to=$&to_time
  if supply < 0
    let power_ok = 1
    let power_uw = -supply*2*vhalf*1e6
  end
  if power_ok = 0
    let edges_ok = 0
    echo "error: supply current not measured"
  end
end

* report
* The CKR counts are printed whatever the rest found, so that a start that
* goes wrong still shows its figures.
echo "ckr_count_dc_start = $&ckr_count_dc_start"
echo "ckr_count_stuck_start = $&ckr_count_stuck_start"
echo "ckr_count_expected = $&ckr_count_expected"
if edges_ok = 1
  echo "setup_margin_ps = $&setup_margin_ps"
  echo "hold_margin_ps = $&hold_margin_ps"
  echo "therm_setup_ps = $&therm_setup_ps"
  echo "therm_hold_ps = $&therm_hold_ps"
  echo "ckr_delay_ps = $&ckr_delay_ps"
  echo "ckr_min_pulse_ps = $&ckr_min_pulse_ps"
  echo "snap_delay_ps = $&snap_delay_ps"
  echo "phv_setup_ps = $&phv_setup_ps"
  echo "phv_hold_ps = $&phv_hold_ps"
  echo "phv0_write_ps = $&phv0_write_ps"
  echo "phv1_write_ps = $&phv1_write_ps"
  echo "phv2_write_ps = $&phv2_write_ps"
  echo "phv3_write_ps = $&phv3_write_ps"
  echo "phv4_write_ps = $&phv4_write_ps"
  echo "phv5_write_ps = $&phv5_write_ps"
  echo "phv_write_margin_ps = $&phv_write_margin_ps"
  echo "gate_margin_ps = $&gate_margin_ps"
  echo "clock_toggles_quiet = $&clock_toggles_quiet"
  echo "first_ckr_ok = $&first_ckr_ok"
  echo "phv_ok = $&phv_ok"
  echo "power_uw = $&power_uw"
  echo "max_step_ps = $&max_step_ps"
else
  quit 1
end
.endc

.end
