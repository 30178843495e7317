* Gate against a long postamble and a missing preamble, 6 dB route

.include corner.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp

.param tstop=47n
.param cpad=200f term_code=11 cstrobe=200f
.include params.spice

* Supplies
vdd vdd 0 {vdd}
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
cfart far_t 0 {cpad}
cfarc far_c 0 {cpad}

* Routes
xroutet far_t dqs_t route6
xroutec far_c dqs_c route6

* Pads and termination
cpadt dqs_t 0 {cpad}
cpadc dqs_c 0 {cpad}
xtermt dqs_t vddq vdd 0 t0 t1 t2 t3 term
xtermc dqs_c vddq vdd 0 t0 t1 t2 t3 term
.func bit(code, n) {floor(code / pow(2, n)) - 2*floor(code / pow(2, n+1))}
vt0 t0 0 {vdd*bit(term_code, 0)}
vt1 t1 0 {vdd*bit(term_code, 1)}
vt2 t2 0 {vdd*bit(term_code, 2)}
vt3 t3 0 {vdd*bit(term_code, 3)}

* Logic controls through CMOS drivers
* arm falls in the last word, rises again across the postamble and stays high over the second burst.
varm armin 0 pwl
+ 0.000n {vdd} 0.970n {vdd} 1.030n 0 11.970n 0 12.030n {vdd} 15.970n {vdd} 16.030n 0 34.970n 0
+ 35.030n {vdd}
vclr clrin 0 pwl
+ 0.000n 0 0.470n 0 0.530n {vdd} 19.970n {vdd} 20.030n 0 21.970n 0 22.030n {vdd} 42.970n {vdd}
+ 43.030n 0 44.970n 0 45.030n {vdd}
xdarm armin arm vdd 0 dqs_rx_inv wn=1 wp=2
xdclr clrin clr vdd 0 dqs_rx_inv wn=1 wp=2

* Receiver, gate and the strobe load
xrx dqs_t dqs_c vdd 0 nb pd dqs dqs_b pre dqs_rx
xgate dqs dqs_b pre arm clr vdd 0 strobe strobe_b open dqs_gate
cstrobe strobe 0 {cstrobe}
cstrobeb strobe_b 0 20f
copen open 0 50f

.csparam vhalf={vdd/2}
.tran 2p {tstop} 0 20p

.control
set num_threads=1
run
let half = vhalf
let n = length(time)
let tm = time[1,n-1]

* Count opens and strobe edges
let oh = v(open) gt half
let od = oh[1,n-1] - oh[0,n-2]
let opens = floor(mean(od gt 0.5) * (n - 1) + 0.5)
let sh = v(strobe) gt half
let sd = sh[1,n-1] - sh[0,n-2]
let first = (tm lt 20n)
let edges_first = floor(mean(abs(sd) * first) * (n - 1) + 0.5)
let late = (tm gt 22.5n)
let edges_late = floor(mean(abs(sd) * late) * (n - 1) + 0.5)

* Check who closed the first burst
meas tran open_before_clr find v(open) at=19.9n
meas tran open_after_clr find v(open) at=22.4n
let by_clr = (open_before_clr gt half) * (open_after_clr lt half)
let reopen = opens - 1
if opens = 0
  let reopen = 0
end

echo "r5_opens = $&opens"
echo "r5_reopen = $&reopen"
echo "r5_edges_first = $&edges_first"
echo "r5_edges_late = $&edges_late"
echo "r5_6db_closed_by_clr = $&by_clr"
wrdata r5_gate_6db.txt v(dqs_t) v(dqs_c) v(dqs) v(pre) v(arm) v(clr) v(strobe) v(open)
.endc
.end
