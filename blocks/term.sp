* On-die termination to VDDQ

.subckt term_leg pad vddq gate vss
XRleg pad mid vss sky130_fd_pr__res_high_po_2p85 l=1.55 $ about 320 ohm with its head, three quarters of the leg
XMsw mid gate vddq vddq sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ about 115 ohm in deep triode, lvt for 1.14 V of drive at ss
Cw_mid mid vss 1.4f
.ends term_leg

.subckt term pad vddq vdd vss t0 t1 t2 t3

* Gate drivers, code bit high turns its legs on
XMn0 g0 t0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load, code changes only in calibration
XMp0 g0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width
XMn1 g1 t1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load, code changes only in calibration
XMp1 g1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width
XMn2 g2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load, code changes only in calibration
XMp2 g2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width
XMn3 g3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load, code changes only in calibration
XMp3 g3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS width

* Binary-weighted legs of unit cells
Xleg0 pad vddq g0 vss term_leg
Xleg1a pad vddq g1 vss term_leg
Xleg1b pad vddq g1 vss term_leg
Xleg2a pad vddq g2 vss term_leg
Xleg2b pad vddq g2 vss term_leg
Xleg2c pad vddq g2 vss term_leg
Xleg2d pad vddq g2 vss term_leg
Xleg3a pad vddq g3 vss term_leg
Xleg3b pad vddq g3 vss term_leg
Xleg3c pad vddq g3 vss term_leg
Xleg3d pad vddq g3 vss term_leg
Xleg3e pad vddq g3 vss term_leg
Xleg3f pad vddq g3 vss term_leg
Xleg3g pad vddq g3 vss term_leg
Xleg3h pad vddq g3 vss term_leg

* Wire load
Cw_g0 g0 vss 1.6f
Cw_g1 g1 vss 1.8f
Cw_g2 g2 vss 2.2f
Cw_g3 g3 vss 3.0f

.ends term
