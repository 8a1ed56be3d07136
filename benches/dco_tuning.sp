DCO tuning bench
.include ../circuits/coil.spice
.options method=trap

* keep the initial solution of each run out of the log
.options noinit

* step and sweep
* tuning_grid = 0 runs the band edges alone.
.param max_step = 8p
.param tuning_grid = 1
.csparam step_limit = {max_step}
.csparam grid = {tuning_grid}
.csparam supply_level = {vdd}

* supplies
Vdco vdd_dco vss {vdd}
Vlogic vdd_logic vss {vdd}
Vss vss 0 0

* tank, oscillator and buffer
Xcoil tank_p tank_n vss coil
Xdco vdd_dco vss tank_p tank_n en coarse4 coarse3 coarse2 coarse1 coarse0
+ medium4 medium3 medium2 medium1 medium0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ tail3 tail2 tail1 tail0 dco
Xbuffer vdd_dco vss tank_p tank_n ckv_p ckv_n dco_buffer

* divider and phase counter
Xdivider vdd_logic vss ckv_p ckv_n ckvd2 ckvd2_b divider
Xcounter vdd_logic vss ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 phase_counter

* radio load
Xradio_p ckv_p vss cap_cmim w=5.7u l=5.7u
Xradio_n ckv_n vss cap_cmim w=5.7u l=5.7u

* codes through the register block's output resistance
* The control loop sets each bank's drives with alter, so the deck is parsed once.
Ven en_drive vss {vdd}
Xen en_drive en vss rppd w=1u l=0.5u
Vcoarse4 coarse4_drive vss 0
Xcoarse4 coarse4_drive coarse4 vss rppd w=1u l=0.5u
Vcoarse3 coarse3_drive vss 0
Xcoarse3 coarse3_drive coarse3 vss rppd w=1u l=0.5u
Vcoarse2 coarse2_drive vss 0
Xcoarse2 coarse2_drive coarse2 vss rppd w=1u l=0.5u
Vcoarse1 coarse1_drive vss 0
Xcoarse1 coarse1_drive coarse1 vss rppd w=1u l=0.5u
Vcoarse0 coarse0_drive vss 0
Xcoarse0 coarse0_drive coarse0 vss rppd w=1u l=0.5u
Vmedium4 medium4_drive vss 0
Xmedium4 medium4_drive medium4 vss rppd w=1u l=0.5u
Vmedium3 medium3_drive vss 0
Xmedium3 medium3_drive medium3 vss rppd w=1u l=0.5u
Vmedium2 medium2_drive vss 0
Xmedium2 medium2_drive medium2 vss rppd w=1u l=0.5u
Vmedium1 medium1_drive vss 0
Xmedium1 medium1_drive medium1 vss rppd w=1u l=0.5u
Vmedium0 medium0_drive vss 0
Xmedium0 medium0_drive medium0 vss rppd w=1u l=0.5u
Vfine_i6 fine_i6_drive vss 0
Xfine_i6 fine_i6_drive fine_i6 vss rppd w=1u l=0.5u
Vfine_i5 fine_i5_drive vss 0
Xfine_i5 fine_i5_drive fine_i5 vss rppd w=1u l=0.5u
Vfine_i4 fine_i4_drive vss 0
Xfine_i4 fine_i4_drive fine_i4 vss rppd w=1u l=0.5u
Vfine_i3 fine_i3_drive vss 0
Xfine_i3 fine_i3_drive fine_i3 vss rppd w=1u l=0.5u
Vfine_i2 fine_i2_drive vss 0
Xfine_i2 fine_i2_drive fine_i2 vss rppd w=1u l=0.5u
Vfine_i1 fine_i1_drive vss 0
Xfine_i1 fine_i1_drive fine_i1 vss rppd w=1u l=0.5u
Vfine_i0 fine_i0_drive vss 0
Xfine_i0 fine_i0_drive fine_i0 vss rppd w=1u l=0.5u
Vfine_p6 fine_p6_drive vss 0
Xfine_p6 fine_p6_drive fine_p6 vss rppd w=1u l=0.5u
Vfine_p5 fine_p5_drive vss 0
Xfine_p5 fine_p5_drive fine_p5 vss rppd w=1u l=0.5u
Vfine_p4 fine_p4_drive vss 0
Xfine_p4 fine_p4_drive fine_p4 vss rppd w=1u l=0.5u
Vfine_p3 fine_p3_drive vss 0
Xfine_p3 fine_p3_drive fine_p3 vss rppd w=1u l=0.5u
Vfine_p2 fine_p2_drive vss 0
Xfine_p2 fine_p2_drive fine_p2 vss rppd w=1u l=0.5u
Vfine_p1 fine_p1_drive vss 0
Xfine_p1 fine_p1_drive fine_p1 vss rppd w=1u l=0.5u
Vfine_p0 fine_p0_drive vss 0
Xfine_p0 fine_p0_drive fine_p0 vss rppd w=1u l=0.5u

* tail code 8
Vtail3 tail3_drive vss {vdd}
Xtail3 tail3_drive tail3 vss rppd w=1u l=0.5u
Vtail2 tail2_drive vss 0
Xtail2 tail2_drive tail2 vss rppd w=1u l=0.5u
Vtail1 tail1_drive vss 0
Xtail1 tail1_drive tail1 vss rppd w=1u l=0.5u
Vtail0 tail0_drive vss 0
Xtail0 tail0_drive tail0 vss rppd w=1u l=0.5u

* start the tank
* The 0.1 V split matches the DCO bench, whose start-up this bench shares.
.ic v(tank_p)={vdd/2+0.05} v(tank_n)={vdd/2-0.05}

* start the divider and counter
.ic v(xdivider.master)={vdd} v(xdivider.slave)={vdd}
.ic v(xcounter.bit0_b)=0 v(xcounter.bit1_b)=0 v(xcounter.bit2_b)=0
.ic v(xcounter.bit3_b)=0 v(xcounter.bit4_b)=0 v(xcounter.bit5_b)={vdd}

.control
set noaskquit
save tank_p tank_n

* run list
* Runs 0 to 6 are the band edges: every bank bit off, every bit on, then the
* fine_i and fine_p ranges at coarse 16 and medium 16 and their mid-scale point.
* The grid of every coarse and medium code at fine mid-scale follows.
let edge_runs = 7
let runs = edge_runs + 1024*grid
let index = vector(runs)
let grid_index = (index - edge_runs)*(index ge edge_runs)
let run_coarse = floor(grid_index/32)
let run_medium = grid_index - 32*run_coarse
let run_fine_i = 64 + 0*index
let run_fine_p = 64 + 0*index
let run_coarse[0] = 0
let run_medium[0] = 0
let run_fine_i[0] = 0
let run_fine_p[0] = 0
let run_coarse[1] = 31
let run_medium[1] = 31
let run_fine_i[1] = 127
let run_fine_p[1] = 127
let j = 2
while j lt edge_runs
  let run_coarse[j] = 16
  let run_medium[j] = 16
  let j = j + 1
end
let run_fine_i[2] = 0
let run_fine_i[3] = 127
let run_fine_p[4] = 0
let run_fine_p[5] = 127
let frequency = 0*index

* time before the counted periods
* The window holds 5 ns until the all-on run gives the lowest frequency, then
* nine and a half of its periods.
let settle = 1.5n
let window = 5n

* table header
let channel = 2.44e9
echo "# coarse medium fine_i fine_p offset_khz" > dco_tuning.txt
echo "# offset_khz is the frequency less 2.44 GHz" >> dco_tuning.txt

let k = 0
while k lt runs

  * set the code drives
  let code = run_coarse[k]
  foreach bit 0 1 2 3 4
    let level = supply_level*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vcoarse$bit dc = $&level
  end
  let code = run_medium[k]
  foreach bit 0 1 2 3 4
    let level = supply_level*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vmedium$bit dc = $&level
  end
  let code = run_fine_i[k]
  foreach bit 0 1 2 3 4 5 6
    let level = supply_level*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vfine_i$bit dc = $&level
  end
  let code = run_fine_p[k]
  foreach bit 0 1 2 3 4 5 6
    let level = supply_level*(floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))
    alter vfine_p$bit dc = $&level
  end

  let stop = settle + window
  tran 1p $&stop 0 $&step_limit

  * place each rising crossing by inverse cubic interpolation over four points
  let points = length(time)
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
  let rising = (v1 lt 0) and (v2 ge 0) and (t1 ge settle)
  let other = 1 - rising
  let t_cross = -t0*v1*v2*v3/((v0 - v1)*(v0 - v2)*(v0 - v3) + other)
  let t_cross = t_cross - t1*v0*v2*v3/((v1 - v0)*(v1 - v2)*(v1 - v3) + other)
  let t_cross = t_cross - t2*v0*v1*v3/((v2 - v0)*(v2 - v1)*(v2 - v3) + other)
  let t_cross = t_cross - t3*v0*v1*v2/((v3 - v0)*(v3 - v1)*(v3 - v2) + other)
  let crossings = mean(rising)*length(rising)
  if crossings lt 9
    echo "error: run $&k has fewer than 8 periods after settling"
    quit 1
  end
  let first = vecmin(t_cross*rising + other)
  let last = vecmax(t_cross*rising)
  let const.frequency[k] = (crossings - 1)/(last - first)

  * report and keep the run
  let code_coarse = run_coarse[k]
  let code_medium = run_medium[k]
  let code_fine_i = run_fine_i[k]
  let code_fine_p = run_fine_p[k]
  let ghz = frequency[k]/1e9
  let offset = (frequency[k] - channel)/1e3
  echo "run $&k of $&runs: coarse $&code_coarse medium $&code_medium fine_i $&code_fine_i fine_p $&code_fine_p, $&ghz GHz"
  echo "$&code_coarse $&code_medium $&code_fine_i $&code_fine_p $&offset" >> dco_tuning.txt
  destroy all

  if k eq 1
    let window = 9.5/frequency[1]
  end
  let k = k + 1
end

* band edges
let value = frequency[0]/1e9
echo "f_all_off_ghz = $&value"
let value = frequency[1]/1e9
echo "f_all_on_ghz = $&value"
let value = frequency[6]/1e9
echo "f_mid_ghz = $&value"
let value = (frequency[2] - frequency[3])/1e6
echo "fine_i_range_mhz = $&value"
let value = (frequency[4] - frequency[5])/1e6
echo "fine_p_range_mhz = $&value"
echo "tuning_runs = $&runs"
.endc
.end
