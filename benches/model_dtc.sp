DTC cell and fine tables for the loop model

* The codes step while FREF is low, one code a cycle, as the loop logic
* writes them. FREF runs at 125 MHz instead of 48 MHz to keep the run short.
* The whole chain clears at once on the falling FREF, so the longer low time
* of the real reference does not change the next edge.
* The chain's operating point converges slowly after a failed first Newton
* try, so that try is skipped, as in the DTC bench.
.options method=trap noopiter
.param period = 8n
.param code_edge = 50p
.csparam period = {period}

* maximum time step, the closed-loop runs' own
.param max_step = 8p
.csparam max_step = {max_step}

* supplies, the DTC on its own for the supply steps
Vsupply vdd 0 {vdd}
Vdtc vdd_dtc 0 pwl(0 {vdd} {24.75*period} {vdd} {24.75*period + code_edge} {vdd + 10m}
+ {25.75*period} {vdd + 10m} {25.75*period + code_edge} {vdd - 10m})

* kit inverters for the FREF driver, as in the DTC bench
.subckt model_dtc_inv vdd vss in out
XMn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends

.subckt model_dtc_inv2 vdd vss in out
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
.ends

* FREF through a two-inverter driver
Vfref fref_src 0 pulse(0 {vdd} 50p 50p 50p {period/2 - 50p} {period})
Xfref1 vdd 0 fref_src fref_b model_dtc_inv
Xfref2 vdd 0 fref_b fref model_dtc_inv2
Cfref fref 0 2f  $ wire

* code sequence, one code a cycle (cycle 0 is a warm-up from the operating point)
* cycles 1 to 16: 1 to 16 cells at fine 0
* cycles 17 to 22: 8 cells, fine bit 0 to 5 alone
* cycle 23: 8 cells, fine 63; cycle 24: 8 cells, fine 0 again
* cycles 25 and 26: 8 cells, fine 32, DTC supply 10 mV above and below
* A code changes at 0.75 of the cycle before its own, while FREF is low.
.param t1 = {0.75*period}
.param t2 = {1.75*period}
.param t3 = {2.75*period}
.param t4 = {3.75*period}
.param t5 = {4.75*period}
.param t6 = {5.75*period}
.param t7 = {6.75*period}
.param t8 = {7.75*period}
.param t9 = {8.75*period}
.param t10 = {9.75*period}
.param t11 = {10.75*period}
.param t12 = {11.75*period}
.param t13 = {12.75*period}
.param t14 = {13.75*period}
.param t15 = {14.75*period}
.param t16 = {15.75*period}
.param t17 = {16.75*period}
.param t18 = {17.75*period}
.param t19 = {18.75*period}
.param t20 = {19.75*period}
.param t21 = {20.75*period}
.param t22 = {21.75*period}
.param t23 = {22.75*period}
.param t24 = {23.75*period}
.param t25 = {24.75*period}

* thermometer bits, high from the cycle in which the cell joins the path
Vsel0 sel0_drive 0 {vdd}
Vsel1 sel1_drive 0 pwl(0 0 {t2} 0 {t2 + code_edge} {vdd})
Vsel2 sel2_drive 0 pwl(0 0 {t3} 0 {t3 + code_edge} {vdd})
Vsel3 sel3_drive 0 pwl(0 0 {t4} 0 {t4 + code_edge} {vdd})
Vsel4 sel4_drive 0 pwl(0 0 {t5} 0 {t5 + code_edge} {vdd})
Vsel5 sel5_drive 0 pwl(0 0 {t6} 0 {t6 + code_edge} {vdd})
Vsel6 sel6_drive 0 pwl(0 0 {t7} 0 {t7 + code_edge} {vdd})
Vsel7 sel7_drive 0 pwl(0 0 {t8} 0 {t8 + code_edge} {vdd})
Vsel8 sel8_drive 0 pwl(0 0 {t9} 0 {t9 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel9 sel9_drive 0 pwl(0 0 {t10} 0 {t10 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel10 sel10_drive 0 pwl(0 0 {t11} 0 {t11 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel11 sel11_drive 0 pwl(0 0 {t12} 0 {t12 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel12 sel12_drive 0 pwl(0 0 {t13} 0 {t13 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel13 sel13_drive 0 pwl(0 0 {t14} 0 {t14 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel14 sel14_drive 0 pwl(0 0 {t15} 0 {t15 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)
Vsel15 sel15_drive 0 pwl(0 0 {t16} 0 {t16 + code_edge} {vdd} {t17} {vdd} {t17 + code_edge} 0)

* fine bits, each alone in its own cycle, all in cycle 23, bit 5 again in 25 and 26
Vfine0 fine0_drive 0 pwl(0 0 {t17} 0 {t17 + code_edge} {vdd} {t18} {vdd} {t18 + code_edge} 0
+ {t23} 0 {t23 + code_edge} {vdd} {t24} {vdd} {t24 + code_edge} 0)
Vfine1 fine1_drive 0 pwl(0 0 {t18} 0 {t18 + code_edge} {vdd} {t19} {vdd} {t19 + code_edge} 0
+ {t23} 0 {t23 + code_edge} {vdd} {t24} {vdd} {t24 + code_edge} 0)
Vfine2 fine2_drive 0 pwl(0 0 {t19} 0 {t19 + code_edge} {vdd} {t20} {vdd} {t20 + code_edge} 0
+ {t23} 0 {t23 + code_edge} {vdd} {t24} {vdd} {t24 + code_edge} 0)
Vfine3 fine3_drive 0 pwl(0 0 {t20} 0 {t20 + code_edge} {vdd} {t21} {vdd} {t21 + code_edge} 0
+ {t23} 0 {t23 + code_edge} {vdd} {t24} {vdd} {t24 + code_edge} 0)
Vfine4 fine4_drive 0 pwl(0 0 {t21} 0 {t21 + code_edge} {vdd} {t22} {vdd} {t22 + code_edge} 0
+ {t23} 0 {t23 + code_edge} {vdd} {t24} {vdd} {t24 + code_edge} 0)
Vfine5 fine5_drive 0 pwl(0 0 {t22} 0 {t22 + code_edge} {vdd} {t24} {vdd} {t24 + code_edge} 0
+ {t25} 0 {t25 + code_edge} {vdd})

* code bits through the control block's 2 kohm output resistance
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

* snapshot on FREF_DLY, CKVD2 held low as in the DTC bench
Vckvd2 ckvd2_rest 0 0
Rckvd2 ckvd2_rest ckvd2 2k
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Cfref_dly fref_dly 0 5f  $ wire to the snapshot

.control
let vsup = @vsupply[dc]
let half = vsup/2
let cycles = 27
let stop = cycles*period - 0.25*period
tran 1p $&stop 0 $&max_step

* check the edge count, one FREF_DLY rise a cycle
let high = v(fref_dly) gt half
let last = length(high) - 1
let rises = floor(mean((high[1,last] - high[0,last-1]) gt 0)*last + 0.5)
let max_step_ps = vecmax(time[1,last] - time[0,last-1])*1e12
if rises ne cycles
  echo "error: $&rises FREF_DLY rises in $&cycles cycles"
  quit 1
end

* time every rising edge against its FREF edge
let delay = vector(cycles)*0
let k = 1
while k lt cycles
  let edge = k + 1
  let t_in = -1
  let t_out = -1
  meas tran t_in when v(fref)=$&half rise=$&edge > /dev/null
  meas tran t_out when v(fref_dly)=$&half rise=$&edge > /dev/null
  if t_in lt 0 or t_out lt 0 or t_out lt t_in or t_out gt t_in + period/2
    echo "error: the edge of cycle $&k was not found in its own cycle"
    quit 1
  end
  let delay[k] = (t_out - t_in)*1e12
  let k = k + 1
end

* print the delays
let n = 1
while n le 16
  let value = delay[n]
  echo "delay_ps_n$&n = $&value"
  let n = n + 1
end
let bit = 0
while bit lt 6
  let value = delay[17 + bit]
  let f = 2^bit
  echo "delay_ps_n8_f$&f = $&value"
  let bit = bit + 1
end
let value = delay[23]
echo "delay_ps_n8_f63 = $&value"
let value = delay[24]
echo "delay_ps_n8_again = $&value"
let value = delay[25]
echo "delay_ps_n8_f32_up = $&value"
let value = delay[26]
echo "delay_ps_n8_f32_down = $&value"
echo "max_step_ps = $&max_step_ps"
.endc
.end
