* Divider by two

.subckt divider vdd vss ckv_p ckv_n ckvd2 ckvd2_b

* master, open while ckv_p is low
* Feedback comes from a driven node. Taken from the slave storage node, it
* shares charge with the master node and both settle mid-rail.
Xmaster_n feedback ckv_n master vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ wide for a short on-window
Xmaster_p feedback ckv_p master vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 1.5x n for an even pass
Xmaster_inv_n master_b master vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ drives the slave pass gate
Xmaster_inv_p master_b master vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u

* slave, open while ckv_p is high
Xslave_n master_b ckv_p slave vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ as the master
Xslave_p master_b ckv_n slave vdd sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u
Xslave_inv_n slave_b slave vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ as the master
Xslave_inv_p slave_b slave vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u

* feedback
Xfeedback_n feedback slave_b vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ drives the master pass gate
Xfeedback_p feedback slave_b vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u

* output buffer
Xbuffer1_n buffer1 feedback vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the loop
Xbuffer1_p buffer1 feedback vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xbuffer2_n buffer2 buffer1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ taper of 3
Xbuffer2_p buffer2 buffer1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xout_n ckvd2 buffer2 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.52u ps=11.12u $ 60 ps edge into 90 fF at tt
Xout_p ckvd2 buffer2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
Xout_b_n ckvd2_b ckvd2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ complement for a light load
Xout_b_p ckvd2_b ckvd2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire
Cwire0 master vss 0.5f
Cwire1 master_b vss 0.5f
Cwire2 slave vss 0.5f
Cwire3 slave_b vss 0.5f
Cwire4 feedback vss 0.5f
Cwire5 buffer1 vss 0.5f
Cwire6 buffer2 vss 1f
Cwire7 ckvd2 vss 20f $ route to counter, snapshot and retimer
Cwire8 ckvd2_b vss 3f

.ends divider
