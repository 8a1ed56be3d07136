* Snapshot of one CKVD2 edge

* D flip-flop with D tied high and an active-low asynchronous reset. Its
* slave node is the output: it falls on the clock edge one gate sooner than q.
.subckt snapshot_arm vdd vss clock reset_b slave
Xclock_bn clock_b clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xclock_bp clock_b clock vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xclock_dn clock_d clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xclock_dp clock_d clock_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xreset_n reset reset_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xreset_p reset reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* master, open while the clock is low
Xm_pass_n master clock_b vdd vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xm_pass_p master clock_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xm_nand_n1 master_b master m_mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xm_nand_n2 m_mid reset_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xm_nand_p1 master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xm_nand_p2 master_b reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xm_keep_p1 m_kp master_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xm_keep_p2 master clock_b m_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xm_keep_n2 master clock_d m_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xm_keep_n1 m_kn master_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, open while the clock is high
Xs_pass_n slave clock_d master_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xs_pass_p slave clock_b master_b vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xs_nor_n1 q slave vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_nor_n2 q reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_nor_p1 s_mid reset vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xs_nor_p2 q slave s_mid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xs_keep_p1 s_kp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_keep_p2 slave clock_d s_kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xs_keep_n2 slave clock_b s_kn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xs_keep_n1 s_kn q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Pull the slave node high directly on reset. Through the keeper alone a
* short reset pulse while the clock is low leaves the slave armed.
Xs_reset slave reset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire
Cw_clock_b clock_b vss 0.5f
Cw_clock_d clock_d vss 0.5f
Cw_master master vss 0.3f
Cw_master_b master_b vss 0.3f
Cw_slave slave vss 0.3f
Cw_q q vss 0.5f
.ends snapshot_arm

* latch, open while open_n is high; the buffer in front sharpens the slow
* flip-flop edge so that the latch shuts on a clean level
.subckt snapshot_latch vdd vss arm_n open_n open_p enable
Xbuf_n armed arm_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xbuf_p armed arm_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xpass_n latched open_n armed vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xpass_p latched open_p armed vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xinv1_n latched_b latched vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xinv1_p latched_b latched vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xinv2_n enable latched_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xinv2_p enable latched_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* keeper, on while the latch is shut and strong, so that a level caught half
* way as the latch shuts is resolved quickly
Xkeep_p1 kp latched_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xkeep_p2 latched open_n kp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xkeep_n2 latched open_p kn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xkeep_n1 kn latched_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u


* wire
Cw_armed armed vss 0.3f
Cw_latched latched vss 0.3f
Cw_latched_b latched_b vss 0.3f
.ends snapshot_latch

* pass gate NAND and output driver
.subckt snapshot_gate vdd vss enable clock gate out
* the clock input sits next to the output, since it arrives last when the edge is snapped
Xnand_n1 gate clock nand_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xnand_n2 nand_mid enable vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xnand_p1 gate clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xnand_p2 gate enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u

* output driver, sized for the TDC input and the retimer
Xout_n out gate vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Xout_p out gate vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* wire
Cw_enable enable vss 0.5f
Cw_gate gate vss 1f
.ends snapshot_gate

.subckt snapshot vdd vss fref_dly ckvd2 ckvd2_s start

* CKVD2 buffer
Xck_n1 ck_n ckvd2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xck_p1 ck_n ckvd2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xck_n2 ck_p ck_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xck_p2 ck_p ck_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* The NAND sees CKVD2 four inverters after the latch shuts, so an enable
* that gets through the latch reaches the NAND well before the clock does
* and the snapped edge follows CKVD2 right down to the missed-edge region.
* The margin also covers the extra delay of an enable caught half way as the
* latch shuts.
Xck_n3 ck_d1 ck_p vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xck_p3 ck_d1 ck_p vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xck_n4 ck_d2 ck_d1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xck_p4 ck_d2 ck_d1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xck_n5 ck_d3 ck_d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xck_p5 ck_d3 ck_d2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xck_n6 ck_d ck_d3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xck_p6 ck_d ck_d3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* snapped path: arm on FREF_DLY, latch while CKVD2 is low, pass one CKVD2 pulse
Xarm vdd vss fref_dly reset_b armed_n snapshot_arm
Xlatch vdd vss armed_n ck_n ck_p enable snapshot_latch
Xgate vdd vss enable ck_d gate ckvd2_s snapshot_gate

* START path, a copy of the snapped path with its latch held open and its
* NAND clock input held high, so that START follows FREF_DLY exactly as a
* late enable would carry CKVD2_S. The copy enable also passes through a
* copy of the four inverters by which the NAND clock lags the latch, so
* that an edge caught just as the latch shuts gives a skew near zero.
Xarm_copy vdd vss fref_dly reset_b armed_copy_n snapshot_arm
Xlatch_copy vdd vss armed_copy_n vdd vss enable_copy snapshot_latch
Xlag1_n lag1 enable_copy vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xlag1_p lag1 enable_copy vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xlag2_n lag2 lag1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xlag2_p lag2 lag1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xlag3_n lag3 lag2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xlag3_p lag3 lag2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xlag4_n enable_late lag3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xlag4_p enable_late lag3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
Xgate_copy vdd vss enable_late vdd gate_copy start snapshot_gate

* copy of the lag inverter input on the snapped enable
Xlag_dummy_n lag_dummy enable vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xlag_dummy_p lag_dummy enable vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* copy of the reset detector input on the copy enable
Xdetect_dummy_n detect_dummy enable_copy vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xdetect_dummy_p detect_dummy enable_copy vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* Reset both flip-flops with a low pulse that starts as soon as the latch
* has shut on an armed enable, the moment the edge is sure to pass, and
* lasts about three inverter delays. A kit-style flip-flop needs the pulse
* to be that long to clear its slave. Starting early and staying short
* frees the flip-flops long before the next FREF_DLY edge; START still stays
* high until every TDC stage has seen STOP.
Xdetect_n1 detect ck_p detect_mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xdetect_n2 detect_mid enable vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xdetect_p1 detect ck_p vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xdetect_p2 detect enable vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xpulse_in_n pulse_in detect vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpulse_in_p pulse_in detect vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdelay1_n d1 pulse_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xdelay1_p d1 pulse_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdelay2_n d2 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xdelay2_p d2 d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdelay3_n d3 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xdelay3_p d3 d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xpulse_n1 reset_b pulse_in pulse_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xpulse_n2 pulse_mid d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xpulse_p1 reset_b pulse_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpulse_p2 reset_b d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u


* wire, START also carries an estimate of the retimer clock input that CKVD2_S drives
Cw_ck_n ck_n vss 1f
Cw_ck_p ck_p vss 1f
Cw_ck_d1 ck_d1 vss 0.3f
Cw_ck_d2 ck_d2 vss 0.3f
Cw_ck_d3 ck_d3 vss 0.5f
Cw_ck_d ck_d vss 2f
Cw_d1 d1 vss 0.3f
Cw_d2 d2 vss 0.3f
Cw_d3 d3 vss 0.3f
Cw_pulse_in pulse_in vss 0.3f
Cw_reset_b reset_b vss 1.5f
Cw_detect detect vss 0.3f
Cw_lag1 lag1 vss 0.3f
Cw_lag2 lag2 vss 0.3f
Cw_lag3 lag3 vss 0.5f
Cw_enable_late enable_late vss 2f
Cw_lag_dummy lag_dummy vss 0.3f
Cw_ckvd2_s ckvd2_s vss 3f
Cw_start start vss 3f
Xretimer_load start vss cap_cmim w=1.6u l=1.6u
.ends snapshot
