DCO start-up bench
.include ../circuits/coil.spice
.options method=trap

* step and enable edge
.param max_step = 8p
.csparam step_limit = {max_step}
.param en_time = 2n en_edge = 100p
.csparam enable_time = {en_time}

* codes of one run
* The band ends run at the tail code that the band search and the wake
* sequence use, above the loop's code 8, because with every bank bit on the
* tank's loss is highest and code 8 leaves under 0.8 V of swing at ss_hot.
.param coarse=0 medium=0 fine_i=0 fine_p=0 tail=12
.csparam wake_tail = {tail}
.param supply={vdd}

* supplies
Vdco vdd_dco vss {supply}
Vlogic vdd_logic vss {supply}
Vss vss 0 0

* tank, oscillator and buffer
Xcoil tank_p tank_n vss coil
Xdco vdd_dco vss tank_p tank_n en coarse4 coarse3 coarse2 coarse1 coarse0
+ medium4 medium3 medium2 medium1 medium0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ tail3 tail2 tail1 tail0 dco
Xbuffer vdd_dco vss tank_p tank_n ckv_p ckv_n dco_buffer

* divider and phase counter, as in the analog top
Xdivider vdd_logic vss ckv_p ckv_n ckvd2 ckvd2_b divider
Xcounter vdd_logic vss ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 phase_counter

* radio load
Xradio_p ckv_p vss cap_cmim w=5.7u l=5.7u
Xradio_n ckv_n vss cap_cmim w=5.7u l=5.7u

* wire mismatch
* The schematic is exactly symmetric and would rest at its balance point, so 2 fF
* more wire on tank_p stands in for the mismatch that starts a drawn tank.
Cmismatch tank_p vss 2f

* static codes through the register block's output resistance, as in the transistor run
Ven en_drive vss PWL(0 0 {en_time} 0 {en_time+en_edge} {supply})
Xen en_drive en vss rppd w=1u l=0.5u
Vcoarse4 coarse4_drive vss {supply*(floor(coarse/16)-2*floor(coarse/32))}
Xcoarse4 coarse4_drive coarse4 vss rppd w=1u l=0.5u
Vcoarse3 coarse3_drive vss {supply*(floor(coarse/8)-2*floor(coarse/16))}
Xcoarse3 coarse3_drive coarse3 vss rppd w=1u l=0.5u
Vcoarse2 coarse2_drive vss {supply*(floor(coarse/4)-2*floor(coarse/8))}
Xcoarse2 coarse2_drive coarse2 vss rppd w=1u l=0.5u
Vcoarse1 coarse1_drive vss {supply*(floor(coarse/2)-2*floor(coarse/4))}
Xcoarse1 coarse1_drive coarse1 vss rppd w=1u l=0.5u
Vcoarse0 coarse0_drive vss {supply*(coarse-2*floor(coarse/2))}
Xcoarse0 coarse0_drive coarse0 vss rppd w=1u l=0.5u
Vmedium4 medium4_drive vss {supply*(floor(medium/16)-2*floor(medium/32))}
Xmedium4 medium4_drive medium4 vss rppd w=1u l=0.5u
Vmedium3 medium3_drive vss {supply*(floor(medium/8)-2*floor(medium/16))}
Xmedium3 medium3_drive medium3 vss rppd w=1u l=0.5u
Vmedium2 medium2_drive vss {supply*(floor(medium/4)-2*floor(medium/8))}
Xmedium2 medium2_drive medium2 vss rppd w=1u l=0.5u
Vmedium1 medium1_drive vss {supply*(floor(medium/2)-2*floor(medium/4))}
Xmedium1 medium1_drive medium1 vss rppd w=1u l=0.5u
Vmedium0 medium0_drive vss {supply*(medium-2*floor(medium/2))}
Xmedium0 medium0_drive medium0 vss rppd w=1u l=0.5u
Vfine_i6 fine_i6_drive vss {supply*(floor(fine_i/64)-2*floor(fine_i/128))}
Xfine_i6 fine_i6_drive fine_i6 vss rppd w=1u l=0.5u
Vfine_i5 fine_i5_drive vss {supply*(floor(fine_i/32)-2*floor(fine_i/64))}
Xfine_i5 fine_i5_drive fine_i5 vss rppd w=1u l=0.5u
Vfine_i4 fine_i4_drive vss {supply*(floor(fine_i/16)-2*floor(fine_i/32))}
Xfine_i4 fine_i4_drive fine_i4 vss rppd w=1u l=0.5u
Vfine_i3 fine_i3_drive vss {supply*(floor(fine_i/8)-2*floor(fine_i/16))}
Xfine_i3 fine_i3_drive fine_i3 vss rppd w=1u l=0.5u
Vfine_i2 fine_i2_drive vss {supply*(floor(fine_i/4)-2*floor(fine_i/8))}
Xfine_i2 fine_i2_drive fine_i2 vss rppd w=1u l=0.5u
Vfine_i1 fine_i1_drive vss {supply*(floor(fine_i/2)-2*floor(fine_i/4))}
Xfine_i1 fine_i1_drive fine_i1 vss rppd w=1u l=0.5u
Vfine_i0 fine_i0_drive vss {supply*(fine_i-2*floor(fine_i/2))}
Xfine_i0 fine_i0_drive fine_i0 vss rppd w=1u l=0.5u
Vfine_p6 fine_p6_drive vss {supply*(floor(fine_p/64)-2*floor(fine_p/128))}
Xfine_p6 fine_p6_drive fine_p6 vss rppd w=1u l=0.5u
Vfine_p5 fine_p5_drive vss {supply*(floor(fine_p/32)-2*floor(fine_p/64))}
Xfine_p5 fine_p5_drive fine_p5 vss rppd w=1u l=0.5u
Vfine_p4 fine_p4_drive vss {supply*(floor(fine_p/16)-2*floor(fine_p/32))}
Xfine_p4 fine_p4_drive fine_p4 vss rppd w=1u l=0.5u
Vfine_p3 fine_p3_drive vss {supply*(floor(fine_p/8)-2*floor(fine_p/16))}
Xfine_p3 fine_p3_drive fine_p3 vss rppd w=1u l=0.5u
Vfine_p2 fine_p2_drive vss {supply*(floor(fine_p/4)-2*floor(fine_p/8))}
Xfine_p2 fine_p2_drive fine_p2 vss rppd w=1u l=0.5u
Vfine_p1 fine_p1_drive vss {supply*(floor(fine_p/2)-2*floor(fine_p/4))}
Xfine_p1 fine_p1_drive fine_p1 vss rppd w=1u l=0.5u
Vfine_p0 fine_p0_drive vss {supply*(fine_p-2*floor(fine_p/2))}
Xfine_p0 fine_p0_drive fine_p0 vss rppd w=1u l=0.5u
Vtail3 tail3_drive vss {supply*(floor(tail/8)-2*floor(tail/16))}
Xtail3 tail3_drive tail3 vss rppd w=1u l=0.5u
Vtail2 tail2_drive vss {supply*(floor(tail/4)-2*floor(tail/8))}
Xtail2 tail2_drive tail2 vss rppd w=1u l=0.5u
Vtail1 tail1_drive vss {supply*(floor(tail/2)-2*floor(tail/4))}
Xtail1 tail1_drive tail1 vss rppd w=1u l=0.5u
Vtail0 tail0_drive vss {supply*(tail-2*floor(tail/2))}
Xtail0 tail0_drive tail0 vss rppd w=1u l=0.5u

* start the divider and counter as the transistor run does
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}
.ic v(xcounter.bit0_b)=0 v(xcounter.bit1_b)=0 v(xcounter.bit2_b)=0
.ic v(xcounter.bit3_b)=0 v(xcounter.bit4_b)=0 v(xcounter.bit5_b)={vdd}

.control
set noaskquit
save tank_p tank_n ckv_p ckv_n vdd_dco i(vdco)

* band ends, all banks off and all on
compose end_coarse values 0 31
compose end_medium values 0 31
compose end_fine values 0 127
let stop = 150n
let window = 10n
let startup_worst = 0
let e = 0
while e lt 2
  let value = end_coarse[e]
  alterparam coarse = $&value
  let value = end_medium[e]
  alterparam medium = $&value
  let value = end_fine[e]
  alterparam fine_i = $&value
  alterparam fine_p = $&value
  reset
  let code_coarse = end_coarse[e]
  let code_medium = end_medium[e]
  let code_fine = end_fine[e]
  echo "start-up run $&e: coarse $&code_coarse medium $&code_medium fine $&code_fine, en rises at 2 ns"
  tran 1p $&stop 0 $&step_limit

  * whole periods in the last window
  let vd = v(tank_p) - v(tank_n)
  let points = length(time)
  let t_before = time[0,points-2]
  let t_after = time[1,points-1]
  let a = vd[0,points-2]
  let b = vd[1,points-1]
  let rising = (a lt 0) and (b ge 0) and (t_before ge stop - window)
  let crossings = mean(rising)*length(rising)
  if crossings lt 9
    echo "error: run $&e has fewer than 8 cycles in its last $&window s"
    quit 1
  end
  let t_rise = t_before - a*(t_after - t_before)/(b - a + (1 - rising))
  let first = vecmin(t_rise*rising + (1 - rising))
  let last = vecmax(t_rise*rising)
  let inside = (time ge first) and (time le last)
  let amplitude = (vecmax(vd*inside - 10*(1 - inside)) - vecmin(vd*inside + 10*(1 - inside)))/2
  if amplitude lt 0.1
    echo "error: run $&e has not started by the end, $&amplitude V of swing"
    quit 1
  end

  * the window before must show the same swing, or the tank is still growing
  let before = (time ge first - window) and (time lt first)
  let amplitude_before = (vecmax(vd*before - 10*(1 - before)) - vecmin(vd*before + 10*(1 - before)))/2
  if amplitude_before lt 0.98*amplitude
    echo "error: run $&e is still growing, $&amplitude_before V and then $&amplitude V"
    quit 1
  end

  * first time the swing reaches 90 percent, from the enable edge
  let reached = (abs(vd) ge 0.9*amplitude) and (time ge enable_time)
  if vecmax(reached) lt 1
    echo "error: run $&e never reaches 90 percent of its final swing"
    quit 1
  end
  let startup = (vecmin(time*reached + stop*(1 - reached)) - enable_time)*1e9
  if startup gt startup_worst
    let const.startup_worst = startup
  end

  * power over the same periods
  let span = (t_after - t_before)*(t_before ge first)*(t_after le last)
  let current = i(vdco)
  let current_mid = (current[0,points-2] + current[1,points-1])/2
  let supply_level = mean(v(vdd_dco))
  let power = -mean(current_mid*span)/mean(span)*supply_level*1e3
  let ghz = (crossings - 1)/(last - first)/1e9
  if e eq 0
    echo "f_off_ghz = $&ghz"
    echo "startup_off_ns = $&startup"
    echo "amplitude_off_v = $&amplitude"
    echo "power_off_mw = $&power"
  else
    echo "f_on_ghz = $&ghz"
    echo "startup_on_ns = $&startup"
    echo "amplitude_on_v = $&amplitude"
    echo "power_on_mw = $&power"
  end

  * buffer duty cycle over the same periods
  let half = supply_level/2
  let duty_worst = 50
  foreach side ckv_p ckv_n
    let level = v($side) - half
    let c = level[0,points-2]
    let d = level[1,points-1]
    let up = (c lt 0) and (d ge 0) and (t_before ge first) and (t_after le last)
    let t_up = t_before - c*(t_after - t_before)/(d - c + (1 - up))
    let up_first = vecmin(t_up*up + (1 - up))
    let up_last = vecmax(t_up*up)
    if up_last le up_first
      echo "error: no buffer edges on $side in run $&e"
      quit 1
    end
    let share = ((c + abs(c))/2 + (d + abs(d))/2)/(abs(c) + abs(d) + 1e-30)
    let whole = (t_before ge up_first) and (t_after le up_last)
    let high_time = mean(share*(t_after - t_before)*whole)*(points - 1)
    let high_time = high_time + vecmin(t_after + (t_after lt up_first)) - up_first
    let duty_side = 100*high_time/(up_last - up_first)
    if abs(duty_side - 50) gt abs(duty_worst - 50)
      let duty_worst = duty_side
    end
  end
  if e eq 0
    echo "buffer_duty_off_pct = $&duty_worst"
  else
    echo "buffer_duty_on_pct = $&duty_worst"
  end
  destroy all
  let e = e + 1
end
echo "startup_ns = $&startup_worst"
echo "wake_tail_code = $&wake_tail"
.endc
.end
