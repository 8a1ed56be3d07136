* Snapshot of one CKVD2 edge

* Flip-flop with D tied high and an active-low asynchronous reset. The slave
* node is the output, since it falls on the clock edge one gate sooner than q.
.subckt snapshot_arm vdd vss clock reset_b slave
Xclock_bn clock_b clock vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xclock_bp clock_b clock vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xclock_dn clock_d clock_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xclock_dp clock_d clock_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xreset_n reset reset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xreset_p reset reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
* short reset pulse while the clock is low leaves the slave armed. At 2 um
* it clears the slave, which carries both latch inputs, inside the pulse at
* ss_hot.
Xs_reset slave reset_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Clear the master node directly on reset while the clock is high. Cleared
* only through its weak keeper, the master can still be high when a short
* reset pulse ends, and then the slave arms again while the clock is still
* high. While the clock is low the master is left loaded, so that the
* flip-flop takes the next clock edge about 40 ps after the reset ends. The
* 2 um pair clears the master about 17 ps before the pulse ends at ff_cold.
Xm_reset master reset m_reset vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xm_reset_clock m_reset clock_d vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire
Cw_clock_b clock_b vss 0.5f
Cw_clock_d clock_d vss 0.5f
Cw_master master vss 0.3f
Cw_master_b master_b vss 0.3f
Cw_m_reset m_reset vss 0.2f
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

* Pass gate NAND and output driver. The clock input sits next to the output,
* since it arrives last when an edge is snapped.
.subckt snapshot_gate vdd vss enable clock gate out
Xnand_n1 gate clock nand_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xnand_n2 nand_mid enable vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xnand_p1 gate clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xnand_p2 gate enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u

* output driver, 3/6 um for the TDC input and the retimer clock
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

* START path
* START follows a copy of the latch, held open, on the same flip-flop, then
* a copy of the four inverters by which the NAND clock lags the latch and a
* copy of the NAND, so that START follows FREF_DLY as CKVD2_S would follow an
* enable that arrives late.
Xlatch_copy vdd vss armed_n vdd vss enable_copy snapshot_latch
Xcopy1_n copy1 enable_copy vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xcopy1_p copy1 enable_copy vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcopy2_n copy2 copy1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xcopy2_p copy2 copy1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcopy3_n copy3 copy2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xcopy3_p copy3 copy2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xcopy4_n copy_late copy3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xcopy4_p copy_late copy3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* copy of the reset detector input on the copy enable
Xdetect_dummy_n detect_dummy enable_copy vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdetect_dummy_p detect_dummy enable_copy vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* The snapped enable, two inverters on, also holds START. Near the
* missed-edge region the latch can resolve slowly (about 40 ps for each
* factor e closer to the edge at tt), and an enable that comes out after the
* NAND clock delays CKVD2_S. START then waits for that enable too, so the TDC
* reads code 0 there rather than a high code. In normal operation the
* snapped enable arrives two inverters before the copy and START follows the
* copy alone, also when the snapped enable stays high from one FREF_DLY edge
* to the next.
Xhold1_n hold1 enable vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xhold1_p hold1 enable vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xhold2_n enable_hold hold1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xhold2_p enable_hold hold1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xgate_copy vdd vss copy_late enable_hold gate_copy start snapshot_gate

* Reset the flip-flop with a low pulse of about 100 ps at tt, started by
* CKVD2 itself once the latch holds an armed enable. The latch holds the
* enable, and with it CKVD2_S, until CKVD2 falls. Taking CKVD2 rather than
* the buffered clock frees the flip-flop about 220 ps after the edge (310 ps
* at ss_hot), and the cleared flip-flop still reaches the latch input more
* than 100 ps after the latch has shut. An enable that resolves within about
* 0.1 ps of the missed-edge boundary comes out just as CKVD2 falls, too late
* to start the pulse, and the next edge then passes as well.
Xdetect_n1 detect ckvd2 detect_mid vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdetect_n2 detect_mid enable vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdetect_p1 detect ckvd2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xdetect_p2 detect enable vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xpulse_in_n pulse_in detect vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xpulse_in_p pulse_in detect vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xdelay1_n d1 pulse_in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdelay1_p d1 pulse_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdelay2_n d2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xdelay2_p d2 d1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xdelay3_n d3 d2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xdelay3_p d3 d2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
Xpulse_n1 reset_b pulse_in pulse_mid vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xpulse_n2 pulse_mid d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=4.76u
Xpulse_p1 reset_b pulse_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Xpulse_p2 reset_b d3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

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
Cw_reset_b reset_b vss 1f
Cw_detect detect vss 0.3f
Cw_copy1 copy1 vss 0.3f
Cw_copy2 copy2 vss 0.3f
Cw_copy3 copy3 vss 0.5f
Cw_copy_late copy_late vss 2f
Cw_hold1 hold1 vss 0.3f
Cw_enable_hold enable_hold vss 1f
Cw_detect_dummy detect_dummy vss 0.3f
Cw_ckvd2_s ckvd2_s vss 3f
Cw_start start vss 3f
Xretimer_load start vss cap_cmim w=1.6u l=1.6u
.ends snapshot
