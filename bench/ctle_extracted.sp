CTLE top-code gain on the extracted layout

.include ../blocks/bias.sp
.include ../blocks/slicer.sp

.param code=15
.param b0={floor(code/1)-2*floor(code/2)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)}

* Supplies and bias
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd nb bias

* Pad and Vref, each through the pad's 20 ohm Thevenin source
Vin src 0 dc {0.75*vddq} ac 1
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
* Hold one clock high and one low, as ck and ckb in the lane, so one slicer is always
* evaluating and loads the outputs most.
Vclkh clkh 0 {vdd}
Vclkl clkl 0 0
Xslr outp outn clkh vdd 0 qr qrb slicer
Xslf outp outn clkl vdd 0 qf qfb slicer
Cwp outp 0 10f
Cwn outn 0 10f

.control
set num_threads=1
ac dec 40 100k 4g
let hdb = db((v(outp)-v(outn))/(v(in)-v(vref)))
meas ac gdc find hdb at=100k
meas ac g1g find hdb at=1g
let top = g1g - gdc
echo "top_dc_gain_db = $&gdc"
echo "top_gain_db = $&top"
.endc
.end
