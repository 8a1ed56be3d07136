* Divider and counter stand-ins

.subckt divider_standin vdd vss ckv_p ckv_n ckvd2 ckvd2_b
+ t_ckvd2_ps=45 ckvd2_rise_ps=25

* sense the differential clock
* The odd 1.37 ps sense delay keeps event times off the 4 ps time grid. An
* event that lands within rounding of a time point collapses the time step.
Asense [%vd(ckv_p ckv_n)] [clock] divider_sense
.model divider_sense adc_bridge in_low=0 in_high=0 rise_delay=1.37p fall_delay=1.37p

* divide by two
* The toggle delay leaves t_ckvd2_ps from the ckv_p crossing to the ckvd2
* crossing once sensing, half the output ramp and 6.9 ps for the output
* resistance into the loop's loads are taken off.
Ahigh high divider_high
.model divider_high d_pullup load=1f
Atoggle high clock NULL NULL half half_b divider_toggle
.model divider_toggle d_tff
+ clk_delay={max(t_ckvd2_ps - 1.37 - 0.5*ckvd2_rise_ps/0.8 - 6.9, 1)*1e-12}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ t_load=1f clk_load=1f set_load=1f reset_load=1f

* output drivers
* The ramp is the full swing, so a 10 to 90% edge of ckvd2_rise_ps takes
* ckvd2_rise_ps/0.8.
Adrive [half half_b] [ckvd2_src ckvd2_b_src] divider_drive
.model divider_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={ckvd2_rise_ps/0.8*1e-12} t_fall={ckvd2_rise_ps/0.8*1e-12}
Xout ckvd2_src ckvd2 vss rppd w=1u l=0.5u
Xout_b ckvd2_b_src ckvd2_b vss rppd w=1u l=0.5u

.ends divider_standin


.subckt counter_standin vdd vss ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ t_cnt_settle_ps=250 cnt_rise_ps=30

* input gate load
Xload ckvd2 vss cap_cmim w=1.5u l=1.5u

* sense the clock
Asense [ckvd2] [clock] counter_sense
.model counter_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

* ripple stages, each toggled by the fall of the one before
* Six stage delays put the last bit t_cnt_settle_ps after the clock.
Ahigh high counter_high
.model counter_high d_pullup load=1f
Abit0 high clock NULL NULL bit0 bit0_b counter_stage
Abit1 high bit0_b NULL NULL bit1 bit1_b counter_stage
Abit2 high bit1_b NULL NULL bit2 bit2_b counter_stage
Abit3 high bit2_b NULL NULL bit3 bit3_b counter_stage
Abit4 high bit3_b NULL NULL bit4 bit4_b counter_stage
Abit5 high bit4_b NULL NULL bit5 bit5_b counter_stage
.model counter_stage d_tff
+ clk_delay={max((t_cnt_settle_ps - 1.37 - 0.5*cnt_rise_ps/0.8 - 3.2)/6 - 1, 1)*1e-12}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ t_load=1f clk_load=1f set_load=1f reset_load=1f

* output drivers
Adrive [bit5 bit4 bit3 bit2 bit1 bit0] [cnt5_src cnt4_src cnt3_src cnt2_src cnt1_src cnt0_src] counter_drive
.model counter_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={cnt_rise_ps/0.8*1e-12} t_fall={cnt_rise_ps/0.8*1e-12}
Xout5 cnt5_src cnt5 vss rppd w=1u l=0.5u
Xout4 cnt4_src cnt4 vss rppd w=1u l=0.5u
Xout3 cnt3_src cnt3 vss rppd w=1u l=0.5u
Xout2 cnt2_src cnt2 vss rppd w=1u l=0.5u
Xout1 cnt1_src cnt1 vss rppd w=1u l=0.5u
Xout0 cnt0_src cnt0 vss rppd w=1u l=0.5u

.ends counter_standin
