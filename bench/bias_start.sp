Bias start-up and power-down

.include corner.spice
.include cells.spice

.param slow_ramp=100u fast_ramp=10n tstop=130u
.include params.spice

* Slow supply ramp
Vslow vslow 0 pwl(0 0 {slow_ramp} {vdd})
Xslow vslow 0 0 nbslow bias
Vdslow dslow 0 0.9
XMslow dslow nbslow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Fast supply ramp
Vfast vfast 0 pwl(0 0 {fast_ramp} {vdd})
Xfast vfast 0 0 nbfast bias
Vdfast dfast 0 0.9
XMfast dfast nbfast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down cycle on a steady supply
Vsteady vsteady 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 20u {vdd} 20.1u 0 60u 0 60.1u {vdd})
Xcycle vsteady 0 pd nbcycle bias
Vdcycle dcycle 0 0.9
XMcycle dcycle nbcycle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 20n {tstop} uic

.control
set num_threads=1
run
let iuslow = -i(Vdslow)*1e6
let iufast = -i(Vdfast)*1e6
let iucycle = -i(Vdcycle)*1e6

* Sample each run after it has settled
meas tran slow_ua find iuslow at=125u
meas tran fast_ua find iufast at=10u
meas tran pd_before_ua find iucycle at=19u
meas tran on_ua find iucycle at=55u
meas tran pd_after_ua find iucycle at=125u
meas tran on_time trig v(pd) val=0.9 fall=1 targ iucycle val=10 rise=1
let on_ns = on_time*1e9
echo "bias_slow_ramp_iu_ua = $&slow_ua"
echo "bias_fast_ramp_iu_ua = $&fast_ua"
echo "bias_pd_before_iu_ua = $&pd_before_ua"
echo "bias_pd_release_iu_ua = $&on_ua"
echo "bias_pd_after_iu_ua = $&pd_after_ua"
echo "bias_wake_ns = $&on_ns"
wrdata bias_start.txt iuslow iufast iucycle v(pd)
.endc
.end
