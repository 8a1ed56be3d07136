* Digitally controlled delay line

* coarse cell
* out = fref and (prev or enable), where enable is high only in the highest
* selected cell, so FREF enters there. All merge pull-downs share one FREF
* foot and every cell has its own FREF pull-up, so the whole chain clears at
* once on the falling FREF instead of rippling.
.subckt dtc_cell vdd vss fref foot prev sel enable out
XMpass merge prev foot vss sg13_lv_nmos w=5u l=0.3u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ pass edge, long L for flicker and matching and for range at ff_cold
XMentry merge enable foot vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ entry edge, shared drain keeps merge light
XMclear merge fref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ parallel clear, shared drain keeps merge light
XMhold merge sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ holds an unused cell off while FREF is high
XMn_out out merge vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ clear edge only, small to keep out light
XMp_out out merge vdd vdd sg13_lv_pmos w=5u l=0.28u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ pass and entry edge, L trades range against fine range at ff_cold
Cmerge merge vss 0.5f  $ wire
Cout out vss 1.5f  $ wire to the next cell
.ends

* Entry enable, sel and not up, static while FREF runs. The PMOS takes its
* source from sel, so one stage decodes the thermometer code and the entry
* needs no series device with a floating node between. In an unused cell
* (sel and up low) enable only falls to about |Vtp| and then drifts lower,
* which leaves the entry device below threshold while the hold PMOS keeps
* merge high.
.subckt dtc_enable vdd vss sel up enable
XMn enable up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum, static
XMp enable up sel vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ minimum, static
.ends

* fine loads, identical cap_cmim units on one switch per bit
.subckt dtc_caps2 x bottom
XC1 x bottom cap_cmim w=1.14u l=1.14u  $ unit MIM
XC2 x bottom cap_cmim w=1.14u l=1.14u  $ unit MIM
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

* sel is a thermometer code, sel<j> high for j < n with n = 1 to 16 cells in
* the path, and fine adds binary loads of about 1.8 ps a step at tt. Change
* sel and fine while FREF is low. The foot is off then, so no cell can fire
* whatever the code does. In the wrap bench a change while FREF is high
* still gave one FREF_DLY edge a cycle, the new code acting from the next.

* FREF buffer to the foot and the 16 clear gates
XMb1n fref_b fref vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u  $ fanout of 4 into the second stage
XMb1p fref_b fref vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u  $ fanout of 4 into the second stage
XMb2n fref_i fref_b vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u  $ sharp edge into the foot and 16 clear gates
XMb2p fref_i fref_b vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u  $ sharp edge into the foot and 16 clear gates
Cfref_b fref_b vss 1f  $ wire
Cfref_i fref_i vss 15f  $ wire along the chain

* Shared foot of the merge pull-downs, low while FREF is high. It is pulled
* to vdd while FREF is low. Left floating, it keeps a level that depends on
* how long FREF has been low and on earlier cycles, which moved the entry
* edge by about 6 ps.
XMfoot foot fref_i vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u  $ carries one cell's pass current at a time, wide so the pass edge loses little
XMfoot_p foot fref_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ charges the foot well inside the FREF low phase
Cfoot foot vss 10f  $ wire along the chain

* coarse chain, entered at cell n-1 and left at cell 0
Xcell15 vdd vss fref_i foot vss sel15 enable15 out15 dtc_cell
Xcell14 vdd vss fref_i foot out15 sel14 enable14 out14 dtc_cell
Xcell13 vdd vss fref_i foot out14 sel13 enable13 out13 dtc_cell
Xcell12 vdd vss fref_i foot out13 sel12 enable12 out12 dtc_cell
Xcell11 vdd vss fref_i foot out12 sel11 enable11 out11 dtc_cell
Xcell10 vdd vss fref_i foot out11 sel10 enable10 out10 dtc_cell
Xcell9 vdd vss fref_i foot out10 sel9 enable9 out9 dtc_cell
Xcell8 vdd vss fref_i foot out9 sel8 enable8 out8 dtc_cell
Xcell7 vdd vss fref_i foot out8 sel7 enable7 out7 dtc_cell
Xcell6 vdd vss fref_i foot out7 sel6 enable6 out6 dtc_cell
Xcell5 vdd vss fref_i foot out6 sel5 enable5 out5 dtc_cell
Xcell4 vdd vss fref_i foot out5 sel4 enable4 out4 dtc_cell
Xcell3 vdd vss fref_i foot out4 sel3 enable3 out3 dtc_cell
Xcell2 vdd vss fref_i foot out3 sel2 enable2 out2 dtc_cell
Xcell1 vdd vss fref_i foot out2 sel1 enable1 out1 dtc_cell
Xcell0 vdd vss fref_i foot out1 sel0 enable0 out0 dtc_cell
Xenable15 vdd vss sel15 vss enable15 dtc_enable
Xenable14 vdd vss sel14 sel15 enable14 dtc_enable
Xenable13 vdd vss sel13 sel14 enable13 dtc_enable
Xenable12 vdd vss sel12 sel13 enable12 dtc_enable
Xenable11 vdd vss sel11 sel12 enable11 dtc_enable
Xenable10 vdd vss sel10 sel11 enable10 dtc_enable
Xenable9 vdd vss sel9 sel10 enable9 dtc_enable
Xenable8 vdd vss sel8 sel9 enable8 dtc_enable
Xenable7 vdd vss sel7 sel8 enable7 dtc_enable
Xenable6 vdd vss sel6 sel7 enable6 dtc_enable
Xenable5 vdd vss sel5 sel6 enable5 dtc_enable
Xenable4 vdd vss sel4 sel5 enable4 dtc_enable
Xenable3 vdd vss sel3 sel4 enable3 dtc_enable
Xenable2 vdd vss sel2 sel3 enable2 dtc_enable
Xenable1 vdd vss sel1 sel2 enable1 dtc_enable
Xenable0 vdd vss sel0 sel1 enable0 dtc_enable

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
XMf1n drive_b out0 vss vss sg13_lv_nmos w=5u l=0.3u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ gate load as the next cell's, so cell 0 steps like the others
XMf1p drive_b out0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ clear edge only, brings FREF_DLY down early
XMf2n x drive_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ clear edge only, empties the whole load array
XMf2p x drive_b vdd vdd sg13_lv_pmos w=7.6u l=0.26u ng=4 ad=1.444p as=2.014p pd=9.12u ps=13.52u  $ sets the fine LSB, 2x min L for flicker
XCx0 x vss cap_cmim w=8u l=8u  $ fixed load, keeps the x edge slow against the output stage
XCfine0 x bottom0 cap_cmim w=1.14u l=1.14u  $ smallest MIM, the unit of every bit
Xfine1 x bottom1 dtc_caps2
Xfine2 x bottom2 dtc_caps4
Xfine3 x bottom3 dtc_caps8
Xfine4 x bottom4 dtc_caps16
Xfine5 x bottom5 dtc_caps32
XMsw0 bottom0 fine0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ one unit switch per cap unit
XMsw1 bottom1 fine1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ one unit switch per cap unit
XMsw2 bottom2 fine2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ one unit switch per cap unit
XMsw3 bottom3 fine3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ one unit switch per cap unit
XMsw4 bottom4 fine4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ one unit switch per cap unit
XMsw5 bottom5 fine5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ one unit switch per cap unit
Cdrive_b drive_b vss 1f  $ wire
Cx x vss 5f  $ wire across the load array
Cbottom0 bottom0 vss 0.2f  $ wire, 0.2 fF a unit
Cbottom1 bottom1 vss 0.4f
Cbottom2 bottom2 vss 0.8f
Cbottom3 bottom3 vss 1.6f
Cbottom4 bottom4 vss 3.2f
Cbottom5 bottom5 vss 6.4f

* output buffer
XMo1n x_b x vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ fast against the x edge, which keeps the fine steps even
XMo1p x_b x vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u  $ fast against the x edge, which keeps the fine steps even
XMo2n fref_dly x_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ two flip-flop clock loads and wire
XMo2p fref_dly x_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u  $ two flip-flop clock loads and wire
Cx_b x_b vss 1f  $ wire
Cfref_dly fref_dly vss 2f  $ wire
.ends
