* Strobe delay bench driver

* An inverter pair, the source of the strobe and open wires in the strobe delay benches
.subckt strobe_dly_bench_driver a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends strobe_dly_bench_driver
