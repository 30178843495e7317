* Strobe-clocked 1:8 deserialiser

* Inverter
.subckt deser_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ least width unless the instance says
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice xn for even edges
.ends deser_inv

* Two-input NAND
.subckt deser_nand2 a b y vdd vss wn=0.64 wp=0.84
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ stack of two, so 1.5 times the least width
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xna
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as an inverter's pull-up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as xpa
Cw_m m vss 1.4f
.ends deser_nand2

* Transmission gate
.subckt deser_tg a b en enb vdd vss wn=0.42 wp=0.84
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ least width unless the instance says
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ twice xn for an even pass
.ends deser_tg

* Count latch set in reset
* The pass gate's driver sits at the reset level too, so xset only holds x against leakage
* and the opaque phase.
.subckt deser_count_set d x y clk clkb rel vdd vss
xpass d x clk clkb vdd vss deser_tg
xinv x y vdd vss deser_inv
xset x rel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, it never fights the pass gate
.ends deser_count_set

* Count latch cleared in reset
.subckt deser_count_clear d x y clk clkb rst vdd vss
xpass d x clk clkb vdd vss deser_tg
xinv x y vdd vss deser_inv
xclear x rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, it never fights the pass gate
.ends deser_count_clear

* Capture latch, open while both g are high, output inverted
.subckt deser_capture d g1 g2 g1b g2b q vdd vss
xn1 d g1 mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least width, the node takes 300 ps of slot to settle
xn2 mn g2 s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1
xp1 d g1b mp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times xn1, so the series pair lifts a one within its slot at ss_cold
xp2 mp g2b s vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as xp1
xinv s q vdd vss deser_inv
Cw_mn mn vss 1.4f
Cw_mp mp vss 1.4f
Cw_s s vss 1.8f
.ends deser_capture

* Output latch, loaded from bank a or bank b, output inverted
* The keeper opens while either load is open, because a capture latch could not override it
* through a pass gate at every corner.
.subckt deser_out a b lda ldab ldb ldbb ld ldn q vdd vss
xpa a x lda ldab vdd vss deser_tg
xpb b x ldb ldbb vdd vss deser_tg
xinv x q vdd vss deser_inv
xkeep q xk vdd vss deser_inv wn=0.42 wp=0.42 l=0.5 $ long, so it yields in the gate's delay before its pass gate opens
xkeeppass xk x ldn ld vdd vss deser_tg
Cw_x x vss 2.8f
Cw_xk xk vss 1.8f
.ends deser_out

* Deserialiser
.subckt deser qr qf ck ckb open_d s0 s1 d0 d1 d2 d3 d4 d5 d6 d7 half wclk vdd vss

* skip code
xs0b s0 s0b vdd vss deser_inv wn=0.42 wp=0.84 $ ten gates, all static
xs1b s1 s1b vdd vss deser_inv

* counted phase
* Swap the strobe phases for an odd skip, so that counted edge 0 always opens the first
* count latch. Each phase sees one pass gate of each select, so ck and ckb carry equal loads.
xpha0 ck pham s0b s0 vdd vss deser_tg wn=0.84 wp=1.68 $ the phase's only series device, so twice the least width
xpha1 ckb pham s0 s0b vdd vss deser_tg wn=0.84 wp=1.68 $ as xpha0
xphb0 ckb phbm s0b s0 vdd vss deser_tg wn=0.84 wp=1.68 $ as xpha0
xphb1 ck phbm s0 s0b vdd vss deser_tg wn=0.84 wp=1.68 $ as xpha0
xpha2 pham pha1 vdd vss deser_inv
xpha3 pha1 pha vdd vss deser_inv wn=0.84 wp=1.68 $ eight pass gates of the count
xphb2 phbm phb1 vdd vss deser_inv
xphb3 phb1 phb vdd vss deser_inv wn=0.84 wp=1.68 $ as xpha3

* data select
* Even counted edges come from qr at an even skip and from qf at an odd one. Buffer each
* line, because it carries eight capture inputs and the inner nodes of those whose first
* gate is on, about 40 fF, and a pass gate alone left captures unsettled at ss.
xde0 qr devenm s0b s0 vdd vss deser_tg
xde1 qf devenm s0 s0b vdd vss deser_tg
xdo0 qf doddm s0b s0 vdd vss deser_tg
xdo1 qr doddm s0 s0b vdd vss deser_tg
xde2 devenm devenn vdd vss deser_inv
xde3 devenn deven vdd vss deser_inv wn=1.68 wp=3.36 $ about 40 fF
xdo2 doddm doddn vdd vss deser_inv
xdo3 doddn dodd vdd vss deser_inv wn=1.68 wp=3.36 $ as xde3

* open_d
xodb open_d odb vdd vss deser_inv
xod odb od vdd vss deser_inv wn=0.84 wp=1.68 $ five gates

* skip
* k1 sets on edge 0 (ck) and k2 on edge 1 (ckb) after open_d rises. Both hold until it falls.
xk1s ck od k1sb vdd vss deser_nand2
xk1 k1sb k1b k1 vdd vss deser_nand2
xk1r k1 od k1b vdd vss deser_nand2
xk2s ckb k1 k2sb vdd vss deser_nand2
xk2 k2sb k2b k2 vdd vss deser_nand2
xk2r k2 od k2b vdd vss deser_nand2

* count release
* rst = not (od and (s0b or k1) and (s1b or k2)), so the count leaves its reset on the
* phase before the first edge that it must count.
xrn1 rst od rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of three at twice the least width
xrn2a rn1 s0b rn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrn1
xrn2b rn1 k1 rn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrn1
xrn3a rn2 s1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrn1
xrn3b rn2 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrn1
xrp1 rst od vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one device, raises rst as open_d falls
xrp2a rst s0b rp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two, only static codes switch it
xrp2b rp2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrp2a
xrp3a rst s1b rp3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrp2a
xrp3b rp3 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xrp2a
xrel rst rel vdd vss deser_inv

* count
* A Johnson count of eight latches on alternate phases steps once a strobe edge, so its
* sixteen states are the counted edges modulo 16. The latches are dynamic and held in
* state 0 while the count is in reset. The loop enters through a NAND that feeds the
* first latch its reset level, because that latch is open in reset when phb idles high.
xj8r jn8 rel j8r vdd vss deser_nand2
xc1 j8r jn1 j1 pha phb rel vdd vss deser_count_set
xc2 j1 j2 jn2 phb pha rst vdd vss deser_count_clear
xc3 jn2 jn3 j3 pha phb rel vdd vss deser_count_set
xc4 j3 j4 jn4 phb pha rst vdd vss deser_count_clear
xc5 jn4 jn5 j5 pha phb rel vdd vss deser_count_set
xc6 j5 j6 jn6 phb pha rst vdd vss deser_count_clear
xc7 jn6 jn7 j7 pha phb rel vdd vss deser_count_set
xc8 j7 j8 jn8 phb pha rst vdd vss deser_count_clear

* capture, bank a
* Slot c opens after counted edge c and closes after edge c + 1, so each latch takes its
* bit from the slicer in the middle of the bit's hold there.
xa0 deven j1 jn2 jn1 j2 ca0 vdd vss deser_capture
xa1 dodd j2 jn3 jn2 j3 ca1 vdd vss deser_capture
xa2 deven j3 jn4 jn3 j4 ca2 vdd vss deser_capture
xa3 dodd j4 jn5 jn4 j5 ca3 vdd vss deser_capture
xa4 deven j5 jn6 jn5 j6 ca4 vdd vss deser_capture
xa5 dodd j6 jn7 jn6 j7 ca5 vdd vss deser_capture
xa6 deven j7 jn8 jn7 j8 ca6 vdd vss deser_capture
xa7 dodd j8 j1 jn8 jn1 ca7 vdd vss deser_capture

* capture, bank b
* Slot 15 is also the reset state, so the reset after a burst at skip 0 opens it again to
* the postamble's decision. The load of bank b has closed by then.
xb0 deven jn1 j2 j1 jn2 cb0 vdd vss deser_capture
xb1 dodd jn2 j3 j2 jn3 cb1 vdd vss deser_capture
xb2 deven jn3 j4 j3 jn4 cb2 vdd vss deser_capture
xb3 dodd jn4 j5 j4 jn5 cb3 vdd vss deser_capture
xb4 deven jn5 j6 j5 jn6 cb4 vdd vss deser_capture
xb5 dodd jn6 j7 j6 jn7 cb5 vdd vss deser_capture
xb6 deven jn7 j8 j7 jn8 cb6 vdd vss deser_capture
xb7 dodd jn8 jn1 j8 j1 cb7 vdd vss deser_capture

* load pulses
* j8 rises as group a completes and falls as b completes. A load opens a replica delay
* after it, once the last capture has its bit, and closes a short RC later, so that a reset
* after the burst cannot reach it. The word clock pulse starts with it and ends a longer RC
* later.
xj8d jn8 j8d vdd vss deser_inv
xl1 j8d l1 vdd vss deser_inv
xl2 l1 l2 vdd vss deser_inv
xl3 l2 l3 vdd vss deser_inv wn=0.84 wp=1.68 $ xl4 and two NANDs
xl4 l3 l4 vdd vss deser_inv wn=1.26 wp=2.52 $ two RCs and three NANDs
XRload l4 lr vss sky130_fd_pr__res_high_po_0p35 l=60 $ about 60 kohm, with XCload a word clock about 1.5 ns wide at tt
XCload lr vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ about 25 fF
xl5 lr l5 vdd vss deser_inv
xl6 l5 l6 vdd vss deser_inv
XRshort l4 sr vss sky130_fd_pr__res_high_po_0p35 l=20 $ about 20 kohm, with XCshort a load a few hundred ps wide
XCshort sr vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ about 25 fF
xs5 sr s5 vdd vss deser_inv
xs6 s5 s6 vdd vss deser_inv
xlda l4 s5 ldab vdd vss deser_nand2 wn=1.68 wp=1.68 $ nine pass gates and a gate, a fast edge for the outputs
xldb l3 s6 ldbb vdd vss deser_nand2 wn=1.68 wp=1.68 $ as xlda
xldai ldab lda vdd vss deser_inv wn=0.84 wp=1.68 $ nine pass gates
xldbi ldbb ldb vdd vss deser_inv wn=0.84 wp=1.68 $ as xldai
xwa l4 l5 wab vdd vss deser_nand2
xwb l3 l6 wbb vdd vss deser_nand2

* outputs
xo0 ca0 cb0 lda ldab ldb ldbb w0 w1 d0 vdd vss deser_out
xo1 ca1 cb1 lda ldab ldb ldbb w0 w1 d1 vdd vss deser_out
xo2 ca2 cb2 lda ldab ldb ldbb w0 w1 d2 vdd vss deser_out
xo3 ca3 cb3 lda ldab ldb ldbb w0 w1 d3 vdd vss deser_out
xo4 ca4 cb4 lda ldab ldb ldbb w0 w1 d4 vdd vss deser_out
xo5 ca5 cb5 lda ldab ldb ldbb w0 w1 d5 vdd vss deser_out
xo6 ca6 cb6 lda ldab ldb ldbb w0 w1 d6 vdd vss deser_out
xo7 ca7 cb7 lda ldab ldb ldbb w0 w1 d7 vdd vss deser_out

* half
* Load it as the data, so that it changes no earlier than they do.
xhalf vdd vss lda ldab ldb ldbb w0 w1 half vdd vss deser_out

* word clock
* Rise five gates after the loads open, which the outputs need to settle. The first two
* stages also open the output keepers.
xw0 wab wbb w0 vdd vss deser_nand2 wn=1.26 wp=1.68 $ nine keeper pass gates
xw1 w0 w1 vdd vss deser_inv wn=0.84 wp=1.68 $ nine keeper pass gates
xw2 w1 w2 vdd vss deser_inv
xw3 w2 w3 vdd vss deser_inv
xw4 w3 wclk vdd vss deser_inv wn=0.84 wp=1.68 $ the gear's clock buffer and wire

* wire load
Cw_ca0 ca0 vss 1.8f
Cw_ca1 ca1 vss 1.8f
Cw_ca2 ca2 vss 1.8f
Cw_ca3 ca3 vss 1.8f
Cw_ca4 ca4 vss 1.8f
Cw_ca5 ca5 vss 1.8f
Cw_ca6 ca6 vss 1.8f
Cw_ca7 ca7 vss 1.8f
Cw_cb0 cb0 vss 1.8f
Cw_cb1 cb1 vss 1.8f
Cw_cb2 cb2 vss 1.8f
Cw_cb3 cb3 vss 1.8f
Cw_cb4 cb4 vss 1.8f
Cw_cb5 cb5 vss 1.8f
Cw_cb6 cb6 vss 1.8f
Cw_cb7 cb7 vss 1.8f
Cw_deven deven vss 4.6f
Cw_devenm devenm vss 2.2f
Cw_devenn devenn vss 1.8f
Cw_dodd dodd vss 4.6f
Cw_doddm doddm vss 2.2f
Cw_doddn doddn vss 1.8f
Cw_j1 j1 vss 2.6f
Cw_j2 j2 vss 2.8f
Cw_j3 j3 vss 2.6f
Cw_j4 j4 vss 2.8f
Cw_j5 j5 vss 2.6f
Cw_j6 j6 vss 2.8f
Cw_j7 j7 vss 2.6f
Cw_j8 j8 vss 2.8f
Cw_j8d j8d vss 1.8f
Cw_j8r j8r vss 2.0f
Cw_jn1 jn1 vss 2.8f
Cw_jn2 jn2 vss 2.6f
Cw_jn3 jn3 vss 2.8f
Cw_jn4 jn4 vss 2.6f
Cw_jn5 jn5 vss 2.8f
Cw_jn6 jn6 vss 2.6f
Cw_jn7 jn7 vss 2.8f
Cw_jn8 jn8 vss 3.0f
Cw_k1 k1 vss 2.8f
Cw_k1b k1b vss 2.0f
Cw_k1sb k1sb vss 2.0f
Cw_k2 k2 vss 2.4f
Cw_k2b k2b vss 2.0f
Cw_k2sb k2sb vss 2.0f
Cw_l1 l1 vss 1.8f
Cw_l2 l2 vss 1.8f
Cw_l3 l3 vss 2.6f
Cw_l4 l4 vss 2.6f
Cw_l5 l5 vss 2.2f
Cw_l6 l6 vss 1.8f
Cw_lda lda vss 3.2f
Cw_ldab ldab vss 3.8f
Cw_ldb ldb vss 3.2f
Cw_ldbb ldbb vss 3.8f
Cw_lr lr vss 1.8f
Cw_od od vss 3.0f
Cw_odb odb vss 1.8f
Cw_pha pha vss 3.0f
Cw_pha1 pha1 vss 1.8f
Cw_pham pham vss 2.2f
Cw_phb phb vss 3.0f
Cw_phb1 phb1 vss 1.8f
Cw_phbm phbm vss 2.2f
Cw_rel rel vss 2.6f
Cw_rn1 rn1 vss 1.6f
Cw_rn2 rn2 vss 1.8f
Cw_rp2 rp2 vss 1.4f
Cw_rp3 rp3 vss 1.4f
Cw_rst rst vss 3.0f
Cw_s0b s0b vss 3.4f
Cw_s1b s1b vss 1.8f
Cw_s5 s5 vss 2.2f
Cw_s6 s6 vss 1.8f
Cw_sr sr vss 1.8f
Cw_w0 w0 vss 3.8f
Cw_w1 w1 vss 3.6f
Cw_w2 w2 vss 1.8f
Cw_w3 w3 vss 1.8f
Cw_wab wab vss 2.0f
Cw_wbb wbb vss 2.0f
.ends deser
