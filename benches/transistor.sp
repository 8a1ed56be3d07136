haisnap transistor run
.include ../circuits/coil.spice
.include ../circuits/haisnap_analog.spice
.include ../sim/loop_logic.spice
.include ../benches/loop_common.spice
.include loop.param

* Needs in its folder: loop.param and loop_presets.txt (scripts/closed_loop.py
* writes both from the block benches of the corner) and loop_cosim.so.

* bank and tail codes from the register block
Vcoarse4 coarse4_source 0 {vdd*(floor(coarse/16) - 2*floor(coarse/32))}
Vcoarse3 coarse3_source 0 {vdd*(floor(coarse/8) - 2*floor(coarse/16))}
Vcoarse2 coarse2_source 0 {vdd*(floor(coarse/4) - 2*floor(coarse/8))}
Vcoarse1 coarse1_source 0 {vdd*(floor(coarse/2) - 2*floor(coarse/4))}
Vcoarse0 coarse0_source 0 {vdd*(coarse - 2*floor(coarse/2))}
Vmedium4 medium4_source 0 {vdd*(floor(medium/16) - 2*floor(medium/32))}
Vmedium3 medium3_source 0 {vdd*(floor(medium/8) - 2*floor(medium/16))}
Vmedium2 medium2_source 0 {vdd*(floor(medium/4) - 2*floor(medium/8))}
Vmedium1 medium1_source 0 {vdd*(floor(medium/2) - 2*floor(medium/4))}
Vmedium0 medium0_source 0 {vdd*(medium - 2*floor(medium/2))}
Vtail3 tail3_source 0 {vdd*(floor(tail/8) - 2*floor(tail/16))}
Vtail2 tail2_source 0 {vdd*(floor(tail/4) - 2*floor(tail/8))}
Vtail1 tail1_source 0 {vdd*(floor(tail/2) - 2*floor(tail/4))}
Vtail0 tail0_source 0 {vdd*(tail - 2*floor(tail/2))}
Xcoarse4 coarse4_source coarse4 0 rppd w=1u l=0.5u
Xcoarse3 coarse3_source coarse3 0 rppd w=1u l=0.5u
Xcoarse2 coarse2_source coarse2 0 rppd w=1u l=0.5u
Xcoarse1 coarse1_source coarse1 0 rppd w=1u l=0.5u
Xcoarse0 coarse0_source coarse0 0 rppd w=1u l=0.5u
Xmedium4 medium4_source medium4 0 rppd w=1u l=0.5u
Xmedium3 medium3_source medium3 0 rppd w=1u l=0.5u
Xmedium2 medium2_source medium2 0 rppd w=1u l=0.5u
Xmedium1 medium1_source medium1 0 rppd w=1u l=0.5u
Xmedium0 medium0_source medium0 0 rppd w=1u l=0.5u
Xtail3 tail3_source tail3 0 rppd w=1u l=0.5u
Xtail2 tail2_source tail2 0 rppd w=1u l=0.5u
Xtail1 tail1_source tail1 0 rppd w=1u l=0.5u
Xtail0 tail0_source tail0 0 rppd w=1u l=0.5u

* every analog block on transistors, with the coil
Xtop vdd 0 fref en ckr_en coarse4 coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0 fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ tail3 tail2 tail1 tail0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0
+ ckr therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 phv5 phv4 phv3 phv2 phv1 phv0
+ ckv_p ckv_n haisnap_analog
Xradio_p ckv_p 0 cap_cmim w=5.75u l=5.75u
Xradio_n ckv_n 0 cap_cmim w=5.75u l=5.75u

* kick the tank as the DCO bench does, and start the divider and counter as
* the divider bench starts them
* A larger kick sets a large coil current through the operating point and
* pumps the off switches' drains, which moves the frequency for tens of ns.
.ic v(xtop.tank_p)={0.5*vdd + 0.05} v(xtop.tank_n)={0.5*vdd - 0.05}
.ic v(xtop.xdivider.master)={vdd} v(xtop.xdivider.slave)={vdd}
.ic v(xtop.xcounter.bit0_b)=0 v(xtop.xcounter.bit1_b)=0 v(xtop.xcounter.bit2_b)=0
.ic v(xtop.xcounter.bit3_b)=0 v(xtop.xcounter.bit4_b)=0 v(xtop.xcounter.bit5_b)={vdd}

.options method=trap klu abstol=1e-9
.control
set noaskquit
* The logic's XSPICE devices force trtol to 1. The shorter steps that follow
* shrink the trapezoidal rule's frequency error and move the tank off the lock
* codes, which benches/lock_codes.sp found without such a device.
set xtrtol=7
save xtop.start xtop.ckvd2_s xtop.ckvd2 xtop.fref_dly fref ckr lock rst_n i(vanalog)
+ phv5 phv4 phv3 phv2 phv1 phv0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0
stop when time > $&t_place
tran 1p $&t_stop 0 $&max_step
if time[length(time) - 1] lt t_place
  echo "the run ended before the placement, so it is reported as a slice"
  rusage all
  quit 0
end
let start = v(xtop.start)
let ckvd2_s = v(xtop.ckvd2_s)
let ckvd2 = v(xtop.ckvd2)
let fref_dly = v(xtop.fref_dly)
source ../benches/loop_place.ngs
let window_origin = window_start + shift
resume
* keep the saved nodes, so that the report can be read again from them
write run.raw
let start = v(xtop.start)
let ckvd2_s = v(xtop.ckvd2_s)
let ckvd2 = v(xtop.ckvd2)
let fref_dly = v(xtop.fref_dly)
source ../benches/loop_report.ngs

* analog supply power from the acquiring cycle on
let supply_current = 0
meas tran supply_current avg i(vanalog) from=$&place_time to=$&t_stop
let value = -supply_current*supply*1e3
echo "analog_power_mw = $&value"
.endc

.end
