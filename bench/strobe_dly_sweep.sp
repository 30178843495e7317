* Strobe delay over a list of codes
.include corner.spice
.include cells.spice
.include strobe_dly_bench_driver.sp
.include deser_clock_load.sp
.param dscale=1
.param code_first=0 code_last=127 code_step=1
.param cwire_ck=10f
.param cbranch=32f
.include params.spice
.csparam vdd_cs={vdd}
.csparam dscale_cs={dscale}
.csparam code_first_cs={code_first}
.csparam code_last_cs={code_last}
.csparam code_step_cs={code_step}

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

* strobe from a copy of the gate's output stage, 60 ps edges at its input
* It starts high and falls first, so the measured rise follows a fall 0.5 ns before it, as a
* data edge follows the one before it, and the run ends a period earlier.
vclk clk_src 0 pulse({vdd} 0 0.05n 60p 60p 440p 1n)
xdrv_clk clk_src strobe vdrv 0 strobe_dly_gate_driver

* other seven branches of the strobe wire, lumped
cbranches strobe 0 {7*cbranch}

* own branch of the strobe wire, 100 um as a pi, with an ammeter for the input charge
cstrobe_a strobe 0 10f
rstrobe strobe strobe_end 42
cstrobe_b strobe_end 0 10f
vin_meter strobe_end in 0

* device under test, the selects and the strobe path of strobe_dly
* The open path hangs only on the selects, which are static here, so it is left out and
* measured at the coarse codes in strobe_dly_open.sp.
xselect d3 d4 d5 d6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd 0 strobe_dly_select
xstrobe in ck ckb d0 d1 d2 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd 0 strobe_dly_strobe

* slicer clocks and wire
vinp inp 0 1.35
vinn inn 0 1.30
xslicer_r inp inn ck vdrv 0 qr qrb slicer
xslicer_f inp inn ckb vdrv 0 qf qfb slicer
cwire_ck ck 0 {cwire_ck}
cwire_ckb ckb 0 {cwire_ck}

* deser clock inputs
xdeser_load ck ckb vdrv 0 deser_clock_load

.options klu

.control
set num_threads=1

* Run each code from idle, code bits static during the run
* Codes code_first to code_last, every code_step-th of them, rounded because .csparam carries
* 115 as 115 - 1.4e-14, whose bits are those of 114
let c = floor(code_first_cs + 0.5)
let first = c
let last = floor(code_last_cs + 0.5)
let step = floor(code_step_cs + 0.5)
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

  * Stop just past the second fall's edges at ck and ckb
  * The first code of a run takes a bound scaled from tt; every later one stops where the
  * code before it ended plus 0.12 ns per dscale, well over the largest step, and 18 ps per
  * dscale for each code skipped, the slope of the first code's bound.
  if c > first
    let tstop = $stop_next
  else
    let tstop = (1.3 + 1.15*dscale_cs*(0.35 + 0.125*c/8))*1e-9
  end
  tran 10p $&tstop

  * Time the rise after the first fall and the second fall
  let half = vdd_cs/2
  meas tran t_in_rise when v(in)=half rise=1
  meas tran t_in_fall when v(in)=half fall=2
  meas tran t_ck_rise when v(ck)=half rise=1
  meas tran t_ck_fall when v(ck)=half fall=2
  meas tran t_ckb_rise when v(ckb)=half rise=2
  meas tran t_ckb_fall when v(ckb)=half fall=1
  let delay = (t_ck_rise - t_in_rise)*1e12
  let ck_fall = (t_ck_fall - t_in_fall)*1e12
  let ckb_rise = (t_ckb_rise - t_in_fall)*1e12
  let ckb_fall = (t_ckb_fall - t_in_rise)*1e12
  let skew = ckb_rise - delay
  let dcd_pair = abs(skew)
  let dcd_ck = abs(ck_fall - delay)
  let reach = ck_fall
  if ckb_rise > reach
    let reach = ckb_rise
  end
  let stop_next = t_in_fall + reach*1e-12 + 0.12e-9*dscale_cs + 18e-12*dscale_cs*(step - 1)
  set stop_next = "$&stop_next"

  * Take the supply charge of the three edges, a period and a half of the strobe
  meas tran q_block integ i(vblock) from=0 to=$&tstop
  let idd = -q_block/1.5n*1e3
  let t_c_start = t_in_rise - 0.25n
  let t_c_end = t_in_rise + 0.25n
  meas tran q_in integ i(vin_meter) from=$&t_c_start to=$&t_c_end
  let cin = q_in/vdd_cs*1e15
  echo "delay_ps_c$&c = $&delay"
  echo "ckb_rise_ps_c$&c = $&ckb_rise"
  echo "dcd_pair_ps_c$&c = $&dcd_pair"
  echo "dcd_ck_ps_c$&c = $&dcd_ck"
  echo "idd_ma_c$&c = $&idd"
  echo "cin_ff_c$&c = $&cin"
  echo "code_applied_c$&c = $&applied"
  echo "skew_ps_c$&c = $&skew"
  destroy all
  let c = c + step
end
.endc
.end
