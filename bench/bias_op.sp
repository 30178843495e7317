Bias operating point and power-down

.include corner.spice
.include cells.spice

.param pdlevel=0
.include params.spice

* Supplies and block
Vdd vdd 0 {vdd}
Vpd pd 0 {pdlevel}
Xbias vdd 0 pd nb bias

* Unit mirror device at 0.9 V with a gate probe for gm
Vdrain mirror 0 0.9
Vgate gate nb dc 0 ac 1
XMunit mirror gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Test resistor of the bias resistor's kind
Vrtest rtop 0 0.1
XRtest rtop 0 0 sky130_fd_pr__res_high_po_0p69 l=12

.control
set num_threads=1
op
let iu = -i(Vdrain)*1e6
let idd = -i(Vdd)*1e6
let rtest = 0.1/(-i(Vrtest))
echo "bias_iu_ua = $&iu"
echo "bias_idd_ua = $&idd"
echo "bias_rtest_ohm = $&rtest"
print v(nb) v(xbias.pg) v(xbias.ns) v(xbias.st)
ac lin 1 1k 1k
let gm = real(-i(Vdrain))
let gmr = gm*op1.rtest
echo "bias_gm_r = $&gmr"
.endc
.end
