* DQS gate behind the receiver, opening against the first toggling rise

.include corner.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp
.include ../lane/dq_lane.sp

.param tck=1n tramp=100p tstart=3n
.param tstop={tstart+6*tck}
.param cpad_far=200f cpad_near=130f term_code=11
.include params.spice

* Supplies
vdd vdd 0 {vdd}
vgate vdd_gate 0 {vdd}
vother vdd_other 0 {vdd}
vddq vddq 0 {vddq}
vpd pd 0 0

* Bias
xbias vdd 0 pd nb bias

* Far-end driver inputs, high pulls the pin down
* A static preamble of 2 tCK, then the toggling preamble and the first data periods.
vgt1 gt gt1 pulse(0 {vdd} {tstart-tramp/2} {tramp} {tramp} {2*tck-tramp} {tstop} 1)
vgt2 gt1 0 pulse(0 {vdd} {tstart+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 3)
vgc gc 0 pulse(0 {vdd} {tstart+2*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 3)
xdrvt far_t gt vdd 0 pod_driver
xdrvc far_c gc vdd 0 pod_driver
cfart far_t 0 {cpad_far}
cfarc far_c 0 {cpad_far}

* Routes
xroutet far_t dqs_t route6
xroutec far_c dqs_c route6

* Pads, ESD and termination
xesdt dqs_t vddq 0 esd
xesdc dqs_c vddq 0 esd
cpadt dqs_t 0 {cpad_near}
cpadc dqs_c 0 {cpad_near}
xtermt dqs_t vddq vdd 0 t0 t1 t2 t3 term
xtermc dqs_c vddq vdd 0 t0 t1 t2 t3 term
.func bit(code, n) {floor(code / pow(2, n)) - 2*floor(code / pow(2, n+1))}
vt0 t0 0 {vdd*bit(term_code, 0)}
vt1 t1 0 {vdd*bit(term_code, 1)}
vt2 t2 0 {vdd*bit(term_code, 2)}
vt3 t3 0 {vdd*bit(term_code, 3)}

* Logic controls through CMOS drivers, armed after a clr at the start
varm armin 0 pwl 0 {vdd} {tstart-2*tck} {vdd} {tstart-2*tck+tramp} 0
vclr clrin 0 pwl 0 0 {tstart-2.5*tck} 0 {tstart-2.5*tck+tramp} {vdd}
xdarm armin arm vdd 0 dqs_rx_inv wn=1 wp=2
xdclr clrin clr vdd 0 dqs_rx_inv wn=1 wp=2

* Receiver and gate
xrx dqs_t dqs_c vdd 0 nb pd dqs dqs_b pre dqs_rx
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

.tran 2p {tstop} 0 20p

.options klu

.control
set num_threads=1
run
let vd = v(dqs_t) - v(dqs_c)
wrdata dqs_gate_lead.txt vd v(dqs) v(pre) v(xsb0.end) v(xob0.end)
echo "dqs_gate_lead_done = 1"
.endc
.end
