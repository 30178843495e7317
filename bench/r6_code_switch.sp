* Strobe delay code switch during a burst
.include corner.spice
.include cells.spice
.include strobe_dly_bench_driver.sp
.param tswitch=5.23n
.param tstop=14n
.param cwire_ck=5f
.param cbranch=32f
.include params.spice
.csparam vdd_cs={vdd}
.csparam tstop_cs={tstop}

* supplies
vblock vdd 0 {vdd}
vbench vdrv 0 {vdd}

* burst of nine strobe periods, 18 edges, from idle low
vclk clk_src 0 pwl(0 0 1n 0 1.06n {vdd} 1.5n {vdd} 1.56n 0 2n 0 2.06n {vdd} 2.5n {vdd} 2.56n 0
+ 3n 0 3.06n {vdd} 3.5n {vdd} 3.56n 0 4n 0 4.06n {vdd} 4.5n {vdd} 4.56n 0
+ 5n 0 5.06n {vdd} 5.5n {vdd} 5.56n 0 6n 0 6.06n {vdd} 6.5n {vdd} 6.56n 0
+ 7n 0 7.06n {vdd} 7.5n {vdd} 7.56n 0 8n 0 8.06n {vdd} 8.5n {vdd} 8.56n 0
+ 9n 0 9.06n {vdd} 9.5n {vdd} 9.56n 0)
xdrv_clk clk_src strobe vdrv 0 strobe_dly_bench_driver
cbranches strobe 0 {7*cbranch}
cstrobe_a strobe 0 10f
rstrobe strobe in 42
cstrobe_b in 0 10f

* code from 63 to 64 at tswitch, each bit from its own inverter as from a register
vswitch sw 0 pwl(0 0 {tswitch} 0 {tswitch+60p} {vdd})
xb0 sw d0 vdrv 0 strobe_dly_bench_inverter
xb1 sw d1 vdrv 0 strobe_dly_bench_inverter
xb2 sw d2 vdrv 0 strobe_dly_bench_inverter
xb3 sw d3 vdrv 0 strobe_dly_bench_inverter
xb4 sw d4 vdrv 0 strobe_dly_bench_inverter
xb5 sw d5 vdrv 0 strobe_dly_bench_inverter
xb6a sw swb vdrv 0 strobe_dly_bench_inverter
xb6 swb d6 vdrv 0 strobe_dly_bench_inverter

* open held high through the burst, from an inverter pair
vopen open_src 0 {vdd}
xdrv_open open_src open_near vdrv 0 strobe_dly_bench_driver
copen_a open_near 0 10f
ropen open_near open 42
copen_b open 0 10f

* device under test
xdut in open ck ckb open_d vdd 0 d0 d1 d2 d3 d4 d5 d6 strobe_dly

* next stage: two slicers and the deser, with wire
vinp inp 0 1.35
vinn inn 0 1.30
vs0 s0 0 0
vs1 s1 0 {vdd}
xslicer_r inp inn ck vdrv 0 qr qrb slicer
xslicer_f inp inn ckb vdrv 0 qf qfb slicer
xdeser qr qf ck ckb open_d s0 s1 o0 o1 o2 o3 o4 o5 o6 o7 half wclk vdrv 0 deser
cwire_ck ck 0 {cwire_ck}
cwire_ckb ckb 0 {cwire_ck}
cwire_open_d open_d 0 2f
co0 o0 0 5f
co1 o1 0 5f
co2 o2 0 5f
co3 o3 0 5f
co4 o4 0 5f
co5 o5 0 5f
co6 o6 0 5f
co7 o7 0 5f
chalf half 0 5f
cwclk wclk 0 10f

.subckt strobe_dly_bench_inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends strobe_dly_bench_inverter

.options klu

.control
set num_threads=1
tran 2p $&tstop_cs
linearize v(in) v(ck) v(ckb)
let half = vdd_cs/2

* Count rising crossings of half the supply
let in_high = v(in) gt half
let ck_high = v(ck) gt half
let ckb_high = v(ckb) gt half
let n = length(ck_high)
let in_rise = in_high[1,n-1] gt in_high[0,n-2]
let ck_rise = ck_high[1,n-1] gt ck_high[0,n-2]
let ck_fall = ck_high[0,n-2] gt ck_high[1,n-1]
let ckb_rise = ckb_high[1,n-1] gt ckb_high[0,n-2]
let edges_in = mean(in_rise)*(n-1)
let edges_out = mean(ck_rise)*(n-1)
let edges_out_b = mean(ckb_rise)*(n-1)

* Count pulses of ck narrower than a quarter period, high or low
let w = 125
let m = n - 1 - w
let high_runt = ck_rise[0,m-1] and (ck_high[w+1,n-1] lt 0.5)
let low_runt = ck_fall[0,m-1] and (ck_high[w+1,n-1] gt 0.5)
let runts = mean(high_runt)*m + mean(low_runt)*m

echo "r6_edges_in = $&edges_in"
echo "r6_edges_out = $&edges_out"
echo "r6_edges_out_ckb = $&edges_out_b"
echo "r6_runts = $&runts"
wrdata r6_code_switch v(in) v(ck) v(ckb)
.endc
.end
