TDC input noise estimate for the loop model

* Sampler 4 sets code 5, the lock code. It is clocked from stop node 4 and
* reads start node 6, so the interval it judges carries the noise of both
* paths up to there. Each node contributes its own noise voltage, from .noise
* at the waiting state over the node's whole band, over its slope at the
* edge. This is a kT/C estimate, and it leaves out the excess noise of the
* switching devices near the trip point and the sense amplifier's own noise.
.options method=trap

* two-inverter driver, a copy of the snapshot output stage
.subckt model_noise_driver vdd vss in out
Xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
.ends model_noise_driver

* one START edge and one STOP edge 30 ps later, near the lock code
.param first = 30p
.param lead = 300p

* the step of the closed-loop runs
.param max_step = 8p
.csparam max_step = {max_step}
.csparam lead = {lead}

vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}
vstart start_source 0 dc 0 ac 1 pwl(0 0 {lead} 0 {lead + 40p} {vdd})
vstop stop_source 0 pwl(0 0 {lead + first} 0 {lead + first + 40p} {vdd})
Xstart_driver drive 0 start_source start model_noise_driver
Xstop_driver drive 0 stop_source stop model_noise_driver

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

.control
set noaskquit
tran 1p 1.2n 0 $&max_step
let vsup = v(drive)[0]
let half = vsup/2
let points = length(time)
let max_step_ps = vecmax(time[1,points-1] - time[0,points-2])*1e12
set results = $curplot

* slope of each path node from 40 to 60% of the supply
let level_low = 0.4*vsup
let level_high = 0.6*vsup
set nodes = ( start xdut.start_a0 xdut.start_a1 xdut.start_a2 xdut.start_a3 xdut.start_a4 xdut.start_a5 )
set nodes = ( $nodes xdut.start_a6 stop xdut.stop_b0 xdut.stop_b1 xdut.stop_b2 xdut.stop_b3 )
set nodes = ( $nodes xdut.stop_b4 xdut.clock4 )
let slopes = vector(15)*0
let k = 0
foreach node $nodes
  let t_low = -1
  let t_high = -1
  meas tran t_low when v($node)=$&level_low cross=1 td=100p > /dev/null
  meas tran t_high when v($node)=$&level_high cross=1 td=100p > /dev/null
  if t_low lt 0 or t_high lt 0 or t_low eq t_high
    echo "error: $node does not cross 40 and 60% of the supply"
    quit 1
  end
  let slopes[k] = 0.2*vsup/abs(t_high - t_low)
  let k = k + 1
end
if k ne 15
  echo "error: $&k path nodes, 15 expected"
  quit 1
end

* noise of each node at the operating point, 1 kHz to 100 GHz
* Values cross between plots as strings, because each noise run makes its own plot.
let variance = 0
let k = 0
foreach node $nodes
  let rate = slopes[k]
  set rate_value = "$&rate"
  set variance_value = "$&variance"
  noise v($node) vstart dec 5 1k 100g
  let sigma = onoise_total
  let seconds = sigma/$rate_value
  let shown = seconds*1e15
  echo "node $node: $&sigma V rms, $rate_value V/s, $&shown fs"
  let total = $variance_value + seconds^2
  set variance_value = "$&total"
  setplot $results
  let variance = $variance_value
  let k = k + 1
end
let noise_fs = sqrt(variance)*1e15
echo "noise_fs = $&noise_fs"
echo "max_step_ps = $&max_step_ps"
.endc
.end
