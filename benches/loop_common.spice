* Closed-loop runs, shared stimulus and logic

.subckt loop_driver_inv a y vdd vss wn=0.5u wp=1u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends loop_driver_inv

.subckt loop_driver in out vdd vss
Xfirst in mid vdd vss loop_driver_inv wn=0.5u wp=1u
Xsecond mid out vdd vss loop_driver_inv wn=1u wp=2u
.ends loop_driver

* supplies, the analog one measured for power
Vanalog vdd 0 {vdd}
Vdrive vdd_drive 0 {vdd}

* reference, 48 MHz with 40 ps edges (10 to 90%) through a two-inverter driver
* A sine clipped by tanh, rising through mid-rail at fref_delay (ns), gives the
* edges of a pulse source without its corner breakpoints, at each of which
* ngspice would restart at a tenth of the step. The deck moves fref_delay once,
* in the low phase before the acquiring cycle.
Vfref_delay fref_delay 0 {t_fref*1e9}
Bfref fref_source 0 v = {vdd}*0.5*(1 + tanh(180*sin(2*pi*{fref_hz}*(time - v(fref_delay)*1e-9))))
Xfref fref_source fref vdd_drive 0 loop_driver

* reset, released at t_reset
Vreset reset_source 0 pwl(0 0 {t_reset} 0 {t_reset + 50p} {vdd})
Xreset reset_source rst_n vdd_drive 0 loop_driver

* DCO enable through the register block's output resistance
Ven en_source 0 {vdd}
Xen_out en_source en 0 rppd w=1u l=0.5u

* retimer enable, raised at t_ckr_en once CKVD2 runs
Vckr_en ckr_en_source 0 pwl(0 0 {t_ckr_en} 0 {t_ckr_en + 50p} {vdd})
Xckr_en ckr_en_source ckr_en vdd_drive 0 loop_driver

* loop logic, Verilated, with its bridges
Xlogic vdd_drive 0 ckr fref rst_n therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ phv5 phv4 phv3 phv2 phv1 phv0 fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0 lock settled loop_logic
