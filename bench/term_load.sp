Termination at its chosen code

.include corner.spice
.include cells.spice

.param b0=0 b1=0 b2=0 b3=0 vpad=0.6 rfar=40
.include params.spice

* Supplies and code bits
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vt0 t0 0 {b0*vdd}
Vt1 t1 0 {b1*vdd}
Vt2 t2 0 {b2*vdd}
Vt3 t3 0 {b3*vdd}

* Far end pulling the pad down
Xloaded padl vddq vdd 0 t0 t1 t2 t3 term
Vsensel padl farl 0
Rfar farl 0 {rfar}

* Pad admittance at the chosen code and with every leg off
Xac pada vddq vdd 0 t0 t1 t2 t3 term
Vpada pada 0 dc {vpad} ac 1
Xoff pado vddq vdd 0 0 0 0 0 term
Vpado pado 0 dc {vpad} ac 1

.control
set num_threads=1
op
let ohm = (v(vddq)-v(padl))/i(Vsensel)
let volt = v(padl)
echo "load_ohm = $&ohm"
echo "load_pad_v = $&volt"
ac lin 1 1g 1g
let cap = imag(-i(Vpada))/(2*pi*1e9)*1e15
let capoff = imag(-i(Vpado))/(2*pi*1e9)*1e15
echo "load_cap_ff = $&cap"
echo "load_cap_off_ff = $&capoff"
.endc
.end
