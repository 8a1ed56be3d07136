Divider and phase counter across the CKV range

.options method=trap klu

* steps
* The fit run takes the closed-loop runs' step, and the closed-loop script
* rewrites its line. The sweep takes the same step at 2.0 GHz and a finer one,
* at least 57 points a CKV period, for the fast inputs.
.param max_step = 8p
.param sweep_step = 5p
.csparam fit_step = {max_step}
.csparam sweep_limit = {sweep_step}

.param fin=2.44e9
.param tin={1/fin}
.param edge=40p
.csparam supply={vdd}

* supplies
Vdut vdd_dut 0 {vdd}
Vaux vdd_aux 0 {vdd}

* CKV through a copy of the DCO buffer's output stage
Vstim_p stim_p 0 pulse(0 {vdd} {tin/4} {edge} {edge} {tin/2-edge} {tin})
Vstim_n stim_n 0 pulse({vdd} 0 {tin/4} {edge} {edge} {tin/2-edge} {tin})
Xbuffer_p vdd_aux 0 stim_p ckv_p buffer_stage
Xbuffer_n vdd_aux 0 stim_n ckv_n buffer_stage
Xradio_p ckv_p 0 cap_cmim w=5.75u l=5.75u $ 50 fF radio load
Xradio_n ckv_n 0 cap_cmim w=5.75u l=5.75u
Cwire_p ckv_p 0 5f $ wire
Cwire_n ckv_n 0 5f $ wire

* blocks under test
Xdivider vdd_dut 0 ckv_p ckv_n ckvd2 ckvd2_b divider
Xcounter vdd_dut 0 ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 phase_counter

* start from a defined state
* Every dynamic loop of the divider has a leakage-only DC path with an odd
* number of inversions, so its operating point settles mid-rail without these.
* The counter would start at 0. Its complement nodes set it to 31 instead, so
* that the run takes every bit through both toggles and every carry. CKVD2
* starts low.
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}
.ic v(xcounter.bit0_b)=0 v(xcounter.bit1_b)=0 v(xcounter.bit2_b)=0
.ic v(xcounter.bit3_b)=0 v(xcounter.bit4_b)=0 v(xcounter.bit5_b)={vdd}

* snapshot and retimer
* Both take CKVD2 and the retimer takes the count, as in the analog top. They
* have their own supply, so that power_mw is the divider's and the counter's.
* FREF_DLY arms the snapshot about half a CKVD2 period before the tenth edge,
* so that the fit run times the snapped edge with the snapshot armed and the
* retimer's ring then runs on the edges after it, as in the loop.
Xsnapshot vdd_aux 0 fref_dly ckvd2 ckvd2_s start snapshot
Xretimer vdd_aux 0 en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer

* drive FREF_DLY and en
.param fref_rise={tin/4 + 17*tin + 0.27n}
Vfref fref_src 0 pulse(0 {vdd} {fref_rise} 50p 50p 4n 20.8333n)
Xfref_driver vdd_aux 0 fref_src fref_dly bench_driver
Ven en_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
Xen_driver vdd_aux 0 en_src en bench_driver

* load the snapshot and retimer outputs
* The TDC inputs on CKVD2_S and START are kit capacitors of about their gate
* load (15 fF), because the TDC's 416 devices would triple the cost of every
* run and reach CKVD2 only through the snapshot's output stage. CKR and PHV
* carry the logic's loads.
Xtdc_stop ckvd2_s 0 cap_cmim w=3.2u l=3.2u
Xtdc_start start 0 cap_cmim w=3.2u l=3.2u
Xckr_tree ckr 0 cap_cmim w=5.75u l=5.75u
Xphv5_load phv5 0 cap_cmim w=1.4u l=1.4u
Xphv4_load phv4 0 cap_cmim w=1.4u l=1.4u
Xphv3_load phv3 0 cap_cmim w=1.4u l=1.4u
Xphv2_load phv2 0 cap_cmim w=1.4u l=1.4u
Xphv1_load phv1 0 cap_cmim w=1.4u l=1.4u
Xphv0_load phv0 0 cap_cmim w=1.4u l=1.4u

* two-inverter driver
.subckt bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
.ends bench_driver

* buffer output stage
.subckt buffer_stage vdd vss in out
Xfirst_n mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ as in dco_buffer
Xfirst_p mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xsecond_n out mid vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Xsecond_p out mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
Cwire mid vss 1f $ wire
.ends buffer_stage

.control
set noaskquit
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
let cycles = 34
save ckv_p ckvd2 ckvd2_s cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vdut#branch

* runs: the sweep in GHz, then the fit run at 2.44 GHz
* The fit run also stands for 2.44 GHz in the sweep. The real snapshot and
* retimer on CKVD2 and the count cost about four times the stand-ins they
* replaced, so the sweep has no points at 2.3, 2.6 and 4.0 GHz.
* Every measure below looks only for events that the waveform has been seen
* to hold, because a measure that finds nothing voids the run. Measures write
* to measures.log, so that only the figures print as name = value.
compose plan values 2.0 2.9 3.5 2.44
let fit_point = length(plan) - 1
let fmax = 0
let intact = 1
let sweep_step_taken = 0
let fit_step_taken = 0
let fit_done = 0
let t_ckvd2 = 0
let cnt_settle = 0
let ckvd2_rise = 0
let cnt_rise = 0
let power = 0
let point = 0
while point < length(plan)
  let run_it = 1
  if point lt fit_point
    if intact eq 0
      let run_it = 0
    end
  end
  if run_it eq 1
    * run 34 CKVD2 periods from the count 31
    let ghz = plan[point]
    let f = ghz*1e9
    alterparam fin = $&f
    reset
    let tin = 1/f
    let period = 2*tin
    let tstop = cycles*period + 0.8e-9
    let step_limit = sweep_limit
    if point eq fit_point
      let step_limit = fit_step
    end
    if ghz lt 2.5
      let step_limit = fit_step
    end
    tran 1p $&tstop 0 $&step_limit
    let samples = length(time)
    let reached = time[samples - 1]
    if reached lt tstop*0.999
      echo "error: the transient at $&ghz GHz stopped at $&reached s"
      quit 1
    end
    let later = time[1,samples - 1]
    let step = vecmax(later - time[0,samples - 2])
    if point eq fit_point
      let const.fit_step_taken = step
    else
      if step gt sweep_step_taken
        let const.sweep_step_taken = step
      end
    end

    * count the CKVD2 rising edges
    let level = v(ckvd2) gt half
    let steps = level[1,samples - 1] - level[0,samples - 2]
    let rises = floor(mean(steps gt 0)*(samples - 1) + 0.5)

    * check that each edge lands one period after the first
    let edges_ok = 1
    let edge1 = 0
    if rises lt cycles
      let edges_ok = 0
    end
    if rises ge 1
      meas tran edge1 when v(ckvd2)=$&half rise=1 >> measures.log
    end
    let n = 2
    while n le rises
      let te = 0
      meas tran te when v(ckvd2)=$&half rise=$&n >> measures.log
      if abs(te - edge1 - (n - 1)*period) gt 0.5*tin
        let edges_ok = 0
      end
      let n = n + 1
    end

    * read the count just before each edge
    * The count runs 31, 32 ... 63, 0, 1, which takes every bit through both
    * toggles and both holds, and every carry.
    let count = (v(cnt0) gt half) + 2*(v(cnt1) gt half) + 4*(v(cnt2) gt half) + 8*(v(cnt3) gt half) + 16*(v(cnt4) gt half) + 32*(v(cnt5) gt half)
    let errors = 0
    let expected = 31
    let n = 0
    while n le cycles
      let ts = edge1 + n*period - 10e-12
      if ts lt 0
        let ts = 0
      end
      if ts gt reached
        let ts = reached
      end
      let value = -1
      meas tran value find count at=$&ts >> measures.log
      if value ne expected
        let errors = errors + 1
      end
      let expected = (expected + 1) % 64
      let n = n + 1
    end
    let ok = edges_ok
    if errors gt 0
      let ok = 0
    end
    let step_ps = step*1e12
    echo "input $&ghz GHz, largest step $&step_ps ps: CKVD2 edges in place $&edges_ok, wrong counts $&errors"

    if point eq fit_point
      if ok eq 0
        echo "error: the fit run at 2.44 GHz did not count exactly"
        quit 1
      end

      * measure CKV to CKVD2 delay and CKVD2 edge at the tenth edge
      let n = 10
      let te = 0
      meas tran te when v(ckvd2)=$&half rise=$&n >> measures.log
      let tp = 0
      meas tran tp when v(ckv_p)=$&half rise=last to=$&te >> measures.log
      let const.t_ckvd2 = te - tp

      * check that the snapshot passed the tenth edge
      let t_snap = -1
      meas tran t_snap when v(ckvd2_s)=$&half rise=1 from=$&tp >> measures.log
      if t_snap lt te
        echo "error: the fit run's tenth CKVD2 edge was not snapped"
        quit 1
      end
      if t_snap gt te + 2*tin
        echo "error: the fit run's tenth CKVD2 edge was not snapped"
        quit 1
      end
      let from = te - tin
      let r10 = 0
      let r90 = 0
      meas tran r10 when v(ckvd2)=$&low rise=1 from=$&from >> measures.log
      meas tran r90 when v(ckvd2)=$&high rise=1 from=$&from >> measures.log
      let const.ckvd2_rise = r90 - r10

      * find the latest count crossing after its CKVD2 edge
      let ta = edge1 - 10e-12
      let tb = edge1 + (cycles - 0.5)*period
      let window = (later gt ta)*(later lt tb)
      let crossings = 0
      foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
        let level = v($bit) gt half
        let steps = level[1,samples - 1] - level[0,samples - 2]
        let flips = floor(mean(abs(steps)*window)*(samples - 1) + 0.5)
        let j = 1
        while j le flips
          let tc = 0
          meas tran tc when v($bit)=$&half cross=$&j from=$&ta to=$&tb >> measures.log
          let tr = 0
          meas tran tr when v(ckvd2)=$&half rise=last to=$&tc >> measures.log
          if tc - tr gt cnt_settle
            let const.cnt_settle = tc - tr
          end
          let j = j + 1
        end
        let crossings = crossings + flips
        let r10 = 0
        let r90 = 0
        meas tran r10 when v($bit)=$&low rise=1 from=$&ta >> measures.log
        meas tran r90 when v($bit)=$&high rise=1 from=$&ta >> measures.log
        if r90 - r10 gt cnt_rise
          let const.cnt_rise = r90 - r10
        end
      end
      if crossings ne 70
        echo "error: the fit run saw $&crossings count crossings, not 70"
        quit 1
      end

      * average the supply current over 32 CKVD2 periods
      let from = edge1 + 0.5*period
      let to = from + 32*period
      let idd = 0
      meas tran idd avg i(vdut) from=$&from to=$&to >> measures.log
      let const.power = -idd*supply
      let const.fit_done = 1
    else
      if ok eq 0
        let const.intact = 0
      else
        let const.fmax = f
      end
    end
  end
  setplot const
  destroy all
  let point = point + 1
end

* print the figures
if fit_done eq 0
  echo "error: the fit run did not finish"
  quit 1
end
if fmax eq 0
  echo "error: the divider or the counter fails at 2.0 GHz"
  quit 1
end

* count the fit run as the 2.44 GHz point
if fmax lt 2.44e9
  let fmax = 2.44e9
end
let value = t_ckvd2*1e12
echo "t_ckvd2_ps = $&value"
let value = cnt_settle*1e12
echo "t_cnt_settle_ps = $&value"
let value = ckvd2_rise*1e12
echo "ckvd2_rise_ps = $&value"
let value = cnt_rise*1e12
echo "cnt_rise_ps = $&value"
let value = power*1e3
echo "power_mw = $&value"
let value = fit_step_taken*1e12
echo "max_step_ps = $&value"
let value = fmax*1e-9
echo "f_max_ghz = $&value"
let value = sweep_step_taken*1e12
echo "sweep_max_step_ps = $&value"
.endc

.end
