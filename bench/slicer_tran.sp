* Slicer transient at 1 GHz

.include corner.spice
.include cells.spice

.param vcm=1.35
.param rsrc=1k
.param tedge=30p
.include params.spice

.csparam vdd={vdd}
.csparam vcm={vcm}

* supplies
vdds vdds 0 {vdd}
vddf vddf 0 {vdd}
vddc vddc 0 {vdd}

* clock drivers
* Start each source 40 ps early so the buffered edges land near whole nanoseconds.
vck ckg 0 pulse(0 {vdd} {0.96n} {tedge} {tedge} {0.5n-tedge} 1n)
vckb ckbg 0 pulse({vdd} 0 {0.96n} {tedge} {tedge} {0.5n-tedge} 1n)
rck ckg ck0 50
rckb ckbg ckb0 50
xck1 ck0 ck1 vddc 0 bench_inv wn=1 wp=2
xck2 ck1 ckd vddc 0 bench_inv wn=2 wp=4
xckb1 ckb0 ckb1 vddc 0 bench_inv wn=1 wp=2
xckb2 ckb1 clkb vddc 0 bench_inv wn=2 wp=4
vclkm ckd clk 0

* input pattern
* Each value is held for one UI centred on its sampling edge: +-5 mV around the
* toggles, +-300 mV ahead of some of them to expose memory in the latch.
vsp sp 0 pwl(0 {vcm+2.5m}
+ 2.74n {vcm+2.5m} 2.76n {vcm-2.5m}
+ 4.74n {vcm-2.5m} 4.76n {vcm+150m}
+ 5.74n {vcm+150m} 5.76n {vcm-2.5m}
+ 6.24n {vcm-2.5m} 6.26n {vcm-150m}
+ 7.24n {vcm-150m} 7.26n {vcm+2.5m}
+ 8.24n {vcm+2.5m} 8.26n {vcm-2.5m}
+ 8.74n {vcm-2.5m} 8.76n {vcm-150m}
+ 9.24n {vcm-150m} 9.26n {vcm+150m}
+ 10.24n {vcm+150m} 10.26n {vcm-2.5m}
+ 11.24n {vcm-2.5m} 11.26n {vcm+2.5m})
vsn sn 0 pwl(0 {vcm-2.5m}
+ 2.74n {vcm-2.5m} 2.76n {vcm+2.5m}
+ 4.74n {vcm+2.5m} 4.76n {vcm-150m}
+ 5.74n {vcm-150m} 5.76n {vcm+2.5m}
+ 6.24n {vcm+2.5m} 6.26n {vcm+150m}
+ 7.24n {vcm+150m} 7.26n {vcm-2.5m}
+ 8.24n {vcm-2.5m} 8.26n {vcm+2.5m}
+ 8.74n {vcm+2.5m} 8.76n {vcm+150m}
+ 9.24n {vcm+150m} 9.26n {vcm-150m}
+ 10.24n {vcm-150m} 10.26n {vcm+2.5m}
+ 11.24n {vcm+2.5m} 11.26n {vcm-2.5m})

* CTLE output impedance and wire
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cwp inp 0 10f
cwn inn 0 10f

* slicers r and f
xr inp inn clk vdds 0 q qb slicer
xf inp inn clkb vddf 0 qf qfb slicer

* deser input loads
xlq q ql vddc 0 bench_inv wn=1 wp=2
xlqb qb qbl vddc 0 bench_inv wn=1 wp=2
xlqf qf qfl vddc 0 bench_inv wn=1 wp=2
xlqfb qfb qfbl vddc 0 bench_inv wn=1 wp=2
cq q 0 5f
cqb qb 0 5f
cqf qf 0 5f
cqfb qfb 0 5f

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inv

.control
set num_threads=1
tran 1p 12.6n 0 2p
let hv = vdd/2

* clock-to-q and resolution on every toggle of slicer r
* A cycle whose output is not right by the end of evaluation, or did not move, has no
* clock-to-output. It is listed and counted, and the clock-to-output figures are left out.
compose inst values 3 6 8 11 12 5 9 10
compose expq values 0 0 1 0 1 1 0 1
compose small values 1 1 1 1 1 0 0 0
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let t1 = time[1,$&nm1]
let bq = v(q) gt hv
let xq = abs(bq[1,$&nm1] - bq[0,$&nm2]) gt 0.5
let bqb = v(qb) gt hv
let xqb = abs(bqb[1,$&nm1] - bqb[0,$&nm2]) gt 0.5
let worst5 = 0
let worst300 = 0
let resolved = 1
let missing = 0
let missing5 = 0
let missing300 = 0
let i = 0
while i < length(inst)
  let tsearch = inst[i]*1n - 0.2n
  meas tran tc when v(clk)=$&hv rise=1 td=$&tsearch
  let tlate = tc + 250p
  let tend = tc + 480p
  meas tran qlate find v(q) at=$&tlate
  meas tran qblate find v(qb) at=$&tlate
  meas tran qend find v(q) at=$&tend
  let ok = (expq[i] eq 1) * (qlate gt 0.9*vdd) * (qblate lt 0.1*vdd) + (expq[i] eq 0) * (qlate lt 0.1*vdd) * (qblate gt 0.9*vdd)
  let right = (expq[i] eq 1) * (qend gt hv) + (expq[i] eq 0) * (qend lt hv)
  let mq = xq * (t1 gt tc) * (t1 lt tend)
  let mqb = xqb * (t1 gt tc) * (t1 lt tend)
  let tn = inst[i]
  if small[i] eq 1
    if ok eq 0
      let resolved = 0
    end
  end
  if right * (vecmax(mq) gt 0) * (vecmax(mqb) gt 0)
    let tq = vecmin(t1 * mq + (1 - mq) * 1)
    let tqb = vecmin(t1 * mqb + (1 - mqb) * 1)
    let delay = tq - tc
    if tqb gt tq
      let delay = tqb - tc
    end
    let dps = delay * 1e12
    if ok
      echo "cycle at $&tn ns: clock to output $&dps ps"
    else
      echo "cycle at $&tn ns: late, clock to output $&dps ps"
    end
    if small[i] eq 1
      if delay gt worst5
        let worst5 = delay
      end
    else
      if delay gt worst300
        let worst300 = delay
      end
    end
  else
    let missing = missing + 1
    if small[i] eq 1
      let missing5 = missing5 + 1
    else
      let missing300 = missing300 + 1
    end
    echo "cycle at $&tn ns: no output edge"
  end
  let i = i + 1
end

* kickback on held inputs
let inwin = ((time gt 1.0n) * (time lt 2.7n)) + ((time gt 3.1n) * (time lt 4.7n))
let kdiff = abs(v(inp) - v(inn) - v(sp) + v(sn)) * inwin
let kcm = abs((v(inp) + v(inn) - v(sp) - v(sn)) / 2) * inwin
let kick = vecmax(kdiff) * 1000
let kickcm = vecmax(kcm) * 1000

* clock charge on one rising edge
meas tran tclk when v(clk)=$&hv rise=1 td=5.8n
let t1 = tclk - 150p
let t2 = tclk + 250p
meas tran qclk integ i(vclkm) from=$&t1 to=$&t2
let cclk = qclk / vdd * 1e15

* supply of slicer r
meas tran iavg avg i(vdds) from=2n to=12n
let idd = -iavg * 1e6

echo "slicer_missing_edges = $&missing"
echo "slicer_missing_edges_5mv = $&missing5"
echo "slicer_missing_edges_300mv = $&missing300"
if missing5 eq 0
  let cq5 = worst5 * 1e12
  echo "slicer_clk_to_q_ps = $&cq5"
end
if missing300 eq 0
  let cq300 = worst300 * 1e12
  echo "slicer_clk_to_q_300mv_ps = $&cq300"
end
echo "slicer_resolve_5mv = $&resolved"
echo "slicer_kickback_mv = $&kick"
echo "slicer_kickback_cm_mv = $&kickcm"
echo "slicer_clk_cap_ff = $&cclk"
echo "slicer_idd_ua = $&idd"
.endc
.end
