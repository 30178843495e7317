* DQS receiver, static preamble and one burst

.include corner.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp

.param tstart=3n tck=1n tpd=20n tstop=26n
.param cpad=200f term_code=11
.include params.spice

* Supplies
vdd vdd 0 {vdd}
vrx vdd_rx 0 {vdd}
vddq vddq 0 {vddq}
vpd pd 0 pwl 0 0 {tpd} 0 {tpd+100p} {vdd}

* Bias
xbias vdd 0 pd nb bias

* Far-end drivers, input high pulls the pin down
vgt gt 0 pwl
+ 0.000n 0 2.950n 0 3.050n {vdd} 4.950n {vdd} 5.050n 0 5.450n 0 5.550n {vdd} 5.950n {vdd}
+ 6.050n 0 6.450n 0 6.550n {vdd} 6.950n {vdd} 7.050n 0 7.450n 0 7.550n {vdd} 7.950n {vdd}
+ 8.050n 0 8.450n 0 8.550n {vdd} 8.950n {vdd} 9.050n 0 9.450n 0 9.550n {vdd} 9.950n {vdd}
+ 10.050n 0 10.450n 0 10.550n {vdd} 10.950n {vdd} 11.050n 0 11.450n 0 11.550n {vdd}
+ 11.950n {vdd} 12.050n 0 12.450n 0 12.550n {vdd} 12.950n {vdd} 13.050n 0 13.450n 0
+ 13.550n {vdd} 13.950n {vdd} 14.050n 0
vgc gc 0 pwl
+ 0.000n 0 4.950n 0 5.050n {vdd} 5.450n {vdd} 5.550n 0 5.950n 0 6.050n {vdd} 6.450n {vdd}
+ 6.550n 0 6.950n 0 7.050n {vdd} 7.450n {vdd} 7.550n 0 7.950n 0 8.050n {vdd} 8.450n {vdd}
+ 8.550n 0 8.950n 0 9.050n {vdd} 9.450n {vdd} 9.550n 0 9.950n 0 10.050n {vdd} 10.450n {vdd}
+ 10.550n 0 10.950n 0 11.050n {vdd} 11.450n {vdd} 11.550n 0 11.950n 0 12.050n {vdd}
+ 12.450n {vdd} 12.550n 0 12.950n 0 13.050n {vdd} 13.450n {vdd} 13.550n 0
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

* Receiver and its load
* Inverters with the gate's input widths stand in for the gate, which would triple the run time.
xrx dqs_t dqs_c vdd_rx 0 nb pd dqs dqs_b pre dqs_rx
xldqs dqs ldqs vdd 0 dqs_rx_inv wn=6.5 wp=9
xldqsb dqs_b ldqsb vdd 0 dqs_rx_inv wn=6.5 wp=11
xlpre pre lpre vdd 0 dqs_rx_inv wn=1 wp=2
cldqs ldqs 0 5f
cldqsb ldqsb 0 5f
clpre lpre 0 2f

.csparam tstart={tstart} tck={tck} tpd={tpd} tstop={tstop}
.csparam vhalf={vdd/2}
.tran 2p {tstop}

.control
set num_threads=1
run
let vd = v(dqs_t) - v(dqs_c)
let half = vhalf

* Time the steady edges 5 to 8 at the pads and at dqs
* Each output edge is the first after its pad edge, since the route and receiver lag by over a UI.
let tsteady = tstart + 7.2 * tck
let pr = vector(4)
let pf = vector(4)
let qr = vector(4)
let qf = vector(4)
let k = 1
while k <= 4
  meas tran tx when vd=0 rise=$&k td=$&tsteady
  let pr[k-1] = tx
  meas tran tx when v(dqs)=$&half rise=1 td=$&tx
  let qr[k-1] = tx
  meas tran tx when vd=0 fall=$&k td=$&tsteady
  let pf[k-1] = tx
  meas tran tx when v(dqs)=$&half fall=1 td=$&tx
  let qf[k-1] = tx
  let k = k + 1
end
let drs = mean(qr - pr)
let dfs = mean(qf - pf)
let delay_ps = 1e12 * (drs + dfs + abs(drs - dfs)) / 2
let dcd_ps = 1e12 * abs(drs - dfs)

* Shift the first edges against the driver grid
* Edges 1 and 2 are the first data edges, edge 0 is the toggling preamble tCK. Each edge is looked
* for from 300 ps before its steady place, so a missing edge shows as a shift of 300 ps or more.
let grid = vector(4) * tck + tstart + 7 * tck
let ers = mean(qr - grid)
let efs = mean(qf - grid - tck / 2)
let shift = vector(6)
let k = 0
while k <= 2
  let tw0 = tstart + (2 + k) * tck + ers - 0.3n
  meas tran tx when v(dqs)=$&half rise=1 td=$&tw0
  let shift[2*k] = abs(tx - tstart - (2 + k) * tck - ers)
  let tw0 = tstart + (2.5 + k) * tck + efs - 0.3n
  meas tran tx when v(dqs)=$&half fall=1 td=$&tw0
  let shift[2*k+1] = abs(tx - tstart - (2.5 + k) * tck - efs)
  let k = k + 1
end
let shift_ps = 1e12 * vecmax(shift[2,5])
let pream_ps = 1e12 * vecmax(shift[0,1])

* Count dqs edges over the burst
let nt = length(time)
let qh = v(dqs) gt half
let qd = qh[1,nt-1] - qh[0,nt-2]
let tm = time[1,nt-1]
let tb0 = tstart + 1.5 * tck + ers
let tb1 = tstart + 11 * tck + ers
let inburst = (tm gt tb0) * (tm lt tb1)
let burst_edges = floor(mean(abs(qd) * inburst) * (nt - 1) + 0.5)

* Time pre against the pads
meas tran tx when vd=-0.15 fall=1
let tpad = tx
meas tran tx when v(pre)=$&half rise=1
let tpre = tx
let pre_delay_ns = 1e9 * (tpre - tpad)
meas tran pre_idle_v max v(pre) from=100p to=$&tstart
let tidle = tpd - 0.5n
meas tran pre_end_v find v(pre) at=$&tidle
meas tran dqs_idle_v max v(dqs) from=100p to=$&tstart
meas tran dqs_end_v find v(dqs) at=$&tidle

* Average the supply current while toggling
let t3 = tstart + 3 * tck
let t10 = tstart + 10 * tck
meas tran irx avg i(vrx) from=$&t3 to=$&t10
let idd_ma = -1e3 * irx
let tpd1 = tpd + 3n
meas tran ipd avg i(vrx) from=$&tpd1 to=$&tstop
let idd_pd_ua = -1e6 * ipd

echo "dqs_rx_delay_ps = $&delay_ps"
echo "dqs_rx_dcd_ps = $&dcd_ps"
echo "dqs_rx_first_edge_shift_ps = $&shift_ps"
echo "dqs_rx_preamble_edge_shift_ps = $&pream_ps"
echo "dqs_rx_burst_edges = $&burst_edges"
echo "dqs_rx_pre_delay_ns = $&pre_delay_ns"
echo "dqs_rx_pre_idle_v = $&pre_idle_v"
echo "dqs_rx_pre_end_v = $&pre_end_v"
echo "dqs_rx_dqs_idle_v = $&dqs_idle_v"
echo "dqs_rx_dqs_end_v = $&dqs_end_v"
echo "dqs_rx_idd_ma = $&idd_ma"
echo "dqs_rx_idd_pd_ua = $&idd_pd_ua"
wrdata dqs_rx_tran.txt v(dqs_t) v(dqs_c) v(dqs) v(dqs_b) v(pre) i(vrx)
.endc
.end
