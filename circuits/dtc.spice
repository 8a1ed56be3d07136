* Digitally controlled delay line

* coarse cell
* out = prev or (fref and enable), where enable = sel and not up, so FREF
* enters only at the highest selected cell and the cells above it stay low
.subckt dtc_cell vdd vss fref prev up sel out
XMn1 merge prev vss vss sg13_lv_nmos w=5u l=0.28u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMn2 merge enable mid vss sg13_lv_nmos w=5u l=0.25u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ above the FREF device, so FREF does not kick the merge node of other cells
XMn3 mid fref vss vss sg13_lv_nmos w=3u l=0.25u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMp1 merge prev up_node vdd sg13_lv_pmos w=0.5u l=0.28u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp2 up_node fref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp3 up_node enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMn4 out merge vss vss sg13_lv_nmos w=0.8u l=0.28u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMp4 out merge vdd vdd sg13_lv_pmos w=5u l=0.28u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ one pull-up for the pass and the entry edge

* enable, static while FREF runs
XMinvn sel_b sel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMinvp sel_b sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnorn1 enable sel_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnorn2 enable up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMnorp1 enable sel_b nor_mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnorp2 nor_mid up vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cmerge merge vss 0.5f  $ wire
Cout out vss 1.5f  $ wire to the next cell
.ends

* fine loads, identical cap_cmim units on one switch per bit
.subckt dtc_caps2 x bottom
XC1 x bottom cap_cmim w=1.14u l=1.14u
XC2 x bottom cap_cmim w=1.14u l=1.14u
.ends

.subckt dtc_caps4 x bottom
X1 x bottom dtc_caps2
X2 x bottom dtc_caps2
.ends

.subckt dtc_caps8 x bottom
X1 x bottom dtc_caps4
X2 x bottom dtc_caps4
.ends

.subckt dtc_caps16 x bottom
X1 x bottom dtc_caps8
X2 x bottom dtc_caps8
.ends

.subckt dtc_caps32 x bottom
X1 x bottom dtc_caps16
X2 x bottom dtc_caps16
.ends

.subckt dtc vdd vss fref sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ fine5 fine4 fine3 fine2 fine1 fine0 fref_dly

* FREF buffer to the 16 entry gates
XMb1n fref_b fref vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMb1p fref_b fref vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMb2n fref_i fref_b vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XMb2p fref_i fref_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ sharp FREF edge, so entry gate offsets cost little time
Cfref_b fref_b vss 1f  $ wire
Cfref_i fref_i vss 15f  $ wire along the chain

* coarse chain, entered at cell n-1 and left at cell 0
Xcell15 vdd vss fref_i vss vss sel15 out15 dtc_cell
Xcell14 vdd vss fref_i out15 sel15 sel14 out14 dtc_cell
Xcell13 vdd vss fref_i out14 sel14 sel13 out13 dtc_cell
Xcell12 vdd vss fref_i out13 sel13 sel12 out12 dtc_cell
Xcell11 vdd vss fref_i out12 sel12 sel11 out11 dtc_cell
Xcell10 vdd vss fref_i out11 sel11 sel10 out10 dtc_cell
Xcell9 vdd vss fref_i out10 sel10 sel9 out9 dtc_cell
Xcell8 vdd vss fref_i out9 sel9 sel8 out8 dtc_cell
Xcell7 vdd vss fref_i out8 sel8 sel7 out7 dtc_cell
Xcell6 vdd vss fref_i out7 sel7 sel6 out6 dtc_cell
Xcell5 vdd vss fref_i out6 sel6 sel5 out5 dtc_cell
Xcell4 vdd vss fref_i out5 sel5 sel4 out4 dtc_cell
Xcell3 vdd vss fref_i out4 sel4 sel3 out3 dtc_cell
Xcell2 vdd vss fref_i out3 sel3 sel2 out2 dtc_cell
Xcell1 vdd vss fref_i out2 sel2 sel1 out1 dtc_cell
Xcell0 vdd vss fref_i out1 sel1 sel0 out0 dtc_cell

* wire on each code bit
Csel15 sel15 vss 1f
Csel14 sel14 vss 1f
Csel13 sel13 vss 1f
Csel12 sel12 vss 1f
Csel11 sel11 vss 1f
Csel10 sel10 vss 1f
Csel9 sel9 vss 1f
Csel8 sel8 vss 1f
Csel7 sel7 vss 1f
Csel6 sel6 vss 1f
Csel5 sel5 vss 1f
Csel4 sel4 vss 1f
Csel3 sel3 vss 1f
Csel2 sel2 vss 1f
Csel1 sel1 vss 1f
Csel0 sel0 vss 1f
Cfine5 fine5 vss 1f
Cfine4 fine4 vss 1f
Cfine3 fine3 vss 1f
Cfine2 fine2 vss 1f
Cfine1 fine1 vss 1f
Cfine0 fine0 vss 1f

* fine stage
XMf1n drive_b out0 vss vss sg13_lv_nmos w=5u l=0.28u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ gate load as the next cell's, so cell 0 steps like the others
XMf1p drive_b out0 vdd vdd sg13_lv_pmos w=0.5u l=0.28u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMf2n x drive_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMf2p x drive_b vdd vdd sg13_lv_pmos w=7.6u l=0.26u ng=4 ad=1.444p as=2.014p pd=9.12u ps=13.52u  $ sets the fine LSB
XCx0 x vss cap_cmim w=8u l=8u  $ fixed load, keeps the x edge slow against the output stage
XCfine0 x bottom0 cap_cmim w=1.14u l=1.14u  $ smallest MIM, the unit of every bit
Xfine1 x bottom1 dtc_caps2
Xfine2 x bottom2 dtc_caps4
Xfine3 x bottom3 dtc_caps8
Xfine4 x bottom4 dtc_caps16
Xfine5 x bottom5 dtc_caps32
XMsw0 bottom0 fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsw1 bottom1 fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsw2 bottom2 fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsw3 bottom3 fine3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsw4 bottom4 fine4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsw5 bottom5 fine5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cdrive_b drive_b vss 1f  $ wire
Cx x vss 5f  $ wire across the load array
Cbottom0 bottom0 vss 0.2f  $ wire, 0.2 fF a unit
Cbottom1 bottom1 vss 0.4f
Cbottom2 bottom2 vss 0.8f
Cbottom3 bottom3 vss 1.6f
Cbottom4 bottom4 vss 3.2f
Cbottom5 bottom5 vss 6.4f

* output buffer
XMo1n x_b x vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMo1p x_b x vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMo2n fref_dly x_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMo2p fref_dly x_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
Cx_b x_b vss 1f  $ wire
Cfref_dly fref_dly vss 2f  $ wire
.ends
