DTC jitter estimate for the loop model

* Each node on the path of the mid code contributes its own noise voltage,
* from .noise at the waiting state over the node's whole band, over its slope
* at the edge. This is a kT/C estimate, and it leaves out the excess noise of
* the switching devices near the trip point.
* The chain's operating point converges slowly after a failed first Newton
* try, so that try is skipped, as in the DTC bench.
.options method=trap noopiter
.param period=20.8333n

* maximum time step, the closed-loop runs' own
.param max_step = 8p
.csparam max_step = {max_step}

* supplies
Vsupply vdd 0 {vdd}
Vdtc vdd_dtc 0 {vdd}

* kit inverters for the FREF driver
.subckt model_noise_inv vdd vss in out
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt model_noise_inv2 vdd vss in out
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

* FREF at 48 MHz through a two-inverter driver
Vfref fref_src 0 dc 0 ac 1 pulse(0 {vdd} 50p 50p 50p {period/2-50p} {period})
Xfref1 vdd 0 fref_src fref_b model_noise_inv
Xfref2 vdd 0 fref_b fref model_noise_inv2
Cfref fref 0 2f  $ wire

* code bits at mid code, 8 cells and fine 32, through 2 kohm
Vsel15 sel15_drive 0 0
Vsel14 sel14_drive 0 0
Vsel13 sel13_drive 0 0
Vsel12 sel12_drive 0 0
Vsel11 sel11_drive 0 0
Vsel10 sel10_drive 0 0
Vsel9 sel9_drive 0 0
Vsel8 sel8_drive 0 0
Vsel7 sel7_drive 0 {vdd}
Vsel6 sel6_drive 0 {vdd}
Vsel5 sel5_drive 0 {vdd}
Vsel4 sel4_drive 0 {vdd}
Vsel3 sel3_drive 0 {vdd}
Vsel2 sel2_drive 0 {vdd}
Vsel1 sel1_drive 0 {vdd}
Vsel0 sel0_drive 0 {vdd}
Vfine5 fine5_drive 0 {vdd}
Vfine4 fine4_drive 0 0
Vfine3 fine3_drive 0 0
Vfine2 fine2_drive 0 0
Vfine1 fine1_drive 0 0
Vfine0 fine0_drive 0 0
Rsel15 sel15_drive sel15 2k
Rsel14 sel14_drive sel14 2k
Rsel13 sel13_drive sel13 2k
Rsel12 sel12_drive sel12 2k
Rsel11 sel11_drive sel11 2k
Rsel10 sel10_drive sel10 2k
Rsel9 sel9_drive sel9 2k
Rsel8 sel8_drive sel8 2k
Rsel7 sel7_drive sel7 2k
Rsel6 sel6_drive sel6 2k
Rsel5 sel5_drive sel5 2k
Rsel4 sel4_drive sel4 2k
Rsel3 sel3_drive sel3 2k
Rsel2 sel2_drive sel2 2k
Rsel1 sel1_drive sel1 2k
Rsel0 sel0_drive sel0 2k
Rfine5 fine5_drive fine5 2k
Rfine4 fine4_drive fine4 2k
Rfine3 fine3_drive fine3 2k
Rfine2 fine2_drive fine2 2k
Rfine1 fine1_drive fine1 2k
Rfine0 fine0_drive fine0 2k

Xdtc vdd_dtc 0 fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 fref_dly dtc

* snapshot on FREF_DLY
* CKVD2 is held low, because only the arming flip-flop's clock input loads
* FREF_DLY and a running CKVD2 would multiply the time points.
Vckvd2 ckvd2_rest 0 0
Rckvd2 ckvd2_rest ckvd2 2k
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Cfref_dly fref_dly 0 5f  $ wire to the snapshot

.control
let vsup = @vsupply[dc]
let half = vsup/2
tran 1p 3.2n 0 $&max_step
let points = length(time)
let max_step_ps = vecmax(time[1,points-1] - time[0,points-2])*1e12
set results = $curplot

* slope of each path node from 40 to 60% of the supply
let level_low = 0.4*vsup
let level_high = 0.6*vsup
set nodes = ( xdtc.fref_b xdtc.fref_i xdtc.foot xdtc.xcell7.merge xdtc.out7 xdtc.xcell6.merge xdtc.out6 )
set nodes = ( $nodes xdtc.xcell5.merge xdtc.out5 xdtc.xcell4.merge xdtc.out4 xdtc.xcell3.merge xdtc.out3 )
set nodes = ( $nodes xdtc.xcell2.merge xdtc.out2 xdtc.xcell1.merge xdtc.out1 xdtc.xcell0.merge xdtc.out0 )
set nodes = ( $nodes xdtc.drive_b xdtc.x xdtc.x_b fref_dly )
let slopes = vector(23)*0
let k = 0
foreach node $nodes
  let t_low = -1
  let t_high = -1
  meas tran t_low when v($node)=$&level_low cross=1 td=50p > /dev/null
  meas tran t_high when v($node)=$&level_high cross=1 td=50p > /dev/null
  if t_low lt 0 or t_high lt 0 or t_low eq t_high
    echo "error: $node does not cross 40 and 60% of the supply"
    quit 1
  end
  let slopes[k] = 0.2*vsup/abs(t_high - t_low)
  let k = k + 1
end
if k ne 23
  echo "error: $&k path nodes, 23 expected"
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
  noise v($node) vfref dec 5 1k 100g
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
let jitter_fs = sqrt(variance)*1e15
echo "jitter_fs = $&jitter_fs"
echo "max_step_ps = $&max_step_ps"
.endc
.end
