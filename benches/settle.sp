haisnap settling run
.include ../behavioural/standins.spice
.include ../sim/loop_logic.spice
.include ../benches/loop_common.spice
.include loop.param

* Needs in its folder: loop.param and loop_presets.txt (scripts/closed_loop.py
* writes both from the block benches of the corner), loop_cosim.so, and a
* .spiceinit that loads dco_va.osdi.

* oscillator stand-in
* Its output follows the phase whatever the load, so the radio and divider
* input loads are left off. They would only add time points. A start phase of
* a quarter cycle keeps ckv_p off the divider's threshold at the operating
* point, where rounding would pick the first CKVD2 edge. Time points land just
* after the rising CKV crossings, which alone clock the divider, from 0.5 ns
* before each window to its end. Only the divider reads CKV, so the output may
* be piecewise linear, which takes about 1% fewer Newton iterations.
Ndco fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0 ckv_p ckv_n dco_fit
.model dco_fit dco_va l_eff={l_eff} c_base={c_base} c_fine_i={c_fine_i} c_fine_p={c_fine_p}
+ phase0=0.25 crossings=1 grid_lead=0.5n piecewise=1 vdd={vdd} max_step={max_step} quiet_step={quiet_step} quiet_sharpness={quiet_sharpness}
+ window_period={1/fref_hz} window_start={window_start} window_length={window_length}

* divider and counter stand-ins
Xclocks vdd 0 ckv_p ckv_n fref ckvd2 ckvd2_b cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 divider_counter_standin
+ t_ckvd2_ps={t_ckvd2_ps} ckvd2_rise_ps={ckvd2_rise_ps} t_cnt_settle_ps={t_cnt_settle_ps}
+ cnt_rise_ps={cnt_rise_ps} fref_hz={fref_hz}
Xckvd2_b_load ckvd2_b 0 cap_cmim w=1.5u l=1.5u

* DTC, snapshot, TDC and retimer on transistors
Xdtc vdd 0 fref dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0 fref_dly dtc
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc
Xretimer vdd 0 ckr_en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer

.options method=trap klu abstol=1e-9
.control
set noaskquit
* XSPICE devices force trtol to 1, which sets a step of a few ps on every quiet ramp
set xtrtol=7
save start ckvd2_s ckvd2 fref_dly fref ckr lock rst_n phv5 phv4 phv3 phv2 phv1 phv0
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0
stop when time > $&t_place
tran 1p $&t_stop 0 $&quiet_step
if time[length(time) - 1] lt t_place
  echo "the run ended before the placement, so it is reported as a slice"
  rusage all
  quit 0
end
source ../benches/loop_place.ngs
let window_origin = window_start + shift
altermod @dco_fit[window_start] = $&window_origin
resume
source ../benches/loop_report.ngs
.endc

.end
