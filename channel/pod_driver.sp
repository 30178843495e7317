* Far-end pseudo-open-drain driver

.subckt pod_driver out in vdd vss

* Buffer in to the pull-down gate
Xp1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, threshold near mid-rail
Xn1 inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the PWL source
Xp2 gate inb vdd vdd sky130_fd_pr__pfet_01v8 w=9.5 l=0.15 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58 $ sets the 100 ps fall at out
Xn2 gate inb vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ sets the 100 ps rise at out

* Pull-down, mostly poly so that the NMOS adds little to the corner spread
Xn3 drain gate vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ about 2 ohm at tt, a twentieth of the 40 ohm
Xr1 out drain vss sky130_fd_pr__res_high_po_5p73 l=0.73 $ 114 ohm with heads, three in parallel make 38 ohm
Xr2 out drain vss sky130_fd_pr__res_high_po_5p73 l=0.73 $ as Xr1
Xr3 out drain vss sky130_fd_pr__res_high_po_5p73 l=0.73 $ as Xr1

* Wire load, 1 fF and 0.2 fF a terminal
Cw_inb inb vss 1.8f
Cw_gate gate vss 1.6f
Cw_drain drain vss 1.8f
.ends pod_driver
