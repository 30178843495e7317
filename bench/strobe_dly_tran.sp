* Strobe delay at one code
.include corner.spice
.include cells.spice
.include strobe_dly_bench_driver.sp
.include deser_clock_load.sp
.param code=0
.param tstop=6n
.param topen_fall=0.6n
.param cwire_ck=10f
.param cload_open_d=5f
.param cbranch=32f
.include params.spice
.csparam vdd_cs={vdd}
.csparam tstop_cs={tstop}

* code bits, LSB first
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b5={floor(code/32)-2*floor(code/64)}
.param b6={floor(code/64)-2*floor(code/128)}

* supplies
vblock vdd 0 {vdd}
vbench vdrv 0 {vdd}

* static code
vd0 d0 0 {vdd*b0}
vd1 d1 0 {vdd*b1}
vd2 d2 0 {vdd*b2}
vd3 d3 0 {vdd*b3}
vd4 d4 0 {vdd*b4}
vd5 d5 0 {vdd*b5}
vd6 d6 0 {vdd*b6}

* strobe from a copy of the gate's output stage, 60 ps edges at its input
vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p 440p 1n)
xdrv_clk clk_src strobe vdrv 0 strobe_dly_gate_driver

* other seven branches of the strobe wire, lumped
cbranches strobe 0 {7*cbranch}

* own branch of the strobe wire, 100 um as a pi, with an ammeter for the input charge
cstrobe_a strobe 0 10f
rstrobe strobe strobe_end 42
cstrobe_b strobe_end 0 10f
vin_meter strobe_end in 0

* open, rising before the first strobe edge
vopen open_src 0 pwl(0 0 0.05n 0 0.11n {vdd} {topen_fall} {vdd} {topen_fall+60p} 0)
xdrv_open open_src open_near vdrv 0 strobe_dly_bench_driver
copen_a open_near 0 10f
ropen open_near open 42
copen_b open 0 10f

* device under test
xdut in open ck ckb open_d vdd 0 d0 d1 d2 d3 d4 d5 d6 strobe_dly

* slicer clocks and wire
vinp inp 0 1.35
vinn inn 0 1.30
xslicer_r inp inn ck vdrv 0 qr qrb slicer
xslicer_f inp inn ckb vdrv 0 qf qfb slicer
cwire_ck ck 0 {cwire_ck}
cwire_ckb ckb 0 {cwire_ck}
cload_open_d open_d 0 {cload_open_d}

* deser clock inputs
xdeser_load ck ckb vdrv 0 deser_clock_load

.options klu

.control
set num_threads=1

tran 10p $&tstop_cs

* edge times on the second period, counted from idle
* The first edge from idle runs about 20 ps slow at tt, so it is not used.
let half = vdd_cs/2
meas tran t_in_rise when v(in)=half rise=2
meas tran t_in_fall when v(in)=half fall=2
meas tran t_ck_rise when v(ck)=half rise=2
meas tran t_ck_fall when v(ck)=half fall=2
meas tran t_ckb_rise when v(ckb)=half rise=2
meas tran t_ckb_fall when v(ckb)=half fall=2
meas tran t_open_rise when v(open)=half rise=1
meas tran t_open_fall when v(open)=half fall=1
meas tran t_open_d_rise when v(open_d)=half rise=1
meas tran t_open_d_fall when v(open_d)=half fall=1

* delays and duty-cycle distortion
let ck_rise_ps = (t_ck_rise - t_in_rise)*1e12
let ck_fall_ps = (t_ck_fall - t_in_fall)*1e12
let ckb_rise_ps = (t_ckb_rise - t_in_fall)*1e12
let ckb_fall_ps = (t_ckb_fall - t_in_rise)*1e12
let dcd_pair_ps = abs(ckb_rise_ps - ck_rise_ps)
let dcd_ck_ps = abs(ck_fall_ps - ck_rise_ps)
let dcd_ckb_ps = abs(ckb_fall_ps - ckb_rise_ps)
let open_d_rise_ps = (t_open_d_rise - t_open_rise)*1e12
let open_d_fall_ps = (t_open_d_fall - t_open_fall)*1e12
let open_d_extra_ps = open_d_fall_ps - open_d_rise_ps

* supply current over the last period, in steady state once tstop is a period past the ck edges
let t_q_start = tstop_cs - 1n
meas tran q_block integ i(vblock) from=$&t_q_start to=$&tstop_cs
let idd_ma = -q_block/1n*1e3

* input charge over one rising half period
let t_c_start = t_in_rise - 0.25n
let t_c_end = t_in_rise + 0.25n
meas tran q_in integ i(vin_meter) from=$&t_c_start to=$&t_c_end
let cin_ff = q_in/vdd_cs*1e15

echo "delay_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ckb_rise_ps = $&ckb_rise_ps"
echo "ckb_fall_ps = $&ckb_fall_ps"
echo "dcd_pair_ps = $&dcd_pair_ps"
echo "dcd_ck_ps = $&dcd_ck_ps"
echo "dcd_ckb_ps = $&dcd_ckb_ps"
echo "open_d_rise_ps = $&open_d_rise_ps"
echo "open_d_fall_ps = $&open_d_fall_ps"
echo "open_d_extra_fall_ps = $&open_d_extra_ps"
echo "idd_ma = $&idd_ma"
echo "cin_ff = $&cin_ff"
.endc
.end
