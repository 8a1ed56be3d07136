* haisnap analog top

.subckt haisnap_analog vdd vss fref en ckr_en
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ medium4 medium3 medium2 medium1 medium0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ tail3 tail2 tail1 tail0
+ dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8 dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0
+ ckr
+ therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ phv5 phv4 phv3 phv2 phv1 phv0
+ ckv_p ckv_n

* oscillator
Xcoil tank_p tank_n vss coil
Xdco vdd vss tank_p tank_n en coarse4 coarse3 coarse2 coarse1 coarse0 medium4 medium3 medium2 medium1 medium0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0 fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0 tail3 tail2 tail1 tail0 dco
Xbuffer vdd vss tank_p tank_n ckv_p ckv_n dco_buffer

* variable phase
Xdivider vdd vss ckv_p ckv_n ckvd2 ckvd2_b divider
Xcounter vdd vss ckvd2 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 phase_counter

* reference phase
Xdtc vdd vss fref dtc_sel15 dtc_sel14 dtc_sel13 dtc_sel12 dtc_sel11 dtc_sel10 dtc_sel9 dtc_sel8 dtc_sel7 dtc_sel6 dtc_sel5 dtc_sel4 dtc_sel3 dtc_sel2 dtc_sel1 dtc_sel0
+ dtc_fine5 dtc_fine4 dtc_fine3 dtc_fine2 dtc_fine1 dtc_fine0 fref_dly dtc
Xsnapshot vdd vss fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd vss start ckvd2_s therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 tdc
Xretimer vdd vss ckr_en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr phv5 phv4 phv3 phv2 phv1 phv0 retimer

.ends haisnap_analog
