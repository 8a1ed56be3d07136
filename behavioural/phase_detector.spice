* Phase detector stand-ins

* DTC
* FREF starts a constant-current ramp on a kit capacitor, and a comparator
* fires when the ramp reaches vdd/2. The Verilog-A core (dtc_va) sets the
* current from the codes so that delay = t_offset + n*t_cell + fine*t_lsb,
* n being the number of ones in sel.
.subckt dtc_standin vdd vss fref
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 fref_dly
+ t_offset_ps=40 t_cell_ps=60 t_lsb_ps=1.7
.param ramp_cap = {cap_carea*100 + 1.6e-15}
.param t_path_ps = 2.6

* input gate loads
Xload_fref fref vss cap_cmim w=1.5u l=1.5u
Xload_s15 sel15 vss cap_cmim w=1.2u l=1.2u
Xload_s14 sel14 vss cap_cmim w=1.2u l=1.2u
Xload_s13 sel13 vss cap_cmim w=1.2u l=1.2u
Xload_s12 sel12 vss cap_cmim w=1.2u l=1.2u
Xload_s11 sel11 vss cap_cmim w=1.2u l=1.2u
Xload_s10 sel10 vss cap_cmim w=1.2u l=1.2u
Xload_s9 sel9 vss cap_cmim w=1.2u l=1.2u
Xload_s8 sel8 vss cap_cmim w=1.2u l=1.2u
Xload_s7 sel7 vss cap_cmim w=1.2u l=1.2u
Xload_s6 sel6 vss cap_cmim w=1.2u l=1.2u
Xload_s5 sel5 vss cap_cmim w=1.2u l=1.2u
Xload_s4 sel4 vss cap_cmim w=1.2u l=1.2u
Xload_s3 sel3 vss cap_cmim w=1.2u l=1.2u
Xload_s2 sel2 vss cap_cmim w=1.2u l=1.2u
Xload_s1 sel1 vss cap_cmim w=1.2u l=1.2u
Xload_s0 sel0 vss cap_cmim w=1.2u l=1.2u
Xload_f5 fine5 vss cap_cmim w=1.2u l=1.2u
Xload_f4 fine4 vss cap_cmim w=1.2u l=1.2u
Xload_f3 fine3 vss cap_cmim w=1.2u l=1.2u
Xload_f2 fine2 vss cap_cmim w=1.2u l=1.2u
Xload_f1 fine1 vss cap_cmim w=1.2u l=1.2u
Xload_f0 fine0 vss cap_cmim w=1.2u l=1.2u

* ramp, comparator and output stage
* The capacitance follows cap_carea, so the delay holds at every capacitor corner.
Ncore fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 ramp fired dtc_core
.model dtc_core dtc_va vdd={vdd} t_offset={(t_offset_ps - t_path_ps)*1e-12}
+ t_cell={t_cell_ps*1e-12} t_lsb={t_lsb_ps*1e-12} c_ramp={ramp_cap}
Xramp ramp vss cap_cmim w=10u l=10u
Xout fired fref_dly vss rppd w=1u l=0.5u
.ends dtc_standin


* Snapshot
* Arms t_arm after FREF_DLY rises and passes the next rising edge of CKVD2
* once, as a pulse that ends when CKVD2 falls. START follows FREF_DLY through
* the same delay as the passed edge.
.subckt snapshot_standin vdd vss fref_dly ckvd2 ckvd2_s start
+ t_arm_ps=5 t_snap_ps=40 edge_ps=30
.param snapshot_core = {max(t_snap_ps - 3 - 0.5*edge_ps/0.8, 1)}

* input gate loads
Xload_fref fref_dly vss cap_cmim w=1.5u l=1.5u
Xload_ck ckvd2 vss cap_cmim w=1.5u l=1.5u

* sense the inputs
* The odd 1.37 ps sense delay keeps event times off the 4 ps time grid. An
* event that lands within rounding of a time point collapses the time step.
Asense [fref_dly ckvd2] [armed_clock clock] snapshot_sense
.model snapshot_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

* arm on FREF_DLY, disarm once an edge has passed
Ahigh high snapshot_high
.model snapshot_high d_pullup load=1f
Aarm high armed_clock NULL taken armed NULL snapshot_arm
.model snapshot_arm d_dff clk_delay={max(t_arm_ps - 1.37, 1)*1e-12}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f
Atake armed clock NULL NULL taken NULL snapshot_take
.model snapshot_take d_dff clk_delay={snapshot_core*1e-12}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

* pass the edge
Apass [taken clock] passed snapshot_pass
.model snapshot_pass d_and rise_delay=1p fall_delay=1p input_load=1f

* replica path for START
Areplica armed_clock replica snapshot_replica
.model snapshot_replica d_buffer rise_delay={(snapshot_core + 2)*1e-12} fall_delay=1p input_load=1f

* output drivers
Adrive [passed replica] [ckvd2_s_src start_src] snapshot_drive
.model snapshot_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={edge_ps/0.8*1e-12} t_fall={edge_ps/0.8*1e-12}
Xout_s ckvd2_s_src ckvd2_s vss rppd w=1u l=0.5u
Xout_start start_src start vss rppd w=1u l=0.5u
.ends snapshot_standin


* TDC
* therm<k> is 1 when STOP comes later than START by more than t_zero + k*t_step.
* The word is held until the next STOP.
.subckt tdc_standin vdd vss start stop therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ t_step_ps=9 t_zero_ps=0 edge_ps=30

* input gate loads
Xload_start start vss cap_cmim w=1.5u l=1.5u
Xload_stop stop vss cap_cmim w=1.5u l=1.5u

* sense the inputs
Asense [start stop] [start_d stop_d] tdc_sense
.model tdc_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

* delay line on START
Atap0 start_d tap0 tdc_first
Atap1 tap0 tap1 tdc_step
Atap2 tap1 tap2 tdc_step
Atap3 tap2 tap3 tdc_step
Atap4 tap3 tap4 tdc_step
Atap5 tap4 tap5 tdc_step
Atap6 tap5 tap6 tdc_step
Atap7 tap6 tap7 tdc_step
.model tdc_first d_buffer rise_delay={(t_zero_ps + 2)*1e-12} fall_delay=1p input_load=1f
.model tdc_step d_buffer rise_delay={t_step_ps*1e-12} fall_delay=1p input_load=1f

* sample the taps on STOP
* STOP takes the 2 ps that the first tap adds to START, since XSPICE delays
* must be at least 1 ps.
Astop stop_d stop_late tdc_match
.model tdc_match d_buffer rise_delay=2p fall_delay=2p input_load=1f
Asample7 tap7 stop_late NULL NULL bit7 NULL tdc_sample
Asample6 tap6 stop_late NULL NULL bit6 NULL tdc_sample
Asample5 tap5 stop_late NULL NULL bit5 NULL tdc_sample
Asample4 tap4 stop_late NULL NULL bit4 NULL tdc_sample
Asample3 tap3 stop_late NULL NULL bit3 NULL tdc_sample
Asample2 tap2 stop_late NULL NULL bit2 NULL tdc_sample
Asample1 tap1 stop_late NULL NULL bit1 NULL tdc_sample
Asample0 tap0 stop_late NULL NULL bit0 NULL tdc_sample
.model tdc_sample d_dff clk_delay=20p
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

* output drivers
Adrive [bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+ [therm7_src therm6_src therm5_src therm4_src therm3_src therm2_src therm1_src therm0_src] tdc_drive
.model tdc_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={edge_ps/0.8*1e-12} t_fall={edge_ps/0.8*1e-12}
Xout7 therm7_src therm7 vss rppd w=1u l=0.5u
Xout6 therm6_src therm6 vss rppd w=1u l=0.5u
Xout5 therm5_src therm5 vss rppd w=1u l=0.5u
Xout4 therm4_src therm4 vss rppd w=1u l=0.5u
Xout3 therm3_src therm3 vss rppd w=1u l=0.5u
Xout2 therm2_src therm2 vss rppd w=1u l=0.5u
Xout1 therm1_src therm1 vss rppd w=1u l=0.5u
Xout0 therm0_src therm0 vss rppd w=1u l=0.5u
.ends tdc_standin


* Retimer
* Same timing as the transistor retimer: PHV is taken when ckvd2_s falls,
* TDC_Q on the CKVD2 fall one and a half periods after the snapped edge, and
* CKR is high from the second to the seventh CKVD2 rise after it.
.subckt retimer_standin vdd vss en ckvd2 ckvd2_s
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ phv5 phv4 phv3 phv2 phv1 phv0
+ t_clock_ps=30 edge_ps=35

* input gate loads
Xload_ck ckvd2 vss cap_cmim w=2.5u l=2.5u
Xload_s ckvd2_s vss cap_cmim w=2u l=2u
Xload_en en vss cap_cmim w=1u l=1u

* sense the inputs
Asense [en ckvd2 ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ cnt5 cnt4 cnt3 cnt2 cnt1 cnt0]
+ [en_d clock snap t7 t6 t5 t4 t3 t2 t1 t0 c5 c4 c3 c2 c1 c0] retimer_sense
.model retimer_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

* enable synchroniser
Aen_meta en_d clock NULL NULL en_meta NULL retimer_flop
Aen_sync en_meta clock NULL NULL en_sync NULL retimer_flop

* toggle on each snapped edge, carried into the CKVD2 domain
Ahigh high retimer_high
.model retimer_high d_pullup load=1f
Atoggle high snap NULL NULL toggle NULL retimer_toggle
.model retimer_toggle d_tff clk_delay=20p
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ t_load=1f clk_load=1f set_load=1f reset_load=1f
Aseen toggle clock NULL NULL seen NULL retimer_flop
Aseen_d seen clock NULL NULL seen_d NULL retimer_flop
Atoken [seen seen_d] token retimer_xor
.model retimer_xor d_xor rise_delay=1p fall_delay=1p input_load=1f

* CKR pulse, gated by the synchronised enable
Astart [token en_sync] start retimer_and
.model retimer_and d_and rise_delay=1p fall_delay=1p input_load=1f
Apipe2 start clock NULL NULL pipe2 NULL retimer_flop
Apipe3 pipe2 clock NULL NULL pipe3 NULL retimer_flop
Apipe4 pipe3 clock NULL NULL pipe4 NULL retimer_flop
Apipe5 pipe4 clock NULL NULL pipe5 NULL retimer_flop
Ahold [start pipe2 pipe3 pipe4 pipe5] ckr_d retimer_or
.model retimer_or d_or rise_delay=1p fall_delay=1p input_load=1f
Ackr ckr_d clock NULL NULL ckr_q NULL retimer_flop
.model retimer_flop d_dff clk_delay={max(t_clock_ps - 1.37 - 0.5*edge_ps/0.8 - 2, 1)*1e-12}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

* PHV on the fall of ckvd2_s
Aphv5 c5 ~snap NULL NULL p5 NULL retimer_capture
Aphv4 c4 ~snap NULL NULL p4 NULL retimer_capture
Aphv3 c3 ~snap NULL NULL p3 NULL retimer_capture
Aphv2 c2 ~snap NULL NULL p2 NULL retimer_capture
Aphv1 c1 ~snap NULL NULL p1 NULL retimer_capture
Aphv0 c0 ~snap NULL NULL p0 NULL retimer_capture

* TDC_Q on the CKVD2 fall while the token is high
Acapture [token ~clock] capture retimer_and
Aq7 t7 capture NULL NULL q7 NULL retimer_capture
Aq6 t6 capture NULL NULL q6 NULL retimer_capture
Aq5 t5 capture NULL NULL q5 NULL retimer_capture
Aq4 t4 capture NULL NULL q4 NULL retimer_capture
Aq3 t3 capture NULL NULL q3 NULL retimer_capture
Aq2 t2 capture NULL NULL q2 NULL retimer_capture
Aq1 t1 capture NULL NULL q1 NULL retimer_capture
Aq0 t0 capture NULL NULL q0 NULL retimer_capture
.model retimer_capture d_dff clk_delay=30p
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f

* output drivers
Adrive [ckr_q q7 q6 q5 q4 q3 q2 q1 q0 p5 p4 p3 p2 p1 p0]
+ [ckr_src tdc_q7_src tdc_q6_src tdc_q5_src tdc_q4_src tdc_q3_src tdc_q2_src tdc_q1_src tdc_q0_src
+ phv5_src phv4_src phv3_src phv2_src phv1_src phv0_src] retimer_drive
.model retimer_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={edge_ps/0.8*1e-12} t_fall={edge_ps/0.8*1e-12}
Xout_ckr ckr_src ckr vss rppd w=1u l=0.5u
Xout_q7 tdc_q7_src tdc_q7 vss rppd w=1u l=0.5u
Xout_q6 tdc_q6_src tdc_q6 vss rppd w=1u l=0.5u
Xout_q5 tdc_q5_src tdc_q5 vss rppd w=1u l=0.5u
Xout_q4 tdc_q4_src tdc_q4 vss rppd w=1u l=0.5u
Xout_q3 tdc_q3_src tdc_q3 vss rppd w=1u l=0.5u
Xout_q2 tdc_q2_src tdc_q2 vss rppd w=1u l=0.5u
Xout_q1 tdc_q1_src tdc_q1 vss rppd w=1u l=0.5u
Xout_q0 tdc_q0_src tdc_q0 vss rppd w=1u l=0.5u
Xout_p5 phv5_src phv5 vss rppd w=1u l=0.5u
Xout_p4 phv4_src phv4 vss rppd w=1u l=0.5u
Xout_p3 phv3_src phv3 vss rppd w=1u l=0.5u
Xout_p2 phv2_src phv2 vss rppd w=1u l=0.5u
Xout_p1 phv1_src phv1 vss rppd w=1u l=0.5u
Xout_p0 phv0_src phv0 vss rppd w=1u l=0.5u
.ends retimer_standin
