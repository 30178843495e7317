* DQS receiver

.subckt dqs_rx_inv in out vdd vss wn=1 wp=2
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
.ends dqs_rx_inv

.subckt dqs_rx_nand2 a b out vdd vss wn=1 wp=2
XMpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMna out a mid vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ in series, so scaled by the stack height
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ in series, so scaled by the stack height
Cw_mid mid vss 1.4f
.ends dqs_rx_nand2

.subckt dqs_rx_nor2 a b out vdd vss wn=1 wp=2
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ in series, so scaled by the stack height
XMpb out b mid vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={2*wp*0.29} as={2*wp*0.29} pd={2*(2*wp+0.29)} ps={2*(2*wp+0.29)} $ in series, so scaled by the stack height
XMna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
XMnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
Cw_mid mid vss 1.4f
.ends dqs_rx_nor2

.subckt dqs_rx dqs_t dqs_c vdd vss nb pd dqs dqs_b pre
* Gate the mirror bias
Xpdinv pd pdb vdd vss dqs_rx_inv wn=0.42 wp=0.84 $ minimum, static
XMpass nb pdb nbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes nb, carries no DC current
XMoff nbl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ grounds the local mirror gates in power-down
XCnbl nbl vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF keeps tail switching off the shared nb

* Peaking input pair
XMin1 o1n dqs_t s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, keeps the tail in saturation at the ss input level
XMin2 o1p dqs_c s1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to in1
XMtail1 s1p nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 IU
XMtail2 s1n nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 IU
XRdeg s1p s1n vss sky130_fd_pr__res_high_po_1p41 l=20 $ about 4.9 kohm, sets the low-frequency gain under the 1 GHz gain
XCdeg s1p s1n sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 510 fF, zero near 65 MHz against the slow tail of the route
XRload1 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ about 1.1 kohm, 0.5 V full swing, CM near 1.55 V
XRload2 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=4.3 $ longer than load1, trims the duty cycle of dqs

* Convert to CMOS, one comparator per output
XMa1 ma o1p ta vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm for 1 GHz into the mirror
XMa2 oa o1n ta vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched
XMa3 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror diode
XMa4 oa ma vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror output
XMat ta nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 IU
XMapd oa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output high in power-down
XMapm ma pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off in power-down
XMb1 mb o1n tb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm for 1 GHz into the mirror
XMb2 ob o1p tb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched
XMb3 mb mb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror diode
XMb4 ob mb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ mirror output
XMbt tb nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 IU
XMbpd ob pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the output high in power-down
XMbpm mb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off in power-down

* Drive the outputs
* Hold dqs low and dqs_b high in power-down, with matched gates on both paths
Xa1 oa pdb ia vdd vss dqs_rx_nand2 wn=1.5 wp=3.0 $ light load on the comparator
Xb1 ob vdd ib vdd vss dqs_rx_nand2 wn=1.5 wp=3.0 $ as a1, second input tied high
* Cross-couple the paths so that the slow and fast edges of the comparators average out
* The pairs also hold the last state while both pins idle at VDDQ, so dqs can rest high there.
Xxa ia ib vdd vss dqs_rx_inv wn=0.5 wp=1.0 $ a third of the driver, pulls the crossings together
Xxb ib ia vdd vss dqs_rx_inv wn=0.5 wp=1.0 $ as xa
Xa2 ia dqs vdd vss dqs_rx_inv wn=2 wp=4.0 $ drives the gate input and wire
Xb2 ib dqs_b vdd vss dqs_rx_inv wn=2 wp=4.0 $ as a2
Xya dqs dqs_b vdd vss dqs_rx_inv wn=0.5 wp=1.0 $ a quarter of the output driver, evens the output crossings
Xyb dqs_b dqs vdd vss dqs_rx_inv wn=0.5 wp=1.0 $ as ya

* Detect the driven-low strobe
XRtap1 dqs_c ctap vss sky130_fd_pr__res_xhigh_po_0p35 l=1.93 $ about 14 kohm
XRtap2 ctap vss vss sky130_fd_pr__res_xhigh_po_0p35 l=11.7 $ about 86 kohm, threshold near -0.14 VDDQ
XMp1 pm ctap pt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast enough to leave the gate timer most of the preamble
XMp2 po dqs_t pt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to p1
XMp3 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
XMp4 po pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XMpt pt nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 IU
XMppd po pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the detector in power-down
XMppm pm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off in power-down
* Square the detector output with hysteresis
XMs1 sx po vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Schmitt stack
XMs2 sq po sx vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Schmitt stack
XMs3 sq po sy vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Schmitt stack
XMs4 sy po vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Schmitt stack
XMs5 sx sq vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, sets the hysteresis
XMs6 sy sq vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, sets the hysteresis
Xpbuf sq pd pre vdd vss dqs_rx_nor2 wn=1 wp=2 $ drives the gate timer, low in power-down

* Wire loads
Cw_pdb pdb vss 3.2f
Cw_nbl nbl vss 2.6f
Cw_o1n o1n vss 1.8f
Cw_s1p s1p vss 1.8f
Cw_o1p o1p vss 1.8f
Cw_s1n s1n vss 1.8f
Cw_ma ma vss 2f
Cw_ta ta vss 1.6f
Cw_oa oa vss 2f
Cw_mb mb vss 2f
Cw_tb tb vss 1.6f
Cw_ob ob vss 2f
Cw_ia ia vss 2.6f
Cw_ib ib vss 2.6f
Cw_ctap ctap vss 1.6f
Cw_pm pm vss 2f
Cw_pt pt vss 1.6f
Cw_po po vss 2.4f
Cw_sx sx vss 1.6f
Cw_sq sq vss 2.2f
Cw_sy sy vss 1.6f
.ends dqs_rx
