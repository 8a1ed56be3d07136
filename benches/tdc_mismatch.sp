TDC thresholds from rest, for mismatch samples

* two-inverter driver, a copy of the snapshot output stage
.subckt tdc_bench_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
.ends tdc_bench_driver

* Each reading is one start and stop pair from the operating point, and
* THERM is read 1.5 ns after stop, before CKR samples it. Stop stays high for
* half a CKVD2 period and start for 1 ns, as CKVD2_S and START do in the loop,
* because the samplers decide while their clock is high.
*
* One bisection places all eight thresholds to 0.25 ps, each reading
* narrowing every bracket that it bears on. A reading runs about 2 ns.
.param first = 30p
.param lead = 100p
.csparam first = {first}
.csparam lead = {lead}
.param max_step = 8p
.csparam max_step = {max_step}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vstart start_source 0 pulse(0 {vdd} {lead} 40p 40p 1n 20.8333n)
vstop stop_source 0 pulse(0 {vdd} {lead + first} 40p 40p 380p 20.8333n)
Xstart_driver drive 0 start_source start tdc_bench_driver
Xstop_driver drive 0 stop_source stop tdc_bench_driver

Xdut vdd 0 start stop therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc

* logic inputs, loaded as in sim/loop_logic.spice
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
let resolution = 0.25p
let largest_runs = 90
let runs = 0
let late = 0
let bubbles = 0
let inversions = 0
let largest_step = 0
let offset_sum = 0
let step_estimate = 0
let lower = vector(9) * 0
let upper = vector(9) * 0
let skew = 30p
let code = 0

* Phases: 0 sizes the range from the line delays, 0.5 checks code 0 at
* -30 ps, 1 checks code 8 at the top of the range, 2 bisects and 3 ends.
let phase = 0
while phase < 3
  if phase = 0
    echo sizing the bisection
  end
  alterparam first = $&skew
  reset
  let stop_time = lead + skew + 1.7n
  tran 1p $&stop_time 0 $&max_step
  set run = $curplot
  let points = length(time)
  let step_taken = vecmax(time[1, points - 1] - time[0, points - 2])
  let half = v(drive)[0] / 2
  let high = v(drive)[0] * 0.9
  let low = v(drive)[0] * 0.1
  let t_start = -1
  let t_stop = -1
  meas tran t_start when v(start)=$&half rise=1 > /dev/null
  meas tran t_stop when v(stop)=$&half rise=1 > /dev/null
  if t_start < 0 or t_stop < 0
    echo "error: start or stop edge not found"
    quit 1
  end
  let driver_offset = t_stop - t_start - skew
  if phase = 0
    let t_s3 = -1
    let t_s8 = -1
    let t_p2 = -1
    let t_p7 = -1
    meas tran t_s3 when v(xdut.start_a3)=$&half rise=1 > /dev/null
    meas tran t_s8 when v(xdut.start_a8)=$&half rise=1 > /dev/null
    meas tran t_p2 when v(xdut.stop_a2)=$&half rise=1 > /dev/null
    meas tran t_p7 when v(xdut.stop_a7)=$&half rise=1 > /dev/null
    if t_s3 < 0 or t_s8 < 0 or t_p2 < 0 or t_p7 < 0
      echo "error: line edges not found"
      quit 1
    end
    let line_step = ((t_s8 - t_s3) - (t_p7 - t_p2)) / 5
  end
  let t_read = t_stop + 1.5n
  let count = 0
  let ones = 0
  let unsettled = 0
  let bit = 0
  while bit < 8
    let level = -10
    meas tran level find v(therm$&bit) at=$&t_read > /dev/null
    if level < -5
      echo "error: therm$&bit not read"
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

  * keep the reading
  setplot const
  let runs = runs + 1
  let code = {$run}.count
  let offset_sum = offset_sum + {$run}.driver_offset
  let late = late + {$run}.unsettled
  let ones = {$run}.ones
  if ones ne code
    let bubbles = bubbles + 1
  end
  let taken = {$run}.step_taken
  if taken > largest_step
    let largest_step = taken
  end
  if phase = 0
    let step_estimate = {$run}.line_step
  end
  destroy $run
  let shown = skew * 1e12
  echo run $&runs skew $&shown ps code $&code

  * narrow every bracket that the reading bears on
  let k = 1
  while k <= 8
    if phase > 0
      if code >= k and skew < upper[k]
        let upper[k] = skew
      end
      if code < k and skew > lower[k]
        let lower[k] = skew
      end
      if lower[k] > upper[k]
        let inversions = inversions + 1
      end
    end
    let k = k + 1
  end

  * choose the next skew
  if phase = 2
    let widest = 0
    let width = 0
    let k = 1
    while k <= 8
      if upper[k] - lower[k] > width
        let width = upper[k] - lower[k]
        let widest = k
      end
      let k = k + 1
    end
    if width <= resolution or runs >= largest_runs
      let phase = 3
    else
      let skew = (lower[widest] + upper[widest]) / 2
    end
  end
  if phase = 1
    if code < 8
      echo "error: no code 8 at the top of the range"
      quit 1
    end
    let upper = upper * 0 + skew
    let skew = (lower[1] + upper[1]) / 2
    let phase = 2
  end
  if phase = 0
    let lower = lower * 0 - 30p
    let skew = -30p
    let phase = 0.5
  end
  if phase = 0.5
    if runs > 1
      if code > 0
        echo "error: code $&code at the bottom of the range"
        quit 1
      end
      let skew = 9 * step_estimate + 20p
      let phase = 1
    end
  end
end
if runs >= largest_runs
  echo "error: the bisection did not converge in $&runs runs"
  quit 1
end

* thresholds at the pins, steps with the first counted from zero skew
let driver_offset_ps = offset_sum / runs * 1e12
let threshold = (lower + upper) / 2 + offset_sum / runs
let threshold[0] = 0
let steps = threshold[1, 8] - threshold[0, 7]
let inner = steps[1, 7] * 1e12
let step_ps = vecmax(steps) * 1e12
let mean_step_ps = threshold[8] / 8 * 1e12
let offset_ps = threshold[1] * 1e12
let inner_mean = mean(inner)
let step_sigma_ps = sqrt(mean((inner - inner_mean) * (inner - inner_mean)) * 7 / 6)
let step_min_ps = vecmin(inner)
let step_max_ps = vecmax(inner)
let monotonic = (inversions eq 0) * (bubbles eq 0) * (vecmin(steps[1, 7]) gt 0)
let max_step_ps = largest_step * 1e12

let t1_ps = threshold[1] * 1e12
let t2_ps = threshold[2] * 1e12
let t3_ps = threshold[3] * 1e12
let t4_ps = threshold[4] * 1e12
let t5_ps = threshold[5] * 1e12
let t6_ps = threshold[6] * 1e12
let t7_ps = threshold[7] * 1e12
let t8_ps = threshold[8] * 1e12
echo "step_ps = $&step_ps"
echo "mean_step_ps = $&mean_step_ps"
echo "offset_ps = $&offset_ps"
echo "step_sigma_ps = $&step_sigma_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "driver_offset_ps = $&driver_offset_ps"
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
echo "readings = $&runs"
echo "late_bits = $&late"
.endc
.end
