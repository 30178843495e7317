* DQS preamble gate

.subckt dqs_gate_inv in out vdd vss wn=0.5 wp=1
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
.ends dqs_gate_inv

.subckt dqs_gate_invl in out vdd vss wn=1 wp=2
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ lvt at its shortest length
XMn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
.ends dqs_gate_invl

.subckt dqs_gate_nand2 a b out vdd vss wn=0.5 wp=1
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMna out a n0 vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ in series, so scaled by the stack height
XMnb n0 b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ in series, so scaled by the stack height
Cw_n0 n0 vss 1.4f
.ends dqs_gate_nand2

.subckt dqs_gate_nor2 a b out vdd vss wn=0.5 wp=1
XMpa p0 a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ in series, so scaled by the stack height
XMpb out b p0 vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ in series, so scaled by the stack height
XMna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
Cw_p0 p0 vss 1.4f
.ends dqs_gate_nor2

.subckt dqs_gate_nand3 a b c out vdd vss wn=0.5 wp=1
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMna out a n0 vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.15 ad={3*wn*0.29} as={3*wn*0.29} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)} $ in series, so scaled by the stack height
XMnb n0 b n1 vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.15 ad={3*wn*0.29} as={3*wn*0.29} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)} $ in series, so scaled by the stack height
XMnc n1 c vss vss sky130_fd_pr__nfet_01v8 w={3*wn} l=0.15 ad={3*wn*0.29} as={3*wn*0.29} pd={2*(3*wn+0.29)} ps={2*(3*wn+0.29)} $ in series, so scaled by the stack height
Cw_n0 n0 vss 1.4f
Cw_n1 n1 vss 1.4f
.ends dqs_gate_nand3

.subckt dqs_gate_dff d ck r rb q qb vdd vss
* Local clock
Xci ck ckb vdd vss dqs_gate_inv wn=0.5 wp=1 $ small clock load on the strobe
Xcd ckb ckd vdd vss dqs_gate_inv wn=0.5 wp=1 $ as ci
* Master, transparent while ck is low
XMt1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmission gate
XMt1p d ckd m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate
Xmn m1 rb m2 vdd vss dqs_gate_nand2 wn=0.5 wp=1 $ reset drives m2 high, so q clears with either clock level
Xmf m2 m3 vdd vss dqs_gate_inv wn=0.42 wp=0.42 $ weak keeper
XMt2n m3 ckd m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XMt2p m3 ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
* Slave, transparent while ck is high
XMt3n m2 ckd s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ transmission gate
XMt3p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate
Xsn s1 r q vdd vss dqs_gate_nor2 wn=0.5 wp=1 $ drives the next stage
Xsf q qb vdd vss dqs_gate_inv wn=0.5 wp=1 $ qb feeds back and leaves
XMt4n qb ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate
XMt4p qb ckd s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper gate

* Wire loads
Cw_ckb ckb vss 2.6f
Cw_ckd ckd vss 2.2f
Cw_m1 m1 vss 2.2f
Cw_m2 m2 vss 2.2f
Cw_m3 m3 vss 1.8f
Cw_s1 s1 vss 2.2f
.ends dqs_gate_dff

.subckt dqs_gate dqs dqs_b pre arm clr vdd vss strobe strobe_b open
* Invert the controls
Xiarm arm armb vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum, control path
Xipre pre preb vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum, feeds only the quiet timer

* Time the low of the strobe
* The timer runs only while the gate is ready and no close is pending. Its node rests at the supply
* and falls through the resistor while pre is high, so a single inverter after it sets the open
* latch.
Xen1 ready oclrb enb vdd vss dqs_gate_nand2 wn=0.5 wp=1 $ minimum, settles long before pre rises
Xen2 enb en vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum
Xts pre en tsrc vdd vss dqs_gate_nand2 wn=3 wp=1 $ sinks the timer, its stack small against the resistor; the rise is not timed
XRtmr tnode tsrc vss sky130_fd_pr__res_high_po_0p35 l=9 $ about 10 kohm, so the shortest opening low is 0.8 tCK at ff and the gate still opens 0.23 ns before edge -2 at ss
XCtmr tnode vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, large against the detector's gate
XMtrst tnode pre vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills the timer as pre falls, over the kicker
XMtoff tnode en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the timer full while it may not run
Xtm tnode tmr vdd vss dqs_gate_invl wn=1 wp=3 $ lvt, since standard devices at ss_cold open about 0.4 ns later on the slow ramp
XMtkick tnode tmr tk vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls the node down once tmr rises, so the latch sees a whole set
XMtken tk en vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as tkick, lets it pull only while the timer may run

* Delay the closed state seen by the ready latch
* A close on the ninth fall comes before pre rises for the postamble. Without this delay a late arm
* would see pre low in that gap and reopen the gate on the postamble.
XRcld closed cln vss sky130_fd_pr__res_high_po_0p35 l=10 $ about 11 kohm
XCcld cln vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, holds ready off about 1 ns after a close
XMcldis cln openi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears at once on opening
Xcl1 cln clnb vdd vss dqs_gate_inv wn=0.5 wp=1 $ slow input, kept small
Xcl2 clnb closedl vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum

* Time the quiet of pre
* A burst without a preamble ends in a low as long as a short preamble. Only a low of pre that
* follows a long quiet may open the gate, and every shorter low clears ready.
XRqt preb qn vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 21 kohm
XCqt qn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, quiet after about 1.5 ns of pre low
XMqdis qn pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears at once when pre rises
Xq1 qn qnb vdd vss dqs_gate_inv wn=0.5 wp=1 $ slow input, kept small
Xq2 qnb quiet vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum

* Arm on a quiet pre seen while armed and closed
Xrs arm closedl quiet rsetb vdd vss dqs_gate_nand3 wn=0.5 wp=1 $ minimum, control path
Xrsi rsetb rset vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum
Xxq quiet pre xqb vdd vss dqs_gate_nor2 wn=0.5 wp=1 $ high once a short low of pre has ended
Xxqi xqb qp vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum
Xrr arm closed qp rclr vdd vss dqs_gate_nand3 wn=0.5 wp=1 $ clears ready when disarmed, open or after a short low
Xrl1 rclr readyb ready vdd vss dqs_gate_nor2 wn=0.5 wp=1 $ ready latch
Xrl2 rset ready readyb vdd vss dqs_gate_nor2 wn=0.5 wp=1 $ ready latch

* Close at once on the fall of dqs once the close is armed, or on clr
Xic clr clrb vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum
Xka kill dqs_b armb killn vdd vss dqs_gate_nand3 wn=1 wp=2 $ fast path from the fall of dqs, arm still high holds it open
Xoc killn clrb oclr vdd vss dqs_gate_nand2 wn=1 wp=2 $ fast path
Xoci oclr oclrb vdd vss dqs_gate_inv wn=0.5 wp=1 $ stops the timer, off the fast path

* Open once the timer expires
* The set is active only while the timer may run, and the timer stops on a pending close, so the
* close always wins.
Xol1 tmr openi openbq vdd vss dqs_gate_nor2 wn=3 wp=3 $ open latch, its pull-down opens the gate through 48 um of drivers; the pull-up closes it within 0.55 ns at ss
Xol2 oclr openbq openi vdd vss dqs_gate_nor2 wn=2 wp=1 $ open latch, its pull-down takes the close within 0.2 ns at ss
* Drive the strobe gates and the open wire straight from the latch
Xog openbq openg vdd vss dqs_gate_inv wn=4 wp=8 $ drives the strobe gate
Xcg openg closedg vdd vss dqs_gate_inv wn=1 wp=2 $ drives the strobe_b gate
Xob openbq open vdd vss dqs_gate_inv wn=12 wp=24 $ drives the open wire, eight branches of 100 um, about 300 fF
Xcl openi closed vdd vss dqs_gate_inv wn=1 wp=2 $ closed state for ready and the counter, off the opening path
* Reset the counter from its own buffers
Xrb closed cntrb vdd vss dqs_gate_inv wn=1 wp=2 $ six master resets
Xrc cntrb cntr vdd vss dqs_gate_inv wn=1 wp=2 $ six slave resets

* Count falling edges of dqs while open, Johnson counter of eight states
* closed holds every stage in reset, so each close clears the count and no clr is needed
* between bursts.
Xj0 j3b dqs_b cntr cntrb j0 j0b vdd vss dqs_gate_dff $ all stages clocked together, one clock-to-q of settling
Xj1 j0 dqs_b cntr cntrb j1 j1b vdd vss dqs_gate_dff $ shift stage
Xj2 j1 dqs_b cntr cntrb j2 j2b vdd vss dqs_gate_dff $ shift stage
Xj3 j2 dqs_b cntr cntrb j3 j3b vdd vss dqs_gate_dff $ shift stage
* Arm the close on the eighth fall and every eighth after it
* State 0001 comes only after 7, 15, 23 falls. The second flop carries the decision to the rise
* before the next fall, and the close itself waits for that fall, so it never cuts a high strobe.
Xkd j2b j3 kdb vdd vss dqs_gate_nand2 wn=0.5 wp=1 $ decodes 0001
Xkdi kdb kd vdd vss dqs_gate_inv wn=0.5 wp=1 $ minimum
Xfk1 kd dqs_b cntr cntrb due dueb vdd vss dqs_gate_dff $ samples the count on the eighth fall
Xfk2 due dqs cntr cntrb kill killb vdd vss dqs_gate_dff $ holds the close from the ninth rise

* Pass the strobe while open
Xsa dqs openg sn vdd vss dqs_gate_nand2 wn=3 wp=8 $ fan-out of four to the driver
Xsd sn strobe vdd vss dqs_gate_inv wn=13 wp=30 $ drives eight delay lines and 800 um of wire, wide PMOS for equal edges
Xsb dqs_b closedg sbn vdd vss dqs_gate_nor2 wn=1 wp=2 $ light, strobe_b carries only its wire
Xsbd sbn strobe_b vdd vss dqs_gate_inv wn=2 wp=4 $ light, as sb

* Wire loads
Cw_armb armb vss 1.8f
Cw_preb preb vss 1.8f
Cw_enb enb vss 1.8f
Cw_en en vss 1.8f
Cw_tsrc tsrc vss 1.8f
Cw_tnode tnode vss 2f
Cw_tk tk vss 1f
Cw_tmr tmr vss 1.8f
Cw_closed closed vss 3f
Cw_cln cln vss 2f
Cw_openi openi vss 2.4f
Cw_clnb clnb vss 1.8f
Cw_closedl closedl vss 1.8f
Cw_qn qn vss 2f
Cw_qnb qnb vss 1.8f
Cw_quiet quiet vss 2.2f
Cw_rsetb rsetb vss 1.8f
Cw_rset rset vss 1.8f
Cw_xqb xqb vss 1.8f
Cw_qp qp vss 1.8f
Cw_rclr rclr vss 1.8f
Cw_readyb readyb vss 1.8f
Cw_ready ready vss 2.2f
Cw_oclrb oclrb vss 1.8f
Cw_clrb clrb vss 1.8f
Cw_kill kill vss 1.8f
Cw_killn killn vss 1.8f
Cw_oclr oclr vss 2.2f
Cw_openbq openbq vss 3f
Cw_openg openg vss 3f
Cw_closedg closedg vss 1.8f
Cw_cntrb cntrb vss 3.6f
Cw_cntr cntr vss 3.6f
Cw_j3b j3b vss 1.8f
Cw_j0 j0 vss 1.8f
Cw_j0b j0b vss 1.4f
Cw_j1 j1 vss 1.8f
Cw_j1b j1b vss 1.4f
Cw_j2 j2 vss 1.8f
Cw_j2b j2b vss 1.8f
Cw_j3 j3 vss 1.8f
Cw_kdb kdb vss 1.8f
Cw_kd kd vss 1.8f
Cw_due due vss 1.8f
Cw_dueb dueb vss 1.4f
Cw_killb killb vss 1.4f
Cw_sn sn vss 1.8f
Cw_sbn sbn vss 1.8f
.ends dqs_gate
