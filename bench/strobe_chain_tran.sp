* Strobe chain and DQ path from the pads

.include corner.spice
.include temp.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp
.include deser_clock_load.sp

.param tstop=21n tstep=2p tmax=20p
.param term_code=8 ctle_code=8 delay_code=0
.param cpad_near=130f cpad_far=200f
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

* supplies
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
rpd pds pd 1k

* arm and clr from the logic, through 1 kohm and 20 fF
rarm arm_src arm 1k
carm arm 0 20f
rclr clr_src clr 1k
cclr clr 0 20f

* pads
xesd_dq dq vddq 0 esd
xesd_dqs_t dqs_t vddq 0 esd
xesd_dqs_c dqs_c vddq 0 esd
xterm_dq dq vddq vdd 0 t0 t1 t2 t3 term
xterm_dqs_t dqs_t vddq vdd 0 t0 t1 t2 t3 term
xterm_dqs_c dqs_c vddq vdd 0 t0 t1 t2 t3 term

* data path, the CTLE loaded by its two slicers
xbias vdd 0 pd nb bias
xctle dq vref outp outn vdd 0 nb c0 c1 c2 c3 ctle
xslicer_r outp outn ck vdd 0 qr qrb slicer
xslicer_f outp outn ckb vdd 0 qf qfb slicer

* strobe receiver and gate
xdqs_rx dqs_t dqs_c vdd 0 nb pd dqs dqs_b pre dqs_rx
xdqs_gate dqs dqs_b pre arm clr vdd 0 strobe strobe_b open dqs_gate

* strobe and open wires, this DQ's branch and seven others
rstrobe0 strobe strobe_end 42
cstrobe0a strobe 0 10f
cstrobe0b strobe_end 0 10f
ropen0 open open_end 42
copen0a open 0 10f
copen0b open_end 0 10f
xbranch1 strobe open 0 vdd_other chain_branch
xbranch2 strobe open 0 vdd_other chain_branch
xbranch3 strobe open 0 vdd_other chain_branch
xbranch4 strobe open 0 vdd_other chain_branch
xbranch5 strobe open 0 vdd_other chain_branch
xbranch6 strobe open 0 vdd_other chain_branch
xbranch7 strobe open 0 vdd_other chain_branch

* per-bit delay at code 0, loaded by the deser's clock and open_d inputs
* The lag ends at ck and ckb, so the rest of the deser is left out.
xstrobe_dly strobe_end open_end ck ckb open_d vdd 0 d0 d1 d2 d3 d4 d5 d6 strobe_dly
xdeser_load ck ckb vdd 0 deser_clock_load
cdeser_open_d open_d 0 5f

* wire loads
cw_outp outp 0 3f
cw_outn outn 0 3f
cw_ck ck 0 3f
cw_ckb ckb 0 3f
cw_qr qr 0 2f
cw_qf qf 0 2f
cw_dqs dqs 0 2f
cw_dqs_b dqs_b 0 2f
cw_pre pre 0 2f
cw_open_d open_d 0 2f
cw_nb nb 0 3f

* Another DQ's strobe and open branch
* Each wire ends on the first cell of a delay line, two nand inputs, with the nodes that they
* drive at code 0.
.subckt chain_branch strobe open vss vdd
rwire strobe end 42
cwire_a strobe vss 10f
cwire_b end vss 10f
xn1 m end vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ the nfets of two nand inputs
xp1 m end vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pfets of two nand inputs
cm m vss 8f
ropen open oend 42
copen_a open vss 10f
copen_b oend vss 10f
xon om oend vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the strobe's
xop om oend vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the strobe's
com om vss 8f
.ends chain_branch

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran $&tstep_v $&tstop_v 0 $&tmax_v
wrdata chain.dat v(dq) v(vref) v(dqs_t) v(dqs_c) v(outp) v(outn) v(ck) v(ckb) v(strobe) v(open) v(open_d)
echo "chain_tstop = $&tstop_v"
.endc
.end
