* DQS gate, two bursts at the minimum gap and a seamless group

.include corner.spice
.include cells.spice
.include ../lane/dq_lane.sp

.param tck=1n tramp=30p tstart=4n nseam=3
.param tburst={22*tck} tstop={tstart+2*tburst+(8*nseam+10)*tck}
* Receiver timing: pre rises tpre into the static preamble, dqs lags the pads by trx, and pre
* flags each low half for tlow and the postamble for tpost.
.param tpre=0.45n trx=0.2n tlow=0.43n tpost=0.9n
.include params.spice

* Supplies
vdd vdd 0 {vdd}
vgate vdd_gate 0 {vdd}
vother vdd_other 0 {vdd}

* Strobe low intervals at the receiver outputs
* Bursts A and B are 14 tCK apart from data end to data start, and the group that follows runs
* nseam bursts on with no preamble between them. dqs rests high in the idle, which gives the gate
* a fall before every preamble.
vls1 lo ls1 pulse(0 {vdd} {tstart+trx-tramp/2} {tramp} {tramp} {2*tck-tramp} {tburst} 3)
vls2 ls1 ls2 pulse(0 {vdd} {tstart+trx+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vls3 ls2 ls3 pulse(0 {vdd} {tstart+tburst+trx+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vls4 ls3 0 pulse(0 {vdd} {tstart+2*tburst+trx+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} {8*nseam+1})
vlb0 lob lb0 {vdd}
vlb1 lb0 lb1 pulse(0 {-vdd} {tstart+trx-tramp/2} {tramp} {tramp} {2*tck-tramp} {tburst} 3)
vlb2 lb1 lb2 pulse(0 {-vdd} {tstart+trx+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vlb3 lb2 lb3 pulse(0 {-vdd} {tstart+tburst+trx+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vlb4 lb3 0 pulse(0 {-vdd} {tstart+2*tburst+trx+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} {8*nseam+1})

* pre high over each static preamble, each low half and the postamble
vps0 preb ps0 {vdd}
vps1 ps0 ps1 pulse(0 {-vdd} {tstart+tpre-tramp/2} {tramp} {tramp} {2*tck+trx-tpre-tramp} {tburst} 3)
vps2 ps1 ps2 pulse(0 {-vdd} {tstart+trx+2.5*tck-tramp/2} {tramp} {tramp} {tlow-tramp} {tck} 8)
vps3 ps2 ps3 pulse(0 {-vdd} {tstart+trx+10.5*tck-tramp/2} {tramp} {tramp} {tpost-tramp} {tburst} 2)
vps4 ps3 ps4 pulse(0 {-vdd} {tstart+tburst+trx+2.5*tck-tramp/2} {tramp} {tramp} {tlow-tramp} {tck} 8)
vps5 ps4 ps5 pulse(0 {-vdd} {tstart+2*tburst+trx+2.5*tck-tramp/2} {tramp} {tramp} {tlow-tramp} {tck} {8*nseam})
vps6 ps5 0 pulse(0 {-vdd} {tstart+2*tburst+trx+(2.5+8*nseam)*tck-tramp/2} {tramp} {tramp} {tpost-tramp} {tck} 1)

* Logic controls
* clr resets the gate once at the start, and never between bursts. arm falls during the data of
* A and of the group's last burst, rises again across A's postamble, and stays high over the end
* of every earlier burst of the group.
varm armb 0 pwl 0 {vdd} {tstart-2*tck} {vdd} {tstart-2*tck+tramp} 0
+ {tstart+7*tck} 0 {tstart+7*tck+tramp} {vdd}
+ {tstart+11*tck} {vdd} {tstart+11*tck+tramp} 0
+ {tstart+tburst+7*tck} 0 {tstart+tburst+7*tck+tramp} {vdd}
+ {tstart+tburst+13*tck} {vdd} {tstart+tburst+13*tck+tramp} 0
+ {tstart+2*tburst+(8*nseam-1)*tck} 0 {tstart+2*tburst+(8*nseam-1)*tck+tramp} {vdd}
vclr clrb 0 pwl 0 0 {tstart-3*tck} 0 {tstart-3*tck+tramp} {vdd}

* Drive the gate's inputs as dqs_rx drives them
xddqs lo dqs vdd 0 dqs_rx_inv wn=2.5 wp=5
xddqsb lob dqs_b vdd 0 dqs_rx_inv wn=2.5 wp=5
xdpre preb pre vdd 0 dqs_rx_inv wn=1 wp=2
xdarm armb arm vdd 0 dqs_rx_inv wn=1 wp=2
xdclr clrb clr vdd 0 dqs_rx_inv wn=1 wp=2

* Gate
xgate dqs dqs_b pre arm clr vdd_gate 0 strobe strobe_b open dqs_gate
cstrobeb strobe_b 0 20f

* Strobe and open wires to eight delay lines
* Branch 0 ends at a whole strobe_dly at code 0, the other seven at its input stages.
rstrobe0 strobe strobe_end0 42
cstrobe0a strobe 0 10f
cstrobe0b strobe_end0 0 10f
ropen0 open open_end0 42
copen0a open 0 10f
copen0b open_end0 0 10f
xdly strobe_end0 open_end0 ck ckb open_d vdd_other 0 0 0 0 0 0 0 0 strobe_dly
cck ck 0 40f
cckb ckb 0 40f
copend open_d 0 10f
xsb1 strobe 0 vdd_other lane_strobe_branch
xsb2 strobe 0 vdd_other lane_strobe_branch
xsb3 strobe 0 vdd_other lane_strobe_branch
xsb4 strobe 0 vdd_other lane_strobe_branch
xsb5 strobe 0 vdd_other lane_strobe_branch
xsb6 strobe 0 vdd_other lane_strobe_branch
xsb7 strobe 0 vdd_other lane_strobe_branch
xob1 open 0 vdd_other gate_open_branch
xob2 open 0 vdd_other gate_open_branch
xob3 open 0 vdd_other gate_open_branch
xob4 open 0 vdd_other gate_open_branch
xob5 open 0 vdd_other gate_open_branch
xob6 open 0 vdd_other gate_open_branch
xob7 open 0 vdd_other gate_open_branch

* Open wire branch to another delay line
* Its end is the first cell's two nand inputs of strobe_dly's open line, as one gate.
.subckt gate_open_branch open vss vdd
rwire open end 42
cwire_a open vss 10f
cwire_b end vss 10f
xn1 m end vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ four stack inputs of the first cell
xp1 m end vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two pull-ups of the first cell
cm m vss 6f
.ends gate_open_branch

.csparam tstart={tstart} tstop={tstop}
.tran 2p {tstop} 0 20p

.options klu

.control
set num_threads=1
run

* Average the gate's supply current
let t0 = tstart - 1n
meas tran igate avg i(vgate) from=$&t0 to=$&tstop
let idd_ua = -1e6 * igate
echo "dqs_gate_idd_ua = $&idd_ua"

* Hand the waveforms to the bench script
wrdata dqs_gate_tran.txt v(dqs) v(dqs_b) v(pre) v(arm) v(clr) v(strobe) v(strobe_end0) v(strobe_b) v(open) v(open_end0) v(ck)
.endc
.end
