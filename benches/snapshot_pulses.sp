Snapshot pulses per reference cycle

* two-inverter driver
.subckt pulses_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.76u
.ends pulses_bench_driver

* FREF_DLY at 48 MHz, high for 10.4 ns. CKVD2 is a sine wave squared up by
* its driver, which saves the four breakpoints a pulse source puts in every
* period. It runs from the start, so the snapshot leaves its power-up state
* before the first FREF_DLY edge, and its first rising edge after FREF_DLY
* comes phase periods later.
.param ref_period = 20.8333n
.param ck_period = {1 / 1.19g}
.param phase = 0.14
.param fref_first = 1.2n
.csparam ref_period = {ref_period}
.csparam fref_first = {fref_first}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vfref fref_source 0 pulse(0 {vdd} {fref_first} 50p 50p {10.4n - 50p} {ref_period})
vckvd2 ck_source 0 sin({vdd / 2} {vdd / 2} {1 / ck_period} 0 0 {-360 * (fref_first / ck_period + phase)})
Xfref_driver drive 0 fref_source fref_dly pulses_bench_driver
Xckvd2_driver drive 0 ck_source ckvd2 pulses_bench_driver

Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd 0 start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc

* retimer on CKVD2 and CKVD2_S
* Its enable rises through a driver once CKVD2 runs, and the count inputs sit
* at 0 through the counter's output resistance.
ven en_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
Xen_driver drive 0 en_source en pulses_bench_driver
vcount count_rest 0 0
Rcount count_rest count 2k
Xretimer drive 0 en ckvd2 ckvd2_s count count count count count count ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer

* logic inputs and clock tree, loaded as in sim/loop_logic.spice
Xckr_tree ckr 0 cap_cmim w=5.75u l=5.75u
Xphv5_load phv5 0 cap_cmim w=1.4u l=1.4u
Xphv4_load phv4 0 cap_cmim w=1.4u l=1.4u
Xphv3_load phv3 0 cap_cmim w=1.4u l=1.4u
Xphv2_load phv2 0 cap_cmim w=1.4u l=1.4u
Xphv1_load phv1 0 cap_cmim w=1.4u l=1.4u
Xphv0_load phv0 0 cap_cmim w=1.4u l=1.4u
Xtherm7_load therm7 0 cap_cmim w=1.4u l=1.4u
Xtherm6_load therm6 0 cap_cmim w=1.4u l=1.4u
Xtherm5_load therm5 0 cap_cmim w=1.4u l=1.4u
Xtherm4_load therm4 0 cap_cmim w=1.4u l=1.4u
Xtherm3_load therm3 0 cap_cmim w=1.4u l=1.4u
Xtherm2_load therm2 0 cap_cmim w=1.4u l=1.4u
Xtherm1_load therm1 0 cap_cmim w=1.4u l=1.4u
Xtherm0_load therm0 0 cap_cmim w=1.4u l=1.4u

.options method=trap klu

.control
set noaskquit

* Two runs of two reference cycles each. At 1.19 GHz the CKVD2 edge moves
* by 0.21 of a period from one cycle to the next, at 1.25 GHz by 0.04, so
* the four cycles put FREF_DLY too close ahead of a CKVD2 edge to snap it,
* near lock, and twice inside the CKVD2 high phase.
set most = "0"
set fewest = "1000"
set largest_step = "0"
let run = 1
while run <= 2
  if run = 1
    let frequency = 1.19g
    let phase_value = 0.14
  else
    let frequency = 1.25g
    let phase_value = 0.72
  end
  let period = 1 / frequency
  let frequency_ghz = frequency / 1g
  echo running two reference cycles with CKVD2 at $&frequency_ghz GHz, phase $&phase_value
  alterparam ck_period = $&period
  alterparam phase = $&phase_value
  set run_value = "$&run"
  set ghz_value = "$&frequency_ghz"
  reset
  let stop_time = fref_first + 2 * ref_period + 100p
  tran 1p $&stop_time 0 8p

  * largest time step actually taken
  let points = length(time)
  let steps = time[1, points - 1] - time[0, points - 2]
  let step_ps = vecmax(steps) * 1e12
  if step_ps > $largest_step
    set largest_step = "$&step_ps"
  end

  * rising crossings of CKVD2_S and START at half the supply
  let half = v(drive)[0] / 2
  let later = time[1, points - 1]
  let stop_high = v(ckvd2_s) gt half
  let stop_rising = (stop_high[1, points - 1] - stop_high[0, points - 2]) gt 0.5
  let start_high = v(start) gt half
  let start_rising = (start_high[1, points - 1] - start_high[0, points - 2]) gt 0.5

  * count them in each reference cycle, from one FREF_DLY rising edge to the next
  let cycle = 1
  while cycle <= 2
    let t_fref = -1
    meas tran t_fref when v(fref_dly)=$&half rise=$&cycle > /dev/null
    if t_fref < 0
      echo "error: FREF_DLY edge $&cycle not found"
      quit 1
    end
    let t_end = t_fref + ref_period
    let inside = (later gt t_fref) * (later le t_end)
    let stop_pulses = mean(stop_rising * inside) * length(inside)
    let start_pulses = mean(start_rising * inside) * length(inside)
    echo cycle $&cycle at $ghz_value GHz: $&stop_pulses CKVD2_S and $&start_pulses START pulses
    if stop_pulses > $most
      set most = "$&stop_pulses"
    end
    if start_pulses > $most
      set most = "$&start_pulses"
    end
    if stop_pulses < $fewest
      set fewest = "$&stop_pulses"
    end
    if start_pulses < $fewest
      set fewest = "$&start_pulses"
    end
    let cycle = cycle + 1
  end
  destroy all
  let run = $run_value + 1
end

let pulses_per_ref_max = $most
let pulses_per_ref_min = $fewest
let max_step_ps = $largest_step
echo "pulses_per_ref_max = $&pulses_per_ref_max"
echo "pulses_per_ref_min = $&pulses_per_ref_min"
echo "max_step_ps = $&max_step_ps"
.endc
.end
