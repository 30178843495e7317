* Slicer offset and aperture at 1 GHz

.include corner.spice
.include cells.spice

.param vcm=1.35
.param rsrc=50
.param tedge=30p
.param tstop=100n
.include params.spice

.csparam vdd={vdd}
.csparam tstop={tstop}

* supplies
vdds vdds 0 {vdd}
vddf vddf 0 {vdd}
vddc vddc 0 {vdd}

* clock drivers
* Start each source 40 ps early so the buffered edges land near whole nanoseconds.
vck ckg 0 pulse(0 {vdd} {0.96n} {tedge} {tedge} {0.5n-tedge} 1n)
vckb ckbg 0 pulse({vdd} 0 {0.96n} {tedge} {tedge} {0.5n-tedge} 1n)
rck ckg ck0 50
rckb ckbg ckb0 50
xck1 ck0 ck1 vddc 0 bench_inv wn=1 wp=2
xck2 ck1 clk vddc 0 bench_inv wn=2 wp=4
xckb1 ckb0 ckb1 vddc 0 bench_inv wn=1 wp=2
xckb2 ckb1 clkb vddc 0 bench_inv wn=2 wp=4

* input pattern
* The bench script writes the ramp and the step sweep as two PWL sources, sp and sn.
.include stimulus.spice

* source impedance and wire
* A low source impedance keeps the input's own edge well under the aperture being measured.
rsp sp inp {rsrc}
rsn sn inn {rsrc}
cwp inp 0 10f
cwn inn 0 10f

* slicers r and f
xr inp inn clk vdds 0 q qb slicer
xf inp inn clkb vddf 0 qf qfb slicer

* deser input loads
xlq q ql vddc 0 bench_inv wn=1 wp=2
xlqb qb qbl vddc 0 bench_inv wn=1 wp=2
xlqf qf qfl vddc 0 bench_inv wn=1 wp=2
xlqfb qfb qfbl vddc 0 bench_inv wn=1 wp=2
cq q 0 5f
cqb qb 0 5f
cqf qf 0 5f
cqfb qfb 0 5f

.subckt bench_inv a y vdd vss wn=1 wp=2
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends bench_inv

.control
set num_threads=1
tran 1p $&tstop 0 2p

* hand the waveforms to the bench script
let vd = v(inp) - v(inn)
wrdata slicer_aperture.txt vd v(clk) v(q) v(clkb) v(qf)
echo "slicer_aperture_run = 1"
.endc
.end
