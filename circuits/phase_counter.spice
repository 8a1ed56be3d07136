* Phase counter

.subckt phase_counter vdd vss ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0

* Each TSPC stage toggles on the rising edge of the complement node below it,
* which rises as that bit falls. Two weak devices a stage give the operating
* point one full-rail solution without initial conditions (count 0). One holds
* a high complement node while its clock is low. The other holds the dynamic
* node low under a high complement node, where it would float while the clock
* is high. Both are far weaker than the paths they oppose.

* bit 0 on the rising edge of ckvd2
Xb0_data_p bit0_latch_mid bit0_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ toggles on its own output
Xb0_clock_p bit0_latch ckvd2 bit0_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ small clock load
Xb0_data_n bit0_latch bit0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb0_precharge_p bit0_dynamic ckvd2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ precharge has half a period
Xb0_evaluate_n bit0_dynamic ckvd2 bit0_dynamic_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast evaluation
Xb0_select_n bit0_dynamic_mid bit0_latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb0_rise_p bit0_b bit0_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ carry edge, clocks the next stage
Xb0_hold_clock_n bit0_b ckvd2 bit0_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb0_fall_n bit0_b_mid bit0_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb0_keep_p bit0_b cnt0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak, loses to the hold stack
Xb0_clear_n bit0_dynamic bit0_b bit0_clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum load on the clock node
Xb0_clear_limit_n bit0_clear_mid vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, sets the current
Xb0_out_n cnt0 bit0_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives the route to the retimer
Xb0_out_p cnt0 bit0_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 1 on the rising edge of bit0_b, as cnt0 falls
Xb1_data_p bit1_latch_mid bit1_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb1_clock_p bit1_latch bit0_b bit1_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb1_data_n bit1_latch bit1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb1_precharge_p bit1_dynamic bit0_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb1_evaluate_n bit1_dynamic bit0_b bit1_dynamic_mid vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u $ wider, the clock edge is slower
Xb1_select_n bit1_dynamic_mid bit1_latch vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb1_rise_p bit1_b bit1_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb1_hold_clock_n bit1_b bit0_b bit1_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb1_fall_n bit1_b_mid bit1_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb1_keep_p bit1_b cnt1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb1_clear_n bit1_dynamic bit1_b bit1_clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb1_clear_limit_n bit1_clear_mid vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb1_out_n cnt1 bit1_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xb1_out_p cnt1 bit1_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 2
Xb2_data_p bit2_latch_mid bit2_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb2_clock_p bit2_latch bit1_b bit2_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb2_data_n bit2_latch bit2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2_precharge_p bit2_dynamic bit1_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb2_evaluate_n bit2_dynamic bit1_b bit2_dynamic_mid vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb2_select_n bit2_dynamic_mid bit2_latch vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb2_rise_p bit2_b bit2_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb2_hold_clock_n bit2_b bit1_b bit2_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb2_fall_n bit2_b_mid bit2_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb2_keep_p bit2_b cnt2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb2_clear_n bit2_dynamic bit2_b bit2_clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb2_clear_limit_n bit2_clear_mid vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb2_out_n cnt2 bit2_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xb2_out_p cnt2 bit2_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 3
Xb3_data_p bit3_latch_mid bit3_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb3_clock_p bit3_latch bit2_b bit3_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb3_data_n bit3_latch bit3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3_precharge_p bit3_dynamic bit2_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb3_evaluate_n bit3_dynamic bit2_b bit3_dynamic_mid vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb3_select_n bit3_dynamic_mid bit3_latch vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb3_rise_p bit3_b bit3_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb3_hold_clock_n bit3_b bit2_b bit3_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb3_fall_n bit3_b_mid bit3_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb3_keep_p bit3_b cnt3 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb3_clear_n bit3_dynamic bit3_b bit3_clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb3_clear_limit_n bit3_clear_mid vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb3_out_n cnt3 bit3_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xb3_out_p cnt3 bit3_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 4
Xb4_data_p bit4_latch_mid bit4_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb4_clock_p bit4_latch bit3_b bit4_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb4_data_n bit4_latch bit4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4_precharge_p bit4_dynamic bit3_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb4_evaluate_n bit4_dynamic bit3_b bit4_dynamic_mid vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb4_select_n bit4_dynamic_mid bit4_latch vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb4_rise_p bit4_b bit4_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb4_hold_clock_n bit4_b bit3_b bit4_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb4_fall_n bit4_b_mid bit4_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb4_keep_p bit4_b cnt4 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb4_clear_n bit4_dynamic bit4_b bit4_clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb4_clear_limit_n bit4_clear_mid vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb4_out_n cnt4 bit4_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xb4_out_p cnt4 bit4_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 5
Xb5_data_p bit5_latch_mid bit5_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb5_clock_p bit5_latch bit4_b bit5_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb5_data_n bit5_latch bit5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb5_precharge_p bit5_dynamic bit4_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb5_evaluate_n bit5_dynamic bit4_b bit5_dynamic_mid vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb5_select_n bit5_dynamic_mid bit5_latch vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xb5_rise_p bit5_b bit5_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb5_hold_clock_n bit5_b bit4_b bit5_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb5_fall_n bit5_b_mid bit5_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb5_keep_p bit5_b cnt5 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb5_clear_n bit5_dynamic bit5_b bit5_clear_mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb5_clear_limit_n bit5_clear_mid vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xb5_out_n cnt5 bit5_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ sized for the route alone, no stage above
Xb5_out_p cnt5 bit5_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u

* wire
Cwire0 bit0_b vss 0.5f $ to the next stage
Cwire1 bit1_b vss 0.5f
Cwire2 bit2_b vss 0.5f
Cwire3 bit3_b vss 0.5f
Cwire4 bit4_b vss 0.5f
Cwire5 bit5_b vss 0.5f
Cwire6 cnt0 vss 5f $ route to the retimer
Cwire7 cnt1 vss 5f
Cwire8 cnt2 vss 5f
Cwire9 cnt3 vss 5f
Cwire10 cnt4 vss 5f
Cwire11 cnt5 vss 5f
Cwire12 ckvd2 vss 1f $ clock to bit 0 alone

.ends phase_counter
