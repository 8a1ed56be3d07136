DCO bench
.include ../circuits/coil.spice
.options method=trap

* codes of one run
.param coarse=0 medium=0 fine_i=0 fine_p=0 tail=8 enable=1 step_vdd=0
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

* divider input replica, a master gate passing a low and a slave gate passing a high
Xmaster_n vss ckv_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xmaster_p vss ckv_n vss vdd_logic sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xslave_n vdd_logic ckv_n vdd_logic vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xslave_p vdd_logic ckv_p vdd_logic vdd_logic sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* radio load
Xradio_p ckv_p vss cap_cmim w=5.7u l=5.7u
Xradio_n ckv_n vss cap_cmim w=5.7u l=5.7u

* static codes through 2 kOhm
Ven en_drive vss {supply*enable}
Ren en_drive en 2k
Vcoarse4 coarse4_drive vss {supply*(floor(coarse/16)-2*floor(coarse/32))}
Rcoarse4 coarse4_drive coarse4 2k
Vcoarse3 coarse3_drive vss {supply*(floor(coarse/8)-2*floor(coarse/16))}
Rcoarse3 coarse3_drive coarse3 2k
Vcoarse2 coarse2_drive vss {supply*(floor(coarse/4)-2*floor(coarse/8))}
Rcoarse2 coarse2_drive coarse2 2k
Vcoarse1 coarse1_drive vss {supply*(floor(coarse/2)-2*floor(coarse/4))}
Rcoarse1 coarse1_drive coarse1 2k
Vcoarse0 coarse0_drive vss {supply*(coarse-2*floor(coarse/2))}
Rcoarse0 coarse0_drive coarse0 2k
Vmedium4 medium4_drive vss {supply*(floor(medium/16)-2*floor(medium/32))}
Rmedium4 medium4_drive medium4 2k
Vmedium3 medium3_drive vss {supply*(floor(medium/8)-2*floor(medium/16))}
Rmedium3 medium3_drive medium3 2k
Vmedium2 medium2_drive vss {supply*(floor(medium/4)-2*floor(medium/8))}
Rmedium2 medium2_drive medium2 2k
Vmedium1 medium1_drive vss {supply*(floor(medium/2)-2*floor(medium/4))}
Rmedium1 medium1_drive medium1 2k
Vmedium0 medium0_drive vss {supply*(medium-2*floor(medium/2))}
Rmedium0 medium0_drive medium0 2k
Vfine_i6 fine_i6_drive vss {supply*(floor(fine_i/64)-2*floor(fine_i/128))}
Rfine_i6 fine_i6_drive fine_i6 2k
Vfine_i5 fine_i5_drive vss {supply*(floor(fine_i/32)-2*floor(fine_i/64))}
Rfine_i5 fine_i5_drive fine_i5 2k
Vfine_i4 fine_i4_drive vss {supply*(floor(fine_i/16)-2*floor(fine_i/32))}
Rfine_i4 fine_i4_drive fine_i4 2k
Vfine_i3 fine_i3_drive vss {supply*(floor(fine_i/8)-2*floor(fine_i/16))}
Rfine_i3 fine_i3_drive fine_i3 2k
Vfine_i2 fine_i2_drive vss {supply*(floor(fine_i/4)-2*floor(fine_i/8))}
Rfine_i2 fine_i2_drive fine_i2 2k
Vfine_i1 fine_i1_drive vss {supply*(floor(fine_i/2)-2*floor(fine_i/4))}
Rfine_i1 fine_i1_drive fine_i1 2k
Vfine_i0 fine_i0_drive vss {supply*(fine_i-2*floor(fine_i/2))}
Rfine_i0 fine_i0_drive fine_i0 2k
Vfine_p6 fine_p6_drive vss {supply*(floor(fine_p/64)-2*floor(fine_p/128))}
Rfine_p6 fine_p6_drive fine_p6 2k
Vfine_p5 fine_p5_drive vss {supply*(floor(fine_p/32)-2*floor(fine_p/64))}
Rfine_p5 fine_p5_drive fine_p5 2k
Vfine_p4 fine_p4_drive vss {supply*(floor(fine_p/16)-2*floor(fine_p/32))}
Rfine_p4 fine_p4_drive fine_p4 2k
Vfine_p3 fine_p3_drive vss {supply*(floor(fine_p/8)-2*floor(fine_p/16))}
Rfine_p3 fine_p3_drive fine_p3 2k
Vfine_p2 fine_p2_drive vss {supply*(floor(fine_p/4)-2*floor(fine_p/8))}
Rfine_p2 fine_p2_drive fine_p2 2k
Vfine_p1 fine_p1_drive vss {supply*(floor(fine_p/2)-2*floor(fine_p/4))}
Rfine_p1 fine_p1_drive fine_p1 2k
Vfine_p0 fine_p0_drive vss {supply*(fine_p-2*floor(fine_p/2))}
Rfine_p0 fine_p0_drive fine_p0 2k
Vtail3 tail3_drive vss {supply*(floor(tail/8)-2*floor(tail/16))}
Rtail3 tail3_drive tail3 2k
Vtail2 tail2_drive vss {supply*(floor(tail/4)-2*floor(tail/8))}
Rtail2 tail2_drive tail2 2k
Vtail1 tail1_drive vss {supply*(floor(tail/2)-2*floor(tail/4))}
Rtail1 tail1_drive tail1 2k
Vtail0 tail0_drive vss {supply*(tail-2*floor(tail/2))}
Rtail0 tail0_drive tail0 2k

* kick the tank near its final amplitude, so that it settles in a few cycles
.ic v(tank_p)={vdd/2+0.05} v(tank_n)={vdd/2-0.05}

.control
set noaskquit
save tank_p tank_n ckv_p ckv_n vdd_dco i(vdco)

* runs: all off, each bit alone, all on, fine steps at mid band, model checks, pushing
compose run_coarse values 0 1 2 4 8 16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 31 16 16 16 16 16 16 16 16 16 16 21 10 16 16
compose run_medium values 0 0 0 0 0 0 1 2 4 8 16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 31 16 16 16 16 16 16 16 16 16 16 11 22 16 16
compose run_fine_i values 0 0 0 0 0 0 0 0 0 0 0 1 2 4 8 16 32 64 0 0 0 0 0 0 0 127 0 1 63 64 65 126 127 0 64 127 77 30 64 64
compose run_fine_p values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 4 8 16 32 64 127 64 64 64 64 64 64 64 65 65 65 51 100 64 64
let runs = length(run_coarse)
let run_step_vdd = 0*run_coarse
let run_step_vdd[38] = 0.01
let run_step_vdd[39] = -0.01
let frequency = vector(runs)
let power = 0
let amplitude = 0
let duty = 0
let settle = 2n
let stop = 7n

* simulate each run and time the rising zero crossings of the tank after it settles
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
  reset
  tran 1p $&stop 0 4p
  let vd = v(tank_p) - v(tank_n)
  let last_index = length(vd) - 1
  let v0 = vd[0,last_index-3]
  let v1 = vd[1,last_index-2]
  let v2 = vd[2,last_index-1]
  let v3 = vd[3,last_index]
  let t0 = time[0,last_index-3]
  let t1 = time[1,last_index-2]
  let t2 = time[2,last_index-1]
  let t3 = time[3,last_index]
  let rising = (v1 lt 0) and (v2 ge 0) and (t1 ge settle)
  let other = 1 - rising

  * place each crossing by inverse cubic interpolation over four points, because a straight line errs by 1 fs
  let t_cross = -t0*v1*v2*v3/((v0 - v1)*(v0 - v2)*(v0 - v3) + other)
  let t_cross = t_cross - t1*v0*v2*v3/((v1 - v0)*(v1 - v2)*(v1 - v3) + other)
  let t_cross = t_cross - t2*v0*v1*v3/((v2 - v0)*(v2 - v1)*(v2 - v3) + other)
  let t_cross = t_cross - t3*v0*v1*v2/((v3 - v0)*(v3 - v1)*(v3 - v2) + other)
  let crossings = mean(rising)*length(rising)
  if crossings lt 11
    echo "error: run $&k has fewer than 10 cycles after settling"
    quit 1
  end
  let first = vecmin(t_cross*rising + other)
  let last = vecmax(t_cross*rising)
  let const.frequency[k] = (crossings - 1)/(last - first)
  let value = const.frequency[k]/1e9
  echo "run $&k at $&value GHz"

  * stretch the later runs to hold eleven periods of the lowest band, about 0.8 of the all-off frequency
  if k eq 0
    let const.stop = const.settle + 11.5/(0.76*const.frequency[0])
  end

  * power, amplitude and duty cycle at mid band
  if k eq 29
    meas tran supply_current avg i(vdco) from=$&first to=$&last
    meas tran vd_max max vd from=$&first to=$&last
    meas tran vd_min min vd from=$&first to=$&last
    meas tran supply_level avg v(vdd_dco) from=$&first to=$&last
    let const.power = -supply_current*supply_level
    let const.amplitude = (vd_max - vd_min)/2
    let half = supply_level/2
    meas tran rise_p when v(ckv_p)=$&half td=$&first rise=1
    meas tran fall_p when v(ckv_p)=$&half td=$&rise_p fall=1
    meas tran next_p when v(ckv_p)=$&half td=$&rise_p rise=1
    meas tran rise_n when v(ckv_n)=$&half td=$&first rise=1
    meas tran fall_n when v(ckv_n)=$&half td=$&rise_n fall=1
    meas tran next_n when v(ckv_n)=$&half td=$&rise_n rise=1
    let duty_p = 100*(fall_p - rise_p)/(next_p - rise_p)
    let duty_n = 100*(fall_n - rise_n)/(next_n - rise_n)
    let const.duty = duty_p
    if abs(duty_n - 50) gt abs(duty_p - 50)
      let const.duty = duty_n
    end
  end
  destroy all
  let k = k + 1
end

* band model: capacitance adds in 1/f^2, referred to the coil's 4 nH
let l_eff = 4n
let scale = 1/((2*pi)^2*l_eff)
let u = 1/frequency^2
let u_off = u[0]
let du = u - u_off
let du_fine_i_range = u[32] - u[26]
let du_fine_p_lsb = u[34] - u[29]

* every coarse and medium band at fine_p 64
let band = vector(1024)
let coarse_code = floor(band/32)
let medium_code = band - 32*coarse_code
let u_band = u_off + du[24]
let b = 0
while b lt 5
  let weight = 2^b
  let u_band = u_band + (floor(coarse_code/weight) - 2*floor(coarse_code/(2*weight)))*du[1+b]
  let u_band = u_band + (floor(medium_code/weight) - 2*floor(medium_code/(2*weight)))*du[6+b]
  let b = b + 1
end
let band_high = 1/sqrt(u_band)
let band_low = 1/sqrt(u_band + du_fine_i_range)

* check the model against the all-on run and two full-code runs
let error_max = 0
compose checks values 25 36 37
let j = 0
while j lt 3
  let run = checks[j]
  let u_model = u_off
  let b = 0
  while b lt 7
    let weight = 2^b
    if b lt 5
      let u_model = u_model + (floor(run_coarse[run]/weight) - 2*floor(run_coarse[run]/(2*weight)))*du[1+b]
      let u_model = u_model + (floor(run_medium[run]/weight) - 2*floor(run_medium[run]/(2*weight)))*du[6+b]
    end
    let u_model = u_model + (floor(run_fine_i[run]/weight) - 2*floor(run_fine_i[run]/(2*weight)))*du[11+b]
    let u_model = u_model + (floor(run_fine_p[run]/weight) - 2*floor(run_fine_p[run]/(2*weight)))*du[18+b]
    let b = b + 1
  end
  let error_khz = (1/sqrt(u_model) - frequency[run])/1e3
  echo "model check at run $&run: $&error_khz kHz"
  if abs(error_khz) gt error_max
    let error_max = abs(error_khz)
  end
  let j = j + 1
end

* coverage of 2.380 to 2.500 GHz in 0.1 MHz bins
let bin = 2.38e9 + 0.05e6 + 0.1e6*vector(1200)
let covered = 0*bin
let n = 0
while n lt 1024
  let covered = covered or ((bin ge band_low[n]) and (bin le band_high[n]))
  let n = n + 1
end
let coverage = 100*mean(covered)

* least overlap of adjacent medium bands in one coarse band, over the bands in use
let overlap = 100*(band_high[1,1023] - band_low[0,1022])/(band_high[0,1022] - band_low[0,1022])
let in_use = (medium_code[0,1022] lt 31) and (band_high[1,1023] ge 2.38e9) and (band_low[0,1022] le 2.5e9)
let overlap_min = vecmin(overlap + 1e6*(1 - in_use))

* fine steps in kHz
let fine_p_steps = vector(3)
let fine_p_steps[0] = (frequency[26] - frequency[33])/1e3
let fine_p_steps[1] = (frequency[29] - frequency[34])/1e3
let fine_p_steps[2] = (frequency[32] - frequency[35])/1e3
let fine_i_steps = vector(4)
let fine_i_steps[0] = (frequency[26] - frequency[27])/1e3
let fine_i_steps[1] = (frequency[28] - frequency[29])/1e3
let fine_i_steps[2] = (frequency[29] - frequency[30])/1e3
let fine_i_steps[3] = (frequency[31] - frequency[32])/1e3
echo "fine_i steps at codes 0, 63, 64 and 126 in kHz: $&fine_i_steps"
let pushing = (frequency[38] - frequency[39])/0.02/1e6

* figures
let value = vecmin(frequency)/1e9
echo "f_low_ghz = $&value"
let value = vecmax(frequency)/1e9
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
echo "max_step_ps = 4"
let value = power*1e3
echo "power_mw = $&value"
echo "amplitude_v = $&amplitude"
echo "pushing_mhz_per_v = $&pushing"
echo "model_error_khz = $&error_max"
let value = frequency[0]/1e9
echo "f_all_off_ghz = $&value"
let value = l_eff*1e9
echo "l_eff_nh = $&value"
let value = scale*du[1]*1e15
echo "c_coarse0_ff = $&value"
let value = scale*du[2]*1e15
echo "c_coarse1_ff = $&value"
let value = scale*du[3]*1e15
echo "c_coarse2_ff = $&value"
let value = scale*du[4]*1e15
echo "c_coarse3_ff = $&value"
let value = scale*du[5]*1e15
echo "c_coarse4_ff = $&value"
let value = scale*du[6]*1e15
echo "c_medium0_ff = $&value"
let value = scale*du[7]*1e15
echo "c_medium1_ff = $&value"
let value = scale*du[8]*1e15
echo "c_medium2_ff = $&value"
let value = scale*du[9]*1e15
echo "c_medium3_ff = $&value"
let value = scale*du[10]*1e15
echo "c_medium4_ff = $&value"
let value = scale*du_fine_i_range/127*1e18
echo "c_fine_i_lsb_af = $&value"
let value = scale*du_fine_p_lsb*1e18
echo "c_fine_p_lsb_af = $&value"
echo "buffer_duty_pct = $&duty"
.endc
.end
