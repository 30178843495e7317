* Far-end pseudo-open-drain driver

.subckt pod_driver out in vdd vss

* Input and delay chain
Xpa chain0 in vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ CMOS input from the corner's vdd
Xna chain0 in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xpa
Xpc1 chain1 chain0 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ chain width sets the 55 ps between taps at tt
Xnc1 chain1 chain0 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as Xpc1
Xpc2 chain2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as Xpc1
Xnc2 chain2 chain1 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as Xpc1
Xpc3 chain3 chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as Xpc1
Xnc3 chain3 chain2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as Xpc1
Xpc4 chain4 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as Xpc1
Xnc4 chain4 chain3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as Xpc1

* Taps, high while the pin is pulled low
Xpt0 tap0 chain0 vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=4 ad=6.525 as=9.787 pd=46.16 ps=69.24 $ drives a NOR and a NAND input
Xnt0 tap0 chain0 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as Xpt0
Xpt1 tap1 chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ sized to its lighter load, so that tap 1 lands midway
Xnt1 tap1 chain2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xpt1
Xpt2 tap2 chain4 vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=4 ad=6.525 as=9.787 pd=46.16 ps=69.24 $ as Xpt0
Xnt2 tap2 chain4 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as Xpt0

* Switch the legs on in the order 0, 1, 2 and off in the order 2, 1, 0. Both edges then pass the
* same levels, and each crosses mid-swing in leg 1, so a lone bit keeps its width. The stagger
* between taps sets the edge, while each gate itself moves in 40 to 60 ps.

* Leg 0 select, on at tap 0 and off at tap 2
Xpo0a nor_mid tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ series pair, rise matched to the NAND's
Xpo0b select0 tap2 nor_mid vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 nf=4 ad=7.54 as=11.31 pd=53.16 ps=79.74 $ as Xpo0a
Xno0a select0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ fall matched to the NAND's
Xno0b select0 tap2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as Xno0a

* Leg 1 select, on and off at tap 1
Xpo1 select1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ delay between the NOR's and the NAND's
Xno1 select1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as Xpo1

* Leg 2 select, on at tap 2 and off at tap 0
Xpa2a select2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=0.15 nf=6 ad=8.99 as=11.987 pd=63.74 ps=84.987 $ rise matched to the NOR's
Xpa2b select2 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=62 l=0.15 nf=6 ad=8.99 as=11.987 pd=63.74 ps=84.987 $ as Xpa2a
Xna2a select2 tap2 nand_mid vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ series pair, fall matched to the NOR's
Xna2b nand_mid tap0 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as Xna2a

* Gate drivers
Xpf0 gate0 select0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ under 65 ps, 10 to 90 %, at the gate at ss
Xnf0 gate0 select0 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ as Xpf0
Xpf1 gate1 select1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ scaled to leg 1's gate
Xnf1 gate1 select1 vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16 $ as Xpf1
Xpf2 gate2 select2 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ scaled to leg 2's gate
Xnf2 gate2 select2 vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=4 ad=5.075 as=7.612 pd=36.16 ps=54.24 $ as Xpf2

* Legs, mostly poly so that the NMOS adds little to the corner spread
* Legs of 0.2, 0.3 and 0.5 of the 40 ohm conductance move the pin in equal thirds of its swing.
Xs0 drain0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ about 10 ohm, a twentieth of the leg
Xr00 out drain0 vss sky130_fd_pr__res_high_po_5p73 l=2.07 $ 190 ohm with heads, leg 0 is 200 ohm
Xs1 drain1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ about 6.5 ohm
Xr10 out drain1 vss sky130_fd_pr__res_high_po_5p73 l=0.96 $ 127 ohm with heads, leg 1 is 133 ohm
Xs2 drain2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ about 4 ohm
Xr20 out drain2 vss sky130_fd_pr__res_high_po_5p73 l=1.4 $ 152 ohm with heads, two make leg 2's 80 ohm
Xr21 out drain2 vss sky130_fd_pr__res_high_po_5p73 l=1.4 $ as Xr20

* Wire load, 1 fF and 0.2 fF a terminal
Cw_chain0 chain0 vss 2.2f
Cw_chain1 chain1 vss 1.8f
Cw_chain2 chain2 vss 2.2f
Cw_chain3 chain3 vss 1.8f
Cw_chain4 chain4 vss 1.8f
Cw_tap0 tap0 vss 2.2f
Cw_tap1 tap1 vss 1.8f
Cw_tap2 tap2 vss 2.2f
Cw_nor_mid nor_mid vss 1.4f
Cw_nand_mid nand_mid vss 1.4f
Cw_select0 select0 vss 2f
Cw_select1 select1 vss 1.8f
Cw_select2 select2 vss 2f
Cw_gate0 gate0 vss 1.6f
Cw_gate1 gate1 vss 1.6f
Cw_gate2 gate2 vss 1.6f
Cw_drain0 drain0 vss 1.4f
Cw_drain1 drain1 vss 1.4f
Cw_drain2 drain2 vss 1.6f
.ends pod_driver
