* Strobe delay bench driver

* An inverter pair, the source of the strobe and open wires in the strobe delay benches
.subckt strobe_dly_bench_driver a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends strobe_dly_bench_driver

* Copy of the gate's strobe output stage, the source of the strobe wire in the strobe delay benches
* The nand that passes dqs is taken as an inverter of its pull-down's width, since its other
* input rests high while the gate is open.
.subckt strobe_dly_gate_driver a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the gate's nand, two 6 um devices in series
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the gate's nand pull-up
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ the gate's strobe driver
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ the gate's strobe driver
.ends strobe_dly_gate_driver
