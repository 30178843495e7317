CTLE response per code

.include corner.spice
.include cells.spice

.param code=0
.param vin_dc={0.75*vddq}
.include params.spice

.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}

* Supplies and bias
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nb bias

* Pad and Vref, each through the pad's 20 ohm Thevenin source
Vin src 0 dc {vin_dc} ac 1
Rin src in 20
Vvref vsrc 0 dc {0.75*vddq}
Rvref vsrc vref 20

* Code bits
Vc0 c0 0 {vdd*b0}
Vc1 c1 0 {vdd*b1}
Vc2 c2 0 {vdd*b2}
Vc3 c3 0 {vdd*b3}

Xctle in vref outp outn vdd 0 nb c0 c1 c2 c3 ctle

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

* Output probe, a current into each output with the input quiet
Iop 0 outp dc 0 ac 0
Ion outn 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let n = 0
while n < 16
  alterparam code = $&n
  reset
  ac dec 40 100k 4g
  let h = (v(outp)-v(outn))/(v(in)-v(vref))
  let hdb = db(h)
  meas ac gdc find hdb at=100k
  meas ac g1g find hdb at=1g
  let peak = g1g - gdc
  echo "ctle_dc_db_code$&n = $&gdc"
  echo "ctle_1ghz_db_code$&n = $&g1g"
  let hre = real(h)
  let him = imag(h)
  wrdata ctle_ac_code$&n hre him
  let n = n + 1
end

* Find the output pole at code 0 from the differential output impedance
alterparam code = 0
reset
alter @vin[acmag] = 0
alter @iop[acmag] = 1
alter @ion[acmag] = 1
ac dec 40 100k 10g
let zdb = db(v(outp)-v(outn))
meas ac zdc find zdb at=100k
let zcut = zdc - 3
meas ac fpole when zdb = zcut fall=1
let pole_ghz = fpole/1e9
echo "ctle_output_pole_ghz = $&pole_ghz"

* Output common mode at code 0 with DQ at Vref, where the slicers' offset and aperture are taken
op
let cm = (v(outp) + v(outn)) / 2
echo "ctle_op_cm_v = $&cm"
.endc
.end
