DCO bench
.include ../circuits/coil.spice
.options method=trap

* step and lock target
* The closed-loop script rewrites the max_step line, so it stays a plain .param.
.param max_step = 8p
.param f_target = 2.44e9
.csparam step_limit = {max_step}
.csparam target = {f_target}
.csparam half_supply = {vdd/2}

* codes of one run
.param coarse=0 medium=0 fine_i=0 fine_p=0 tail=8 enable=1 step_vdd=0 kick_center={vdd/2}
.param supply={vdd+step_vdd}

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

* static codes through the register block's output resistance, as in the transistor run
Ven en_drive vss {supply*enable}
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

* start the tank
* The .ic holds the tank apart through the operating point, so the coil
* starts with 0.1 V over its 6.1 Ohm, near its current at full swing. A larger
* step overshoots, pumps the off switches' drains, and pulls the frequency
* for tens of ns while they recover. After the band-end runs the kick is
* centred on the tank's running common mode at the target, because a kick off
* that level charges the NMOS gates' coupling capacitors and pulls the
* frequency for several ns.
.ic v(tank_p)={kick_center+0.05} v(tank_n)={kick_center-0.05}

* start the divider and counter as the transistor run does
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}
.ic v(xcounter.bit0_b)=0 v(xcounter.bit1_b)=0 v(xcounter.bit2_b)=0
.ic v(xcounter.bit3_b)=0 v(xcounter.bit4_b)=0 v(xcounter.bit5_b)={vdd}

.control
set noaskquit
save tank_p tank_n ckv_p ckv_n vdd_dco i(vdco)

* run queue
* Roles: 0 fit, 1 band top (fine_i 0), 2 band bottom (fine_i 127), 3 lock
* code, 4 its fine_i neighbour, 5 its fine_p neighbour, 6 and 7 the lock code
* with vdd stepped up and down, 8 the anchor code settled as long as a lock run.
let capacity = 96
let run_coarse = 0*vector(capacity)
let run_medium = 0*vector(capacity)
let run_fine_i = 0*vector(capacity)
let run_fine_p = 0*vector(capacity)
let run_step_vdd = 0*vector(capacity)
let run_settle = 0*vector(capacity)
let run_role = 0*vector(capacity)
let run_band = 0*vector(capacity)
let frequency = 0*vector(capacity)
let common_mode = 0*vector(capacity)

* time before the measured periods
* Lock runs wait longer, because some bias nodes settle with a time constant
* near 10 ns at ss_hot and move the frequency by up to 10 kHz.
let settle = 1.5n
let lock_settle = 20n
let window = 5n

* supply step for pushing at the lock code
let push_step = 0.03

* first runs, all off and all on
* The anchor band near the target, its fine codes and each bit's step follow
* once these two are known.
let run_settle[0] = settle
let run_coarse[1] = 31
let run_medium[1] = 31
let run_fine_i[1] = 127
let run_fine_p[1] = 127
let run_settle[1] = settle
let runs = 2
let fixed_runs = 2
let context_runs = 25
let anchor_run = 5

* band edges, by band index 32*coarse + medium
let band = vector(1024)
let coarse_code = floor(band/32)
let medium_code = band - 32*coarse_code
let top_direct = 0*band
let top_known = 0*band
let top_queued = 0*band
let bottom_direct = 0*band
let bottom_known = 0*band
let bottom_queued = 0*band

* search state
let stage = 0
let bit_on = vector(10)
let bit_off = vector(10)
let anchor_bits = vector(10)
let lock_state = 0
let lock_tries = 0
let lock_freq = 0
let lock_neighbour_freq = 0
let lock_fine_p_freq = 0
let lock_up_freq = 0
let lock_down_freq = 0
let anchor_settled_freq = 0
let short_offset = 0
let offset_known = 0
let kick_level = 0
let step_taken = 0
let lock_mean_step = 0
let lock_shortened = 0
let power = 0
let amplitude = 0
let duty = 0

* simulate each queued run
* Rising zero crossings of the tank after it settles give the frequency.
* After the all-off run the window holds eight periods at 0.75 of its
* frequency, below the all-on run.
let k = 0
while k lt runs
  let value = run_coarse[k]
  alterparam coarse = $&value
  let value = run_medium[k]
  alterparam medium = $&value
  let value = run_fine_i[k]
  alterparam fine_i = $&value
  let value = run_fine_p[k]
  alterparam fine_p = $&value
  let value = run_step_vdd[k]
  alterparam step_vdd = $&value
  if k ge fixed_runs
    alterparam kick_center = $&kick_level
  else
    alterparam kick_center = $&half_supply
  end
  reset
  let stop = run_settle[k] + window
  tran 1p $&stop 0 $&step_limit

  * take the largest step from the time vector
  let points = length(time)
  let t_before = time[0,points-2]
  let t_after = time[1,points-1]
  let step = vecmax(t_after - t_before)
  if step gt step_taken
    let const.step_taken = step
  end

  * place each crossing by inverse cubic interpolation over four points, because a straight line errs by 1 fs
  let vd = v(tank_p) - v(tank_n)
  let last_index = points - 1
  let v0 = vd[0,last_index-3]
  let v1 = vd[1,last_index-2]
  let v2 = vd[2,last_index-1]
  let v3 = vd[3,last_index]
  let t0 = time[0,last_index-3]
  let t1 = time[1,last_index-2]
  let t2 = time[2,last_index-1]
  let t3 = time[3,last_index]
  let rising = (v1 lt 0) and (v2 ge 0) and (t1 ge run_settle[k])
  let other = 1 - rising
  let t_cross = -t0*v1*v2*v3/((v0 - v1)*(v0 - v2)*(v0 - v3) + other)
  let t_cross = t_cross - t1*v0*v2*v3/((v1 - v0)*(v1 - v2)*(v1 - v3) + other)
  let t_cross = t_cross - t2*v0*v1*v3/((v2 - v0)*(v2 - v1)*(v2 - v3) + other)
  let t_cross = t_cross - t3*v0*v1*v2/((v3 - v0)*(v3 - v1)*(v3 - v2) + other)
  let crossings = mean(rising)*length(rising)
  if crossings lt 9
    echo "error: run $&k has fewer than 8 cycles after settling"
    quit 1
  end
  let first = vecmin(t_cross*rising + other)
  let last = vecmax(t_cross*rising)
  let const.frequency[k] = (crossings - 1)/(last - first)
  let in_periods = (time ge first) and (time le last)
  let const.common_mode[k] = mean((v(tank_p) + v(tank_n))/2*in_periods)/mean(in_periods)

  * remove the short runs' settling offset once it is known
  if offset_known*(k ge fixed_runs)*(run_settle[k] eq settle) eq 1
    let const.frequency[k] = frequency[k] - short_offset
  end

  * steps over the counted periods
  * The trapezoidal rule lowers the tank frequency with the square of the
  * step, so a run that takes these lock codes must take the same steps.
  let counted = (t_before ge first) and (t_after le last)
  let run_mean_step = mean((t_after - t_before)*counted)/mean(counted)
  let run_shortened = 100*mean(((t_after - t_before) lt 0.99*step_limit)*counted)/mean(counted)
  let ghz = frequency[k]/1e9
  let code_coarse = run_coarse[k]
  let code_medium = run_medium[k]
  let code_fine_i = run_fine_i[k]
  let code_fine_p = run_fine_p[k]
  echo "run $&k: coarse $&code_coarse medium $&code_medium fine_i $&code_fine_i fine_p $&code_fine_p, $&ghz GHz"

  * power, amplitude and duty cycle at the anchor band
  * Averages run over whole periods between tank crossings, and the buffer
  * output's crossings are interpolated, so no sample grid shows in them.
  if k eq anchor_run
    let inside = (t_before ge first) and (t_after le last)
    let current = i(vdco)
    let current_mid = (current[0,points-2] + current[1,points-1])/2
    let span = (t_after - t_before)*inside
    let supply_current = mean(current_mid*span)/mean(span)
    let supply_level = mean(v(vdd_dco))
    let const.power = -supply_current*supply_level
    let in_window = (time ge first) and (time le last)
    let vd_max = vecmax(vd*in_window - 10*(1 - in_window))
    let vd_min = vecmin(vd*in_window + 10*(1 - in_window))
    let const.amplitude = (vd_max - vd_min)/2
    let half = supply_level/2
    let duty_worst = 50
    foreach side ckv_p ckv_n
      let level = v($side) - half
      let a = level[0,points-2]
      let b = level[1,points-1]
      let up = (a lt 0) and (b ge 0) and (t_before ge first) and (t_after le last)
      let t_up = t_before - a*(t_after - t_before)/(b - a + (1 - up))
      let up_first = vecmin(t_up*up + (1 - up))
      let up_last = vecmax(t_up*up)
      if up_last le up_first
        echo "error: no buffer edges on $side"
        quit 1
      end
      let share = ((a + abs(a))/2 + (b + abs(b))/2)/(abs(a) + abs(b) + 1e-30)
      let whole = (t_before ge up_first) and (t_after le up_last)
      let high_time = mean(share*(t_after - t_before)*whole)*(points - 1)
      let high_time = high_time + vecmin(t_after + (t_after lt up_first)) - up_first
      let duty_side = 100*high_time/(up_last - up_first)
      if abs(duty_side - 50) gt abs(duty_worst - 50)
        let duty_worst = duty_side
      end
    end
    let const.duty = duty_worst
  end

  * keep band edges and lock runs
  let edge_band = run_band[k]
  if run_role[k] eq 1
    let const.top_direct[edge_band] = frequency[k]
    let const.top_known[edge_band] = 1
  end
  if run_role[k] eq 2
    let const.bottom_direct[edge_band] = frequency[k]
    let const.bottom_known[edge_band] = 1
  end
  if run_role[k] eq 3
    let const.lock_freq = frequency[k]
    let const.lock_mean_step = run_mean_step
    let const.lock_shortened = run_shortened
  end
  if run_role[k] eq 4
    let const.lock_neighbour_freq = frequency[k]
  end
  if run_role[k] eq 5
    let const.lock_fine_p_freq = frequency[k]
  end
  if run_role[k] eq 6
    let const.lock_up_freq = frequency[k]
  end
  if run_role[k] eq 7
    let const.lock_down_freq = frequency[k]
  end
  if run_role[k] eq 8
    let const.anchor_settled_freq = frequency[k]
  end
  if k eq 0
    let const.window = 8.5/(0.75*const.frequency[0])
  end

  * centre later kicks on the common mode at the target, between the band ends
  if k eq 1
    let value = common_mode[0] + (common_mode[1] - common_mode[0])*(target - frequency[0])/(frequency[1] - frequency[0])
    let const.kick_level = value
    echo "kick centre: $&value V"
  end
  destroy all

  * plan the next runs once the queue is empty
  if k eq runs - 1
    let requests = 0
    let request_band = 0*vector(32)
    let request_fine_i = 64 + 0*vector(32)
    let request_fine_p = 64 + 0*vector(32)
    let request_step_vdd = 0*vector(32)
    let request_settle = settle + 0*vector(32)
    let request_role = 0*vector(32)
    if stage eq 3
      * correct fine_i by the measured error over the measured step
      if lock_state eq 5
        let lock_state = 4
      end
      if lock_state eq 3
        * step vdd both ways at the lock code
        let lock_band = 32*lock_coarse + lock_medium
        let request_band[0] = lock_band
        let request_fine_i[0] = lock_code
        let request_step_vdd[0] = push_step
        let request_settle[0] = lock_settle
        let request_role[0] = 6
        let request_band[1] = lock_band
        let request_fine_i[1] = lock_code
        let request_step_vdd[1] = -push_step
        let request_settle[1] = lock_settle
        let request_role[1] = 7
        let requests = 2
        let lock_state = 5
      end
      if lock_state eq 1
        let lock_step = (lock_freq - lock_neighbour_freq)/(lock_neighbour - lock_code)
        if lock_step le 0
          echo "error: fine_i does not lower the frequency at the lock band"
          quit 1
        end
        let lock_error = lock_freq - target
        let value = lock_error/1e3
        echo "lock band at fine_i $&lock_code: $&value kHz from the target"
        let lock_band = 32*lock_coarse + lock_medium
        if abs(lock_error) le lock_step/2
          let request_band[0] = lock_band
          let request_fine_i[0] = lock_code
          let request_fine_p[0] = 65
          let request_settle[0] = lock_settle
          let request_role[0] = 5
          let requests = 1
          let lock_state = 3
        else
          let lock_tries = lock_tries + 1
          if lock_tries gt 3
            echo "error: fine_i is not within half a step of the target after 3 corrections"
            quit 1
          end
          let lock_code = lock_code + floor(lock_error/lock_step + 0.5)
          if lock_code lt 0
            echo "error: the lock band cannot reach the target"
            quit 1
          end
          if lock_code gt 127
            echo "error: the lock band cannot reach the target"
            quit 1
          end
          let lock_neighbour = lock_code + 1
          if lock_code eq 127
            let lock_neighbour = 126
          end
          let request_band[0] = lock_band
          let request_fine_i[0] = lock_code
          let request_settle[0] = lock_settle
          let request_role[0] = 3
          let request_band[1] = lock_band
          let request_fine_i[1] = lock_neighbour
          let request_settle[1] = lock_settle
          let request_role[1] = 4
          let requests = 2
        end
      end
    end
    if stage eq 1
      if runs ne context_runs
        echo "error: the anchor runs do not fill their places"
        quit 1
      end

      * take the short runs' settling offset at the anchor code
      * The kick leaves the swing and the coupled gates a little off their
      * running values, which moves the short runs by tens of kHz against the
      * lock runs. It changes little between bands near the target, so it is
      * measured once at the anchor code and removed from every short run after
      * the band ends.
      let short_offset = frequency[anchor_run] - anchor_settled_freq
      let offset_known = 1
      let value = short_offset/1e3
      echo "short-run offset at the anchor code: $&value kHz"
      let j = fixed_runs
      while j lt runs
        if run_settle[j] eq settle
          let frequency[j] = frequency[j] - short_offset
        end
        let j = j + 1
      end

      * fit the band model
      * In x = (f_all_off/f)^2 the bits add as S, and x = 1 + S + kappa*S^2. Each
      * bit's S is the step between its two runs, the fine banks' S a quadratic
      * through fine_i 0, 64 and 127 of the anchor band (both banks are alike), and
      * kappa makes the model meet the all-on run.
      let f0 = frequency[0]
      let x_fixed = (f0/frequency[0,context_runs - 1])^2
      let x_on = x_fixed[1]
      let kappa_low = -0.05
      let kappa_high = 0.1
      let s_bits = vector(10)
      let j = -2
      while j lt 61
        let kappa = (kappa_low + kappa_high)/2
        if j eq -2
          let kappa = kappa_low
        end
        if j eq -1
          let kappa = kappa_high
        end
        let s_fixed = 2*(x_fixed - 1)/(1 + sqrt(1 + 4*kappa*(x_fixed - 1)))
        let b = 0
        while b lt 10
          let s_bits[b] = s_fixed[bit_on[b]] - s_fixed[bit_off[b]]
          let b = b + 1
        end
        let fine_64 = s_fixed[anchor_run] - s_fixed[2]
        let fine_127 = s_fixed[8] - s_fixed[2]
        let s_on = s_fixed[anchor_run] + 10*mean((1 - anchor_bits)*s_bits) + 2*(fine_127 - fine_64)
        let residual = 1 + s_on + kappa*s_on^2 - x_on
        if j eq -2
          if residual ge 0
            echo "error: the band model's curvature lies below its bracket"
            quit 1
          end
        end
        if j eq -1
          if residual le 0
            echo "error: the band model's curvature lies above its bracket"
            quit 1
          end
        end
        if j ge 0
          if residual gt 0
            let kappa_high = kappa
          else
            let kappa_low = kappa
          end
        end
        let j = j + 1
      end
      echo "band model curvature: $&kappa"

      * fine bank S as a quadratic in the code
      let fine_a = (16129*fine_64 - 4096*fine_127)/512064
      let fine_b = (64*fine_127 - 127*fine_64)/512064

      * every coarse and medium band at fine_i 0 and fine_p 64
      let band_s = 0*band + s_fixed[anchor_run] - fine_64 - 10*mean(anchor_bits*s_bits)
      let b = 0
      while b lt 5
        let weight = 2^b
        let band_s = band_s + (floor(coarse_code/weight) - 2*floor(coarse_code/(2*weight)))*s_bits[b]
        let band_s = band_s + (floor(medium_code/weight) - 2*floor(medium_code/(2*weight)))*s_bits[5+b]
        let b = b + 1
      end
      let top_model = f0/sqrt(1 + band_s + kappa*band_s^2)
      let s_edge = band_s + fine_127
      let bottom_model = f0/sqrt(1 + s_edge + kappa*s_edge^2)

      * request medium 16 of every coarse code in use
      * Bands in use take their coarse part from these runs rather than from the
      * coarse bits, whose large steps carry the curvature's error into them.
      let near_use = (top_model ge 2.378e9) and (bottom_model le 2.502e9)
      let coarse_first = vecmin(coarse_code + 100*(1 - near_use))
      let coarse_last = vecmax(coarse_code*near_use)
      if coarse_last lt coarse_first
        echo "error: no band lies near 2.380 to 2.500 GHz"
        quit 1
      end
      let coarse_known = 0*vector(32)
      let j = 0
      while j lt runs
        if run_role[j] + abs(run_step_vdd[j]) + abs(run_medium[j] - 16) + abs(run_fine_i[j] - 64) + abs(run_fine_p[j] - 64) eq 0
          let c = run_coarse[j]
          let coarse_known[c] = 1
        end
        let j = j + 1
      end
      let c = coarse_first
      while c le coarse_last
        if coarse_known[c] eq 0
          let request_band[requests] = 32*c + 16
          let requests = requests + 1
        end
        let c = c + 1
      end
      echo "coarse codes in use: $&coarse_first to $&coarse_last"
      let stage = 2
    end
    if stage eq 2
      if requests eq 0
        * take the coarse part of the bands in use from their medium 16 runs
        let medium_s = 0*band
        let b = 0
        while b lt 5
          let weight = 2^b
          let medium_s = medium_s + (floor(medium_code/weight) - 2*floor(medium_code/(2*weight)) - anchor_bits[5+b])*s_bits[5+b]
          let b = b + 1
        end
        let j = 0
        while j lt runs
          if run_role[j] + abs(run_step_vdd[j]) + abs(run_medium[j] - 16) + abs(run_fine_i[j] - 64) + abs(run_fine_p[j] - 64) eq 0
            let x_run = (f0/frequency[j])^2
            let s_run = 2*(x_run - 1)/(1 + sqrt(1 + 4*kappa*(x_run - 1)))
            let in_coarse = coarse_code eq run_coarse[j]
            let band_s = band_s + in_coarse*(s_run + medium_s - fine_64 - band_s)
          end
          let j = j + 1
        end
        let top_model = f0/sqrt(1 + band_s + kappa*band_s^2)
        let s_edge = band_s + fine_127
        let bottom_model = f0/sqrt(1 + s_edge + kappa*s_edge^2)

        * band table, direct edges where simulated
        * A pair's overlap comes from its runs only when all three of its edges were
        * simulated, because a pair of mixed edges carries the model's error alone.
        let top = top_known*top_direct + (1 - top_known)*top_model
        let bottom = bottom_known*bottom_direct + (1 - bottom_known)*bottom_model
        let overlap_direct = 100*(top[1,1023] - bottom[0,1022])/(top[0,1022] - bottom[0,1022])
        let overlap_model = 100*(top_model[1,1023] - bottom_model[0,1022])/(top_model[0,1022] - bottom_model[0,1022])
        let simulated = top_known[0,1022]*bottom_known[0,1022]*top_known[1,1023]
        let overlap = simulated*overlap_direct + (1 - simulated)*overlap_model
        let in_use = (medium_code[0,1022] lt 31) and (top[1,1023] ge 2.38e9) and (bottom[0,1022] le 2.5e9)
        let overlap_masked = overlap + 1e6*(1 - in_use)
        let overlap_min = vecmin(overlap_masked)
        if overlap_min gt 1e5
          echo "error: no adjacent medium bands lie in 2.380 to 2.500 GHz"
          quit 1
        end
        let worst = vecmin(band[0,1022] + 2000*(overlap_masked gt overlap_min))
        let pair_coarse = coarse_code[worst]
        let pair_medium = medium_code[worst]

        echo "worst pair in the model: coarse $&pair_coarse medium $&pair_medium and the next, $&overlap_min %"

        * request the worst adjacent pair and the pairs beside it in its coarse band
        let pair = worst - 1
        if worst eq 0
          let pair = 0
        end
        let pair_last = worst + 1
        while pair le pair_last
          if pair le 1022
            if medium_code[pair] lt 31
              let request_band[requests] = pair
              let request_fine_i[requests] = 0
              let request_role[requests] = 1
              let request_band[requests + 1] = pair
              let request_fine_i[requests + 1] = 127
              let request_role[requests + 1] = 2
              let request_band[requests + 2] = pair + 1
              let request_fine_i[requests + 2] = 0
              let request_role[requests + 2] = 1
              let requests = requests + 3
            end
          end
          let pair = pair + 1
        end

        * pick the band nearest mid fine_i for the lock target and both range ends
        let pick_frequency = vector(3)
        let pick_frequency[0] = target
        let pick_frequency[1] = 2.38e9
        let pick_frequency[2] = 2.5e9
        let pick_band = vector(3)
        let pick_code = vector(3)
        let j = 0
        while j lt 3
          let x_pick = (f0/pick_frequency[j])^2
          let s_pick = 2*(x_pick - 1)/(1 + sqrt(1 + 4*kappa*(x_pick - 1)))
          let rest = s_pick - band_s
          let discriminant = fine_a^2 + 4*fine_b*rest
          let reach = discriminant gt 0
          let code_real = 2*rest/(fine_a + sqrt(discriminant*reach) + (1 - reach))
          let valid = reach and (code_real ge 0) and (code_real le 127)
          let distance = abs(code_real - 63.5) + 1000*(1 - valid)
          let distance_min = vecmin(distance)
          if distance_min ge 1000
            let value = pick_frequency[j]/1e9
            echo "error: no band reaches $&value GHz"
            quit 1
          end
          let pick_band[j] = vecmin(band + 2000*(distance gt distance_min))
          let pick_code[j] = code_real[pick_band[j]]
          let j = j + 1
        end

        * request the bands that cover both range ends
        let j = 1
        while j lt 3
          let request_band[requests] = pick_band[j]
          let request_fine_i[requests] = 0
          let request_role[requests] = 1
          let request_band[requests + 1] = pick_band[j]
          let request_fine_i[requests + 1] = 127
          let request_role[requests + 1] = 2
          let requests = requests + 2
          let j = j + 1
        end

        * request the lock code and its fine_i neighbour
        let lock_coarse = floor(pick_band[0]/32)
        let lock_medium = pick_band[0] - 32*lock_coarse
        let lock_code = floor(pick_code[0] + 0.5)
        let lock_neighbour = lock_code + 1
        if lock_code eq 127
          let lock_neighbour = 126
        end
        let value = pick_code[0]
        echo "lock band in the model: coarse $&lock_coarse medium $&lock_medium fine_i $&value"
        let request_band[requests] = pick_band[0]
        let request_fine_i[requests] = lock_code
        let request_settle[requests] = lock_settle
        let request_role[requests] = 3
        let request_band[requests + 1] = pick_band[0]
        let request_fine_i[requests + 1] = lock_neighbour
        let request_settle[requests + 1] = lock_settle
        let request_role[requests + 1] = 4
        let requests = requests + 2
        let lock_state = 1
        let stage = 3
      end
    end
    if stage eq 0
      * place the anchor band, medium 16, near the target
      * Nominal bank ratios (a medium step 0.0905 and a fine step 0.00123 of a
      * coarse step) and a curvature of 0.004 place it within about one coarse
      * code. It stays within coarse 8 to 23, so that the coarse4 step can be taken
      * around it.
      let f0 = frequency[0]
      let kappa = 0.004
      let x_on = (f0/frequency[1])^2
      let s_on = 2*(x_on - 1)/(1 + sqrt(1 + 4*kappa*(x_on - 1)))
      let x_target = (f0/target)^2
      let s_target = 2*(x_target - 1)/(1 + sqrt(1 + 4*kappa*(x_target - 1)))
      let coarse_unit = s_on/(31 + 31*0.0905 + 254*0.00123)
      let anchor_coarse = floor(s_target/coarse_unit - 16*0.0905 - 128*0.00123 + 0.5)
      if anchor_coarse lt 8
        let anchor_coarse = 8
      end
      if anchor_coarse gt 23
        let anchor_coarse = 23
      end
      let anchor_band = 32*anchor_coarse + 16
      echo "anchor band: coarse $&anchor_coarse medium 16"

      * request its fine codes, fine_p steps and supply steps
      compose anchor_fine_i values 0 1 63 64 65 126 127 0 64 127 64 64
      compose anchor_fine_p values 64 64 64 64 64 64 64 65 65 65 64 64
      let r = 0
      while r lt 12
        let request_band[r] = anchor_band
        let request_fine_i[r] = anchor_fine_i[r]
        let request_fine_p[r] = anchor_fine_p[r]
        let r = r + 1
      end
      let request_role[0] = 1
      let request_role[6] = 2
      let request_step_vdd[10] = 0.01
      let request_step_vdd[11] = -0.01
      let request_band[22] = anchor_band
      let request_settle[22] = lock_settle
      let request_role[22] = 8

      * request each coarse bit switched, and coarse4 around the anchor
      * Coarse4 is taken between anchor - 8 and anchor + 8, one of which is the
      * coarse3 run, so that its step is centred on the bands in use.
      let b = 0
      while b lt 4
        let anchor_bits[b] = floor(anchor_coarse/2^b) - 2*floor(anchor_coarse/2^(b + 1))
        let request_band[12 + b] = anchor_band + 32*2^b*(1 - 2*anchor_bits[b])
        let b = b + 1
      end
      let anchor_bits[4] = floor(anchor_coarse/16)
      let request_band[16] = anchor_band + 32*(8 - 16*anchor_bits[4])

      * request each medium bit switched
      let b = 0
      while b lt 5
        let request_band[17 + b] = anchor_band + 2^b*(1 - 2*(floor(16/2^b) - 2*floor(16/2^(b + 1))))
        let b = b + 1
      end
      let requests = 23

      * runs that set each bit's step
      * Runs 14 to 17 switch coarse0 to coarse3, run 18 is the far end of the
      * coarse4 step, and runs 19 to 23 switch the medium bits.
      let b = 0
      while b lt 4
        let bit_on[b] = anchor_run + (1 - anchor_bits[b])*(14 + b - anchor_run)
        let bit_off[b] = 14 + b + (1 - anchor_bits[b])*(anchor_run - 14 - b)
        let bit_on[5 + b] = 19 + b
        let bit_off[5 + b] = anchor_run
        let anchor_bits[5 + b] = 0
        let b = b + 1
      end
      let bit_on[4] = 18 - anchor_bits[4]
      let bit_off[4] = 17 + anchor_bits[4]
      let anchor_bits[9] = 1
      let bit_on[9] = anchor_run
      let bit_off[9] = 23
      let stage = 1
    end

    * queue the requests, each band edge once
    let r = 0
    while r lt requests
      let queue_band = request_band[r]
      let wanted = 1
      if request_role[r] eq 1
        let wanted = 1 - top_queued[queue_band]
        let top_queued[queue_band] = 1
      end
      if request_role[r] eq 2
        let wanted = 1 - bottom_queued[queue_band]
        let bottom_queued[queue_band] = 1
      end
      if wanted eq 1
        if runs ge capacity
          echo "error: the run queue is full"
          quit 1
        end
        let run_coarse[runs] = floor(queue_band/32)
        let run_medium[runs] = queue_band - 32*floor(queue_band/32)
        let run_fine_i[runs] = request_fine_i[r]
        let run_fine_p[runs] = request_fine_p[r]
        let run_step_vdd[runs] = request_step_vdd[r]
        let run_settle[runs] = request_settle[r]
        let run_role[runs] = request_role[r]
        let run_band[runs] = queue_band
        let runs = runs + 1
      end
      let r = r + 1
    end
  end
  let k = k + 1
end

if lock_state ne 4
  echo "error: the lock search did not finish"
  quit 1
end

* band table, direct edges where simulated
* A pair's overlap comes from its runs only when all three of its edges were
* simulated, because a pair of mixed edges carries the model's error alone.
let top = top_known*top_direct + (1 - top_known)*top_model
let bottom = bottom_known*bottom_direct + (1 - bottom_known)*bottom_model
let overlap_direct = 100*(top[1,1023] - bottom[0,1022])/(top[0,1022] - bottom[0,1022])
let overlap_model = 100*(top_model[1,1023] - bottom_model[0,1022])/(top_model[0,1022] - bottom_model[0,1022])
let simulated = top_known[0,1022]*bottom_known[0,1022]*top_known[1,1023]
let overlap = simulated*overlap_direct + (1 - simulated)*overlap_model
let in_use = (medium_code[0,1022] lt 31) and (top[1,1023] ge 2.38e9) and (bottom[0,1022] le 2.5e9)
let overlap_masked = overlap + 1e6*(1 - in_use)
let overlap_min = vecmin(overlap_masked)
if overlap_min gt 1e5
  echo "error: no adjacent medium bands lie in 2.380 to 2.500 GHz"
  quit 1
end
let worst = vecmin(band[0,1022] + 2000*(overlap_masked gt overlap_min))
let pair_coarse = coarse_code[worst]
let pair_medium = medium_code[worst]

let value = simulated[worst]
echo "least overlap: coarse $&pair_coarse medium $&pair_medium and the next, simulated $&value"

* list the simulated pairs
let j = 0
while j lt 1023
  if simulated[j]*(medium_code[j] lt 31) eq 1
    let pair_coarse = coarse_code[j]
    let pair_medium = medium_code[j]
    let value = overlap[j]
    echo "simulated pair, coarse $&pair_coarse medium $&pair_medium and the next: $&value %"
  end
  let j = j + 1
end

* coverage of 2.380 to 2.500 GHz in 0.1 MHz bins
let bin = 2.38e9 + 0.05e6 + 0.1e6*vector(1200)
let covered = 0*bin
let j = 0
while j lt 1024
  let covered = covered or ((bin ge bottom[j]) and (bin le top[j]))
  let j = j + 1
end
let coverage = 100*mean(covered)

* model against every run at the nominal supply
* The model serves the bands in use, so the all-off and all-on runs at the
* ends of the range are echoed but left out of model_error_khz.
let model_error = 0
let j = 0
while j lt runs
  if run_step_vdd[j] eq 0
    let code_i = run_fine_i[j]
    let code_p = run_fine_p[j]
    let s_run = band_s[32*run_coarse[j] + run_medium[j]] + fine_a*(code_i + code_p) + fine_b*(code_i^2 + code_p^2) - fine_64
    let error_khz = (f0/sqrt(1 + s_run + kappa*s_run^2) - frequency[j])/1e3
    echo "model check at run $&j: $&error_khz kHz"
    if j ge fixed_runs
      if abs(error_khz) gt model_error
        let model_error = abs(error_khz)
      end
    end
  end
  let j = j + 1
end

* fine steps in kHz, anchor band
let fine_p_steps = vector(3)
let fine_p_steps[0] = (frequency[2] - frequency[9])/1e3
let fine_p_steps[1] = (frequency[5] - frequency[10])/1e3
let fine_p_steps[2] = (frequency[8] - frequency[11])/1e3
let fine_i_steps = vector(4)
let fine_i_steps[0] = (frequency[2] - frequency[3])/1e3
let fine_i_steps[1] = (frequency[4] - frequency[5])/1e3
let fine_i_steps[2] = (frequency[5] - frequency[6])/1e3
let fine_i_steps[3] = (frequency[7] - frequency[8])/1e3
echo "fine_i steps at codes 0, 63, 64 and 126 in kHz: $&fine_i_steps"
let pushing_anchor = (frequency[12] - frequency[13])/0.02/1e6

* pushing at the lock code, the larger side with its sign
let pushing_up = (lock_up_freq - lock_freq)/push_step/1e6
let pushing_down = (lock_freq - lock_down_freq)/push_step/1e6
let pushing = pushing_up
if abs(pushing_down) gt abs(pushing_up)
  let pushing = pushing_down
end

* figures
let nominal = (run_step_vdd eq 0)*(vector(capacity) lt runs)
let value = vecmin(frequency + 1e12*(1 - nominal))/1e9
echo "f_low_ghz = $&value"
let value = vecmax(frequency*nominal)/1e9
echo "f_high_ghz = $&value"
echo "coverage_pct = $&coverage"
echo "medium_overlap_pct = $&overlap_min"
let value = fine_p_steps[0]
echo "fine_p_step_khz_fi0 = $&value"
let value = fine_p_steps[1]
echo "fine_p_step_khz_fi64 = $&value"
let value = fine_p_steps[2]
echo "fine_p_step_khz_fi127 = $&value"
let value = vecmax(fine_p_steps)/vecmin(fine_p_steps)
echo "fine_p_step_ratio = $&value"
let value = vecmax(fine_i_steps)/vecmin(fine_i_steps)
echo "fine_i_step_ratio = $&value"
let value = step_taken*1e12
echo "max_step_ps = $&value"
let value = power*1e3
echo "power_mw = $&value"
echo "amplitude_v = $&amplitude"
echo "pushing_up_mhz_per_v = $&pushing_up"
echo "pushing_down_mhz_per_v = $&pushing_down"
echo "pushing_mhz_per_v = $&pushing"
echo "pushing_anchor_mhz_per_v = $&pushing_anchor"
let value = short_offset/1e3
echo "short_offset_khz = $&value"
echo "model_error_khz = $&model_error"
echo "lock_coarse = $&lock_coarse"
echo "lock_medium = $&lock_medium"
echo "lock_fine_i = $&lock_code"
let value = (lock_freq - target)/1e3
echo "lock_freq_error_khz = $&value"
let value = lock_step/1e3
echo "fine_i_step_khz_lock = $&value"
let value = (lock_freq - lock_fine_p_freq)/1e3
echo "fine_p_step_khz_lock = $&value"
let value = lock_mean_step*1e12
echo "mean_step_ps = $&value"
echo "shortened_step_pct = $&lock_shortened"
let value = f0/1e9
echo "f_all_off_ghz = $&value"
echo "buffer_duty_pct = $&duty"

* bit capacitances of the band model, referred to the coil's 4 nH
* Coarse and medium are each bit's S, the linear part of the model. The fine
* LSBs come straight from the runs of the anchor band.
let l_eff = 4n
let scale = 1/((2*pi)^2*l_eff)
let value = l_eff*1e9
echo "l_eff_nh = $&value"
let value = scale*s_bits[0]/f0^2*1e15
echo "c_coarse0_ff = $&value"
let value = scale*s_bits[1]/f0^2*1e15
echo "c_coarse1_ff = $&value"
let value = scale*s_bits[2]/f0^2*1e15
echo "c_coarse2_ff = $&value"
let value = scale*s_bits[3]/f0^2*1e15
echo "c_coarse3_ff = $&value"
let value = scale*s_bits[4]/f0^2*1e15
echo "c_coarse4_ff = $&value"
let value = scale*s_bits[5]/f0^2*1e15
echo "c_medium0_ff = $&value"
let value = scale*s_bits[6]/f0^2*1e15
echo "c_medium1_ff = $&value"
let value = scale*s_bits[7]/f0^2*1e15
echo "c_medium2_ff = $&value"
let value = scale*s_bits[8]/f0^2*1e15
echo "c_medium3_ff = $&value"
let value = scale*s_bits[9]/f0^2*1e15
echo "c_medium4_ff = $&value"
let value = scale*(1/frequency[8]^2 - 1/frequency[2]^2)/127*1e18
echo "c_fine_i_lsb_af = $&value"
let value = scale*(1/frequency[10]^2 - 1/frequency[5]^2)*1e18
echo "c_fine_p_lsb_af = $&value"
.endc
.end
