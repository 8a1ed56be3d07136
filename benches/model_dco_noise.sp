DCO impulse sensitivity and device noise for the loop model
.include ../circuits/coil.spice
.options method=trap

* The loop model's fit rewrites the step and the codes lines.
.param max_step = 8p
.param coarse=15 medium=4 fine_i=69
.param fine_p=64 tail=8 enable=1 step_vdd=0
.param supply={vdd+step_vdd}
.csparam step_limit = {max_step}

* charge kicks across the tank
* One kick every six periods and a 24th, so that 24 kicks walk once round the
* cycle. Each kick puts 10 fC into tank_p and takes it from tank_n, about 1% of
* the tank's charge swing, small enough for a linear phase response.
.param f_guess = 2.44e9
.param kicks = 24
.param kick_charge = 10f
.param kick_first = 8n
.param kick_spacing = {(6 + 1/kicks)/f_guess}
.csparam kicks = {kicks}
.csparam kick_charge = {kick_charge}
.csparam kick_first = {kick_first}
.csparam kick_spacing = {kick_spacing}
Ikick tank_n tank_p pulse(0 {kick_charge/5p} {kick_first} 1p 1p 4p {kick_spacing})

* tank holds for the noise runs
* Open (1 Tohm) in the transient. For .noise they pin the tank at one point of
* the cycle through 10 mOhm, far below the coil's 6.1 Ohm, so that the device
* noise current flows into the holds and shows as a voltage across them.
Vhold_p hold_p vss dc 0 ac 1
Vhold_n hold_n vss dc 0
Rhold_p tank_p hold_p 1e12 noisy=0
Rhold_n tank_n hold_n 1e12 noisy=0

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

* divider, the buffer's own load
Xdivider vdd_logic vss ckv_p ckv_n ckvd2 ckvd2_b divider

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

* start the tank as the DCO bench does
.ic v(tank_p)={vdd/2+0.05} v(tank_n)={vdd/2-0.05}
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}

.control
set noaskquit
save tank_p tank_n

* run the kicks
let stop = kick_first + kicks*kick_spacing + 6/2.44e9
tran 1p $&stop 0 $&step_limit
let points = length(time)
let max_step_ps = vecmax(time[1,points-1] - time[0,points-2])*1e12
let vd = v(tank_p) - v(tank_n)
wrdata dco_tank.txt vd

* take eight bias points over one cycle before the first kick
let t_begin = kick_first - 3n
let t_rise = -1
let t_next = -1
meas tran t_rise when vd=0 rise=1 td=$&t_begin > /dev/null
meas tran t_next when vd=0 rise=2 td=$&t_begin > /dev/null
if t_rise lt 0 or t_next lt 0 or t_next gt kick_first
  echo "error: no tank cycle before the first kick"
  quit 1
end
let period = t_next - t_rise
let f_tank = 1/period
let bias_p = vector(8)
let bias_n = vector(8)
let m = 0
while m lt 8
  let t_bias = t_rise + m*period/8
  let level_p = -10
  let level_n = -10
  meas tran level_p find v(tank_p) at=$&t_bias > /dev/null
  meas tran level_n find v(tank_n) at=$&t_bias > /dev/null
  if level_p lt -5 or level_n lt -5
    echo "error: bias point $&m not read"
    quit 1
  end
  let bias_p[m] = level_p
  let bias_n[m] = level_n
  let m = m + 1
end
set results = $curplot

* print the kick plan and the tank
echo "kicks = $&kicks"
let value = kick_first*1e9
echo "kick_first_ns = $&value"
let value = kick_spacing*1e12
echo "kick_spacing_ps = $&value"
let value = kick_charge*1e15
echo "kick_charge_fc = $&value"
let value = f_tank/1e9
echo "f_tank_ghz = $&value"
echo "max_step_ps = $&max_step_ps"

* pin the tank at each bias point and take the noise current into it
* The transient's save list would leave the noise runs nothing to save.
delete all
alter rhold_p = 10m
alter rhold_n = 10m
let f_high = 1.001*f_tank
set carrier = "$&f_tank"
set carrier_high = "$&f_high"
let m = 0
while m lt 8
  let level_p = bias_p[m]
  let level_n = bias_n[m]
  echo "bias_p_$&m = $&level_p"
  echo "bias_n_$&m = $&level_n"
  set point = "$&m"
  alter vhold_p dc = $&level_p
  alter vhold_n dc = $&level_n

  * Each noise run makes its own plots and leaves its spectrum in the one before the current.
  noise v(tank_p, tank_n) vhold_p lin 2 $carrier $carrier_high
  setplot previous
  if length(onoise_spectrum) ne 2
    echo "error: no carrier noise spectrum at bias point $point"
    quit 1
  end
  let white = onoise_spectrum[0]
  echo "noise_v_carrier_$point = $&white"
  noise v(tank_p, tank_n) vhold_p dec 1 100k 1meg
  setplot previous
  if length(onoise_spectrum) ne 2
    echo "error: no low-frequency noise spectrum at bias point $point"
    quit 1
  end
  let low = onoise_spectrum[0]
  let high = onoise_spectrum[1]
  echo "noise_v_100k_$point = $&low"
  echo "noise_v_1meg_$point = $&high"
  setplot $results
  let m = m + 1
end
.endc
.end
