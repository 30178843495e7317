CTLE pin current, compression and common mode

.include corner.spice
.include cells.spice

.param code=0
.param amp=0.3
.param fsig_mhz=250
.param vin_dc={0.75*vddq}
.include params.spice

.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}

* Supplies and bias, the CTLE on its own supply
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nb bias

* Pad and Vref, each through the pad's 20 ohm Thevenin source
Vin src 0 dc {vin_dc} sin({vin_dc} {amp} {fsig_mhz*1e6})
Rin src in 20
Vvref vsrc 0 dc {0.75*vddq}
Rvref vsrc vref 20

* Code bits
Vc0 c0 0 {vdd*b0}
Vc1 c1 0 {vdd*b1}
Vc2 c2 0 {vdd*b2}
Vc3 c3 0 {vdd*b3}

Xctle in vref outp outn vddc 0 nb c0 c1 c2 c3 ctle

* Two slicers and their wire on each output
* Hold one clock high and one low. ck and ckb are complementary in the lane, so one
* slicer is always evaluating, which loads the outputs most, and held clocks keep
* kickback out.
Vclk clk 0 0
Vclkh clkh 0 {vdd}
Xslr outp outn clkh vdd 0 qr qrb slicer
Xslf outp outn clk vdd 0 qf qfb slicer
Cwp outp 0 10f
Cwn outn 0 10f

.options klu

.control
set num_threads=1

* Sweep DQ over its range and take the worst current into each pin
dc Vin 0.57 1.26 0.01
let dq_ua = abs(i(Vin))*1e6
let vref_ua = abs(i(Vvref))*1e6
meas dc pin_dq max dq_ua
meas dc pin_vref max vref_ua
echo "ctle_pin_dq_ua = $&pin_dq"
echo "ctle_pin_vref_ua = $&pin_vref"

* Measure bias point with the input at Vref
op
let idd = -i(Vddc)*1000
let cm = (v(outp)+v(outn))/2
echo "ctle_idd_ma = $&idd"
echo "ctle_cm_v = $&cm"

* Compare fundamentals at 30 mV and 300 mV, codes 0 and 15, 250 MHz and 1 GHz
* Compression is the gain of the fundamental at 300 mV peak below ten times its gain at 30 mV.
foreach mhz 250 1000
  alterparam fsig_mhz = $mhz
  foreach c 0 15
    alterparam code = $c
    alterparam amp = 0.03
    reset
    tran 4p 16n 8n
    linearize v(outp) v(outn)
    let w = 2*pi*$mhz*1e6
    let vd = v(outp)-v(outn)
    let sa = mean(vd*sin(w*time))
    let ca = mean(vd*cos(w*time))
    let small = 2*sqrt(sa*sa + ca*ca)
    set small = $&small
    alterparam amp = 0.3
    reset
    tran 4p 16n 8n
    let tail_low = vecmin(v(xctle.sp))
    set tail_low = $&tail_low
    linearize v(outp) v(outn)
    let w = 2*pi*$mhz*1e6
    let vd = v(outp)-v(outn)
    let sa = mean(vd*sin(w*time))
    let ca = mean(vd*cos(w*time))
    let large = 2*sqrt(sa*sa + ca*ca)
    let comp = db(10*$small/large)
    if $mhz = 250
      echo "ctle_compression_db_code$c = $&comp"
      echo "ctle_tail_low_v_code$c = $tail_low"
      wrdata ctle_tran_code$c vd
    else
      echo "ctle_compression_1ghz_db_code$c = $&comp"
    end
  end
end
.endc
.end
