* Strobe delay open path over the coarse codes
.include corner.spice
.include cells.spice
.include strobe_dly_bench_driver.sp
.param dscale=1
.param topen_fall=0.6n
.param cload_open_d=5f
.include params.spice
.csparam vdd_cs={vdd}
.csparam dscale_cs={dscale}

* supplies
vblock vdd 0 {vdd}
vbench vdrv 0 {vdd}

* static coarse code, set before each run
vd3 d3 0 dc 0
vd4 d4 0 dc 0
vd5 d5 0 dc 0
vd6 d6 0 dc 0

* open, rising before the strobe would, through 100 um of wire
vopen open_src 0 pwl(0 0 0.05n 0 0.11n {vdd} {topen_fall} {vdd} {topen_fall+60p} 0)
xdrv_open open_src open_near vdrv 0 strobe_dly_bench_driver
copen_a open_near 0 10f
ropen open_near open 42
copen_b open 0 10f

* device under test, the selects and the open path of strobe_dly
* The open path has no fine bits, so its delay follows the coarse code alone.
xselect d3 d4 d5 d6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd 0 strobe_dly_select
xopen open open_d s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd 0 strobe_dly_open

* deser's open_d input
cload_open_d open_d 0 {cload_open_d}

.options klu

.control
set num_threads=1

* Run each coarse code from idle
let k = 0
while k <= 15
  let c = 8*k
  let v3 = vdd_cs*(floor(k/1) - 2*floor(k/2))
  let v4 = vdd_cs*(floor(k/2) - 2*floor(k/4))
  let v5 = vdd_cs*(floor(k/4) - 2*floor(k/8))
  let v6 = vdd_cs*(floor(k/8) - 2*floor(k/16))
  alter vd3 dc = $&v3
  alter vd4 dc = $&v4
  alter vd5 dc = $&v5
  alter vd6 dc = $&v6
  let applied = 8*(v3 + 2*v4 + 4*v5 + 8*v6)/vdd_cs

  * Simulate past the fall of open_d, which the stretcher holds about 0.5 ns
  let tstop = (0.6 + 1.15*dscale_cs*(0.35 + 0.125*k) + 0.9*dscale_cs)*1e-9
  tran 10p $&tstop

  let half = vdd_cs/2
  meas tran t_open_rise when v(open)=half rise=1
  meas tran t_open_fall when v(open)=half fall=1
  meas tran t_open_d_rise when v(open_d)=half rise=1
  meas tran t_open_d_fall when v(open_d)=half fall=1
  let open_d_rise = (t_open_d_rise - t_open_rise)*1e12
  let open_d_extra = (t_open_d_fall - t_open_fall)*1e12 - open_d_rise
  echo "open_d_rise_ps_c$&c = $&open_d_rise"
  echo "open_d_extra_fall_ps_c$&c = $&open_d_extra"
  echo "open_code_applied_c$&c = $&applied"
  destroy all
  let k = k + 1
end
.endc
.end
