* Divider and counter stand-ins

.subckt divider_standin vdd vss ckv_p ckv_n ckvd2 ckvd2_b
+ t_ckvd2_ps=45 ckvd2_rise_ps=25

* sense the differential clock
* The odd 1.37 ps sense delay keeps event times off the 4 ps time grid. An
* event that lands within rounding of a time point collapses the time step.
Asense [%vd(ckv_p ckv_n)] [clock] divider_sense
.model divider_sense adc_bridge in_low=0 in_high=0 rise_delay=1.37p fall_delay=1.37p

Xcore vdd vss clock ckvd2 ckvd2_b half divider_core
+ t_ckvd2_ps={t_ckvd2_ps} ckvd2_rise_ps={ckvd2_rise_ps}

.ends divider_standin


.subckt divider_core vdd vss clock ckvd2 ckvd2_b half
+ t_ckvd2_ps=45 ckvd2_rise_ps=25

* divide by two
* The toggle delay leaves t_ckvd2_ps from the CKV crossing to the ckvd2
* crossing once the 1.37 ps sense, half the output ramp and 6.9 ps for the
* output resistance into the loop's loads are taken off.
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

.ends divider_core


.subckt counter_standin vdd vss ckvd2 fref cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ t_cnt_settle_ps=250 cnt_rise_ps=30 fref_hz=48e6 window_open_ns=1 window_close_ns=6

* input gate load
Xload ckvd2 vss cap_cmim w=1.5u l=1.5u

* sense the clock
Asense [ckvd2] [clock] counter_sense
.model counter_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

Xcore vdd vss clock fref cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 counter_core
+ t_cnt_settle_ps={t_cnt_settle_ps - 1.37} cnt_rise_ps={cnt_rise_ps} fref_hz={fref_hz}
+ window_open_ns={window_open_ns} window_close_ns={window_close_ns}

.ends counter_standin


.subckt counter_core vdd vss clock fref cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ t_cnt_settle_ps=250 cnt_rise_ps=30 fref_hz=48e6 window_open_ns=1 window_close_ns=6

* Only the retimer reads the count: its PHV latches close by the CKVD2 edge
* after the snapped edge, at most about 3.5 ns after FREF rises. The outputs
* follow the count from window_open_ns before each FREF rise to
* window_close_ns after it, so they have settled before the earliest snapped
* edge, and hold otherwise, where each output edge would only cost the run
* Newton iterations: about 6% of the settling run's at tt, with a window from
* FREF to 6 ns after it.

* ripple stages, each toggled by the fall of the one before
* Six stage delays put the last bit t_cnt_settle_ps after the clock event.
Ahigh high counter_high
.model counter_high d_pullup load=1f
Abit0 high clock NULL NULL bit0 bit0_b counter_stage
Abit1 high bit0_b NULL NULL bit1 bit1_b counter_stage
Abit2 high bit1_b NULL NULL bit2 bit2_b counter_stage
Abit3 high bit2_b NULL NULL bit3 bit3_b counter_stage
Abit4 high bit3_b NULL NULL bit4 bit4_b counter_stage
Abit5 high bit4_b NULL NULL bit5 bit5_b counter_stage
.model counter_stage d_tff
+ clk_delay={max((t_cnt_settle_ps - 0.5*cnt_rise_ps/0.8 - 3.2)/6 - 1, 1)*1e-12}
+ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
+ t_load=1f clk_load=1f set_load=1f reset_load=1f

* window: FREF inverted and delayed twice, for a reference at half duty
* The first copy is high up to window_close_ns after each FREF rise, the
* second from window_open_ns before it.
Aref [fref] [ref] counter_sense
.model counter_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p
Aclose ref close counter_close
.model counter_close d_inverter rise_delay={window_close_ns*1e-9} fall_delay={window_close_ns*1e-9}
+ input_load=1f
Aopen ref open counter_open
.model counter_open d_inverter rise_delay={0.5/fref_hz - window_open_ns*1e-9}
+ fall_delay={0.5/fref_hz - window_open_ns*1e-9} input_load=1f
Awindow [close open] window counter_window
.model counter_window d_and rise_delay=1p fall_delay=1p input_load=1f

* output latches, open in the window
Ahold5 bit5 window NULL NULL held5 NULL counter_hold
Ahold4 bit4 window NULL NULL held4 NULL counter_hold
Ahold3 bit3 window NULL NULL held3 NULL counter_hold
Ahold2 bit2 window NULL NULL held2 NULL counter_hold
Ahold1 bit1 window NULL NULL held1 NULL counter_hold
Ahold0 bit0 window NULL NULL held0 NULL counter_hold
.model counter_hold d_dlatch data_delay=1p enable_delay=1p set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p data_load=1f enable_load=1f set_load=1f reset_load=1f

* output drivers
Adrive [held5 held4 held3 held2 held1 held0] [cnt5_src cnt4_src cnt3_src cnt2_src cnt1_src cnt0_src] counter_drive
.model counter_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise={cnt_rise_ps/0.8*1e-12} t_fall={cnt_rise_ps/0.8*1e-12}
Xout5 cnt5_src cnt5 vss rppd w=1u l=0.5u
Xout4 cnt4_src cnt4 vss rppd w=1u l=0.5u
Xout3 cnt3_src cnt3 vss rppd w=1u l=0.5u
Xout2 cnt2_src cnt2 vss rppd w=1u l=0.5u
Xout1 cnt1_src cnt1 vss rppd w=1u l=0.5u
Xout0 cnt0_src cnt0 vss rppd w=1u l=0.5u

.ends counter_core


* Divider and counter of the settling run
* The DCO stand-in puts a time point just after every CKV crossing, so the
* divider senses ckv_p alone at vdd/2 and sees the same edges as the
* differential sense, for fewer Newton iterations. The counter is clocked by
* the divider's own state: an analog sense of ckvd2 would cost an event
* iteration at each edge, and no block on transistors reads that clock. Its
* settle time still counts from the ckvd2 crossing.
.subckt divider_counter_standin vdd vss ckv_p ckv_n fref ckvd2 ckvd2_b cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ t_ckvd2_ps=45 ckvd2_rise_ps=25 t_cnt_settle_ps=250 cnt_rise_ps=30 fref_hz=48e6

* sense one side of the clock
Asense [ckv_p] [clock] divider_sense
.model divider_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1.37p fall_delay=1.37p

Xdivider vdd vss clock ckvd2 ckvd2_b half divider_core
+ t_ckvd2_ps={t_ckvd2_ps} ckvd2_rise_ps={ckvd2_rise_ps}

* counter input gate load
Xload ckvd2 vss cap_cmim w=1.5u l=1.5u

Xcounter vdd vss half fref cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 counter_core
+ t_cnt_settle_ps={t_cnt_settle_ps + 0.5*ckvd2_rise_ps/0.8 + 6.9} cnt_rise_ps={cnt_rise_ps} fref_hz={fref_hz}

.ends divider_counter_standin


* Divider and counter of the settling run, with the differential sense
* The edge test runs the settling deck with this copy to show that the
* one-input sense above gives the same CKVD2 edges.
.subckt divider_counter_standin_differential vdd vss ckv_p ckv_n fref ckvd2 ckvd2_b cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
+ t_ckvd2_ps=45 ckvd2_rise_ps=25 t_cnt_settle_ps=250 cnt_rise_ps=30 fref_hz=48e6

* sense the differential clock
Asense [%vd(ckv_p ckv_n)] [clock] divider_sense
.model divider_sense adc_bridge in_low=0 in_high=0 rise_delay=1.37p fall_delay=1.37p

Xdivider vdd vss clock ckvd2 ckvd2_b half divider_core
+ t_ckvd2_ps={t_ckvd2_ps} ckvd2_rise_ps={ckvd2_rise_ps}

* counter input gate load
Xload ckvd2 vss cap_cmim w=1.5u l=1.5u

Xcounter vdd vss half fref cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 counter_core
+ t_cnt_settle_ps={t_cnt_settle_ps + 0.5*ckvd2_rise_ps/0.8 + 6.9} cnt_rise_ps={cnt_rise_ps} fref_hz={fref_hz}

.ends divider_counter_standin_differential
