* Retimer

* Every device has the minimum length, with junctions from the kit's contact
* pitch (0.34 um of diffusion beyond the gate).

.subckt retimer_inv a y vdd vss wn=0.3u wp=0.6u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends retimer_inv

.subckt retimer_nand2 a b y vdd vss wn=0.4u wp=0.6u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends retimer_nand2

.subckt retimer_nand3 a b c y vdd vss wn=0.6u wp=0.6u
XMpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpc y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMna y a mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb mid1 b mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnc mid2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends retimer_nand3

.subckt retimer_nor3 a b c y vdd vss wn=0.4u wp=1.6u
XMpa top1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb top2 b top1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpc y c top2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMna y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends retimer_nor3

* y = not (a1 and b1 or a2 and b2), an exclusive OR or NOR when fed both polarities
.subckt retimer_aoi22 a1 b1 a2 b2 y vdd vss wn=0.4u wp=1.0u
XMpa1 top a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb1 top b1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpa2 y a2 top vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb2 y b2 top vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMna1 y a1 mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb1 mid1 b1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMna2 y a2 mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb2 mid2 b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends retimer_aoi22

* y = not (a1 and b1 or a2 and b2 or c)
.subckt retimer_aoi221 a1 b1 a2 b2 c y vdd vss wn=0.4u wp=1.2u
XMpa1 top a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb1 top b1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpa2 low a2 top vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpb2 low b2 top vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMpc y c low vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMna1 y a1 mid1 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb1 mid1 b1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMna2 y a2 mid2 vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnb2 mid2 b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
XMnc y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends retimer_aoi221

* Transmission-gate master-slave flip-flop on the rising edge of ck, with
* clocked feedback so that no write fights a keeper. Both latches are static,
* so the state survives a stopped CKVD2. qb is the slave node itself and may
* drive gates only. clear_b low holds q at 0 in either clock phase: it forces
* master_b high through the forward NAND, which the slave passes while ck is
* high, and qb high through the slave keeper while ck is low. Neither path
* fights the data input, so a D of 1 during the clear costs nothing.
.subckt retimer_dff d ck ckb q qb clear_b vdd vss

* master, open while ck is low
* pass gates 0.3 um, keepers at minimum width
XMmn d ckb master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMmp d ck master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xmaster master clear_b master_b vdd vss retimer_nand2 wn=0.6u wp=0.6u
XMmkp1 master_up master_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMmkp2 master ckb master_up vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMmkn2 master ck master_down vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMmkn1 master_down master_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave, open while ck is high
XMsn master_b ck qb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMsp master_b ckb qb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xslave qb q vdd vss retimer_inv

* slave keeper, a clocked NAND of q and clear_b
XMskp1 slave_up q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMskp0 slave_up clear_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMskp2 qb ck slave_up vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMskn2 qb ckb slave_down vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMskn1 slave_down q slave_clear vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMskn0 slave_clear clear_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire
Cmaster master vss 0.3f
Cslave qb vss 0.3f
.ends retimer_dff

* Latch transparent while en is high. The clocked-inverter input keeps the latch
* from sharing charge with the node that drives it.
.subckt retimer_latch d en en_b q vdd vss
* The data devices are twice the clocked ones, 0.9 um p and 0.6 um n, which
* speeds a write in a short window without loading the latch controls. Keeper
* at minimum width.
XMip1 in_up d vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMip2 store en_b in_up vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMin2 store en in_down vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMin1 in_down d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
* output sized for a logic input and its wire
Xout store q vdd vss retimer_inv wn=0.4u wp=0.8u
XMkp1 keep_up q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkp2 store en keep_up vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkn2 store en_b keep_down vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkn1 keep_down q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire
Cstore store vss 0.3f
.ends retimer_latch

* Clock gate with active-low enables: a latch open while ck is low, then a
* NAND on ck. The latch input is a clocked NAND of the three enables, so open
* is high while any of them is low, and the gated clock can only start or stop
* while ck is low. The clocked devices sit next to open, so enables that move
* while the latch is shut share no charge with it. open drives the clock NAND
* itself to save a stage, and the NAND couples less than 90 mV back onto it.
.subckt retimer_clock_gate ck ck_b a_b b_b c_b clock clock_b vdd vss

* NAND input
* a_b opens the gate half a period or less before edge 1, so its p device is
* 2 um and ck's 1.5 um. b_b and c_b only hold the gate open. The n stack must
* shut the gate in the half period after edge 7, so it is 1.5 um, except
* 1.2 um on ck_b to keep the load on fast_b down. c_b, the last to rise then,
* sits next to the clocked device.
XMpa up a_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpb up b_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMpc up c_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpck open ck up vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMnck open ck_b down3 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMnc down3 c_b down2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMna down2 a_b down1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMnb down1 b_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* keeper at minimum width
Xopen_b open open_b vdd vss retimer_inv
XMkp1 keep_up open_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkp2 open ck_b keep_up vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkn2 open ck keep_down vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMkn1 keep_down open_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* gated clock
* The NAND and the inverter drive seven flip-flops, about 15 fF a phase, with ck
* next to the output so that the gated edge follows CKVD2 by one stage. The
* p device on open only holds clock_b high while ck is high and the gate is
* shut, so it has the minimum width.
XMnck_clock clock_b ck clock_mid vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMnopen_clock clock_mid open vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMpck_clock clock_b ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMpopen_clock clock_b open vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xclock clock_b clock vdd vss retimer_inv wn=0.8u wp=1.6u

* wire
Copen open vss 0.3f
Copen_b open_b vss 0.3f
Cclock_b clock_b vss 4f
Cclock clock vss 4f
.ends retimer_clock_gate

.subckt retimer vdd vss en ckvd2 ckvd2_s cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 ckr phv5 phv4 phv3 phv2 phv1 phv0

* gate CKVD2 for the state flip-flops
* The gate is open from the snapped edge until the ring has run. A snapped edge
* arrives up to 419 ps after its CKVD2 edge (ss_hot), so CKVD2 may already be
* low, but the gate latch is then transparent and the first gated edge is still
* the next one (edge 1). seen takes the toggle on edge 1 and seen_d on edge 2,
* the ring runs from edge 2 to edge 7, and the gate shuts while CKVD2 is low
* after edge 7. Five terms hold it open, one after another:
*   ckvd2_s from the snapped edge, because the toggle would open the gate too
*   late for edge 1 at ss_hot
*   request (the toggle differs from seen_d) up to edge 2
*   window (the toggle differs from seen) up to edge 1
*   ring1_d from edge 1 while a CKR is due, so that the ring holds the gate
*   before request falls on edge 2
*   busy (any ring stage set) up to edge 7
* In standby ring1_d stays low and the gate shuts after edge 2.

* clear the state while en is low
* en low clears the ring, the toggle, seen, seen_d and the enable synchroniser
* at once, whether CKVD2 runs or not, so the first snapped edge after en rises
* finds the same state at every corner. The PHV latches and the gate latch are
* not cleared, as every snapped edge writes them. While the clear holds, every
* flip-flop on the gated clock has its cleared value at its input, so en may
* rise at any time.
Xen_b en en_b vdd vss retimer_inv
* sized for eight flip-flops
Xclear_b en_b clear_b vdd vss retimer_inv wn=0.6u wp=1.2u

* hold the gate while the ring runs
* busy has its own NAND so that CKR keeps its timing, with ring3_b, the last
* to rise, next to the output
Xbusy ring3_b ring2_b ring1_b busy vdd vss retimer_nand3 wn=1.2u wp=0.6u
Xrequest_b toggle seen_d_b toggle_d seen_d request_b vdd vss retimer_aoi22
* 2 um p stack with busy next to the output, as it shuts the gate
Xrun_b window ring1_d busy run_b vdd vss retimer_nor3 wn=0.5u wp=2u

* open the gate on the snapped edge
* own inverter, so that the gate and the PHV latches do not wait for the
* loaded snap buffer
Xgate_snap_b ckvd2_s gate_snap_b vdd vss retimer_inv wn=0.8u wp=1.6u
Xfast_b ckvd2 fast_b vdd vss retimer_inv wn=0.8u wp=1.6u
Xgate ckvd2 fast_b gate_snap_b request_b run_b clock clock_b vdd vss retimer_clock_gate

* buffer the snapped edge
* sized for the toggle and en_sync flip-flops and the window, with the two
* input inverters together as heavy on ckvd2_s as before
Xsnap_b ckvd2_s snap_b vdd vss retimer_inv wn=0.4u wp=0.8u
Xsnap snap_b snap vdd vss retimer_inv wn=0.6u wp=1.2u

* synchronise en
* en_sync takes en_meta on the snapped edge, while token is low. On the gated
* clock it would rise on edge 2 just as token falls, and the overlap would
* pulse start_b and open the gate for a stray edge 3.
Xen_meta en clock clock_b en_meta en_meta_b clear_b vdd vss retimer_dff
Xen_sync en_meta snap snap_b en_sync en_sync_b clear_b vdd vss retimer_dff

* toggle on each snapped edge
Xtoggle toggle_d snap snap_b toggle toggle_b clear_b vdd vss retimer_dff
Xtoggle_d toggle toggle_d vdd vss retimer_inv

* carry the toggle into the CKVD2 domain
* The toggle moves an insertion delay plus a clock-to-output delay after the
* snapped edge, so seen takes it on edge 1.
Xseen toggle clock clock_b seen seen_b clear_b vdd vss retimer_dff
Xseen_d seen clock clock_b seen_d seen_d_b clear_b vdd vss retimer_dff
Xtoken seen seen_d seen_b seen_d_b token vdd vss retimer_aoi22

* gate the start with the synchronised enable
* en_sync moves only on a snapped edge, and token only on edges 1 and 2, so
* start lasts a whole period or not at all. en_meta takes a rising en on the
* first gated edge after it, and en_sync carries it to the next snapped edge,
* so CKR follows a rising en by one or two reference cycles. The clear acts
* at once, and would cut a running CKR pulse short. The logic must therefore
* lower en on a FREF rising edge, which falls between one CKR pulse and the
* next (CKR is high from about 2 to at most 9 ns after FREF), and no later
* than the DCO's enable, so that no pulse is stretched over a stopped CKVD2.
* Once en is low every flip-flop holds its cleared value, so runt clock pulses
* from a DCO that starts or stops cannot change any state.
Xstart_b token en_sync start_b vdd vss retimer_nand2

* time the CKR pulse
* A three-stage twisted ring leaves 000 on start and steps through 100 110 111
* 011 001 back to 000. One stage moves on each edge, so CKR, the OR of the three,
* has no glitch and is high for five CKVD2 periods, from the second to the seventh
* rising edge after the snapped one.
Xring1_hold ring1 ring3_b ring1_hold vdd vss retimer_nand2
Xring1_d start_b ring1_hold ring1_d vdd vss retimer_nand2
Xring1 ring1_d clock clock_b ring1 ring1_b clear_b vdd vss retimer_dff
Xring2 ring1 clock clock_b ring2 ring2_b clear_b vdd vss retimer_dff
Xring3 ring2 clock clock_b ring3 ring3_b clear_b vdd vss retimer_dff

* buffer CKR
* sized for 50 fF of clock tree
Xckr_any ring1_b ring2_b ring3_b ckr_any vdd vss retimer_nand3
Xckr_mid ckr_any ckr_mid vdd vss retimer_inv wn=0.8u wp=1.6u
Xckr_out ckr_mid ckr vdd vss retimer_inv wn=3u wp=6u

* hold the PHV n side shut while CKVD2 is high
* The p stack is wide, so that a late snapped edge still writes a 1 at
* ff_cold, with gate_snap_b, the last to fall then, next to the output. The
* gate_snap_b devices are kept small, because gate_snap_b also shuts the p side
* and the clock gate.
XMphv_open_pck phv_open_top ckvd2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMphv_open_psnap phv_open gate_snap_b phv_open_top vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XMphv_open_nck phv_open ckvd2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMphv_open_nsnap phv_open gate_snap_b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* latch PHV
* PHV is the count held once the counter has counted the snapped edge itself,
* with no offset. The ripple reaches the upper bits up to 600 ps after the
* edge (ss_hot), and edge 1 moves bit 0 again 150 to 170 ps after it at ss_hot
* and ss_cold. The p side (which writes a 1 to 0) is open while ckvd2_s is
* high. ckvd2_s falls 200 to 380 ps after CKVD2 does, so at the slow corners
* only as edge 1 comes, and the p side then shuts about 90 ps after edge 1.
* The n side is open only while CKVD2 is low as well, so that it shuts one
* gate after edge 1 (about 65 ps at ss_hot) whatever the snapshot's delay.
Xphv5 cnt5 phv_open gate_snap_b phv5 vdd vss retimer_latch
Xphv4 cnt4 phv_open gate_snap_b phv4 vdd vss retimer_latch
Xphv3 cnt3 phv_open gate_snap_b phv3 vdd vss retimer_latch
Xphv2 cnt2 phv_open gate_snap_b phv2 vdd vss retimer_latch
Xphv1 cnt1 phv_open gate_snap_b phv1 vdd vss retimer_latch
Xphv0 cnt0 phv_open gate_snap_b phv0 vdd vss retimer_latch

* hold the gate until seen takes the toggle
* The window opens on the snapped edge, stays open while the toggle differs
* from seen, and closes when seen follows it on edge 1. The toggle moves while
* ckvd2_s is still high and seen only after it has fallen, so the window has
* no glitch.
Xwindow_b toggle seen_b toggle_d seen snap window_b vdd vss retimer_aoi221
Xwindow window_b window vdd vss retimer_inv

* wire
Csnap_b snap_b vss 2f
Csnap snap vss 2f
Cen_meta en_meta vss 0.5f
Cen_b en_b vss 0.5f
Cclear_b clear_b vss 3f
Ctoggle toggle vss 1f
Ctoken token vss 1f
Cbusy busy vss 0.5f
Crequest_b request_b vss 0.5f
Crun_b run_b vss 0.5f
Cgate_snap_b gate_snap_b vss 2f
Cstart_b start_b vss 1f
Cring1 ring1 vss 1f
Cckr_any ckr_any vss 1f
Cckr_mid ckr_mid vss 1f
Cckr ckr vss 2f
Cwindow window vss 0.5f
Cwindow_b window_b vss 0.5f
Cfast_b fast_b vss 0.5f
Cphv_open phv_open vss 1.5f
.ends retimer
