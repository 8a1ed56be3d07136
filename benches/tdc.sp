TDC transfer, latency and power

* two-inverter driver, a copy of the snapshot output stage
.subckt tdc_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
.ends tdc_bench_driver

* The stop source runs 1 ps a cycle slower than the start source, so cycle n
* of the sweep measures a skew of first + n ps. Sweep cycles are 560 ps apart
* instead of a reference period to keep the run short, and THERM is read
* 590 ps after each stop, before the next stop reaches the first sampler.
.param first = -6p
.param period = 560p
.param lead = 300p
.csparam first = {first}
* the step of the closed-loop runs; scripts/closed_loop.py sets it for its fits
.param max_step = 8p
.csparam max_step = {max_step}
.csparam period = {period}
.csparam lead = {lead}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vstart start_source 0 pulse(0 {vdd} {lead} 40p 40p 250p {period})
vstop stop_source 0 pulse(0 {vdd} {lead + first} 40p 40p 250p {period + 1p})
Xstart_driver drive 0 start_source start tdc_bench_driver
Xstop_driver drive 0 stop_source stop tdc_bench_driver

Xdut vdd 0 start stop therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc

* logic inputs, loaded as in sim/loop_logic.spice
* The logic samples THERM on CKR, and the 1.4 um cmim that the closed-loop
* runs put on each of its inputs is heavier than a kit flip-flop's D input.
Xtherm7_load therm7 0 cap_cmim w=1.4u l=1.4u
Xtherm6_load therm6 0 cap_cmim w=1.4u l=1.4u
Xtherm5_load therm5 0 cap_cmim w=1.4u l=1.4u
Xtherm4_load therm4 0 cap_cmim w=1.4u l=1.4u
Xtherm3_load therm3 0 cap_cmim w=1.4u l=1.4u
Xtherm2_load therm2 0 cap_cmim w=1.4u l=1.4u
Xtherm1_load therm1 0 cap_cmim w=1.4u l=1.4u
Xtherm0_load therm0 0 cap_cmim w=1.4u l=1.4u

.options method=trap

.control
set noaskquit

* one measurement at the reference period: line delays for the size of the
* sweep, lines back at rest, THERM held, and the power at 48 MHz
echo measuring one reference cycle
alterparam period = 20.8333n
alterparam first = 30p
reset
let stop_time = lead + 2.5n
tran 1p $&stop_time 0 $&max_step
let points = length(time)
let step_ps = vecmax(time[1, points - 1] - time[0, points - 2]) * 1e12
set largest_step = "$&step_ps"
let half = v(drive)[0] / 2
let high = v(drive)[0] * 0.9
let low = v(drive)[0] * 0.1
let t_s3 = -1
let t_s8 = -1
let t_p2 = -1
let t_p7 = -1
let t_stop = -1
meas tran t_s3 when v(xdut.start_a3)=$&half rise=1 > /dev/null
meas tran t_s8 when v(xdut.start_a8)=$&half rise=1 > /dev/null
meas tran t_p2 when v(xdut.stop_a2)=$&half rise=1 > /dev/null
meas tran t_p7 when v(xdut.stop_a7)=$&half rise=1 > /dev/null
meas tran t_stop when v(stop)=$&half rise=1 > /dev/null
if t_s3 < 0 or t_s8 < 0 or t_p2 < 0 or t_p7 < 0 or t_stop < 0
  echo "error: line edges not found"
  quit 1
end
let step_estimate = ((t_s8 - t_s3) - (t_p7 - t_p2)) / 5
let last = length(time) - 1
if v(xdut.start_a10)[last] > low or v(xdut.start_b10)[last] < high or v(xdut.stop_a8)[last] > low or v(xdut.stop_b8)[last] < high
  echo "error: the delay lines did not return to rest"
  quit 1
end
let t_read = t_stop + 590p
let bit = 0
while bit < 8
  let level = -10
  meas tran level find v(therm$&bit) at=$&t_read > /dev/null
  let held = v(therm$&bit)[last]
  if level < -5 or (level > half) ne (held > half) or (held > low and held < high)
    echo "error: therm$&bit did not hold"
    quit 1
  end
  let bit = bit + 1
end
let t_idle = lead - 200p
let t_begin = lead - 100p
let idle = 1
let charge = 1
meas tran idle avg i(vsupply) from=$&t_idle to=$&t_begin > /dev/null
meas tran charge integ i(vsupply) from=$&t_begin to=$&stop_time > /dev/null
if idle > 0 or charge > 0
  echo "error: supply current not measured"
  quit 1
end
let leakage = -idle
let energy = (-charge - leakage * (stop_time - t_begin)) * v(vdd)[0]
let power_uw = (energy * 48e6 + leakage * v(vdd)[0]) * 1e6
set power_value = "$&power_uw"
let ncycles = floor((8.2 * step_estimate + 12p) / 1p)
if ncycles < 40 or ncycles > 200
  echo "error: step estimate $&step_estimate out of range"
  quit 1
end
set cycle_count = "$&ncycles"
echo sweeping $&ncycles cycles for a step near $&step_estimate s
destroy all

alterparam period = 560p
alterparam first = -6p
reset
let ncycles = $cycle_count
let stop_time = lead + ncycles * period + 700p
tran 1p $&stop_time 0 $&max_step
let points = length(time)
let step_ps = vecmax(time[1, points - 1] - time[0, points - 2]) * 1e12
if step_ps > $largest_step
  set largest_step = "$&step_ps"
end
let half = v(drive)[0] / 2
let high = v(drive)[0] * 0.9
let low = v(drive)[0] * 0.1
let skew = vector(ncycles)
let code = vector(ncycles)
let late = 0

* read each cycle: skew at the pins and code 590 ps after stop
let n = 0
while n < ncycles
  let edge = n + 1
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(start)=$&half rise=$&edge > /dev/null
  meas tran t_stop when v(stop)=$&half rise=$&edge > /dev/null
  if t_start < 0 or t_stop < 0
    echo "error: edge $&edge of start or stop not found"
    quit 1
  end
  let skew[n] = t_stop - t_start
  let t_read = t_stop + 590p
  let count = 0
  let unsettled = 0
  let bit = 0
  while bit < 8
    let level = -10
    meas tran level find v(therm$&bit) at=$&t_read > /dev/null
    if level < -5
      echo "error: therm$&bit not read in cycle $&n"
      quit 1
    end
    if level > half
      let count = count + 1
    end
    if level > low and level < high
      let unsettled = unsettled + 1
      echo cycle $&n therm$&bit at $&level V 590 ps after stop
    end
    let bit = bit + 1
  end
  let code[n] = count
  let late = late + unsettled
  let skew_ps = skew[n] * 1e12
  echo cycle $&n skew $&skew_ps ps code $&count unsettled $&unsettled
  let n = n + 1
end

* transitions, monotonic codes
let monotonic = 1
let n = 1
while n < ncycles
  if code[n] < code[n - 1]
    let monotonic = 0
  end
  let n = n + 1
end
if code[0] > 0 or code[ncycles - 1] < 8
  echo "error: sweep does not span codes 0 to 8"
  quit 1
end
let transition = vector(9) * 0
let k = 1
while k <= 8
  let n = 1
  let found = 0
  while n < ncycles
    if found = 0 and code[n] >= k and code[n - 1] < k
      let transition[k] = (skew[n] + skew[n - 1]) / 2
      let found = 1
    end
    let n = n + 1
  end
  if found = 0
    echo "error: transition to code $&k not found"
    quit 1
  end
  let k = k + 1
end

* steps, the first one counted from zero skew
let steps = vector(8) * 0
let k = 0
while k < 8
  let steps[k] = transition[k + 1] - transition[k]
  let k = k + 1
end
let step_ps = vecmax(steps) * 1e12
let mean_step_ps = transition[8] / 8 * 1e12
let offset_ps = transition[1] * 1e12

let power_uw = $power_value
let max_step_ps = $largest_step

let t1_ps = transition[1] * 1e12
let t2_ps = transition[2] * 1e12
let t3_ps = transition[3] * 1e12
let t4_ps = transition[4] * 1e12
let t5_ps = transition[5] * 1e12
let t6_ps = transition[6] * 1e12
let t7_ps = transition[7] * 1e12
let t8_ps = transition[8] * 1e12
echo "step_ps = $&step_ps"
echo "mean_step_ps = $&mean_step_ps"
echo "offset_ps = $&offset_ps"
echo "power_uw = $&power_uw"
echo "max_step_ps = $&max_step_ps"
echo "t1_ps = $&t1_ps"
echo "t2_ps = $&t2_ps"
echo "t3_ps = $&t3_ps"
echo "t4_ps = $&t4_ps"
echo "t5_ps = $&t5_ps"
echo "t6_ps = $&t6_ps"
echo "t7_ps = $&t7_ps"
echo "t8_ps = $&t8_ps"
echo "monotonic = $&monotonic"
echo "late_bits = $&late"
.endc
.end
