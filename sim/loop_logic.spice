* Loop logic, co-simulated

* The logic is the Verilated loop_cosim library (sim/build_cosim.sh), linked
* into the run folder as loop_cosim.so. It reads loop_presets.txt from the run
* folder at start and writes loop_trace.txt there, one line a CKR cycle.
.subckt loop_logic vdd vss ckr fref rst_n
+ tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0 phv5 phv4 phv3 phv2 phv1 phv0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8
+ dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0 lock settled

* input loads
Xckr_tree ckr vss cap_cmim w=5.75u l=5.75u
Xfref_load fref vss cap_cmim w=2.5u l=2.5u
Xreset_load rst_n vss cap_cmim w=1.4u l=1.4u
Xq7_load tdc_q7 vss cap_cmim w=1.4u l=1.4u
Xq6_load tdc_q6 vss cap_cmim w=1.4u l=1.4u
Xq5_load tdc_q5 vss cap_cmim w=1.4u l=1.4u
Xq4_load tdc_q4 vss cap_cmim w=1.4u l=1.4u
Xq3_load tdc_q3 vss cap_cmim w=1.4u l=1.4u
Xq2_load tdc_q2 vss cap_cmim w=1.4u l=1.4u
Xq1_load tdc_q1 vss cap_cmim w=1.4u l=1.4u
Xq0_load tdc_q0 vss cap_cmim w=1.4u l=1.4u
Xp5_load phv5 vss cap_cmim w=1.4u l=1.4u
Xp4_load phv4 vss cap_cmim w=1.4u l=1.4u
Xp3_load phv3 vss cap_cmim w=1.4u l=1.4u
Xp2_load phv2 vss cap_cmim w=1.4u l=1.4u
Xp1_load phv1 vss cap_cmim w=1.4u l=1.4u
Xp0_load phv0 vss cap_cmim w=1.4u l=1.4u
Xlock_load lock vss cap_cmim w=1.4u l=1.4u
Xsettled_load settled vss cap_cmim w=1.4u l=1.4u

* sense the inputs at vdd/2
* The odd 1.37 ps delay keeps event times off the 4 ps time grid. An event
* that lands within rounding of a time point collapses the time step.
Asense [ckr fref rst_n tdc_q7 tdc_q6 tdc_q5 tdc_q4 tdc_q3 tdc_q2 tdc_q1 tdc_q0
+ phv5 phv4 phv3 phv2 phv1 phv0]
+ [d_ckr d_fref d_rst_n d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0] logic_sense
.model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

* logic, one input and one output vector in the order of loop_cosim
Alogic [d_ckr d_fref d_rst_n d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_p5 d_p4 d_p3 d_p2 d_p1 d_p0]
+ [d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0 d_fp6 d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0
+ d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_lock d_settled] loop_logic_model
.model loop_logic_model d_cosim simulation="./loop_cosim.so" delay=100p

* drive the outputs with 30 ps edges through the output resistance
Adrive [d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0 d_fp6 d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0
+ d_s15 d_s14 d_s13 d_s12 d_s11 d_s10 d_s9 d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0
+ d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_lock d_settled]
+ [o_fi6 o_fi5 o_fi4 o_fi3 o_fi2 o_fi1 o_fi0 o_fp6 o_fp5 o_fp4 o_fp3 o_fp2 o_fp1 o_fp0
+ o_s15 o_s14 o_s13 o_s12 o_s11 o_s10 o_s9 o_s8 o_s7 o_s6 o_s5 o_s4 o_s3 o_s2 o_s1 o_s0
+ o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_lock o_settled] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=37.5p t_fall=37.5p
Xr_fi6 o_fi6 fine_i6 vss rppd w=1u l=0.5u
Xr_fi5 o_fi5 fine_i5 vss rppd w=1u l=0.5u
Xr_fi4 o_fi4 fine_i4 vss rppd w=1u l=0.5u
Xr_fi3 o_fi3 fine_i3 vss rppd w=1u l=0.5u
Xr_fi2 o_fi2 fine_i2 vss rppd w=1u l=0.5u
Xr_fi1 o_fi1 fine_i1 vss rppd w=1u l=0.5u
Xr_fi0 o_fi0 fine_i0 vss rppd w=1u l=0.5u
Xr_fp6 o_fp6 fine_p6 vss rppd w=1u l=0.5u
Xr_fp5 o_fp5 fine_p5 vss rppd w=1u l=0.5u
Xr_fp4 o_fp4 fine_p4 vss rppd w=1u l=0.5u
Xr_fp3 o_fp3 fine_p3 vss rppd w=1u l=0.5u
Xr_fp2 o_fp2 fine_p2 vss rppd w=1u l=0.5u
Xr_fp1 o_fp1 fine_p1 vss rppd w=1u l=0.5u
Xr_fp0 o_fp0 fine_p0 vss rppd w=1u l=0.5u
Xr_s15 o_s15 dtc_sel15 vss rppd w=1u l=0.5u
Xr_s14 o_s14 dtc_sel14 vss rppd w=1u l=0.5u
Xr_s13 o_s13 dtc_sel13 vss rppd w=1u l=0.5u
Xr_s12 o_s12 dtc_sel12 vss rppd w=1u l=0.5u
Xr_s11 o_s11 dtc_sel11 vss rppd w=1u l=0.5u
Xr_s10 o_s10 dtc_sel10 vss rppd w=1u l=0.5u
Xr_s9 o_s9 dtc_sel9 vss rppd w=1u l=0.5u
Xr_s8 o_s8 dtc_sel8 vss rppd w=1u l=0.5u
Xr_s7 o_s7 dtc_sel7 vss rppd w=1u l=0.5u
Xr_s6 o_s6 dtc_sel6 vss rppd w=1u l=0.5u
Xr_s5 o_s5 dtc_sel5 vss rppd w=1u l=0.5u
Xr_s4 o_s4 dtc_sel4 vss rppd w=1u l=0.5u
Xr_s3 o_s3 dtc_sel3 vss rppd w=1u l=0.5u
Xr_s2 o_s2 dtc_sel2 vss rppd w=1u l=0.5u
Xr_s1 o_s1 dtc_sel1 vss rppd w=1u l=0.5u
Xr_s0 o_s0 dtc_sel0 vss rppd w=1u l=0.5u
Xr_f5 o_f5 dtc_fine5 vss rppd w=1u l=0.5u
Xr_f4 o_f4 dtc_fine4 vss rppd w=1u l=0.5u
Xr_f3 o_f3 dtc_fine3 vss rppd w=1u l=0.5u
Xr_f2 o_f2 dtc_fine2 vss rppd w=1u l=0.5u
Xr_f1 o_f1 dtc_fine1 vss rppd w=1u l=0.5u
Xr_f0 o_f0 dtc_fine0 vss rppd w=1u l=0.5u
Xr_lock o_lock lock vss rppd w=1u l=0.5u
Xr_settled o_settled settled vss rppd w=1u l=0.5u
.ends loop_logic
