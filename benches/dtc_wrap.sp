DTC code change against FREF

* The operating point of the long chain converges quickly by gmin stepping and
* slowly after a failed first Newton try, so that try is skipped.
.options method=trap noopiter
.param period=20.8333n
.param t_long=15.8n t_short=36.7n base=0 top=0

* supply
Vsupply vdd 0 {vdd}

* kit inverters for the FREF driver
.subckt bench_inv vdd vss in out
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt bench_inv2 vdd vss in out
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

* FREF at 48 MHz through a two-inverter driver
Vfref fref_src 0 pulse(0 {vdd} 0.2n 50p 50p {period/2-50p} {period})
Xfref1 vdd 0 fref_src fref_b bench_inv
Xfref2 vdd 0 fref_b fref bench_inv2
Cfref fref 0 2f  $ wire

* Code bits through 2 kohm. The stepped bits go from base to high at t_long
* and back at t_short, sel15 sits at top, sel1 and sel0 stay high. With base
* and top at 0 the code wraps from n = 2, fine 0 to n = 15, fine 63 and back.
* With both high the code is n = 16, fine 63 throughout.
Vstep code_step 0 pwl(0 {base} {t_long} {base} {t_long+50p} {vdd} {t_short} {vdd} {t_short+50p} {base})
Vtop code_top 0 {top}
Vhigh code_high 0 {vdd}
Rsel15 code_top sel15 2k
Rsel14 code_step sel14 2k
Rsel13 code_step sel13 2k
Rsel12 code_step sel12 2k
Rsel11 code_step sel11 2k
Rsel10 code_step sel10 2k
Rsel9 code_step sel9 2k
Rsel8 code_step sel8 2k
Rsel7 code_step sel7 2k
Rsel6 code_step sel6 2k
Rsel5 code_step sel5 2k
Rsel4 code_step sel4 2k
Rsel3 code_step sel3 2k
Rsel2 code_step sel2 2k
Rsel1 code_high sel1 2k
Rsel0 code_high sel0 2k
Rfine5 code_step fine5 2k
Rfine4 code_step fine4 2k
Rfine3 code_step fine3 2k
Rfine2 code_step fine2 2k
Rfine1 code_step fine1 2k
Rfine0 code_step fine0 2k

Xdtc vdd 0 fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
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
let period = 20.8333n
let first_edge = 0.2n
let edges_most = 0
let edges_least = 1e3
set results = $curplot

* Case 0 wraps the code while FREF is low, case 1 holds n = 16, fine 63 for
* four cycles, and case 2 makes the wrap while FREF is high. Case 2 is only
* reported, because the logic never changes the code in that phase.
let case = 0
while case lt 3
  let cycles = 3 + (case eq 1)
  if case eq 1
    alterparam base = $&vsup
    alterparam top = $&vsup
    reset
  end
  if case eq 2
    alterparam base = 0
    alterparam top = 0
    alterparam t_long = 26.3n
    alterparam t_short = 47.1n
    reset
  end
  let stop = first_edge + cycles*period - 0.1n
  tran 8p $&stop 0 8p
  set run = $curplot

  * count fref_dly rising edges in each FREF cycle
  let high = v(fref_dly) gt half
  let last = length(high) - 1
  let rising = (high[1,last] - high[0,last-1]) gt 0
  let moment = time[1,last]
  let counts = vector(cycles)*0
  let cycle = 0
  while cycle lt cycles
    let begin = first_edge + cycle*period - 0.1n
    let finish = begin + period
    let inside = (moment ge begin)*(moment lt finish)
    let edges = floor(mean(rising*inside)*length(rising) + 0.5)
    let counts[cycle] = edges

    * delay from FREF to the first fref_dly edge of the cycle, for the log
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(fref)=$&half rise=1 from=$&begin > /dev/null
    meas tran t_out when v(fref_dly)=$&half rise=1 from=$&begin > /dev/null
    if t_in gt 0 and t_out gt 0 and t_out lt finish
      let delay_ps = (t_out - t_in)*1e12
      echo "case $&case cycle $&cycle: $&edges edges, first after $&delay_ps ps"
    else
      echo "case $&case cycle $&cycle: $&edges edges"
    end
    let cycle = cycle + 1
  end

  * keep the extremes of cases 0 and 1, report case 2
  setplot $results
  let counts = {$run}.counts
  if case lt 2
    if vecmax(counts) gt edges_most
      let edges_most = vecmax(counts)
    end
    if vecmin(counts) lt edges_least
      let edges_least = vecmin(counts)
    end
  else
    echo note: with the change while FREF is high the cycles give $&counts fref_dly edges
  end
  destroy $run
  let case = case + 1
end

echo "edges_per_cycle_max = $&edges_most"
echo "edges_per_cycle_min = $&edges_least"
.endc
.end
