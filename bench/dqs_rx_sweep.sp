* DQS receiver, slow sweeps of the differential input

.include corner.spice
.include cells.spice

* The strobe's zero crossing is swept over +-30 mV at 3 mV/ns and pre's threshold over -50 to
* -250 mV at 10 mV/ns, down and back up, so each switching point is passed both ways. The
* output's delay then shifts each point by at most 1 mV and 3 mV, equally and oppositely.
.param tset=5n tzero=20n tpre=20n
.param vzero=30m vpre1=-50m vpre2=-250m
.param t1={tset} t2={t1+tzero} t3={t2+tzero} t4={t3+2n} t5={t4+tpre} t6={t5+tpre} tstop={t6+3n}
.param rsrc=20 cpad=200f cstrobe=250f copen=180f
.include params.spice

* Supplies
vbias vdd_bias 0 {vdd}
vrx vdd_rx 0 {vdd}
vgate vdd_gate 0 {vdd}

* Controls through 1 kohm, the gate held closed and disarmed as its load
vpds pds 0 0
varms arms 0 0
vclrs clrs 0 {vdd}
rpd pds pd 1k
rarm arms arm 1k
rclr clrs clr 1k

* Bias
xbias vdd_bias 0 pd nb bias

* Pads
* As on the bus, only one line of the pair is pulled below VDDQ at a time.
vdrt drt 0 pwl(0 {vddq} {t1} {vddq} {t1+tzero/2} {vddq} {t2} {vddq-vzero} {t2+tzero/2} {vddq}
+ {t3} {vddq} {t3+1n} {vddq+vpre1} {t4} {vddq+vpre1} {t5} {vddq+vpre2} {t6} {vddq+vpre1}
+ {t6+1n} {vddq})
vdrc drc 0 pwl(0 {vddq-vzero} {t1} {vddq-vzero} {t1+tzero/2} {vddq} {t2} {vddq} {t2+tzero/2} {vddq}
+ {t3} {vddq-vzero} {t3+1n} {vddq} {tstop} {vddq})
rsrct drt dqs_t {rsrc}
rsrcc drc dqs_c {rsrc}
cpadt dqs_t 0 {cpad}
cpadc dqs_c 0 {cpad}

* Receiver and the gate it drives
xrx dqs_t dqs_c vdd_rx 0 nb pd dqs dqs_b pre dqs_rx
xgate dqs dqs_b pre arm clr vdd_gate 0 strobe strobe_b open dqs_gate
cstrobe strobe 0 {cstrobe}
cstrobeb strobe_b 0 20f
copen open 0 {copen}

.csparam vdd={vdd} t1={t1} t3={t3}
.tran 5p {tstop} 0 50p

.options klu

.control
set num_threads=1
run
let hv = vdd/2

* Input at each switching point, both ways
let t1v = t1
meas tran tdf when v(dqs)=$&hv fall=1 from=$&t1v
meas tran tdr when v(dqs)=$&hv rise=1 from=$&tdf
meas tran tpr when v(pre)=$&hv rise=1 from=$&t3
meas tran tpf when v(pre)=$&hv fall=1 from=$&tpr
meas tran vtdf find v(dqs_t) at=$&tdf
meas tran vcdf find v(dqs_c) at=$&tdf
meas tran vtdr find v(dqs_t) at=$&tdr
meas tran vcdr find v(dqs_c) at=$&tdr
meas tran vtpr find v(dqs_t) at=$&tpr
meas tran vcpr find v(dqs_c) at=$&tpr
meas tran vtpf find v(dqs_t) at=$&tpf
meas tran vcpf find v(dqs_c) at=$&tpf
let dfall = 1e3 * (vtdf - vcdf)
let drise = 1e3 * (vtdr - vcdr)
let prise = 1e3 * (vtpr - vcpr)
let pfall = 1e3 * (vtpf - vcpf)
echo "dqs_rx_dqs_fall_mv = $&dfall"
echo "dqs_rx_dqs_rise_mv = $&drise"
echo "dqs_rx_pre_rise_mv = $&prise"
echo "dqs_rx_pre_fall_mv = $&pfall"
let tdfn = 1e9 * tdf
let tdrn = 1e9 * tdr
let tprn = 1e9 * tpr
let tpfn = 1e9 * tpf
echo "dqs_rx_sweep_dqs_fall_ns = $&tdfn"
echo "dqs_rx_sweep_dqs_rise_ns = $&tdrn"
echo "dqs_rx_sweep_pre_rise_ns = $&tprn"
echo "dqs_rx_sweep_pre_fall_ns = $&tpfn"
.endc
.end
