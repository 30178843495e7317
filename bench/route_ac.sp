* Route insertion loss between 40 ohm ports
.include corner.spice
.include cells.spice
.include ../channel/route.sp

.param rport=40
.include params.spice

* Load the 6 dB route
V6 s6 0 dc 0 ac 1
R6s s6 a6 {rport}
X6 a6 b6 route6
R6l b6 0 {rport}

* Load the 8 dB route
V8 s8 0 dc 0 ac 1
R8s s8 a8 {rport}
X8 a8 b8 route8
R8l b8 0 {rport}

* Load the 25 dB route
V25 s25 0 dc 0 ac 1
R25s s25 a25 {rport}
X25 a25 b25 route25
R25l b25 0 {rport}

.control
set num_threads=1

* Measure the loss at exactly 1 GHz
ac lin 1 1g 1g
let route_loss = -db(2*v(b6))
let route8_loss = -db(2*v(b8))
let route25_loss = -db(2*v(b25))
echo "route_loss_db = $&route_loss"
echo "route8_loss_db = $&route8_loss"
echo "route25_loss_db = $&route25_loss"

* Write S21 of each route to 4 GHz
ac lin 400 10meg 4g
let s21_6 = 2*v(b6)
let s21_8 = 2*v(b8)
let s21_25 = 2*v(b25)
set wr_singlescale
wrdata route_s21.txt s21_6 s21_8 s21_25
.endc
.end
