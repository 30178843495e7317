* Route pulse responses for the model

.include corner.spice
.include cells.spice
.include ../channel/route.sp
.include ../channel/pod_driver.sp

.param term_code=8 cpad_near=100f cpad_far=200f
.param t0=1n edge=50p width=500p tstop=41n tmax=5p
.include params.spice
.csparam tstop_v={tstop}
.csparam tmax_v={tmax}

.func bit(code, n) {floor(code / pow(2, n)) - 2*floor(code / pow(2, n+1))}

* Supplies, codes and Vref
vvdd vdd 0 {vdd}
vvddq vddq 0 {vddq}
vpd pd 0 0
vvref vref_src 0 {0.75*vddq}
rvref vref_src vref 50
vt0 t0 0 {vdd*bit(term_code, 0)}
vt1 t1 0 {vdd*bit(term_code, 1)}
vt2 t2 0 {vdd*bit(term_code, 2)}
vt3 t3 0 {vdd*bit(term_code, 3)}
vlow low 0 0
xbias vdd 0 pd nb bias

* One pulled-down UI at the driver input, 50 % points at t0 and t0 + width
vpulse drv 0 pwl(0 0 {t0-edge/2} 0 {t0+edge/2} {vdd} {t0+width-edge/2} {vdd} {t0+width+edge/2} 0)
vidle idle 0 0

* 6 dB route: a DQ line into its pad, termination and CTLE input
xdrv_dq6 far_dq6 drv vdd 0 pod_driver
cfar_dq6 far_dq6 0 {cpad_far}
xroute_dq6 far_dq6 dq6 route6
cnear_dq6 dq6 0 {cpad_near}
xesd_dq6 dq6 vddq 0 esd
xterm_dq6 dq6 vddq vdd 0 t0 t1 t2 t3 term
xctle_dq6 dq6 vref outp6 outn6 vdd 0 nb low low low low ctle

* 6 dB route: DQS_t pulsed and DQS_c idle into dqs_rx
xdrv_t6 far_t6 drv vdd 0 pod_driver
xdrv_c6 far_c6 idle vdd 0 pod_driver
cfar_t6 far_t6 0 {cpad_far}
cfar_c6 far_c6 0 {cpad_far}
xroute_t6 far_t6 dqs_t6 route6
xroute_c6 far_c6 dqs_c6 route6
cnear_t6 dqs_t6 0 {cpad_near}
cnear_c6 dqs_c6 0 {cpad_near}
xesd_t6 dqs_t6 vddq 0 esd
xesd_c6 dqs_c6 vddq 0 esd
xterm_t6 dqs_t6 vddq vdd 0 t0 t1 t2 t3 term
xterm_c6 dqs_c6 vddq vdd 0 t0 t1 t2 t3 term
xrx6 dqs_t6 dqs_c6 vdd 0 nb low dqs6 dqs_b6 pre6 dqs_rx
cw_dqs6 dqs6 0 5f
cw_dqs_b6 dqs_b6 0 5f
cw_pre6 pre6 0 2f

* 8 dB route: a DQ line into its pad, termination and CTLE input
xdrv_dq8 far_dq8 drv vdd 0 pod_driver
cfar_dq8 far_dq8 0 {cpad_far}
xroute_dq8 far_dq8 dq8 route8
cnear_dq8 dq8 0 {cpad_near}
xesd_dq8 dq8 vddq 0 esd
xterm_dq8 dq8 vddq vdd 0 t0 t1 t2 t3 term
xctle_dq8 dq8 vref outp8 outn8 vdd 0 nb low low low low ctle

* 8 dB route: DQS_t pulsed and DQS_c idle into dqs_rx
xdrv_t8 far_t8 drv vdd 0 pod_driver
xdrv_c8 far_c8 idle vdd 0 pod_driver
cfar_t8 far_t8 0 {cpad_far}
cfar_c8 far_c8 0 {cpad_far}
xroute_t8 far_t8 dqs_t8 route8
xroute_c8 far_c8 dqs_c8 route8
cnear_t8 dqs_t8 0 {cpad_near}
cnear_c8 dqs_c8 0 {cpad_near}
xesd_t8 dqs_t8 vddq 0 esd
xesd_c8 dqs_c8 vddq 0 esd
xterm_t8 dqs_t8 vddq vdd 0 t0 t1 t2 t3 term
xterm_c8 dqs_c8 vddq vdd 0 t0 t1 t2 t3 term
xrx8 dqs_t8 dqs_c8 vdd 0 nb low dqs8 dqs_b8 pre8 dqs_rx
cw_dqs8 dqs8 0 5f
cw_dqs_b8 dqs_b8 0 5f
cw_pre8 pre8 0 2f

* 25 dB route: a DQ line into its pad, termination and CTLE input
xdrv_dq25 far_dq25 drv vdd 0 pod_driver
cfar_dq25 far_dq25 0 {cpad_far}
xroute_dq25 far_dq25 dq25 route25
cnear_dq25 dq25 0 {cpad_near}
xesd_dq25 dq25 vddq 0 esd
xterm_dq25 dq25 vddq vdd 0 t0 t1 t2 t3 term
xctle_dq25 dq25 vref outp25 outn25 vdd 0 nb low low low low ctle

* 25 dB route: DQS_t pulsed and DQS_c idle into dqs_rx
xdrv_t25 far_t25 drv vdd 0 pod_driver
xdrv_c25 far_c25 idle vdd 0 pod_driver
cfar_t25 far_t25 0 {cpad_far}
cfar_c25 far_c25 0 {cpad_far}
xroute_t25 far_t25 dqs_t25 route25
xroute_c25 far_c25 dqs_c25 route25
cnear_t25 dqs_t25 0 {cpad_near}
cnear_c25 dqs_c25 0 {cpad_near}
xesd_t25 dqs_t25 vddq 0 esd
xesd_c25 dqs_c25 vddq 0 esd
xterm_t25 dqs_t25 vddq vdd 0 t0 t1 t2 t3 term
xterm_c25 dqs_c25 vddq vdd 0 t0 t1 t2 t3 term
xrx25 dqs_t25 dqs_c25 vdd 0 nb low dqs25 dqs_b25 pre25 dqs_rx
cw_dqs25 dqs25 0 5f
cw_dqs_b25 dqs_b25 0 5f
cw_pre25 pre25 0 2f

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p $&tstop_v 0 $&tmax_v
wrdata route_pulse.dat v(dq6) v(dqs_t6) v(dqs_c6) v(dq8) v(dqs_t8) v(dqs_c8) v(dq25) v(dqs_t25) v(dqs_c25)
meas tran idle_dq6 find v(dq6) at=0.9n
echo "route_pulse_idle_v = $&idle_dq6"
.endc
.end
