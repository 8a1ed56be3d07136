* Vernier TDC

* Pseudo-differential stop cell. The rails swap at every cell, so out_a rises
* whenever in_a rises. Four fingers of 2.5/5 um keep the cell near 30 ps at
* tt, with its fixed loads small beside its own input. The out_b side is
* 3.4/6.8 um because out_b also drives a sampler clock buffer. Its wider
* gates load in_a by about as much as that buffer loads in_b, so both rails
* carry the same load and the odd and even steps stay alike.
.subckt tdc_cell vdd vss in_a in_b out_a out_b
Xa_n out_a in_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=4 ad=0.475p as=0.6625p pd=4.02u ps=5.87u
Xa_p out_a in_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
Xb_n out_b in_a vss vss sg13_lv_nmos w=3.4u l=0.13u ng=4 ad=0.646p as=0.901p pd=4.92u ps=7.22u
Xb_p out_b in_a vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=4 ad=1.292p as=1.802p pd=8.32u ps=12.32u

* Weak cross coupling, 0.3/0.4 um, holds the rails together at little cost
* in speed. A stronger 0.6/0.8 um took the largest step under 10 ps at
* ss_hot, but it left the TDC 29 ps of range at ff_cold, which 10 mV of
* supply ripple through the DTC overran while the loop acquired.
Xab_n out_b out_a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xab_p out_b out_a vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xba_n out_a out_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xba_p out_a out_b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
.ends tdc_cell

* Cell with 1/1.4 um cross coupling, for the start line and the first
* stop cell. It damps the skew that the input split leaves between the rails,
* which would otherwise alternate from cell to cell and show up as uneven
* steps. Its extra delay is part of the start stage and sets most of the step.
.subckt tdc_cell_damped vdd vss in_a in_b out_a out_b
Xa_n out_a in_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=4 ad=0.475p as=0.6625p pd=4.02u ps=5.87u
Xa_p out_a in_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
Xb_n out_b in_a vss vss sg13_lv_nmos w=2.5u l=0.13u ng=4 ad=0.475p as=0.6625p pd=4.02u ps=5.87u
Xb_p out_b in_a vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 ad=0.95p as=1.325p pd=6.52u ps=9.62u
Xab_n out_b out_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xab_p out_b out_a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xba_n out_a out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xba_p out_a out_b vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
.ends tdc_cell_damped

* Damped cell at 1.1/2.2 um, first in the start line. Its extra delay puts
* code 1 a few ps after zero skew, and the width sets that offset (about
* 4 ps more at tt for each 0.1 um less).
.subckt tdc_cell_lead vdd vss in_a in_b out_a out_b
Xa_n out_a in_b vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 ad=0.209p as=0.374p pd=1.86u ps=3.56u
Xa_p out_a in_b vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
Xb_n out_b in_a vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 ad=0.209p as=0.374p pd=1.86u ps=3.56u
Xb_p out_b in_a vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
Xab_n out_b out_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xab_p out_b out_a vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
Xba_n out_a out_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xba_p out_a out_b vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
.ends tdc_cell_lead

* Sampler clock buffer on the falling stop rail. 0.8/1.6 um gives the sense amplifier clock (about 7 fF) a sharp edge.
.subckt tdc_clock_buffer vdd vss in out
Xn out in vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xp out in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
.ends tdc_clock_buffer

* StrongARM sense amplifier and set-reset latch
.subckt tdc_sense vdd vss clock sample_p sample_n q

* The 2 um tail and the 1.5/1 um cross pair part the outputs sooner than a
* 1.2 um tail and a 1/0.4 um pair. With the slower pair both drains emptied
* before the outputs parted, and each threshold was set by a race with the
* end of the clock pulse, which device mismatch moved by several ps.
Xtail tail clock vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* 1.2 um inputs, the load that the start line carries
Xin_l drain_l sample_p tail vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
Xin_r drain_r sample_n tail vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

* cross pair
Xcross_nl out_l out_r drain_l vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xcross_nr out_r out_l drain_r vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xcross_pl out_l out_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcross_pr out_r out_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Always-on link between the input drains. A start edge that arrives while
* the clock is high turns one input off, and without the link that side has
* no path to the tail, both outputs stall half way and the latch keeps its
* old state, which made a code hold for about 8 ps below its threshold.
Xshort drain_l vdd drain_r vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* reset while the clock is low
Xpre_l out_l clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpre_r out_r clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Xpre_dl drain_l clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xpre_dr drain_r clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Precharge the tail as well. Left to recharge through an input in weak
* inversion, it was still 0.15 V low 20 ns after a decision, so every
* threshold depended on the time since the last pair.
Xpre_tail tail clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* active-high set and reset
Xset_n set out_l vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xset_p set out_l vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
Xreset_n reset out_r vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
Xreset_p reset out_r vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* latch, each side pulled up by its own sense output and down by the other;
* 1.5/1 um drive THERM into a logic input and its wire
Xq_p q out_l vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xq_n q reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xqb_p qb out_r vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xqb_n qb set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* keeper, weak enough for the drivers above to overturn
Xkeep_qn q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xkeep_qp q qb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
Xkeep_qbn qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xkeep_qbp qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* wire
Cw_l out_l vss 0.3f
Cw_r out_r vss 0.3f
Cw_set set vss 0.3f
Cw_reset reset vss 0.3f
Cw_qb qb vss 0.3f
Cw_q q vss 1f
.ends tdc_sense

.subckt tdc vdd vss start stop therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0

* Split each input into two rails, a pass gate beside the inverter. The
* start split is 0.8/1.6 um, against 1.75/3.5 um for stop, so the start
* edge leaves later and code 1 begins near zero skew. Its slower edge also
* evens out the first step.
Xstart_inv_n start_b0 start vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2 ad=0.152p as=0.272p pd=1.56u ps=2.96u
Xstart_inv_p start_b0 start vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
Xstart_pass_n start_a0 vdd start vss sg13_lv_nmos w=0.8u l=0.13u ng=2 ad=0.152p as=0.272p pd=1.56u ps=2.96u
Xstart_pass_p start_a0 vss start vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
Xstop_inv_n stop_b0 stop vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2 ad=0.3325p as=0.595p pd=2.51u ps=4.86u
Xstop_inv_p stop_b0 stop vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
Xstop_pass_n stop_a0 vdd stop vss sg13_lv_nmos w=1.75u l=0.13u ng=2 ad=0.3325p as=0.595p pd=2.51u ps=4.86u
Xstop_pass_p stop_a0 vss stop vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u

* start line, the last cell only loads the last sampled node
Xstart1 vdd vss start_a0 start_b0 start_a1 start_b1 tdc_cell_lead
Xstart2 vdd vss start_a1 start_b1 start_a2 start_b2 tdc_cell_damped
Xstart3 vdd vss start_a2 start_b2 start_a3 start_b3 tdc_cell_damped
Xstart4 vdd vss start_a3 start_b3 start_a4 start_b4 tdc_cell_damped
Xstart5 vdd vss start_a4 start_b4 start_a5 start_b5 tdc_cell_damped
Xstart6 vdd vss start_a5 start_b5 start_a6 start_b6 tdc_cell_damped
Xstart7 vdd vss start_a6 start_b6 start_a7 start_b7 tdc_cell_damped
Xstart8 vdd vss start_a7 start_b7 start_a8 start_b8 tdc_cell_damped
Xstart9 vdd vss start_a8 start_b8 start_a9 start_b9 tdc_cell_damped
Xstart10 vdd vss start_a9 start_b9 start_a10 start_b10 tdc_cell_damped

* stop line, the last cell only loads the last sampled node
Xstop1 vdd vss stop_a0 stop_b0 stop_a1 stop_b1 tdc_cell_damped
Xstop2 vdd vss stop_a1 stop_b1 stop_a2 stop_b2 tdc_cell
Xstop3 vdd vss stop_a2 stop_b2 stop_a3 stop_b3 tdc_cell
Xstop4 vdd vss stop_a3 stop_b3 stop_a4 stop_b4 tdc_cell
Xstop5 vdd vss stop_a4 stop_b4 stop_a5 stop_b5 tdc_cell
Xstop6 vdd vss stop_a5 stop_b5 stop_a6 stop_b6 tdc_cell
Xstop7 vdd vss stop_a6 stop_b6 stop_a7 stop_b7 tdc_cell
Xstop8 vdd vss stop_a7 stop_b7 stop_a8 stop_b8 tdc_cell

* Samplers. Stage i is clocked from stop node i and reads start node i + 2,
* which makes up for the clock buffer and the sense amplifier's aperture,
* about two start cells in all.
Xclock0 vdd vss stop_b0 clock0 tdc_clock_buffer
Xsense0 vdd vss clock0 start_a2 start_b2 therm0 tdc_sense
Xclock1 vdd vss stop_b1 clock1 tdc_clock_buffer
Xsense1 vdd vss clock1 start_a3 start_b3 therm1 tdc_sense
Xclock2 vdd vss stop_b2 clock2 tdc_clock_buffer
Xsense2 vdd vss clock2 start_a4 start_b4 therm2 tdc_sense
Xclock3 vdd vss stop_b3 clock3 tdc_clock_buffer
Xsense3 vdd vss clock3 start_a5 start_b5 therm3 tdc_sense
Xclock4 vdd vss stop_b4 clock4 tdc_clock_buffer
Xsense4 vdd vss clock4 start_a6 start_b6 therm4 tdc_sense
Xclock5 vdd vss stop_b5 clock5 tdc_clock_buffer
Xsense5 vdd vss clock5 start_a7 start_b7 therm5 tdc_sense
Xclock6 vdd vss stop_b6 clock6 tdc_clock_buffer
Xsense6 vdd vss clock6 start_a8 start_b8 therm6 tdc_sense
Xclock7 vdd vss stop_b7 clock7 tdc_clock_buffer
Xsense7 vdd vss clock7 start_a9 start_b9 therm7 tdc_sense

* wire
Cw_sa0 start_a0 vss 1f
Cw_sb0 start_b0 vss 1f
Cw_sa1 start_a1 vss 1f
Cw_sb1 start_b1 vss 1f
Cw_sa2 start_a2 vss 1f
Cw_sb2 start_b2 vss 1f
Cw_sa3 start_a3 vss 1f
Cw_sb3 start_b3 vss 1f
Cw_sa4 start_a4 vss 1f
Cw_sb4 start_b4 vss 1f
Cw_sa5 start_a5 vss 1f
Cw_sb5 start_b5 vss 1f
Cw_sa6 start_a6 vss 1f
Cw_sb6 start_b6 vss 1f
Cw_sa7 start_a7 vss 1f
Cw_sb7 start_b7 vss 1f
Cw_sa8 start_a8 vss 1f
Cw_sb8 start_b8 vss 1f
Cw_sa9 start_a9 vss 1f
Cw_sb9 start_b9 vss 1f
Cw_sa10 start_a10 vss 1f
Cw_sb10 start_b10 vss 1f
Cw_pa0 stop_a0 vss 1f
Cw_pb0 stop_b0 vss 1f
Cw_pa1 stop_a1 vss 1f
Cw_pb1 stop_b1 vss 1f
Cw_pa2 stop_a2 vss 1f
Cw_pb2 stop_b2 vss 1f
Cw_pa3 stop_a3 vss 1f
Cw_pb3 stop_b3 vss 1f
Cw_pa4 stop_a4 vss 1f
Cw_pb4 stop_b4 vss 1f
Cw_pa5 stop_a5 vss 1f
Cw_pb5 stop_b5 vss 1f
Cw_pa6 stop_a6 vss 1f
Cw_pb6 stop_b6 vss 1f
Cw_pa7 stop_a7 vss 1f
Cw_pb7 stop_b7 vss 1f
Cw_pa8 stop_a8 vss 1f
Cw_pb8 stop_b8 vss 1f
Cw_start start vss 2f
Cw_stop stop vss 2f
.ends tdc
