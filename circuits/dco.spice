* LC DCO

* unit capacitor arrays, so that each bank stays binary at every cap corner
.subckt dco_cmim_x2 plus minus w=1.14u l=1.14u
Xunit1 plus minus cap_cmim w={w} l={l}
Xunit2 plus minus cap_cmim w={w} l={l}
.ends dco_cmim_x2

.subckt dco_cmim_x4 plus minus w=1.14u l=1.14u
Xhalf1 plus minus dco_cmim_x2 w={w} l={l}
Xhalf2 plus minus dco_cmim_x2 w={w} l={l}
.ends dco_cmim_x4

.subckt dco_cmim_x8 plus minus w=1.14u l=1.14u
Xhalf1 plus minus dco_cmim_x4 w={w} l={l}
Xhalf2 plus minus dco_cmim_x4 w={w} l={l}
.ends dco_cmim_x8

.subckt dco_cmim_x16 plus minus w=1.14u l=1.14u
Xhalf1 plus minus dco_cmim_x8 w={w} l={l}
Xhalf2 plus minus dco_cmim_x8 w={w} l={l}
.ends dco_cmim_x16

.subckt dco_cmim_x32 plus minus w=1.14u l=1.14u
Xhalf1 plus minus dco_cmim_x16 w={w} l={l}
Xhalf2 plus minus dco_cmim_x16 w={w} l={l}
.ends dco_cmim_x32

.subckt dco_cmim_x64 plus minus w=1.14u l=1.14u
Xhalf1 plus minus dco_cmim_x32 w={w} l={l}
Xhalf2 plus minus dco_cmim_x32 w={w} l={l}
.ends dco_cmim_x64

* coarse switch, one bit of units in parallel
.subckt dco_coarse_switch drain_p drain_n bit vdd vss units=1
Xswitch drain_p bit drain_n vss sg13_lv_nmos w=8u l=0.13u ng=4 m={units} ad=1.52p as=2.12p pd=9.52u ps=14.12u $ Q near 40 with 33 fF
Xdown drain_p bit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u $ bias only, the switch pulls drain_n
Xup_p drain_p bit vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so the off state stays lossless
Xup_n drain_n bit vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends dco_coarse_switch

* medium switch, one bit of units in parallel
.subckt dco_medium_switch drain_p drain_n bit vdd vss units=1
Xswitch drain_p bit drain_n vss sg13_lv_nmos w=0.8u l=0.13u ng=2 m={units} ad=0.152p as=0.272p pd=1.56u ps=2.96u $ Q near 40 with 3.8 fF
Xdown drain_p bit vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u $ bias only, the switch pulls drain_n
Xup_p drain_p bit vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so the off state stays lossless
Xup_n drain_n bit vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m={units} ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends dco_medium_switch

* fine switch, one to ground on each side
.subckt dco_fine_switch drain_p drain_n bit vss units=1
Xswitch_p drain_p bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={units} ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small off capacitance
Xswitch_n drain_n bit vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m={units} ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends dco_fine_switch

* fine sub-bank behind its own series capacitors
* A unit is a minimum cap_cmim switched to ground, with a second one from its drain to ground that halves its step.
.subckt dco_fine_bank tank_p tank_n bit6 bit5 bit4 bit3 bit2 bit1 bit0 vss
Xseries_p tank_p node_p cap_cmim w=22.48u l=22.48u $ divides the unit step by about 28
Xseries_n tank_n node_n cap_cmim w=22.48u l=22.48u
Xpad_p node_p vss cap_cmim w=45.16u l=45.16u $ holds the step within 4 percent over the codes
Xpad_n node_n vss cap_cmim w=45.16u l=45.16u
Xbleed_p node_p vss vss rppd w=0.5u l=38u $ 20 kOhm, sets the node at ground
Xbleed_n node_n vss vss rppd w=0.5u l=38u
Cwire_p node_p vss 3f $ wire
Cwire_n node_n vss 3f $ wire

Xunit6_p node_p drain6_p dco_cmim_x64
Xunit6_n node_n drain6_n dco_cmim_x64
Xsplit6_p drain6_p vss dco_cmim_x64
Xsplit6_n drain6_n vss dco_cmim_x64
Xswitch6 drain6_p drain6_n bit6 vss dco_fine_switch units=64

Xunit5_p node_p drain5_p dco_cmim_x32
Xunit5_n node_n drain5_n dco_cmim_x32
Xsplit5_p drain5_p vss dco_cmim_x32
Xsplit5_n drain5_n vss dco_cmim_x32
Xswitch5 drain5_p drain5_n bit5 vss dco_fine_switch units=32

Xunit4_p node_p drain4_p dco_cmim_x16
Xunit4_n node_n drain4_n dco_cmim_x16
Xsplit4_p drain4_p vss dco_cmim_x16
Xsplit4_n drain4_n vss dco_cmim_x16
Xswitch4 drain4_p drain4_n bit4 vss dco_fine_switch units=16

Xunit3_p node_p drain3_p dco_cmim_x8
Xunit3_n node_n drain3_n dco_cmim_x8
Xsplit3_p drain3_p vss dco_cmim_x8
Xsplit3_n drain3_n vss dco_cmim_x8
Xswitch3 drain3_p drain3_n bit3 vss dco_fine_switch units=8

Xunit2_p node_p drain2_p dco_cmim_x4
Xunit2_n node_n drain2_n dco_cmim_x4
Xsplit2_p drain2_p vss dco_cmim_x4
Xsplit2_n drain2_n vss dco_cmim_x4
Xswitch2 drain2_p drain2_n bit2 vss dco_fine_switch units=4

Xunit1_p node_p drain1_p dco_cmim_x2
Xunit1_n node_n drain1_n dco_cmim_x2
Xsplit1_p drain1_p vss dco_cmim_x2
Xsplit1_n drain1_n vss dco_cmim_x2
Xswitch1 drain1_p drain1_n bit1 vss dco_fine_switch units=2

Xunit0_p node_p drain0_p cap_cmim w=1.14u l=1.14u $ minimum cap_cmim
Xunit0_n node_n drain0_n cap_cmim w=1.14u l=1.14u
Xsplit0_p drain0_p vss cap_cmim w=1.14u l=1.14u
Xsplit0_n drain0_n vss cap_cmim w=1.14u l=1.14u
Xswitch0 drain0_p drain0_n bit0 vss dco_fine_switch units=1
.ends dco_fine_bank

* tail leg
.subckt dco_tail_leg tail bit enabled vss units=1
Xres tail leg vss rppd w=3u l=4.8u m={units} $ long enough to degenerate the pair, so the code trims its current
Xswitch leg bit enabled vss sg13_lv_nmos w=24u l=0.13u ng=12 m={units} ad=4.56p as=5.16p pd=28.56u ps=33.16u $ a twentieth of the leg resistance
.ends dco_tail_leg

.subckt dco vdd vss tank_p tank_n en coarse4 coarse3 coarse2 coarse1 coarse0
+ medium4 medium3 medium2 medium1 medium0
+ fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ tail3 tail2 tail1 tail0

* cross-coupled core
* The NMOS gates are AC-coupled to a bias that moves by about a quarter of a
* vdd step, so the pair sets the current and the swing follows vdd far less
* than with DC-coupled gates.
Xp1 tank_p tank_n vdd vdd sg13_lv_pmos w=52u l=0.13u ng=10 ad=9.88p as=11.44p pd=55.8u ps=66.8u $ holds the tank common mode at the buffer threshold at ss_hot
Xp2 tank_n tank_p vdd vdd sg13_lv_pmos w=52u l=0.13u ng=10 ad=9.88p as=11.44p pd=55.8u ps=66.8u
Xn1 tank_p gate_p tail vss sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u $ starts with every bank bit on at ss_hot
Xn2 tank_n gate_n tail vss sg13_lv_nmos w=30u l=0.13u ng=10 ad=5.7p as=6.6p pd=33.8u ps=40.4u
Xcouple_p tank_n gate_p cap_cmim w=10u l=10u $ 0.15 pF, 2.5 times the gate
Xcouple_n tank_p gate_n cap_cmim w=10u l=10u
Xgate_p gate_p gate_bias vss rppd w=0.5u l=5u $ 2.6 kOhm, 0.6 ns with the gate
Xgate_n gate_n gate_bias vss rppd w=0.5u l=5u
Cwire_p tank_p vss 15f $ wire
Cwire_n tank_n vss 15f $ wire
Cwire_tail tail vss 5f $ wire
Cwire_gate_p gate_p vss 3f $ wire
Cwire_gate_n gate_n vss 3f $ wire

* NMOS gate bias, two diodes fed from en
* Feeding it from en turns the pair off in standby.
Xbias_r en gate_bias vss rppd w=0.5u l=10u $ 5 kOhm and 0.1 mA, stiff against the gates' ripple
Xbias_upper gate_bias gate_bias bias_mid vss sg13_lv_nmos w=37u l=1u ng=4 ad=6.27p as=8.745p pd=34.52u ps=51.62u $ near 0.70 V at every corner
Xbias_lower bias_mid bias_mid vss vss sg13_lv_nmos w=37u l=1u ng=4 ad=6.27p as=8.745p pd=34.52u ps=51.62u
Cwire_bias gate_bias vss 5f $ wire

* binary resistor tail
Xtail3 tail tail3 enabled vss dco_tail_leg units=8
Xtail2 tail tail2 enabled vss dco_tail_leg units=4
Xtail1 tail tail1 enabled vss dco_tail_leg units=2
Xtail0 tail tail0 enabled vss dco_tail_leg units=1
Xenable enabled en vss vss sg13_lv_nmos w=360u l=0.13u ng=120 ad=68.4p as=69.3p pd=405.6u ps=412.2u $ 2 Ohm under the whole tail
Cwire_enabled enabled vss 10f $ wire

* coarse bank, a set bit adds capacitance and lowers the frequency
Xcoarse4_p tank_p coarse4_p dco_cmim_x16 w=4.625u l=4.625u
Xcoarse4_n tank_n coarse4_n dco_cmim_x16 w=4.625u l=4.625u
Xcoarse4 coarse4_p coarse4_n coarse4 vdd vss dco_coarse_switch units=16
Xcoarse3_p tank_p coarse3_p dco_cmim_x8 w=4.625u l=4.625u
Xcoarse3_n tank_n coarse3_n dco_cmim_x8 w=4.625u l=4.625u
Xcoarse3 coarse3_p coarse3_n coarse3 vdd vss dco_coarse_switch units=8
Xcoarse2_p tank_p coarse2_p dco_cmim_x4 w=4.625u l=4.625u
Xcoarse2_n tank_n coarse2_n dco_cmim_x4 w=4.625u l=4.625u
Xcoarse2 coarse2_p coarse2_n coarse2 vdd vss dco_coarse_switch units=4
Xcoarse1_p tank_p coarse1_p dco_cmim_x2 w=4.625u l=4.625u
Xcoarse1_n tank_n coarse1_n dco_cmim_x2 w=4.625u l=4.625u
Xcoarse1 coarse1_p coarse1_n coarse1 vdd vss dco_coarse_switch units=2
Xcoarse0_p tank_p coarse0_p cap_cmim w=4.625u l=4.625u $ 16 MHz step
Xcoarse0_n tank_n coarse0_n cap_cmim w=4.625u l=4.625u
Xcoarse0 coarse0_p coarse0_n coarse0 vdd vss dco_coarse_switch units=1

* medium bank
Xmedium4_p tank_p medium4_p dco_cmim_x16 w=1.54u l=1.54u
Xmedium4_n tank_n medium4_n dco_cmim_x16 w=1.54u l=1.54u
Xmedium4 medium4_p medium4_n medium4 vdd vss dco_medium_switch units=16
Xmedium3_p tank_p medium3_p dco_cmim_x8 w=1.54u l=1.54u
Xmedium3_n tank_n medium3_n dco_cmim_x8 w=1.54u l=1.54u
Xmedium3 medium3_p medium3_n medium3 vdd vss dco_medium_switch units=8
Xmedium2_p tank_p medium2_p dco_cmim_x4 w=1.54u l=1.54u
Xmedium2_n tank_n medium2_n dco_cmim_x4 w=1.54u l=1.54u
Xmedium2 medium2_p medium2_n medium2 vdd vss dco_medium_switch units=4
Xmedium1_p tank_p medium1_p dco_cmim_x2 w=1.54u l=1.54u
Xmedium1_n tank_n medium1_n dco_cmim_x2 w=1.54u l=1.54u
Xmedium1 medium1_p medium1_n medium1 vdd vss dco_medium_switch units=2
Xmedium0_p tank_p medium0_p cap_cmim w=1.54u l=1.54u $ 1.5 MHz step
Xmedium0_n tank_n medium0_n cap_cmim w=1.54u l=1.54u
Xmedium0 medium0_p medium0_n medium0 vdd vss dco_medium_switch units=1

* fine banks, each on its own nodes
Xfine_i tank_p tank_n fine_i6 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0 vss dco_fine_bank
Xfine_p tank_p tank_n fine_p6 fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0 vss dco_fine_bank

.ends dco
