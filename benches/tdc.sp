TDC transfer, latency and power

* two-inverter driver, a copy of the snapshot output stage
.subckt tdc_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
.ends tdc_bench_driver

* Each pair is fired 1.7 ns after the last, which reads as a pair from rest
* because the sense amplifier tails are precharged, and THERM is read 1.5 ns
* after stop, before CKR would sample it. Stop stays high for half a CKVD2
* period and start for 1 ns, as CKVD2_S and START do in the loop, because the
* samplers decide while their clock is high.
* A run fires up to 16 pairs, each at its own skew, so a handful of runs
* place all eight thresholds by bisection.
.param spacing = 1.7n
.param lead = 100p
.csparam spacing = {spacing}
.csparam lead = {lead}
* the step of the closed-loop runs; scripts/closed_loop.py sets it for its fits
.param max_step = 8p
.csparam max_step = {max_step}

.param skew0 = 0 skew1 = 0 skew2 = 0 skew3 = 0 skew4 = 0 skew5 = 0 skew6 = 0 skew7 = 0
.param skew8 = 0 skew9 = 0 skew10 = 0 skew11 = 0 skew12 = 0 skew13 = 0 skew14 = 0 skew15 = 0
.func fire(n, skew) {lead + n * spacing + skew}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vstart start_source 0 pulse(0 {vdd} {lead} 40p 40p 1n {spacing})
vstop stop_source 0 pwl(0 0
+ {fire(0, skew0)} 0 {fire(0, skew0) + 40p} {vdd} {fire(0, skew0) + 420p} {vdd} {fire(0, skew0) + 460p} 0
+ {fire(1, skew1)} 0 {fire(1, skew1) + 40p} {vdd} {fire(1, skew1) + 420p} {vdd} {fire(1, skew1) + 460p} 0
+ {fire(2, skew2)} 0 {fire(2, skew2) + 40p} {vdd} {fire(2, skew2) + 420p} {vdd} {fire(2, skew2) + 460p} 0
+ {fire(3, skew3)} 0 {fire(3, skew3) + 40p} {vdd} {fire(3, skew3) + 420p} {vdd} {fire(3, skew3) + 460p} 0
+ {fire(4, skew4)} 0 {fire(4, skew4) + 40p} {vdd} {fire(4, skew4) + 420p} {vdd} {fire(4, skew4) + 460p} 0
+ {fire(5, skew5)} 0 {fire(5, skew5) + 40p} {vdd} {fire(5, skew5) + 420p} {vdd} {fire(5, skew5) + 460p} 0
+ {fire(6, skew6)} 0 {fire(6, skew6) + 40p} {vdd} {fire(6, skew6) + 420p} {vdd} {fire(6, skew6) + 460p} 0
+ {fire(7, skew7)} 0 {fire(7, skew7) + 40p} {vdd} {fire(7, skew7) + 420p} {vdd} {fire(7, skew7) + 460p} 0
+ {fire(8, skew8)} 0 {fire(8, skew8) + 40p} {vdd} {fire(8, skew8) + 420p} {vdd} {fire(8, skew8) + 460p} 0
+ {fire(9, skew9)} 0 {fire(9, skew9) + 40p} {vdd} {fire(9, skew9) + 420p} {vdd} {fire(9, skew9) + 460p} 0
+ {fire(10, skew10)} 0 {fire(10, skew10) + 40p} {vdd} {fire(10, skew10) + 420p} {vdd} {fire(10, skew10) + 460p} 0
+ {fire(11, skew11)} 0 {fire(11, skew11) + 40p} {vdd} {fire(11, skew11) + 420p} {vdd} {fire(11, skew11) + 460p} 0
+ {fire(12, skew12)} 0 {fire(12, skew12) + 40p} {vdd} {fire(12, skew12) + 420p} {vdd} {fire(12, skew12) + 460p} 0
+ {fire(13, skew13)} 0 {fire(13, skew13) + 40p} {vdd} {fire(13, skew13) + 420p} {vdd} {fire(13, skew13) + 460p} 0
+ {fire(14, skew14)} 0 {fire(14, skew14) + 40p} {vdd} {fire(14, skew14) + 420p} {vdd} {fire(14, skew14) + 460p} 0
+ {fire(15, skew15)} 0 {fire(15, skew15) + 40p} {vdd} {fire(15, skew15) + 420p} {vdd} {fire(15, skew15) + 460p} 0)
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

.options method=trap klu

.control
set noaskquit
let resolution = 0.5p
let spacing_value = spacing
let coarse_pairs = 16
let largest_rounds = 8
let readings = 0
let late = 0
let bubbles = 0
let inversions = 0
let largest_step = 0
let lower = vector(9) * 0
let upper = vector(9) * 0
let lower_pins = vector(9) * 0
let upper_pins = vector(9) * 0
let skews = vector(16) * 0

* One pair at 30 ps skew: line delays to size the search, lines back at
* rest, THERM held, and the power at 48 MHz.
echo measuring one pair from rest
alterparam spacing = 20.8333n
alterparam skew0 = 30p
reset
let stop_time = lead + 2.5n
tran 1p $&stop_time 0 $&max_step
let points = length(time)
let largest_step = vecmax(time[1, points - 1] - time[0, points - 2])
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
let t_read = t_stop + 1.5n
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
let t_idle = lead - 80p
let t_begin = lead - 20p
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
if step_estimate < 3p or step_estimate > 20p
  echo "error: step estimate $&step_estimate out of range"
  quit 1
end
set step_value = "$&step_estimate"
destroy all

* coarse pass over -12 ps to past code 8, then halve every open bracket
let step_estimate = $step_value
alterparam spacing = $&spacing_value
let bottom = -30p
let top = 9 * step_estimate + 20p
let pairs = coarse_pairs
let n = 0
while n < pairs
  let skews[n] = bottom + n * (top - bottom) / (pairs - 1)
  let n = n + 1
end
let round = 0
let searching = 1
let checking = 0
let held_codes = 0
while searching > 0
  echo round $&round with $&pairs pairs
  let n = 0
  while n < pairs
    let value = skews[n]
    alterparam skew$&n = $&value
    let n = n + 1
  end
  reset
  let stop_time = lead + (pairs - 1) * spacing_value + skews[pairs - 1] + 1.8n
  tran 1p $&stop_time 0 $&max_step
  set run = $curplot
  let points = length(time)
  let step_taken = vecmax(time[1, points - 1] - time[0, points - 2])
  let half = v(drive)[0] / 2
  let high = v(drive)[0] * 0.9
  let low = v(drive)[0] * 0.1
  let codes = vector(16) * 0
  let ordered = vector(16) * 0
  let pins = vector(16) * 0
  let unsettled = 0

  * read each pair: skew at the pins and code 1.5 ns after stop
  let n = 0
  while n < pairs
    let edge = n + 1
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(start)=$&half rise=$&edge > /dev/null
    meas tran t_stop when v(stop)=$&half rise=$&edge > /dev/null
    if t_start < 0 or t_stop < 0
      echo "error: edge $&edge of start or stop not found"
      quit 1
    end
    let pins[n] = t_stop - t_start
    let t_read = t_stop + 1.5n
    let count = 0
    let ones = 0
    let levels = vector(8) * 0
    let bit = 0
    while bit < 8
      let level = -10
      meas tran level find v(therm$&bit) at=$&t_read > /dev/null
      let levels[bit] = level gt half
      if level < -5
        echo "error: therm$&bit not read in pair $&n"
        quit 1
      end
      if level > half
        let count = count + 1
        if bit = ones
          let ones = ones + 1
        end
      end
      if level > low and level < high
        let unsettled = unsettled + 1
      end
      let bit = bit + 1
    end
    let codes[n] = count
    let ordered[n] = ones
    if ones ne count
      let shown = (t_stop - t_start) * 1e12
      echo bubble at $&shown ps, therm0 to therm7 read $&levels
    end
    let n = n + 1
  end

  * keep the readings
  setplot const
  let codes = {$run}.codes
  let ordered = {$run}.ordered
  let pins = {$run}.pins
  let late = late + {$run}.unsettled
  let taken = {$run}.step_taken
  if taken > largest_step
    let largest_step = taken
  end
  destroy $run
  let n = 0
  while n < pairs
    let readings = readings + 1
    let code = codes[n]
    if ordered[n] ne code
      let bubbles = bubbles + 1
    end
    let shown = pins[n] * 1e12
    echo pair $&readings skew $&shown ps code $&code
    let n = n + 1
  end

  * check the ends of the range after the coarse pass
  if round = 0
    let code = codes[0]
    if code > 0
      echo "error: code $&code at the bottom of the range"
      quit 1
    end
    if codes[pairs - 1] < 8
      echo "error: no code 8 at the top of the range"
      quit 1
    end
    let lower = lower * 0 + skews[0]
    let lower_pins = lower_pins * 0 + pins[0]
    let upper = upper * 0 + skews[pairs - 1]
    let upper_pins = upper_pins * 0 + pins[pairs - 1]
  end

  * narrow every bracket that a reading bears on
  let n = 0
  while n < pairs and checking = 0
    let k = 1
    while k <= 8
      if codes[n] >= k and skews[n] < upper[k]
        let upper[k] = skews[n]
        let upper_pins[k] = pins[n]
      end
      if codes[n] < k and skews[n] > lower[k]
        let lower[k] = skews[n]
        let lower_pins[k] = pins[n]
      end
      let k = k + 1
    end
    let n = n + 1
  end

  * count the latches that kept a 1 below their threshold
  let n = 1
  while n < pairs and checking = 1
    let k = (n + 1) / 2
    if codes[n] >= k
      let held_codes = held_codes + 1
      let shown = pins[n] * 1e12
      echo code $&k held at $&shown ps after code 8
    end
    let n = n + 2
  end

  * halve each bracket still wider than the resolution
  let round = round + 1
  if checking = 1
    let searching = 0
  else
    let pairs = 0
    let k = 1
    while k <= 8
      if upper[k] - lower[k] > resolution
        let skews[pairs] = (lower[k] + upper[k]) / 2
        let pairs = pairs + 1
      end
      let k = k + 1
    end
    if round >= largest_rounds and pairs > 0
      echo "error: the bisection did not converge in $&round rounds"
      quit 1
    end
  end

  * Then fire each threshold once more, 1 ps below its bracket, just after a
  * pair that set every latch. A latch whose sense amplifier does not
  * resolve keeps its old state, so a code that holds there shows hysteresis.
  if pairs = 0 and checking = 0
    echo checking the thresholds after code 8
    let checking = 1
    let pairs = 16
    let k = 1
    while k <= 8
      let skews[2 * k - 2] = top
      let skews[2 * k - 1] = lower[k] - 1p
      let k = k + 1
    end
  end
end
let k = 1
while k <= 8
  if lower[k] > upper[k]
    let inversions = inversions + 1
  end
  let k = k + 1
end

* thresholds at the pins, steps with the first counted from zero skew
let transition = (lower_pins + upper_pins) / 2
let transition[0] = 0
let steps = transition[1, 8] - transition[0, 7]
let step_ps = vecmax(steps) * 1e12
let mean_step_ps = transition[8] / 8 * 1e12
let offset_ps = transition[1] * 1e12
let monotonic = (inversions eq 0) * (bubbles eq 0) * (held_codes eq 0) * (vecmin(steps[1, 7]) gt 0)
let power_uw = $power_value
let max_step_ps = largest_step * 1e12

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
echo "bubbles = $&bubbles"
echo "inversions = $&inversions"
echo "readings = $&readings"
echo "held_codes = $&held_codes"
echo "late_bits = $&late"
.endc
.end
