* Strobe delay over a list of codes
.include corner.spice
.include cells.spice
.param dscale=1
.param code_first=0 code_last=127
.param topen_fall=0.6n
.param cwire_ck=10f
.param cload_open_d=5f
.param cbranch=32f
.include params.spice
.csparam vdd_cs={vdd}
.csparam dscale_cs={dscale}
.csparam code_first_cs={code_first}
.csparam code_last_cs={code_last}

* supplies
vblock vdd 0 {vdd}
vbench vdrv 0 {vdd}

* static code, set before each run
vd0 d0 0 dc 0
vd1 d1 0 dc 0
vd2 d2 0 dc 0
vd3 d3 0 dc 0
vd4 d4 0 dc 0
vd5 d5 0 dc 0
vd6 d6 0 dc 0

* strobe from an inverter pair, 60 ps edges at its input
vclk clk_src 0 pulse(0 {vdd} 0.2n 60p 60p 440p 1n)
xdrv_clk clk_src strobe vdrv 0 strobe_dly_bench_driver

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

* deser clock inputs, as in deser at skip 0: phase pass gates, the phase buffers' first
* inverters with their next stage, and the two skip flops, held in reset
vds0 dsk0 0 0
vds0b dsk0b 0 {vdd}
xdpa0 ck dpamux dsk0b dsk0 vdrv 0 deser_tg wn=1 wp=2
xdpa1 ckb dpamux dsk0 dsk0b vdrv 0 deser_tg wn=1 wp=2
xdpb0 ckb dpbmux dsk0b dsk0 vdrv 0 deser_tg wn=1 wp=2
xdpb1 ck dpbmux dsk0 dsk0b vdrv 0 deser_tg wn=1 wp=2
xdpa1b dpamux dpa1 vdrv 0 deser_inv wn=2 wp=4
xdpa dpa1 dpa vdrv 0 deser_inv wn=8 wp=16
xdpb1b dpbmux dpb1 vdrv 0 deser_inv wn=2 wp=4
xdpb dpb1 dpb vdrv 0 deser_inv wn=8 wp=16
vdrst drst 0 {vdd}
vdrstb drstb 0 0
xdsk1 0 ck ckb drst drstb dsk1 dsk1b vdrv 0 deser_dff
xdsk2 dsk1 ckb ck drst drstb dsk2 dsk2b vdrv 0 deser_dff
cdpa dpa 0 100f
cdpb dpb 0 100f
cload_open_d open_d 0 {cload_open_d}

.subckt strobe_dly_bench_driver a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends strobe_dly_bench_driver

.options klu

.control
set num_threads=1

* Run each code from idle, code bits static during the run
* Codes code_first to code_last, every one of them, rounded because .csparam carries 115 as
* 115 - 1.4e-14, whose bits are those of 114
let c = floor(code_first_cs + 0.5)
let last = floor(code_last_cs + 0.5)
while c <= last
  let v0 = vdd_cs*(floor(c/1) - 2*floor(c/2))
  let v1 = vdd_cs*(floor(c/2) - 2*floor(c/4))
  let v2 = vdd_cs*(floor(c/4) - 2*floor(c/8))
  let v3 = vdd_cs*(floor(c/8) - 2*floor(c/16))
  let v4 = vdd_cs*(floor(c/16) - 2*floor(c/32))
  let v5 = vdd_cs*(floor(c/32) - 2*floor(c/64))
  let v6 = vdd_cs*(floor(c/64) - 2*floor(c/128))
  alter vd0 dc = $&v0
  alter vd1 dc = $&v1
  alter vd2 dc = $&v2
  alter vd3 dc = $&v3
  alter vd4 dc = $&v4
  alter vd5 dc = $&v5
  alter vd6 dc = $&v6
  let applied = (v0 + 2*v1 + 4*v2 + 8*v3 + 16*v4 + 32*v5 + 64*v6)/vdd_cs

  * Simulate past the second ck and ckb edges and the fall of open_d, a period more at 127
  let tstop = (1.95 + 1.15*dscale_cs*(0.35 + 0.125*c/8))*1e-9
  if c = 127
    let tstop = tstop + 1e-9
  end
  tran 10p $&tstop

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
  let delay = (t_ck_rise - t_in_rise)*1e12
  let ck_fall = (t_ck_fall - t_in_fall)*1e12
  let ckb_rise = (t_ckb_rise - t_in_fall)*1e12
  let ckb_fall = (t_ckb_fall - t_in_rise)*1e12
  let dcd_pair = abs(ckb_rise - delay)
  let dcd_ck = abs(ck_fall - delay)
  let open_d_rise = (t_open_d_rise - t_open_rise)*1e12
  let open_d_extra = (t_open_d_fall - t_open_fall)*1e12 - open_d_rise
  let t_q_start = tstop - 1n
  meas tran q_block integ i(vblock) from=$&t_q_start to=$&tstop
  let idd = -q_block/1n*1e3
  let t_c_start = t_in_rise - 0.25n
  let t_c_end = t_in_rise + 0.25n
  meas tran q_in integ i(vin_meter) from=$&t_c_start to=$&t_c_end
  let cin = q_in/vdd_cs*1e15
  echo "delay_ps_c$&c = $&delay"
  echo "ckb_rise_ps_c$&c = $&ckb_rise"
  echo "dcd_pair_ps_c$&c = $&dcd_pair"
  echo "dcd_ck_ps_c$&c = $&dcd_ck"
  echo "open_d_rise_ps_c$&c = $&open_d_rise"
  echo "open_d_extra_fall_ps_c$&c = $&open_d_extra"
  echo "idd_ma_c$&c = $&idd"
  echo "cin_ff_c$&c = $&cin"
  echo "code_applied_c$&c = $&applied"
  destroy all
  let c = c + 1
end
.endc
.end
