* Phase counter

.subckt phase_counter vdd vss ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0

* Each bit is a TSPC flip-flop that toggles on its own complement, and each
* clocks the next, so the count settles one bit after another. Only bit 0
* loads CKVD2.

* bit 0 on the rising edge of ckvd2
Xb0_data_p bit0_latch_mid bit0_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ toggles on its own output
Xb0_clock_p bit0_latch ckvd2 bit0_latch_mid vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ small CKVD2 load
Xb0_data_n bit0_latch bit0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb0_precharge_p bit0_dynamic ckvd2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ precharge has half a period
Xb0_evaluate_n bit0_dynamic ckvd2 bit0_dynamic_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast evaluation
Xb0_select_n bit0_dynamic_mid bit0_latch vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb0_rise_p bit0_b bit0_dynamic vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ starts the carry
Xb0_hold_clock_n bit0_b ckvd2 bit0_b_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb0_fall_n bit0_b_mid bit0_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb0_out_n cnt0 bit0_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clocks bit 1 and drives the wire
Xb0_out_p cnt0 bit0_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* bit 1 on the falling edge of cnt0
Xb1_data_p bit1_latch bit1_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ latch has a whole clock phase
Xb1_clock_n bit1_latch cnt0 bit1_latch_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb1_data_n bit1_latch_mid bit1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb1_discharge_n bit1_dynamic cnt0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ discharge has a whole clock phase
Xb1_evaluate_p bit1_dynamic cnt0 bit1_dynamic_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb1_select_p bit1_dynamic_mid bit1_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb1_fall_n bit1_b bit1_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb1_hold_clock_p bit1_b cnt0 bit1_b_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ carry path, two in series
Xb1_rise_p bit1_b_mid bit1_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb1_out_n cnt1 bit1_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ clocks the next bit and drives the wire
Xb1_out_p cnt1 bit1_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bit 2
Xb2_data_p bit2_latch bit2_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb2_clock_n bit2_latch cnt1 bit2_latch_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2_data_n bit2_latch_mid bit2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2_discharge_n bit2_dynamic cnt1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb2_evaluate_p bit2_dynamic cnt1 bit2_dynamic_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb2_select_p bit2_dynamic_mid bit2_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb2_fall_n bit2_b bit2_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb2_hold_clock_p bit2_b cnt1 bit2_b_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb2_rise_p bit2_b_mid bit2_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb2_out_n cnt2 bit2_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb2_out_p cnt2 bit2_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bit 3
Xb3_data_p bit3_latch bit3_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb3_clock_n bit3_latch cnt2 bit3_latch_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3_data_n bit3_latch_mid bit3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3_discharge_n bit3_dynamic cnt2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb3_evaluate_p bit3_dynamic cnt2 bit3_dynamic_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb3_select_p bit3_dynamic_mid bit3_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb3_fall_n bit3_b bit3_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb3_hold_clock_p bit3_b cnt2 bit3_b_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb3_rise_p bit3_b_mid bit3_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb3_out_n cnt3 bit3_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb3_out_p cnt3 bit3_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bit 4
Xb4_data_p bit4_latch bit4_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb4_clock_n bit4_latch cnt3 bit4_latch_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4_data_n bit4_latch_mid bit4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4_discharge_n bit4_dynamic cnt3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb4_evaluate_p bit4_dynamic cnt3 bit4_dynamic_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb4_select_p bit4_dynamic_mid bit4_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb4_fall_n bit4_b bit4_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb4_hold_clock_p bit4_b cnt3 bit4_b_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb4_rise_p bit4_b_mid bit4_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb4_out_n cnt4 bit4_b vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb4_out_p cnt4 bit4_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* bit 5
Xb5_data_p bit5_latch bit5_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xb5_clock_n bit5_latch cnt4 bit5_latch_mid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb5_data_n bit5_latch_mid bit5_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb5_discharge_n bit5_dynamic cnt4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xb5_evaluate_p bit5_dynamic cnt4 bit5_dynamic_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb5_select_p bit5_dynamic_mid bit5_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xb5_fall_n bit5_b bit5_dynamic vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
Xb5_hold_clock_p bit5_b cnt4 bit5_b_mid vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb5_rise_p bit5_b_mid bit5_dynamic vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
Xb5_out_n cnt5 bit5_b vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the wire
Xb5_out_p cnt5 bit5_b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* wire
Cwire0 bit0_b vss 0.5f
Cwire1 bit1_b vss 0.5f
Cwire2 bit2_b vss 0.5f
Cwire3 bit3_b vss 0.5f
Cwire4 bit4_b vss 0.5f
Cwire5 bit5_b vss 0.5f
Cwire6 cnt0 vss 5f $ route to the retimer and the next bit
Cwire7 cnt1 vss 5f
Cwire8 cnt2 vss 5f
Cwire9 cnt3 vss 5f
Cwire10 cnt4 vss 5f
Cwire11 cnt5 vss 5f
Cwire12 ckvd2 vss 1f $ clock to bit 0

.ends phase_counter
