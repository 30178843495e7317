* 6 dB route pulse, AC and transient
* Written by tests/cases/make_channel_cases.py
.include ../../channel/route.sp

* Drive one UI through a matched source
Vs s 0 dc 0 ac 1 pulse(0 1 600p 30p 30p 470p)
Rs s a 40
Xroute a b route6
Rl b 0 40

.control
set num_threads=1
set wr_singlescale

* Sweep S21 on a uniform grid from its first step
ac lin 10000 5meg 50g
let s21 = 2*v(b)
let s11 = 2*v(a) - 1
wrdata channel_pulse_s21.txt s21 s11

* Run the pulse
tran 1p 4n
wrdata channel_pulse_tran.txt v(a) v(b)
echo "pulse_done = 1"
.endc
.end
