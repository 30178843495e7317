* Package route ladders

* Line per mm, fitted by python -m dolmen.channel
* The ladder holds 0.4 of the line's L and C and all of its loss. The T line carries the rest of
* the delay. Shunt elements and the T line return on the global ground, node 0.
.param route_twopi=6.2831853
.param route_rdc=0.3
.param route_l=112p route_c=70f
.param route_rs1=0.37976 route_fs1=10meg
.param route_rs2=0.5341 route_fs2=60meg
.param route_rs3=0.8383 route_fs3=350meg
.param route_rs4=1.1778 route_fs4=2g
.param route_rs5=2.0844 route_fs5=12g
.param route_gd=0.7547m route_fd=3g
.param route_td=5.4458p

* Series half of a cell, len in mm
.subckt route_half a b len=5
Rdc a n1 {route_rdc*len} $ strip DC resistance
Lext n1 n2 {route_l*len} $ ladder share of the external inductance
Rs1 n2 n3 {route_rs1*len} $ skin branches, each R in parallel with L, corners 10 MHz to 12 GHz
Ls1 n2 n3 {route_rs1*len/(route_twopi*route_fs1)}
Rs2 n3 n4 {route_rs2*len}
Ls2 n3 n4 {route_rs2*len/(route_twopi*route_fs2)}
Rs3 n4 n5 {route_rs3*len}
Ls3 n4 n5 {route_rs3*len/(route_twopi*route_fs3)}
Rs4 n5 n6 {route_rs4*len}
Ls4 n5 n6 {route_rs4*len/(route_twopi*route_fs4)}
Rs5 n6 b {route_rs5*len}
Ls5 n6 b {route_rs5*len/(route_twopi*route_fs5)}
.ends route_half

* T cell, shunt to node 0
.subckt route_cell a b len=10
Xa a m route_half len={len/2}
Cline m 0 {route_c*len} $ ladder share of the line capacitance
Rdiel m d {1/(route_gd*len)} $ dielectric branch, 3 GHz corner
Cdiel d 0 {route_gd*len/(route_twopi*route_fd)}
Xb m b route_half len={len/2}
.ends route_cell

* Lossless delay, returns on node 0
* rel=10 thins the breakpoints that the T line sets, which keeps long transients cheap.
.subckt route_delay a b len=10
T1 a 0 b 0 z0=40 td={route_td*len} rel=10
.ends route_delay

* 30 mm, 6 dB at 1 GHz
.subckt route6 a b
X1 a n1 route_cell len=10
X2 n1 n2 route_cell len=10
X3 n2 n3 route_cell len=10
Xd n3 b route_delay len=30
.ends route6

* 41.34 mm, 8 dB at 1 GHz
.subckt route8 a b
X1 a n1 route_cell len=10.335
X2 n1 n2 route_cell len=10.335
X3 n2 n3 route_cell len=10.335
X4 n3 n4 route_cell len=10.335
Xd n4 b route_delay len=41.34
.ends route8

* 140 mm, 26.6 dB at 1 GHz
.subckt route25 a b
X1 a n1 route_cell len=10
X2 n1 n2 route_cell len=10
X3 n2 n3 route_cell len=10
X4 n3 n4 route_cell len=10
X5 n4 n5 route_cell len=10
X6 n5 n6 route_cell len=10
X7 n6 n7 route_cell len=10
X8 n7 n8 route_cell len=10
X9 n8 n9 route_cell len=10
X10 n9 n10 route_cell len=10
X11 n10 n11 route_cell len=10
X12 n11 n12 route_cell len=10
X13 n12 n13 route_cell len=10
X14 n13 n14 route_cell len=10
Xd n14 b route_delay len=140
.ends route25
