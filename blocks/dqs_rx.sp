* DQS receiver

.subckt dqs_rx_inv in out vdd vss wn=1 wp=2
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width set by the instance
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
.ends dqs_rx_inv

.subckt dqs_rx_invl in out vdd vss wn=1 wp=2
XMp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ lvt at its shortest length, for pull-up at ss_cold
XMn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width set by the instance
.ends dqs_rx_invl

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
XMoff nbl pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ grounds the local mirror gates in power-down; wide, since 76 tail units hang on nbl
XCnbl nbl vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF keeps tail switching off the shared nb

* Peaking input pair
XMin1 o1n dqs_t s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and wide, keeps the tail in saturation at the ss input level
XMin2 o1p dqs_c s1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to in1
XMtail1 s1p nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 IU
XMtail2 s1n nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 IU
XRdeg s1p s1n vss sky130_fd_pr__res_high_po_1p41 l=5 $ about 1.2 kohm with heads, DC gain 5 dB under the 1 GHz gain at tt
XCdeg s1p s1n sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 340 fF, zero near 400 MHz, so the boost follows the route's loss up to 1 GHz
XRload1 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=7 $ about 2 kohm; the drop keeps the comparator pairs out of triode at ss_cold
XRload2 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=7 $ as load1

* Convert to CMOS, one comparator per output
* The comparators are mirror images, so a rise of the strobe and a fall see the same pair of
* edges.
XMa1 ma o1p ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ steers the whole tail on the first stage's swing; no wider, since its gate sets the first stage's pole
XMa2 oa o1n ta vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matched
XMa3 ma ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mirror diode; a standard PMOS needs 1.24 V of vsg at ss_cold, which leaves the pair in triode
XMa4 oa ma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mirror output; w=9 carries the 24 IU of ss_rclow without a triode pair
XMat ta nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 IU, the most that keeps ff_hot under 2 mA
XMapd oa pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks oa high in power-down
XMapm ma pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off in power-down
XMb1 mb o1n tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as a1 with the inputs swapped
XMb2 ob o1p tb vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as a2
XMb3 mb mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as a3
XMb4 ob mb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as a4
XMbt tb nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as at
XMbpd ob pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as apd
XMbpm mb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as apm

* Drive the outputs
* Each output rises on a follower from its own comparator's rising edge as well as on the other
* comparator's falling edge, so both of its edges start from an NMOS on a rising input. A
* standard PMOS alone, gated by the slow bottom of a falling edge, leaves every rise late at
* ss_cold. vy is cut in power-down, where both parked comparators hold both outputs low.
XMyh vy pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ supplies both pull-ups of a rising output without much droop
Xa1 ob dqs vy vss dqs_rx_invl wn=2.2 wp=4 $ drives the gate's inputs, about 35 fF
Xb1 oa dqs_b vy vss dqs_rx_invl wn=2.2 wp=4 $ as a1
XMfa vy oa dqs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ follower, lvt so it still reaches VDD/2 at ss_cold
XMfb vy ob dqs_b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as fa
Xya dqs dqs_b vy vss dqs_rx_inv wn=1 wp=3.5 $ pulls each output after the other, which evens the duty cycle; weak, so it fights the drivers little
Xyb dqs_b dqs vy vss dqs_rx_inv wn=1 wp=3.5 $ as ya

* Detect the driven-low strobe
XRtap1 dqs_c ctap vss sky130_fd_pr__res_high_po_0p35 l=6 $ about 6.9 kohm, high_po because the xhigh_po body term overflows at the ff operating point
XRtap2 ctap vss vss sky130_fd_pr__res_high_po_0p35 l=84 $ about 85 kohm, balance near -0.075 VDDQ, so with the hysteresis pre rises near -120 mV and falls near -100 mV
XMp1 pm ctap pt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drains keep po light
XMp2 po dqs_t pt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to p1
XMp3 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror
XMp4 po pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror output
XMpt pt nbl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 IU
XMppd po pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the detector in power-down
XMppm pm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parks the mirror off in power-down
* Square the detector output
* A plain inverter squares po, because a Schmitt trigger switches near the top of po's slow swing
* and holds pre about 0.2 ns late. Half a bias unit drawn from po while pre is low gives the
* hysteresis.
Xsq po sq vdd vss dqs_rx_inv wn=1 wp=1 $ light on po; its threshold sits near the mirror's level at balance
XMh1 po sq hq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, little load on po
XMh2 hq nbl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a bias unit, 13 to 26 mV of hysteresis at ff and ss
Xpbuf sq pd pre vdd vss dqs_rx_nor2 wn=1.5 wp=3 $ drives the gate's timer, refill and quiet inputs, low in power-down

* Wire loads
Cw_pdb pdb vss 3.2f
Cw_vy vy vss 3.2f
Cw_nbl nbl vss 2.6f
Cw_o1n o1n vss 1.8f
Cw_s1p s1p vss 1.8f
Cw_o1p o1p vss 1.8f
Cw_s1n s1n vss 1.8f
Cw_ma ma vss 2f
Cw_ta ta vss 1.6f
Cw_oa oa vss 2.2f
Cw_mb mb vss 2f
Cw_tb tb vss 1.6f
Cw_ob ob vss 2.2f
Cw_ctap ctap vss 1.6f
Cw_pm pm vss 2f
Cw_pt pt vss 1.6f
Cw_po po vss 2.4f
Cw_sq sq vss 2.2f
Cw_hq hq vss 1f
.ends dqs_rx
