* Gate against a long postamble and a missing preamble, 25 dB route

.include corner.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp
.include ../lane/dq_lane.sp

.param tstop=47n
.param cpad_far=200f cpad_near=130f term_code=11
.include params.spice

* Supplies
vdd vdd 0 {vdd}
vother vdd_other 0 {vdd}
vddq vddq 0 {vddq}
vpd pd 0 0

* Bias
xbias vdd 0 pd nb bias

* Far-end drivers, input high pulls the pin down
* A good burst with its preamble, then a burst without one while arm stays high.
vgt gt 0 pwl
+ 0.000n 0 3.950n 0 4.050n {vdd} 5.950n {vdd} 6.050n 0 6.450n 0 6.550n {vdd} 6.950n {vdd}
+ 7.050n 0 7.450n 0 7.550n {vdd} 7.950n {vdd} 8.050n 0 8.450n 0 8.550n {vdd} 8.950n {vdd}
+ 9.050n 0 9.450n 0 9.550n {vdd} 9.950n {vdd} 10.050n 0 10.450n 0 10.550n {vdd} 10.950n {vdd}
+ 11.050n 0 11.450n 0 11.550n {vdd} 11.950n {vdd} 12.050n 0 12.450n 0 12.550n {vdd}
+ 12.950n {vdd} 13.050n 0 13.450n 0 13.550n {vdd} 13.950n {vdd} 14.050n 0 14.450n 0
+ 14.550n {vdd} 14.950n {vdd} 15.050n 0 23.450n 0 23.550n {vdd} 23.950n {vdd} 24.050n 0
+ 24.450n 0 24.550n {vdd} 24.950n {vdd} 25.050n 0 25.450n 0 25.550n {vdd} 25.950n {vdd}
+ 26.050n 0 26.450n 0 26.550n {vdd} 26.950n {vdd} 27.050n 0 27.450n 0 27.550n {vdd}
+ 27.950n {vdd} 28.050n 0 28.450n 0 28.550n {vdd} 28.950n {vdd} 29.050n 0 29.450n 0
+ 29.550n {vdd} 29.950n {vdd} 30.050n 0 30.450n 0 30.550n {vdd} 30.950n {vdd} 31.050n 0
+ 31.450n 0 31.550n {vdd} 31.950n {vdd} 32.050n 0
vgc gc 0 pwl
+ 0.000n 0 5.950n 0 6.050n {vdd} 6.450n {vdd} 6.550n 0 6.950n 0 7.050n {vdd} 7.450n {vdd}
+ 7.550n 0 7.950n 0 8.050n {vdd} 8.450n {vdd} 8.550n 0 8.950n 0 9.050n {vdd} 9.450n {vdd}
+ 9.550n 0 9.950n 0 10.050n {vdd} 10.450n {vdd} 10.550n 0 10.950n 0 11.050n {vdd} 11.450n {vdd}
+ 11.550n 0 11.950n 0 12.050n {vdd} 12.450n {vdd} 12.550n 0 12.950n 0 13.050n {vdd}
+ 13.450n {vdd} 13.550n 0 13.950n 0 14.050n {vdd} 14.450n {vdd} 14.550n 0 22.950n 0
+ 23.050n {vdd} 23.450n {vdd} 23.550n 0 23.950n 0 24.050n {vdd} 24.450n {vdd} 24.550n 0
+ 24.950n 0 25.050n {vdd} 25.450n {vdd} 25.550n 0 25.950n 0 26.050n {vdd} 26.450n {vdd}
+ 26.550n 0 26.950n 0 27.050n {vdd} 27.450n {vdd} 27.550n 0 27.950n 0 28.050n {vdd}
+ 28.450n {vdd} 28.550n 0 28.950n 0 29.050n {vdd} 29.450n {vdd} 29.550n 0 29.950n 0
+ 30.050n {vdd} 30.450n {vdd} 30.550n 0 30.950n 0 31.050n {vdd} 31.450n {vdd} 31.550n 0
xdrvt far_t gt vdd 0 pod_driver
xdrvc far_c gc vdd 0 pod_driver
cfart far_t 0 {cpad_far}
cfarc far_c 0 {cpad_far}

* Routes
xroutet far_t dqs_t route25
xroutec far_c dqs_c route25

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

* Logic controls through CMOS drivers
* arm falls in the first burst's data, rises again across its postamble and stays high over the
* burst with no preamble. clr resets the gate at the start and stands for the logic's time-out at
* the end, and never comes between the bursts.
varm armin 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 12n 0 12.03n {vdd} 16n {vdd} 16.03n 0 35n 0 35.03n {vdd}
vclr clrin 0 pwl 0 0 0.5n 0 0.53n {vdd} 43n {vdd} 43.03n 0 45n 0 45.03n {vdd}
xdarm armin arm vdd 0 dqs_rx_inv wn=1 wp=2
xdclr clrin clr vdd 0 dqs_rx_inv wn=1 wp=2

* Receiver and gate
xrx dqs_t dqs_c vdd 0 nb pd dqs dqs_b pre dqs_rx
xgate dqs dqs_b pre arm clr vdd 0 strobe strobe_b open dqs_gate
cstrobeb strobe_b 0 20f

* Strobe and open wires to eight delay lines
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

.tran 2p {tstop} 0 20p

.control
set num_threads=1
run
let vd = v(dqs_t) - v(dqs_c)
wrdata r5_gate_25db.txt vd v(dqs) v(pre) v(arm) v(clr) v(strobe_end0) v(open)
echo "r5_25db_done = 1"
.endc
.end
