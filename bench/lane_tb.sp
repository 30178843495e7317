* DQ lane through the route, PRBS7 bursts

.include corner.spice
.include cells.spice
.include ../lane/dq_lane.sp
.include ../channel/route.sp
.include ../channel/pod_driver.sp

.param tstop=40n tstep=2p tmax=20p
.param term_code=8 ctle_code=15 delay_code=0 skip=2
.param cpad_near=100f cpad_far=200f
.include params.spice
.csparam tstop_v={tstop} tstep_v={tstep} tmax_v={tmax}

* far-end drivers, PWL inputs written by the bench
.include stim.spice
xdrv_dq pad_dq_far drv_dq vdd_drv 0 pod_driver
xdrv_dqs_t pad_dqs_t_far drv_dqs_t vdd_drv 0 pod_driver
xdrv_dqs_c pad_dqs_c_far drv_dqs_c vdd_drv 0 pod_driver
cfar_dq pad_dq_far 0 {cpad_far}
cfar_dqs_t pad_dqs_t_far 0 {cpad_far}
cfar_dqs_c pad_dqs_c_far 0 {cpad_far}

* routes and near-end pads
xroute_dq pad_dq_far dq route6
xroute_dqs_t pad_dqs_t_far dqs_t route6
xroute_dqs_c pad_dqs_c_far dqs_c route6
cnear_dq dq 0 {cpad_near}
cnear_dqs_t dqs_t 0 {cpad_near}
cnear_dqs_c dqs_c 0 {cpad_near}

* supplies, measured apart
vvdd vdd 0 {vdd}
vvdd_drv vdd_drv 0 {vdd}
vvdd_other vdd_other 0 {vdd}
vvddq vddq 0 {vddq}

* Vref pin through its source impedance
vvref vref_src 0 {0.75*vddq}
rvref vref_src vref 50
cvref vref 0 10p

* static codes through 1 kohm
.func bit(code, n) {floor(code / pow(2, n)) - 2*floor(code / pow(2, n+1))}
vt0 t0s 0 {vdd*bit(term_code, 0)}
vt1 t1s 0 {vdd*bit(term_code, 1)}
vt2 t2s 0 {vdd*bit(term_code, 2)}
vt3 t3s 0 {vdd*bit(term_code, 3)}
vc0 c0s 0 {vdd*bit(ctle_code, 0)}
vc1 c1s 0 {vdd*bit(ctle_code, 1)}
vc2 c2s 0 {vdd*bit(ctle_code, 2)}
vc3 c3s 0 {vdd*bit(ctle_code, 3)}
vd0 d0s 0 {vdd*bit(delay_code, 0)}
vd1 d1s 0 {vdd*bit(delay_code, 1)}
vd2 d2s 0 {vdd*bit(delay_code, 2)}
vd3 d3s 0 {vdd*bit(delay_code, 3)}
vd4 d4s 0 {vdd*bit(delay_code, 4)}
vd5 d5s 0 {vdd*bit(delay_code, 5)}
vd6 d6s 0 {vdd*bit(delay_code, 6)}
vs0 s0s 0 {vdd*bit(skip, 0)}
vs1 s1s 0 {vdd*bit(skip, 1)}
vpd pds 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rs0 s0s s0 1k
rs1 s1s s1 1k
rpd pds pd 1k

* arm and clr from the logic, through 1 kohm and 20 fF
rarm arm_src arm 1k
carm arm 0 20f
rclr clr_src clr 1k
cclr clr 0 20f

xlane dq dqs_t dqs_c vref arm clr pd t0 t1 t2 t3 c0 c1 c2 c3 d0 d1 d2 d3 d4 d5 d6 s0 s1
+ q0 q1 q2 q3 q4 q5 q6 q7 half wclk vdd vddq 0 vdd_other dq_lane

* deser outputs into gear-like loads
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
chalf half 0 5f
cwclk wclk 0 20f

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran $&tstep_v $&tstop_v 0 $&tmax_v
rusage totiter traniter tranpoints trancuts
wrdata lane.dat v(vref) v(xlane.outp) v(xlane.outn) v(xlane.ck) v(xlane.ckb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(half) v(wclk) i(vvdd) i(vvddq) v(dq) v(dqs_t) v(dqs_c) v(xlane.open) v(xlane.open_d) v(xlane.qr) v(xlane.qf)
echo "lane_tstop = $&tstop_v"
.endc
.end
