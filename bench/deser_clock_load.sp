* Deserialiser clock inputs as a load

* The deser's devices on ck and ckb at an even skip while it counts: the phase select's pass
* gates with the buffers behind them, and the two skip NANDs with their other inputs high.
* The eight count latches on each buffered phase stand as a capacitor of their gates (about
* 8 fF) and wire.
.subckt deser_clock_load ck ckb vdd vss
xpha0 ck pham vdd vss vdd vss deser_tg wn=0.84 wp=1.68
xpha1 ckb pham vss vdd vdd vss deser_tg wn=0.84 wp=1.68
xphb0 ckb phbm vdd vss vdd vss deser_tg wn=0.84 wp=1.68
xphb1 ck phbm vss vdd vdd vss deser_tg wn=0.84 wp=1.68
xpha2 pham pha1 vdd vss deser_inv
xpha3 pha1 pha vdd vss deser_inv wn=0.84 wp=1.68
xphb2 phbm phb1 vdd vss deser_inv
xphb3 phb1 phb vdd vss deser_inv wn=0.84 wp=1.68
xk1s ck vdd k1sb vdd vss deser_nand2
xk2s ckb vdd k2sb vdd vss deser_nand2
cpha pha vss 11f
cphb phb vss 11f
cpham pham vss 2.2f
cphbm phbm vss 2.2f
cpha1 pha1 vss 1.8f
cphb1 phb1 vss 1.8f
ck1sb k1sb vss 2f
ck2sb k2sb vss 2f
.ends deser_clock_load
