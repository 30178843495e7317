* Far-end driver, lone pulse and toggle through the 6 dB route
.include corner.spice
.include cells.spice
.include ../channel/pod_driver.sp
.include ../channel/route.sp

.param rterm=40 cpad=200f tedge=50p rin=50
.include params.spice

Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* Drive idle, a long low, a lone high and a 1 GHz toggle
* The driver's input is high where the pin is pulled low.
Vin src 0 pwl(
+ 0 0 {1n-tedge/2} 0 {1n+tedge/2} {vdd}
+ {9n-tedge/2} {vdd} {9n+tedge/2} 0 {9.5n-tedge/2} 0 {9.5n+tedge/2} {vdd}
+ {14n-tedge/2} {vdd} {14n+tedge/2} 0 {14.5n-tedge/2} 0 {14.5n+tedge/2} {vdd}
+ {15n-tedge/2} {vdd} {15n+tedge/2} 0 {15.5n-tedge/2} 0 {15.5n+tedge/2} {vdd}
+ {16n-tedge/2} {vdd} {16n+tedge/2} 0 {16.5n-tedge/2} 0 {16.5n+tedge/2} {vdd}
+ {17n-tedge/2} {vdd} {17n+tedge/2} 0 {17.5n-tedge/2} 0 {17.5n+tedge/2} {vdd}
+ {18n-tedge/2} {vdd} {18n+tedge/2} 0 {18.5n-tedge/2} 0 {18.5n+tedge/2} {vdd}
+ {19n-tedge/2} {vdd} {19n+tedge/2} 0 {19.5n-tedge/2} 0 {19.5n+tedge/2} {vdd}
+ {20n-tedge/2} {vdd} {20n+tedge/2} 0 {20.5n-tedge/2} 0 {20.5n+tedge/2} {vdd}
+ {21n-tedge/2} {vdd} {21n+tedge/2} 0 {21.5n-tedge/2} 0 {21.5n+tedge/2} {vdd}
+ )
Rin src in {rin}

* Join the driver, the route and the near-end pad and termination
Xdrv far in vdd 0 pod_driver
Cfar far 0 {cpad}
Xroute far pad route6
Cpad pad 0 {cpad}
Rterm vddq pad {rterm}

.control
set num_threads=1
tran 1p 22.5n 0 5p

* Take the steady levels, idle high and the end of the long low
* After 8 ns of low the far end still creeps up by about 4 mV a ns, because the route's 10 MHz
* skin branch takes 16 ns to settle. The swing is taken against this level, a low longer than any
* run in the lane's patterns.
meas tran far_high find v(far) at=0.95n
meas tran near_high find v(pad) at=0.95n
meas tran far_low find v(far) at=8.95n
meas tran near_low find v(pad) at=8.95n
let far_swing = far_high - far_low
let near_swing = near_high - near_low
let far_mid = far_low + 0.5*far_swing
let near_mid = near_low + 0.5*near_swing
meas tran vdd_level find v(vdd) at=0.95n
let in_mid = 0.5*vdd_level

* Time the lone high at both ends
meas tran in_fall when v(in)=$&in_mid fall=1 from=8.5n to=9.5n
meas tran far_peak max v(far) from=8.9n to=10.5n
meas tran far_rise when v(far)=$&far_mid rise=1 from=8.9n to=10.5n
meas tran far_fall when v(far)=$&far_mid fall=1 from=8.9n to=10.5n
meas tran near_peak max v(pad) from=8.9n to=11n
meas tran near_rise when v(pad)=$&near_mid rise=1 from=8.9n to=11n
meas tran near_fall when v(pad)=$&near_mid fall=1 from=8.9n to=11n
let pulse_swing = 100*(far_peak - far_low)/far_swing
let pulse_width = (far_fall - far_rise)*1e12
let pulse_error = pulse_width - 500
let pulse_delay = (far_rise - in_fall)*1e12
let near_pulse_swing = 100*(near_peak - near_low)/near_swing
let near_pulse_width = (near_fall - near_rise)*1e12
let near_pulse_error = near_pulse_width - 500
let near_pulse_delay = (near_rise - in_fall)*1e12

* Take the swing of the last two toggle periods
meas tran far_toggle_max max v(far) from=19.2n to=21.2n
meas tran far_toggle_min min v(far) from=19.2n to=21.2n
meas tran near_toggle_max max v(pad) from=19.5n to=21.5n
meas tran near_toggle_min min v(pad) from=19.5n to=21.5n
let toggle_swing = 100*(far_toggle_max - far_toggle_min)/far_swing
let near_toggle_swing = 100*(near_toggle_max - near_toggle_min)/near_swing

echo "pod_pulse_swing_pct = $&pulse_swing"
echo "pod_pulse_width_ps = $&pulse_width"
echo "pod_pulse_width_error_ps = $&pulse_error"
echo "pod_pulse_delay_ps = $&pulse_delay"
echo "pod_pulse_near_swing_pct = $&near_pulse_swing"
echo "pod_pulse_near_width_ps = $&near_pulse_width"
echo "pod_pulse_near_width_error_ps = $&near_pulse_error"
echo "pod_pulse_near_delay_ps = $&near_pulse_delay"
echo "pod_toggle_swing_pct = $&toggle_swing"
echo "pod_toggle_near_swing_pct = $&near_toggle_swing"
wrdata pod_pulse.txt v(in) v(far) v(pad)
.endc
.end
