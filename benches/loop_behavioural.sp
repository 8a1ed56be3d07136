Closed loop on behavioural blocks

.options method=trap

* channel and run
.param fref_hz = 48e6
.param fcw = {2440/96}
.param t_stop = 1.5u
.param t_reset = 30n
.param t_fref = 1.017n

* DCO fit (tt figures): lock at fine_i = fine_p = 64, 20 kHz a code
.param l_eff = 4e-9
.param c_fine_i = 17.437e-18
.param c_fine_p = 17.437e-18
.param lock_fine_i = 64
.param c_base = {1/((4*3.14159265358979*fcw*fref_hz)**2*l_eff) - lock_fine_i*c_fine_i - 64*c_fine_p}
.param dco_phase0 = 0

* divider, counter, DTC and TDC fits
* The DTC cell is 35 LSBs exactly. The logic has no calibration of R yet, and
* the 60 ps cell of the tt figures (35.3 LSBs) leaves a sawtooth of up to
* 7.5 ps over the coarse cells, which alone spreads PHE past one TDC step.
.param t_ckvd2_ps = 45
.param ckvd2_rise_ps = 25
.param t_cnt_settle_ps = 250
.param cnt_rise_ps = 30
.param dtc_offset_ps = 40
.param dtc_cell_ps = 59.5
.param dtc_lsb_ps = 1.7
.param tdc_step_ps = 9

* loop presets, fine_i starting 3 codes off its lock code
.param fine_i_start = {lock_fine_i - 3}
.param p_gain = 24
.param i_gain = 3
.param loop_on = 1
.param lock_code = 5

.csparam supply = {vdd}
.csparam fref_hz = {fref_hz}
.csparam fcw = {fcw}
.csparam t_stop = {t_stop}
.csparam dtc_cell_ps = {dtc_cell_ps}
.csparam dtc_lsb_ps = {dtc_lsb_ps}
.csparam tdc_step_ps = {tdc_step_ps}
.csparam fine_i_start = {fine_i_start}
.csparam p_gain = {p_gain}
.csparam i_gain = {i_gain}
.csparam loop_on = {loop_on}
.csparam lock_code = {lock_code}

.subckt bench_inv a y vdd vss wn=0.5u wp=1u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends bench_inv

.subckt bench_driver in out vdd vss
Xfirst in mid vdd vss bench_inv wn=0.5u wp=1u
Xsecond mid out vdd vss bench_inv wn=1u wp=2u
.ends bench_driver

* supplies
Vloop vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}

* reference, 48 MHz with 50 ps edges
Vfref fref_src 0 pulse(0 {vdd} {t_fref} 50p 50p {0.5/fref_hz - 50p} {1/fref_hz})
Xfref fref_src fref vdd_bench 0 bench_driver

* reset, released after t_reset
Vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset + 50p} {vdd})
Xreset reset_src rst_n vdd_bench 0 bench_driver

* enable, tied high
Xen_tie vdd en 0 rppd w=1u l=0.5u

* oscillator and its radio load
Ndco fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0 ckv_p ckv_n dco_fit
.model dco_fit dco_va l_eff={l_eff} c_base={c_base} c_fine_i={c_fine_i} c_fine_p={c_fine_p}
+ phase0={dco_phase0} vdd={vdd}
Xradio_p ckv_p 0 cap_cmim w=5.75u l=5.75u
Xradio_n ckv_n 0 cap_cmim w=5.75u l=5.75u

* variable phase
Xdivider vdd 0 ckv_p ckv_n ckvd2 ckvd2_b divider_standin
+ t_ckvd2_ps={t_ckvd2_ps} ckvd2_rise_ps={ckvd2_rise_ps}
Xcounter vdd 0 ckvd2 fref cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 counter_standin
+ t_cnt_settle_ps={t_cnt_settle_ps} cnt_rise_ps={cnt_rise_ps} fref_hz={fref_hz}
Xckvd2_b_load ckvd2_b 0 cap_cmim w=1.5u l=1.5u

* reference phase
Xdtc vdd 0 fref dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0 fref_dly dtc_standin
+ t_offset_ps={dtc_offset_ps} t_cell_ps={dtc_cell_ps} t_lsb_ps={dtc_lsb_ps}
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot_standin
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc_standin
+ t_step_ps={tdc_step_ps}
Xretimer vdd 0 en ckvd2 ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ phv5 phv4 phv3 phv2 phv1 phv0 retimer_standin

* loop logic, co-simulated
Xlogic vdd 0 ckr fref rst_n tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ phv5 phv4 phv3 phv2 phv1 phv0 fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0 lock settled loop_logic

.control
set noaskquit
let half = 0.5*supply

* write the presets for the logic
let period_v = 1/(fcw*fref_hz)
let fcw_int = floor(fcw)
let fcw_frac = floor((fcw - fcw_int)*524288 + 0.5)
let dtc_k = floor(period_v/(dtc_lsb_ps*1e-12) + 0.5)
let dtc_r = floor(dtc_cell_ps/dtc_lsb_ps*16 + 0.5)
let tdc_gain = floor(tdc_step_ps*1e-12/period_v*65536 + 0.5)
echo "$&fcw_int fcw_int" > loop_presets.txt
echo "$&fcw_frac fcw_frac" >> loop_presets.txt
echo "$&p_gain p_gain" >> loop_presets.txt
echo "$&i_gain i_gain" >> loop_presets.txt
echo "$&loop_on loop_on" >> loop_presets.txt
echo "$&dtc_k dtc_k" >> loop_presets.txt
echo "$&dtc_r dtc_r" >> loop_presets.txt
echo "$&tdc_gain tdc_gain" >> loop_presets.txt
echo "$&lock_code lock_code" >> loop_presets.txt
echo "$&fine_i_start fine_i_init" >> loop_presets.txt
echo "presets: fcw $&fcw_int + $&fcw_frac/2^19, K $&dtc_k, R $&dtc_r, tdc_gain $&tdc_gain"

* run
save ckv_p ckvd2 fref fref_dly ckvd2_s start ckr lock settled
tran 1p $&t_stop 0 4p
rusage time > loop_cpu.txt

* lock flag and settled flag at the end, and the last rise of lock
let ok = 1
let t_end = t_stop - 10p
let lock_end = -1
let settled_end = -1
let lock_rise = -1
meas tran lock_end find v(lock) at=$&t_end
meas tran settled_end find v(settled) at=$&t_end
meas tran lock_rise when v(lock)=$&half rise=last
if lock_end lt 0
  let ok = 0
end
if settled_end lt 0
  let ok = 0
end

* last line of the trace
set last_line = ""
let lines = 0
fopen trace loop_trace.txt
if $trace < 0
  let ok = 0
else
  while 1
    fread line $trace length
    if $length lt 0
      break
    end
    strslice first "$line" 0 1
    strcmp comment "$first" "#"
    if $comment ne 0
      set last_line = "$line"
      let lines = lines + 1
    end
  end
  fclose $trace
end

* PHE in CKVD2 periods, the second field
if lines lt 1
  let ok = 0
else
  strstr space "$last_line" " "
  let from = $space + 1
  strslice rest "$last_line" $&from 40
  strstr space "$rest" " "
  strslice phe_text "$rest" 0 $space
  let phe_cycles = $phe_text
  let phe_ps = phe_cycles*period_v*1e12
end

* CPU time of the run
fopen cpu loop_cpu.txt
fread cpu_line $cpu length
fclose $cpu
strstr equals "$cpu_line" "= "
let from = $equals + 2
strslice cpu_s "$cpu_line" $&from 20

* figures
if ok eq 0
  echo "error: the run left no lock flag, settled flag or trace to read"
else
  let locked = (lock_end gt half) & (settled_end gt half)
  echo "locked = $&locked"
  echo "phe_final_ps = $&phe_ps"
  echo "phe_final_cycles = $&phe_cycles"
  echo "cycles = $&lines"
  if lock_end gt half
    if lock_rise gt 0
      let lock_time_us = lock_rise*1e6
      echo "lock_time_us = $&lock_time_us"
    end
  end
  echo "cpu_s = $cpu_s"
end
echo "max_step_ps = 4"
.endc

.end
