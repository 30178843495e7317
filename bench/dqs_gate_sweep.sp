* DQS gate, lone lows of pre

.include corner.spice
.include cells.spice
.include ../lane/dq_lane.sp

.param tstop=10n
.include params.spice
.include ladder.spice

* Supplies
vdd vdd 0 {vdd}
vgate vdd_gate 0 {vdd}
vother vdd_other 0 {vdd}

* Drive the gate's inputs as dqs_rx and the logic drive them
xdpre pre_in 0 pre vdd 0 dqs_rx_nor2 wn=1.5 wp=3
xddqs dqs_in dqs vdd 0 dqs_rx_inv wn=2.5 wp=5
xddqsb dqs_b_in dqs_b vdd 0 dqs_rx_inv wn=2.5 wp=5
xdarm arm_in arm vdd 0 dqs_rx_inv wn=1 wp=2
xdclr clr_in clr vdd 0 dqs_rx_inv wn=1 wp=2

* Gate
xgate dqs dqs_b pre arm clr vdd_gate 0 strobe strobe_b open dqs_gate
cstrobeb strobe_b 0 20f

* Strobe and open wires to the input stages of eight delay lines
xsb0 strobe 0 vdd_other lane_strobe_branch
xsb1 strobe 0 vdd_other lane_strobe_branch
xsb2 strobe 0 vdd_other lane_strobe_branch
xsb3 strobe 0 vdd_other lane_strobe_branch
xsb4 strobe 0 vdd_other lane_strobe_branch
xsb5 strobe 0 vdd_other lane_strobe_branch
xsb6 strobe 0 vdd_other lane_strobe_branch
xsb7 strobe 0 vdd_other lane_strobe_branch
xob0 open 0 vdd_other lane_open_branch
xob1 open 0 vdd_other lane_open_branch
xob2 open 0 vdd_other lane_open_branch
xob3 open 0 vdd_other lane_open_branch
xob4 open 0 vdd_other lane_open_branch
xob5 open 0 vdd_other lane_open_branch
xob6 open 0 vdd_other lane_open_branch
xob7 open 0 vdd_other lane_open_branch

.tran 2p {tstop} 0 50p

.options klu

.control
set num_threads=1
run
wrdata dqs_gate_sweep.txt v(pre) v(open)
echo "dqs_gate_sweep_done = 1"
.endc
.end
