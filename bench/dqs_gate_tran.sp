* DQS gate, two bursts at the minimum gap and a seamless pair

.include corner.spice
.include cells.spice

.param tstop=74n
.param cstrobe=200f
.include params.spice

* Supplies
vdd vdd 0 {vdd}
vgate vdd_gate 0 {vdd}

* Receiver outputs and logic controls, each through a CMOS driver
* dqs rests high in the idle and pre also rises in each postamble, the harder case for the gate.
* pre rises 1.6 ns before the first rise of dqs, as the receiver gives at ss.
vdqs dqsin 0 pwl
+ 0.000n 0 3.985n 0 4.015n {vdd} 5.985n {vdd} 6.015n 0 6.485n 0 6.515n {vdd} 6.985n {vdd}
+ 7.015n 0 7.485n 0 7.515n {vdd} 7.985n {vdd} 8.015n 0 8.485n 0 8.515n {vdd} 8.985n {vdd}
+ 9.015n 0 9.485n 0 9.515n {vdd} 9.985n {vdd} 10.015n 0 10.485n 0 10.515n {vdd} 10.985n {vdd}
+ 11.015n 0 11.485n 0 11.515n {vdd} 11.985n {vdd} 12.015n 0 12.485n 0 12.515n {vdd}
+ 12.985n {vdd} 13.015n 0 13.485n 0 13.515n {vdd} 13.985n {vdd} 14.015n 0 14.485n 0
+ 14.515n {vdd} 15.285n {vdd} 15.315n 0 22.985n 0 23.015n {vdd} 24.985n {vdd} 25.015n 0
+ 25.485n 0 25.515n {vdd} 25.985n {vdd} 26.015n 0 26.485n 0 26.515n {vdd} 26.985n {vdd}
+ 27.015n 0 27.485n 0 27.515n {vdd} 27.985n {vdd} 28.015n 0 28.485n 0 28.515n {vdd}
+ 28.985n {vdd} 29.015n 0 29.485n 0 29.515n {vdd} 29.985n {vdd} 30.015n 0 30.485n 0
+ 30.515n {vdd} 30.985n {vdd} 31.015n 0 31.485n 0 31.515n {vdd} 31.985n {vdd} 32.015n 0
+ 32.485n 0 32.515n {vdd} 32.985n {vdd} 33.015n 0 33.485n 0 33.515n {vdd} 34.285n {vdd}
+ 34.315n 0 44.985n 0 45.015n {vdd} 46.985n {vdd} 47.015n 0 47.485n 0 47.515n {vdd}
+ 47.985n {vdd} 48.015n 0 48.485n 0 48.515n {vdd} 48.985n {vdd} 49.015n 0 49.485n 0
+ 49.515n {vdd} 49.985n {vdd} 50.015n 0 50.485n 0 50.515n {vdd} 50.985n {vdd} 51.015n 0
+ 51.485n 0 51.515n {vdd} 51.985n {vdd} 52.015n 0 52.485n 0 52.515n {vdd} 52.985n {vdd}
+ 53.015n 0 53.485n 0 53.515n {vdd} 53.985n {vdd} 54.015n 0 54.485n 0 54.515n {vdd}
+ 54.985n {vdd} 55.015n 0 55.485n 0 55.515n {vdd} 55.985n {vdd} 56.015n 0 56.485n 0
+ 56.515n {vdd} 56.985n {vdd} 57.015n 0 57.485n 0 57.515n {vdd} 57.985n {vdd} 58.015n 0
+ 58.485n 0 58.515n {vdd} 58.985n {vdd} 59.015n 0 59.485n 0 59.515n {vdd} 59.985n {vdd}
+ 60.015n 0 60.485n 0 60.515n {vdd} 60.985n {vdd} 61.015n 0 61.485n 0 61.515n {vdd}
+ 61.985n {vdd} 62.015n 0 62.485n 0 62.515n {vdd} 62.985n {vdd} 63.015n 0 63.485n 0
+ 63.515n {vdd} 64.285n {vdd} 64.315n 0
vdqsb dqsbin 0 pwl
+ 0.000n {vdd} 3.985n {vdd} 4.015n 0 5.985n 0 6.015n {vdd} 6.485n {vdd} 6.515n 0 6.985n 0
+ 7.015n {vdd} 7.485n {vdd} 7.515n 0 7.985n 0 8.015n {vdd} 8.485n {vdd} 8.515n 0 8.985n 0
+ 9.015n {vdd} 9.485n {vdd} 9.515n 0 9.985n 0 10.015n {vdd} 10.485n {vdd} 10.515n 0 10.985n 0
+ 11.015n {vdd} 11.485n {vdd} 11.515n 0 11.985n 0 12.015n {vdd} 12.485n {vdd} 12.515n 0
+ 12.985n 0 13.015n {vdd} 13.485n {vdd} 13.515n 0 13.985n 0 14.015n {vdd} 14.485n {vdd}
+ 14.515n 0 15.285n 0 15.315n {vdd} 22.985n {vdd} 23.015n 0 24.985n 0 25.015n {vdd}
+ 25.485n {vdd} 25.515n 0 25.985n 0 26.015n {vdd} 26.485n {vdd} 26.515n 0 26.985n 0
+ 27.015n {vdd} 27.485n {vdd} 27.515n 0 27.985n 0 28.015n {vdd} 28.485n {vdd} 28.515n 0
+ 28.985n 0 29.015n {vdd} 29.485n {vdd} 29.515n 0 29.985n 0 30.015n {vdd} 30.485n {vdd}
+ 30.515n 0 30.985n 0 31.015n {vdd} 31.485n {vdd} 31.515n 0 31.985n 0 32.015n {vdd}
+ 32.485n {vdd} 32.515n 0 32.985n 0 33.015n {vdd} 33.485n {vdd} 33.515n 0 34.285n 0
+ 34.315n {vdd} 44.985n {vdd} 45.015n 0 46.985n 0 47.015n {vdd} 47.485n {vdd} 47.515n 0
+ 47.985n 0 48.015n {vdd} 48.485n {vdd} 48.515n 0 48.985n 0 49.015n {vdd} 49.485n {vdd}
+ 49.515n 0 49.985n 0 50.015n {vdd} 50.485n {vdd} 50.515n 0 50.985n 0 51.015n {vdd}
+ 51.485n {vdd} 51.515n 0 51.985n 0 52.015n {vdd} 52.485n {vdd} 52.515n 0 52.985n 0
+ 53.015n {vdd} 53.485n {vdd} 53.515n 0 53.985n 0 54.015n {vdd} 54.485n {vdd} 54.515n 0
+ 54.985n 0 55.015n {vdd} 55.485n {vdd} 55.515n 0 55.985n 0 56.015n {vdd} 56.485n {vdd}
+ 56.515n 0 56.985n 0 57.015n {vdd} 57.485n {vdd} 57.515n 0 57.985n 0 58.015n {vdd}
+ 58.485n {vdd} 58.515n 0 58.985n 0 59.015n {vdd} 59.485n {vdd} 59.515n 0 59.985n 0
+ 60.015n {vdd} 60.485n {vdd} 60.515n 0 60.985n 0 61.015n {vdd} 61.485n {vdd} 61.515n 0
+ 61.985n 0 62.015n {vdd} 62.485n {vdd} 62.515n 0 62.985n 0 63.015n {vdd} 63.485n {vdd}
+ 63.515n 0 64.285n 0 64.315n {vdd}
vpre prein 0 pwl
+ 0.000n {vdd} 4.370n {vdd} 4.430n 0 6.270n 0 6.330n {vdd} 14.870n {vdd} 14.930n 0 15.870n 0
+ 15.930n {vdd} 23.370n {vdd} 23.430n 0 25.270n 0 25.330n {vdd} 33.870n {vdd} 33.930n 0
+ 34.870n 0 34.930n {vdd} 45.370n {vdd} 45.430n 0 47.270n 0 47.330n {vdd} 63.870n {vdd}
+ 63.930n 0 64.870n 0 64.930n {vdd}
varm armin 0 pwl
+ 0.000n {vdd} 0.970n {vdd} 1.030n 0 11.970n 0 12.030n {vdd} 15.470n {vdd} 15.530n 0 30.970n 0
+ 31.030n {vdd} 41.970n {vdd} 42.030n 0 60.970n 0 61.030n {vdd}
vclr clrin 0 pwl
+ 0.000n 0 0.470n 0 0.530n {vdd} 19.970n {vdd} 20.030n 0 21.970n 0 22.030n {vdd} 38.970n {vdd}
+ 39.030n 0 40.970n 0 41.030n {vdd} 68.970n {vdd} 69.030n 0 70.970n 0 71.030n {vdd}
xddqs dqsin dqs vdd 0 dqs_rx_inv wn=2 wp=4
xddqsb dqsbin dqs_b vdd 0 dqs_rx_inv wn=2 wp=4
xdpre prein pre vdd 0 dqs_rx_inv wn=1 wp=2
xdarm armin arm vdd 0 dqs_rx_inv wn=1 wp=2
xdclr clrin clr vdd 0 dqs_rx_inv wn=1 wp=2

* Gate and its loads
xgate dqs dqs_b pre arm clr vdd_gate 0 strobe strobe_b open dqs_gate
cstrobe strobe 0 {cstrobe}
cstrobeb strobe_b 0 20f
copen open 0 50f

.csparam vhalf={vdd/2}

.tran 2p {tstop} 0 20p

.control
set num_threads=1
run
let half = vhalf
let bad = 0

* Count strobe and open edges in each window
let n = length(time)
let sh = v(strobe) gt half
let sd = sh[1,n-1] - sh[0,n-2]
let oh = v(open) gt half
let od = oh[1,n-1] - oh[0,n-2]
let bh = v(strobe_b) gt half
let bd = bh[1,n-1] - bh[0,n-2]
let tm = time[1,n-1]
let win1 = (tm gt 3n) * (tm lt 22n)
let win2 = (tm gt 22n) * (tm lt 44n)
let win3 = (tm gt 44n) * (tm lt 74n)
let e1 = floor(mean(abs(sd) * win1) * (n - 1) + 0.5)
let e2 = floor(mean(abs(sd) * win2) * (n - 1) + 0.5)
let e3 = floor(mean(abs(sd) * win3) * (n - 1) + 0.5)
let eb = floor(mean(abs(bd)) * (n - 1) + 0.5)
let es = floor(mean(abs(sd)) * (n - 1) + 0.5)
let opens = floor(mean(od gt 0.5) * (n - 1) + 0.5)
let closes = floor(mean(od lt -0.5) * (n - 1) + 0.5)

* Time the opening of the first burst
let tx = -1
meas tran tx when v(open)=$&half rise=1
if tx < 0
  let bad = bad + 1
end
let open_delay_ns = 1e9 * (tx - 4n)
let topen = tx
meas tran tx when v(pre)=$&half rise=1
let pre_to_open_ns = 1e9 * (topen - tx)

* Find pulses under 0.3 tCK on strobe
let nr = floor(mean(sd gt 0.5) * (n - 1) + 0.5)
let glitches = 0
let k = 1
while k <= nr
  meas tran tr when v(strobe)=$&half rise=$&k
  meas tran tf when v(strobe)=$&half fall=$&k
  if tf - tr < 0.3n
    let glitches = glitches + 1
  end
  if k < nr
    let k1 = k + 1
    meas tran tn when v(strobe)=$&half rise=$&k1
    if tn - tf < 0.3n
      let glitches = glitches + 1
    end
  end
  let k = k + 1
end

* Time dqs to strobe on steady edges of the first burst
let dr = 0
let df = 0
let k = 5
while k <= 8
  meas tran ta when v(dqs)=$&half rise=$&k td=5n
  meas tran tb when v(strobe)=$&half rise=$&k td=5n
  let dr = dr + (tb - ta) / 4
  meas tran ta when v(dqs)=$&half fall=$&k td=6n
  meas tran tb when v(strobe)=$&half fall=$&k td=6n
  let df = df + (tb - ta) / 4
  let k = k + 1
end
let delay_ps = 1e12 * (dr + df + abs(dr - df)) / 2
let dcd_ps = 1e12 * abs(dr - df)

* Average the supply current over the run
meas tran igate avg i(vgate) from=1n to=70n
let idd_ua = -1e6 * igate

if bad = 0
  echo "dqs_gate_open_delay_ns = $&open_delay_ns"
  echo "dqs_gate_pre_to_open_ns = $&pre_to_open_ns"
  echo "dqs_gate_edges_passed = $&e1"
  echo "dqs_gate_edges_passed_gap = $&e2"
  echo "dqs_gate_seamless_edges = $&e3"
  echo "dqs_gate_glitches = $&glitches"
  echo "dqs_gate_opens = $&opens"
  echo "dqs_gate_closes = $&closes"
  echo "dqs_gate_strobe_b_edges = $&eb"
  echo "dqs_gate_strobe_edges = $&es"
  echo "dqs_gate_delay_ps = $&delay_ps"
  echo "dqs_gate_dcd_ps = $&dcd_ps"
  echo "dqs_gate_idd_ua = $&idd_ua"
else
  echo "dqs_gate_tran: $&bad measurements failed"
end
wrdata dqs_gate_tran.txt v(dqs) v(pre) v(arm) v(clr) v(strobe) v(strobe_b) v(open)
.endc
.end
