DCO lock codes for the closed-loop runs
.include ../circuits/coil.spice
.options method=trap

* step and lock target
* The closed-loop script rewrites the max_step line, so it stays a plain .param.
.param max_step = 8p
.param f_target = 2.44e9
.csparam step_limit = {max_step}
.csparam target = {f_target}

* codes of one run
.param coarse=16 medium=16 fine_i=64 fine_p=64 tail=8 enable=1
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

* radio load, as in the transistor run
Xradio_p ckv_p vss cap_cmim w=5.75u l=5.75u
Xradio_n ckv_n vss cap_cmim w=5.75u l=5.75u

* static codes through the register block's output resistance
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

* start the tank, divider and counter as the transistor run does
.ic v(tank_p)={vdd/2+0.05} v(tank_n)={vdd/2-0.05}
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}
.ic v(xcounter.bit0_b)=0 v(xcounter.bit1_b)=0 v(xcounter.bit2_b)=0
.ic v(xcounter.bit3_b)=0 v(xcounter.bit4_b)=0 v(xcounter.bit5_b)={vdd}

.control
set noaskquit
save tank_p tank_n

* settling before the counted periods
* Search runs only need the band's order, while the lock runs wait 20 ns for
* bias nodes that settle near 10 ns at ss_hot and move the frequency by up to
* 10 kHz.
let search_settle = 1.5n
let lock_settle = 20n
let window = 5n

* search state
* Stage 0 halves the band index 32*coarse + medium at fine_i 64 down to two
* neighbours around the target, stage 1 measures fine_i's slope in the
* nearer one, stage 2 corrects fine_i on lock runs, and stages 3 and 4 take
* the fine_i and fine_p steps at the lock codes.
let stage = 0
let low = 0
let high = 1023
let f_low = 0
let f_high = 0
let band = 511
let code_i = 64
let code_p = 64
let settle = search_settle
let lock_band = -1
let lock_code = -1
let lock_freq = 0
let lock_tries = 0
let slope = 0
let f_band = 0
let step_taken = 0
let lock_mean_step = 0
let lock_shortened = 0
let runs = 0
let done = 0
let frequency = 0
let run_mean_step = 0
let run_shortened = 0

* simulate one run a pass, then choose the next
while done eq 0
  if runs ge 24
    echo "error: the lock search did not finish in 24 runs"
    quit 1
  end
  let value = floor(band/32)
  alterparam coarse = $&value
  let value = band - 32*floor(band/32)
  alterparam medium = $&value
  alterparam fine_i = $&code_i
  alterparam fine_p = $&code_p
  reset
  let stop = settle + window
  tran 1p $&stop 0 $&step_limit

  * take the largest step from the time vector
  let points = length(time)
  let t_before = time[0,points-2]
  let t_after = time[1,points-1]
  let step = vecmax(t_after - t_before)
  if step gt step_taken
    let const.step_taken = step
  end

  * rising tank crossings by inverse cubic interpolation over four points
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
  let rising = (v1 lt 0) & (v2 ge 0) & (t1 ge settle)
  let other = 1 - rising
  let t_cross = -t0*v1*v2*v3/((v0 - v1)*(v0 - v2)*(v0 - v3) + other)
  let t_cross = t_cross - t1*v0*v2*v3/((v1 - v0)*(v1 - v2)*(v1 - v3) + other)
  let t_cross = t_cross - t2*v0*v1*v3/((v2 - v0)*(v2 - v1)*(v2 - v3) + other)
  let t_cross = t_cross - t3*v0*v1*v2/((v3 - v0)*(v3 - v1)*(v3 - v2) + other)
  let crossings = floor(mean(rising)*length(rising) + 0.5)
  if crossings lt 9
    echo "error: run $&runs has fewer than 8 cycles after settling"
    quit 1
  end
  let first = vecmin(t_cross*rising + other)
  let last = vecmax(t_cross*rising)
  let const.frequency = (crossings - 1)/(last - first)
  let counted = (t_before ge first) & (t_after le last)
  let taken = floor(mean(counted)*length(counted) + 0.5)
  let const.run_mean_step = mean((t_after - t_before)*counted)*length(counted)/taken
  let const.run_shortened = 100*mean(((t_after - t_before) lt 0.99*step_limit)*counted)*length(counted)/taken
  let ghz = const.frequency/1e9
  echo "run $&runs: band $&band fine_i $&code_i fine_p $&code_p, $&ghz GHz"

  * The state below lives in the const plot, so the run's plot goes first.
  destroy all
  let runs = runs + 1

  * halve the band interval, the lower index being the higher frequency
  if stage eq 0
    if frequency ge target
      let low = band
      let f_low = frequency
    else
      let high = band
      let f_high = frequency
    end
    if high - low gt 1
      let band = floor((low + high)/2)
    else
      if (f_low eq 0) | (f_high eq 0)
        echo "error: the bands do not reach the target"
        quit 1
      end
      let band = low
      let f_band = f_low
      if (f_high - target)^2 lt (f_low - target)^2
        let band = high
        let f_band = f_high
      end
      let code_i = 96
      if f_band lt target
        let code_i = 32
      end
      let stage = 1
    end
  else
    if stage eq 1
      let slope = (f_band - frequency)/(code_i - 64)
      if slope le 0
        echo "error: fine_i does not lower the frequency in band $&band"
        quit 1
      end
      let code_i = 64 + floor((f_band - target)/slope + 0.5)
      let stage = 2
      let settle = lock_settle
    else
      if stage eq 2
        let error = frequency - target
        let value = error/1e3
        echo "lock run at fine_i $&code_i: $&value kHz from the target"
        let lock_tries = lock_tries + 1
        let correction = floor(error/slope + 0.5)
        if (correction ne 0) & (lock_tries ge 4)
          echo "error: fine_i is not within half a step of the target after 4 lock runs"
          quit 1
        end
        if correction eq 0
          let lock_band = band
          let lock_code = code_i
          let lock_freq = frequency
          let lock_mean_step = run_mean_step
          let lock_shortened = run_shortened
          let code_i = code_i + 1
          if code_i gt 127
            let code_i = 126
          end
          let stage = 3
        else
          let code_i = code_i + correction
        end
      else
        if stage eq 3
          let lock_step = (lock_freq - frequency)/(code_i - lock_code)
          let code_i = lock_code
          let code_p = 65
          let stage = 4
        else
          let lock_fine_p_step = lock_freq - frequency
          let done = 1
        end
      end
    end
  end
  if (code_i lt 0) | (code_i gt 127)
    echo "error: fine_i $&code_i is off the bank in band $&band"
    quit 1
  end
end

* figures
let lock_coarse = floor(lock_band/32)
let lock_medium = lock_band - 32*lock_coarse
echo "lock_coarse = $&lock_coarse"
echo "lock_medium = $&lock_medium"
echo "lock_fine_i = $&lock_code"
let value = (lock_freq - target)/1e3
echo "lock_freq_error_khz = $&value"
let value = lock_step/1e3
echo "fine_i_step_khz_lock = $&value"
let value = lock_fine_p_step/1e3
echo "fine_p_step_khz_lock = $&value"
let value = step_taken*1e12
echo "max_step_ps = $&value"
let value = lock_mean_step*1e12
echo "mean_step_ps = $&value"
echo "shortened_step_pct = $&lock_shortened"
echo "lock_runs = $&runs"
rusage all
.endc

.end
