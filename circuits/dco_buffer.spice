* DCO buffer

.subckt dco_buffer vdd vss tank_p tank_n ckv_p ckv_n

* tank_p side
Xin_p_n mid_p tank_p vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ light load on the tank
Xin_p_p mid_p tank_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ threshold near the tank common mode
Xout_p_n ckv_p mid_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 30 ps edges into 60 fF
Xout_p_p ckv_p mid_p vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
Cwire_mid_p mid_p vss 1f $ wire
Cwire_out_p ckv_p vss 5f $ wire

* tank_n side
Xin_n_n mid_n tank_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ light load on the tank
Xin_n_p mid_n tank_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ threshold near the tank common mode
Xout_n_n ckv_n mid_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 30 ps edges into 60 fF
Xout_n_p ckv_n mid_n vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
Cwire_mid_n mid_n vss 1f $ wire
Cwire_out_n ckv_n vss 5f $ wire

.ends dco_buffer
