* DQ lane with its byte's strobe path

.subckt dq_lane dq dqs_t dqs_c vref arm clr pd
+ t0 t1 t2 t3 c0 c1 c2 c3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 s0 s1
+ q0 q1 q2 q3 q4 q5 q6 q7 half wclk vdd vddq vss vdd_other

* pads
xesd_dq dq vddq vss esd
xesd_dqs_t dqs_t vddq vss esd
xesd_dqs_c dqs_c vddq vss esd
xterm_dq dq vddq vdd vss t0 t1 t2 t3 term
xterm_dqs_t dqs_t vddq vdd vss t0 t1 t2 t3 term
xterm_dqs_c dqs_c vddq vdd vss t0 t1 t2 t3 term

* data path
xbias vdd vss pd nb bias
xctle dq vref outp outn vdd vss nb c0 c1 c2 c3 ctle

* Vref inputs of the fifteen other CTLEs on the shared pin
xvref1 vref nb vss vdd_other lane_vref_load
xvref2 vref nb vss vdd_other lane_vref_load
xvref3 vref nb vss vdd_other lane_vref_load
xvref4 vref nb vss vdd_other lane_vref_load
xvref5 vref nb vss vdd_other lane_vref_load
xvref6 vref nb vss vdd_other lane_vref_load
xvref7 vref nb vss vdd_other lane_vref_load
xvref8 vref nb vss vdd_other lane_vref_load
xvref9 vref nb vss vdd_other lane_vref_load
xvref10 vref nb vss vdd_other lane_vref_load
xvref11 vref nb vss vdd_other lane_vref_load
xvref12 vref nb vss vdd_other lane_vref_load
xvref13 vref nb vss vdd_other lane_vref_load
xvref14 vref nb vss vdd_other lane_vref_load
xvref15 vref nb vss vdd_other lane_vref_load
xslicer_r outp outn ck vdd vss qr qrb slicer
xslicer_f outp outn ckb vdd vss qf qfb slicer

* strobe receiver and gate
xdqs_rx dqs_t dqs_c vdd vss nb pd dqs dqs_b pre dqs_rx
xdqs_gate dqs dqs_b pre arm clr vdd vss strobe strobe_b open dqs_gate

* strobe wire to eight delay lines
* Each branch is 100 um of 0.3 um wide metal 2: about 42 ohm and 20 fF, as a pi.
rstrobe0 strobe strobe_end0 42
cstrobe0a strobe vss 10f
cstrobe0b strobe_end0 vss 10f
ropen0 open open_end0 42
copen0a open vss 10f
copen0b open_end0 vss 10f
xload1 strobe vss vdd_other lane_strobe_branch
xload2 strobe vss vdd_other lane_strobe_branch
xload3 strobe vss vdd_other lane_strobe_branch
xload4 strobe vss vdd_other lane_strobe_branch
xload5 strobe vss vdd_other lane_strobe_branch
xload6 strobe vss vdd_other lane_strobe_branch
xload7 strobe vss vdd_other lane_strobe_branch
xopen1 open vss vdd_other lane_open_branch
xopen2 open vss vdd_other lane_open_branch
xopen3 open vss vdd_other lane_open_branch
xopen4 open vss vdd_other lane_open_branch
xopen5 open vss vdd_other lane_open_branch
xopen6 open vss vdd_other lane_open_branch
xopen7 open vss vdd_other lane_open_branch

* per-bit delay and deserialiser
xstrobe_dly strobe_end0 open_end0 ck ckb open_d vdd vss dl0 dl1 dl2 dl3 dl4 dl5 dl6 strobe_dly
xdeser qr qf ck ckb open_d s0 s1 q0 q1 q2 q3 q4 q5 q6 q7 half wclk vdd vss deser

* wire loads
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_ck ck vss 3f
cw_ckb ckb vss 3f
cw_qr qr vss 2f
cw_qf qf vss 2f
cw_dqs dqs vss 2f
cw_dqs_b dqs_b vss 2f
cw_pre pre vss 2f
cw_open_d open_d vss 2f
cw_nb nb vss 3f
.ends dq_lane

* Other seven delay lines seen from the strobe wire
* Each is its wire and the input inverter of a delay line, sized as in strobe_dly, with the
* first cell's nands and the off fine units as its load. The rest of each line is left out to
* keep the lane's run time down. Their supply is apart, because their power belongs to the
* other seven DQs.
.subckt lane_strobe_branch strobe vss vdd
rwire strobe end 42
cwire_a strobe vss 10f
cwire_b end vss 10f
xn1 m end vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as strobe_dly's input inverter
xp1 m end vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ as strobe_dly's input inverter
cm m vss 18f
.ends lane_strobe_branch

* Open wire to another delay line
* Its wire and the first cell's two nand inputs of strobe_dly's open line, as one gate.
.subckt lane_open_branch open vss vdd
rwire open end 42
cwire_a open vss 10f
cwire_b end vss 10f
xn1 m end vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ four stack inputs of the first cell
xp1 m end vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pull-ups of the first cell
cm m vss 6f
.ends lane_open_branch

* Vref input of another DQ's CTLE
* The follower, its current source and bias, as in ctle, with the pair's gate on the follower's
* source. The pair's drain goes to the supply and its source to one bias unit, which keeps the gate
* in saturation as in the CTLE without the rest of that stage.
.subckt lane_vref_load vref nb vss vdd
xpb pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMpb
xpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMpd
xcn gn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ as XMcn
xfn vss vref gn gn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6 $ as XMfn
xin vdd gn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ as XMinn
xtail sn nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit
cw_pb pb vss 2.2f
cw_gn gn vss 1.8f
cw_sn sn vss 1.4f
.ends lane_vref_load
