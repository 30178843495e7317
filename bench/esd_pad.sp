Pad clamp capacitance and I-V

.include corner.spice
.include cells.spice

.param vpad=0.9
.include params.spice

* Supply and clamp, pad driven by a source
Vddq vddq 0 {vddq}
Vpad pad 0 dc {vpad} ac 1
Xesd pad vddq 0 esd

.control
set num_threads=1

* Leakage into the pad
op
let leak = -i(Vpad)*1e9
let top = v(vddq) + 0.6
set top = "$&top"
echo "esd_leak_na = $&leak"

* Capacitance at the pad's centre level
ac lin 1 1g 1g
let cap = imag(-i(Vpad))/(2*pi*1e9)*1e15
echo "esd_cap_ff = $&cap"

* Clamp curve from below ground to above VDDQ
dc Vpad -0.6 $top 0.01
let ipad = -i(Vpad)
wrdata esd_iv.txt ipad
meas dc below find ipad at=-0.5
meas dc above find ipad at=$top
let below_ma = below*1e3
let above_ma = above*1e3
echo "esd_clamp_ma_at_minus_0p5v = $&below_ma"
echo "esd_clamp_ma_at_vddq_plus_0p6v = $&above_ma"
.endc
.end
