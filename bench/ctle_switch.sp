CTLE degeneration switches at code 0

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

* Measure each degeneration switch at code 0, levels 0, 1 and 2 being DQ 300 mV below
* Vref, at Vref and 300 mV above. Every switch is on at code 0, where the legs carry the
* most current.
foreach level 0 1 2
  let vdq = @vvref[dc] + 0.3*($level - 1)
  alter vin dc = vdq
  op
  let ron0 = 1/@m.xctle.xmleg0.msky130_fd_pr__nfet_01v8_lvt[gds]
  let ron1 = 1/@m.xctle.xmleg1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let ron2 = 1/@m.xctle.xmleg2.msky130_fd_pr__nfet_01v8_lvt[gds]
  let ron3 = 1/@m.xctle.xmleg3.msky130_fd_pr__nfet_01v8_lvt[gds]
  echo "ctle_switch_ron_leg0_$level = $&ron0"
  echo "ctle_switch_ron_leg1_$level = $&ron1"
  echo "ctle_switch_ron_leg2_$level = $&ron2"
  echo "ctle_switch_ron_leg3_$level = $&ron3"
end

.endc
.end
