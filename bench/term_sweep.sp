Termination code sweep

.include corner.spice
.include cells.spice

.param vpad=0.6
.include params.spice

* Supplies
Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vpad padref 0 {vpad}

* One termination for each code, pad held at vpad through an ammeter
Vsense0 padref pad0 0
Xterm0 pad0 vddq vdd 0 0 0 0 0 term
Vsense1 padref pad1 0
Xterm1 pad1 vddq vdd 0 vdd 0 0 0 term
Vsense2 padref pad2 0
Xterm2 pad2 vddq vdd 0 0 vdd 0 0 term
Vsense3 padref pad3 0
Xterm3 pad3 vddq vdd 0 vdd vdd 0 0 term
Vsense4 padref pad4 0
Xterm4 pad4 vddq vdd 0 0 0 vdd 0 term
Vsense5 padref pad5 0
Xterm5 pad5 vddq vdd 0 vdd 0 vdd 0 term
Vsense6 padref pad6 0
Xterm6 pad6 vddq vdd 0 0 vdd vdd 0 term
Vsense7 padref pad7 0
Xterm7 pad7 vddq vdd 0 vdd vdd vdd 0 term
Vsense8 padref pad8 0
Xterm8 pad8 vddq vdd 0 0 0 0 vdd term
Vsense9 padref pad9 0
Xterm9 pad9 vddq vdd 0 vdd 0 0 vdd term
Vsense10 padref pad10 0
Xterm10 pad10 vddq vdd 0 0 vdd 0 vdd term
Vsense11 padref pad11 0
Xterm11 pad11 vddq vdd 0 vdd vdd 0 vdd term
Vsense12 padref pad12 0
Xterm12 pad12 vddq vdd 0 0 0 vdd vdd term
Vsense13 padref pad13 0
Xterm13 pad13 vddq vdd 0 vdd 0 vdd vdd term
Vsense14 padref pad14 0
Xterm14 pad14 vddq vdd 0 0 vdd vdd vdd term
Vsense15 padref pad15 0
Xterm15 pad15 vddq vdd 0 vdd vdd vdd vdd term

.control
set num_threads=1

* Resistance of each code at the pad voltage
op
let ohm0 = (v(vddq)-v(padref))/(1e-15-i(Vsense0))
let ua0 = -i(Vsense0)*1e6
echo "sweep_ohm_code0 = $&ohm0"
let ohm1 = (v(vddq)-v(padref))/(1e-15-i(Vsense1))
echo "sweep_ohm_code1 = $&ohm1"
let ohm2 = (v(vddq)-v(padref))/(1e-15-i(Vsense2))
echo "sweep_ohm_code2 = $&ohm2"
let ohm3 = (v(vddq)-v(padref))/(1e-15-i(Vsense3))
echo "sweep_ohm_code3 = $&ohm3"
let ohm4 = (v(vddq)-v(padref))/(1e-15-i(Vsense4))
echo "sweep_ohm_code4 = $&ohm4"
let ohm5 = (v(vddq)-v(padref))/(1e-15-i(Vsense5))
echo "sweep_ohm_code5 = $&ohm5"
let ohm6 = (v(vddq)-v(padref))/(1e-15-i(Vsense6))
echo "sweep_ohm_code6 = $&ohm6"
let ohm7 = (v(vddq)-v(padref))/(1e-15-i(Vsense7))
echo "sweep_ohm_code7 = $&ohm7"
let ohm8 = (v(vddq)-v(padref))/(1e-15-i(Vsense8))
echo "sweep_ohm_code8 = $&ohm8"
let ohm9 = (v(vddq)-v(padref))/(1e-15-i(Vsense9))
echo "sweep_ohm_code9 = $&ohm9"
let ohm10 = (v(vddq)-v(padref))/(1e-15-i(Vsense10))
echo "sweep_ohm_code10 = $&ohm10"
let ohm11 = (v(vddq)-v(padref))/(1e-15-i(Vsense11))
echo "sweep_ohm_code11 = $&ohm11"
let ohm12 = (v(vddq)-v(padref))/(1e-15-i(Vsense12))
echo "sweep_ohm_code12 = $&ohm12"
let ohm13 = (v(vddq)-v(padref))/(1e-15-i(Vsense13))
echo "sweep_ohm_code13 = $&ohm13"
let ohm14 = (v(vddq)-v(padref))/(1e-15-i(Vsense14))
echo "sweep_ohm_code14 = $&ohm14"
let ohm15 = (v(vddq)-v(padref))/(1e-15-i(Vsense15))
echo "sweep_ohm_code15 = $&ohm15"
echo "sweep_off_ua = $&ua0"

* Sweep the pad towards VDDQ for the linearity check
dc Vpad 0.6 1.1 0.05
wrdata term_sweep.txt v(vddq) i(Vsense0) i(Vsense1) i(Vsense2) i(Vsense3) i(Vsense4) i(Vsense5) i(Vsense6) i(Vsense7) i(Vsense8) i(Vsense9) i(Vsense10) i(Vsense11) i(Vsense12) i(Vsense13) i(Vsense14) i(Vsense15)
.endc
.end
