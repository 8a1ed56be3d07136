DTC code change against FREF

.options method=trap noopiter
.param period=20.8333n
.param t_long=15.8n t_short=36.7n

* supply
Vsupply vdd 0 {vdd}

* kit inverter for drivers and loads
.subckt bench_inv vdd vss in out
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt bench_inv2 vdd vss in out
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=4.76u ps=5.36u
.ends

* FREF at 48 MHz through a two-inverter driver
Vfref fref_src 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
Xfref1 vdd 0 fref_src fref_b bench_inv
Xfref2 vdd 0 fref_b fref bench_inv2
Cfref fref 0 2f  $ wire

* code changes, n = 2 and fine 0, then n = 15 and fine 63 from t_long, then
* back from t_short; each source is the complement of its bit
Vstep code_step 0 pwl(0 {vdd} {t_long} {vdd} {t_long+50p} 0 {t_short} 0 {t_short+50p} {vdd})
Vhigh code_high 0 0
Vlow code_low 0 {vdd}
Xsel15 vdd 0 code_low sel15 bench_inv
Xsel14 vdd 0 code_step sel14 bench_inv
Xsel13 vdd 0 code_step sel13 bench_inv
Xsel12 vdd 0 code_step sel12 bench_inv
Xsel11 vdd 0 code_step sel11 bench_inv
Xsel10 vdd 0 code_step sel10 bench_inv
Xsel9 vdd 0 code_step sel9 bench_inv
Xsel8 vdd 0 code_step sel8 bench_inv
Xsel7 vdd 0 code_step sel7 bench_inv
Xsel6 vdd 0 code_step sel6 bench_inv
Xsel5 vdd 0 code_step sel5 bench_inv
Xsel4 vdd 0 code_step sel4 bench_inv
Xsel3 vdd 0 code_step sel3 bench_inv
Xsel2 vdd 0 code_step sel2 bench_inv
Xsel1 vdd 0 code_high sel1 bench_inv
Xsel0 vdd 0 code_high sel0 bench_inv
Xfine5 vdd 0 code_step fine5 bench_inv
Xfine4 vdd 0 code_step fine4 bench_inv
Xfine3 vdd 0 code_step fine3 bench_inv
Xfine2 vdd 0 code_step fine2 bench_inv
Xfine1 vdd 0 code_step fine1 bench_inv
Xfine0 vdd 0 code_step fine0 bench_inv

Xdtc vdd 0 fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 fref_dly dtc

* replica of the snapshot's arming flip-flop and START path inputs
Xarm vdd 0 fref_dly arm_clk bench_inv2
Xstart vdd 0 fref_dly start_clk bench_inv2
Carm arm_clk 0 2f  $ wire
Cstart start_clk 0 2f  $ wire
Cfref_dly fref_dly 0 5f  $ wire to the snapshot

.control
let vsup = @vsupply[dc]
let half = vsup/2
let period = 20.8333n
let first_edge = 0.2n
let failed = 0

* case 0 changes the code while FREF is low, case 1 while it is high
let case = 0
while case < 2
  if case = 1
    alterparam t_long = 26.3n
    alterparam t_short = 47.1n
    reset
  end
  tran 4p 63n 0 4p

  * count fref_dly rising edges in each FREF cycle
  let high = v(fref_dly) gt half
  let last = length(high) - 1
  let rising = (high[1,last] - high[0,last-1]) gt 0
  let moment = time[1,last]
  let worst = 0
  let cycle = 0
  while cycle < 3
    let begin = first_edge + cycle*period - 0.1n
    let finish = begin + period
    let inside = (moment ge begin) * (moment lt finish)
    let edges = mean(rising*inside)*length(rising)
    let worst = max(worst, edges)

    * delay from FREF to the first fref_dly edge of the cycle
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(fref)=$&half rise=1 from=$&begin > /dev/null
    meas tran t_out when v(fref_dly)=$&half rise=1 from=$&begin > /dev/null
    if t_in < 0 or t_out < 0 or t_out > finish
      echo "error: no fref_dly edge in cycle $&cycle of case $&case"
      let failed = 1
    else
      let delay_ps = (t_out - t_in)*1e12
      echo "case $&case cycle $&cycle edges $&edges delay_ps $&delay_ps"
    end
    let cycle = cycle + 1
  end
  if case = 0
    let edges_low = worst
  else
    let edges_high = worst
  end
  let case = case + 1
end

if failed = 0
  echo "edges_per_cycle_max = $&edges_low"
  echo "edges_per_cycle_max_high = $&edges_high"
end
.endc
.end
