* DQS receiver, two bursts at the minimum gap

.include corner.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp

.param tstart=3n tck=1n tramp=100p
.param tburst={22*tck} tpd={tstart+2*tburst+4*tck} tstop={tpd+5*tck}
.param cpad_far=200f cpad_near=130f term_code=11 cstrobe=250f copen=180f
.include params.spice

* Supplies
vdd vdd 0 {vdd}
vrx vdd_rx 0 {vdd}
vgate vdd_gate 0 {vdd}
vddq vddq 0 {vddq}

* Power-down and gate controls through 1 kohm
* arm falls during each burst's data, as the logic drops it, and clr resets the gate once.
vpds pds 0 pwl 0 0 {tpd} 0 {tpd+tramp} {vdd}
varms arms 0 pulse(0 {vdd} {tstart-tck} {tramp} {tramp} {7*tck} {tburst} 2)
vclrs clrs 0 pwl 0 {vdd} {tstart-2*tck} {vdd} {tstart-2*tck+tramp} 0
rpd pds pd 1k
rarm arms arm 1k
rclr clrs clr 1k

* Bias
xbias vdd 0 pd nb bias

* Far-end driver inputs, high pulls the pin down
* Each burst is a static preamble of 2 tCK, then 9 strobe periods whose last low half is the
* postamble. The next static preamble starts 22 tCK later, 14 tCK from data end to data start.
vgt1 gt gt1 pulse(0 {vdd} {tstart-tramp/2} {tramp} {tramp} {2*tck-tramp} {tburst} 2)
vgt2 gt1 gt2 pulse(0 {vdd} {tstart+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vgt3 gt2 0 pulse(0 {vdd} {tstart+tburst+2.5*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vgc1 gc gc1 pulse(0 {vdd} {tstart+2*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
vgc2 gc1 0 pulse(0 {vdd} {tstart+tburst+2*tck-tramp/2} {tramp} {tramp} {tck/2-tramp} {tck} 9)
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

* Receiver and the gate it drives
xrx dqs_t dqs_c vdd_rx 0 nb pd dqs dqs_b pre dqs_rx
xgate dqs dqs_b pre arm clr vdd_gate 0 strobe strobe_b open dqs_gate
cstrobe strobe 0 {cstrobe}
cstrobeb strobe_b 0 20f
copen open 0 {copen}

.csparam tstart={tstart} tck={tck} tburst={tburst} tpd={tpd} tstop={tstop}
.tran 2p {tstop} 0 20p

.options klu

.control
set num_threads=1
run

* Average the supply current over the bursts and in power-down
let t0 = tstart + 2 * tck
let t1 = tstart + 11 * tck
meas tran irx avg i(vrx) from=$&t0 to=$&t1
let idd_ma = -1e3 * irx
let tpd1 = tpd + 3 * tck
meas tran ipd avg i(vrx) from=$&tpd1 to=$&tstop
let idd_pd_ua = -1e6 * ipd
echo "dqs_rx_idd_ma = $&idd_ma"
echo "dqs_rx_idd_pd_ua = $&idd_pd_ua"

* Check that power-down parks every output low
meas tran pd_dqs max v(dqs) from=$&tpd1 to=$&tstop
meas tran pd_dqs_b max v(dqs_b) from=$&tpd1 to=$&tstop
meas tran pd_pre max v(pre) from=$&tpd1 to=$&tstop
echo "dqs_rx_pd_dqs_v = $&pd_dqs"
echo "dqs_rx_pd_dqs_b_v = $&pd_dqs_b"
echo "dqs_rx_pd_pre_v = $&pd_pre"

* Hand the waveforms to the bench script
let vd = v(dqs_t) - v(dqs_c)
wrdata dqs_rx_tran.txt vd v(dqs) v(dqs_b) v(pre) v(strobe) v(open)
.endc
.end
