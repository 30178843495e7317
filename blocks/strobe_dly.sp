* Per-bit strobe delay

* Tap buffer
.subckt strobe_dly_buf a y vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xn2, about 67 ps a tap at ff
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ equal rise and fall at tt
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ as xp1
Cw_m m vss 1.8f
.ends strobe_dly_buf

* Tap buffer with its own tap output
* The output inverter keeps the multiplexer's load off the chain, which would otherwise
* depend on the code. Gate loads on m copy it, so that rise and fall delays cancel over the pair.
.subckt strobe_dly_tap a y o vdd vss
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with xn2, about 67 ps a tap at ff
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ equal rise and fall at tt
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xn1
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ as xp1
xn3 o y vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ small load on the chain, same as the next stage of the pick
xp3 o y vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ ratio as in the chain
xdn vss m vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ gate load, copy of xn3
xdp vdd m vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ gate load, copy of xp3
Cw_m m vss 2.2f
.ends strobe_dly_tap

* Switched load, one unit
* The switch sits at the bottom plate, so its gate sees the whole supply. A gate capacitor tracks
* the taps' gate loads over corners. A MIM capacitor moves about 30 % the other way and was dropped.
.subckt strobe_dly_unit n f vss
xc c n c vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ gate capacitor, eight steps 0.8 tap at ss and 1.05 at ff
xs c f vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few ps of time constant with the cap
Cw_c c vss 1.6f
.ends strobe_dly_unit

* Fine stage
* Equal loads sit on both nodes because a gate capacitor loads a node more above threshold, so
* the extra delay differs between edges at one node and cancels over the pair.
.subckt strobe_dly_fine a y vdd vss f0 f1 f2
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1.4 times a tap inverter, sets the step with the unit
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ ratio as in the taps
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ as xn1
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ as xp1

* loads on m
xm0 m f0 vss strobe_dly_unit
xm1a m f1 vss strobe_dly_unit
xm1b m f1 vss strobe_dly_unit
xm2a m f2 vss strobe_dly_unit
xm2b m f2 vss strobe_dly_unit
xm2c m f2 vss strobe_dly_unit
xm2d m f2 vss strobe_dly_unit

* loads on y
xy0 y f0 vss strobe_dly_unit
xy1a y f1 vss strobe_dly_unit
xy1b y f1 vss strobe_dly_unit
xy2a y f2 vss strobe_dly_unit
xy2b y f2 vss strobe_dly_unit
xy2c y f2 vss strobe_dly_unit
xy2d y f2 vss strobe_dly_unit

Cw_m m vss 3.2f
.ends strobe_dly_fine

* Four-way pass-gate pick
.subckt strobe_dly_pick a0 a1 a2 a3 x e0 e0b e1 e1b e2 e2b e3 e3b vdd vss
xn0 a0 e0 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the tap
xp0 a0 e0b x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as a tap pfet over nfet, for even rise and fall
xn1 a1 e1 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn0
xp1 a1 e1b x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp0
xn2 a2 e2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn0
xp2 a2 e2b x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp0
xn3 a3 e3 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn0
xp3 a3 e3b x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xp0
.ends strobe_dly_pick

* Two-bit one-hot decoder with complements
.subckt strobe_dly_decode a b e0 e0b e1 e1b e2 e2b e3 e3b vdd vss
xan ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xap ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xbn bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xbp bb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xdec0 a b e0 e0b vdd vss strobe_dly_nor
xdec1 ab b e1 e1b vdd vss strobe_dly_nor
xdec2 a bb e2 e2b vdd vss strobe_dly_nor
xdec3 ab bb e3 e3b vdd vss strobe_dly_nor
Cw_ab ab vss 2.2f
Cw_bb bb vss 2.2f
.ends strobe_dly_decode

* Select line driver, nor and its complement
.subckt strobe_dly_nor a b y yb vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
xin yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xip yb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
Cw_m m vss 1.4f
.ends strobe_dly_nor

* Sixteen-way tap multiplexer
* The output is the pass-gate node of the last level, inverted against the inputs.
.subckt strobe_dly_select t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 x
+ e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss
xa t0 t1 t2 t3 xa e0 e0b e1 e1b e2 e2b e3 e3b vdd vss strobe_dly_pick
xb t4 t5 t6 t7 xb e0 e0b e1 e1b e2 e2b e3 e3b vdd vss strobe_dly_pick
xc t8 t9 t10 t11 xc e0 e0b e1 e1b e2 e2b e3 e3b vdd vss strobe_dly_pick
xd t12 t13 t14 t15 xd e0 e0b e1 e1b e2 e2b e3 e3b vdd vss strobe_dly_pick
xia_n ya xa vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap output inverter, so the two levels cancel in duty cycle
xia_p ya xa vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the nfet
xib_n yb xb vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap output inverter, so the two levels cancel in duty cycle
xib_p yb xb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the nfet
xic_n yc xc vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap output inverter, so the two levels cancel in duty cycle
xic_p yc xc vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the nfet
xid_n yd xd vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ copy of the tap output inverter, so the two levels cancel in duty cycle
xid_p yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as the nfet
xe ya yb yc yd x h0 h0b h1 h1b h2 h2b h3 h3b vdd vss strobe_dly_pick
Cw_xa xa vss 3.0f
Cw_xb xb vss 3.0f
Cw_xc xc vss 3.0f
Cw_xd xd vss 3.0f
Cw_ya ya vss 1.8f
Cw_yb yb vss 1.8f
Cw_yc yc vss 1.8f
Cw_yd yd vss 1.8f
.ends strobe_dly_select

* Tap line, sixteen taps
.subckt strobe_dly_line a x e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss
xc0 a t0 o0 vdd vss strobe_dly_tap
xc1 t0 t1 o1 vdd vss strobe_dly_tap
xc2 t1 t2 o2 vdd vss strobe_dly_tap
xc3 t2 t3 o3 vdd vss strobe_dly_tap
xc4 t3 t4 o4 vdd vss strobe_dly_tap
xc5 t4 t5 o5 vdd vss strobe_dly_tap
xc6 t5 t6 o6 vdd vss strobe_dly_tap
xc7 t6 t7 o7 vdd vss strobe_dly_tap
xc8 t7 t8 o8 vdd vss strobe_dly_tap
xc9 t8 t9 o9 vdd vss strobe_dly_tap
xc10 t9 t10 o10 vdd vss strobe_dly_tap
xc11 t10 t11 o11 vdd vss strobe_dly_tap
xc12 t11 t12 o12 vdd vss strobe_dly_tap
xc13 t12 t13 o13 vdd vss strobe_dly_tap
xc14 t13 t14 o14 vdd vss strobe_dly_tap
xc15 t14 t15 o15 vdd vss strobe_dly_tap

* Load the last tap as the others are loaded
xdn spare t15 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of a tap input
xdp spare t15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ copy of a tap input

xsel o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 x
+ e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss strobe_dly_select

Cw_t0 t0 vss 2.2f
Cw_t1 t1 vss 2.2f
Cw_t2 t2 vss 2.2f
Cw_t3 t3 vss 2.2f
Cw_t4 t4 vss 2.2f
Cw_t5 t5 vss 2.2f
Cw_t6 t6 vss 2.2f
Cw_t7 t7 vss 2.2f
Cw_t8 t8 vss 2.2f
Cw_t9 t9 vss 2.2f
Cw_t10 t10 vss 2.2f
Cw_t11 t11 vss 2.2f
Cw_t12 t12 vss 2.2f
Cw_t13 t13 vss 2.2f
Cw_t14 t14 vss 2.2f
Cw_t15 t15 vss 2.2f
Cw_o0 o0 vss 1.8f
Cw_o1 o1 vss 1.8f
Cw_o2 o2 vss 1.8f
Cw_o3 o3 vss 1.8f
Cw_o4 o4 vss 1.8f
Cw_o5 o5 vss 1.8f
Cw_o6 o6 vss 1.8f
Cw_o7 o7 vss 1.8f
Cw_o8 o8 vss 1.8f
Cw_o9 o9 vss 1.8f
Cw_o10 o10 vss 1.8f
Cw_o11 o11 vss 1.8f
Cw_o12 o12 vss 1.8f
Cw_o13 o13 vss 1.8f
Cw_o14 o14 vss 1.8f
Cw_o15 o15 vss 1.8f
Cw_spare spare vss 1.4f
.ends strobe_dly_line

* Copy of the tap line for open
* Plain buffers serve here, because open has no duty cycle to keep.
.subckt strobe_dly_open_line a x e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss
xb0 a t0 vdd vss strobe_dly_buf
xb1 t0 t1 vdd vss strobe_dly_buf
xb2 t1 t2 vdd vss strobe_dly_buf
xb3 t2 t3 vdd vss strobe_dly_buf
xb4 t3 t4 vdd vss strobe_dly_buf
xb5 t4 t5 vdd vss strobe_dly_buf
xb6 t5 t6 vdd vss strobe_dly_buf
xb7 t6 t7 vdd vss strobe_dly_buf
xb8 t7 t8 vdd vss strobe_dly_buf
xb9 t8 t9 vdd vss strobe_dly_buf
xb10 t9 t10 vdd vss strobe_dly_buf
xb11 t10 t11 vdd vss strobe_dly_buf
xb12 t11 t12 vdd vss strobe_dly_buf
xb13 t12 t13 vdd vss strobe_dly_buf
xb14 t13 t14 vdd vss strobe_dly_buf
xb15 t14 t15 vdd vss strobe_dly_buf

xsel t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 x
+ e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss strobe_dly_select

Cw_t0 t0 vss 2.2f
Cw_t1 t1 vss 2.2f
Cw_t2 t2 vss 2.2f
Cw_t3 t3 vss 2.2f
Cw_t4 t4 vss 2.2f
Cw_t5 t5 vss 2.2f
Cw_t6 t6 vss 2.2f
Cw_t7 t7 vss 2.2f
Cw_t8 t8 vss 2.2f
Cw_t9 t9 vss 2.2f
Cw_t10 t10 vss 2.2f
Cw_t11 t11 vss 2.2f
Cw_t12 t12 vss 2.2f
Cw_t13 t13 vss 2.2f
Cw_t14 t14 vss 2.2f
Cw_t15 t15 vss 1.8f
.ends strobe_dly_open_line

* Complementary clock split
* An always-on pass gate stands in for the inverter of the other branch, so each output is two
* stages from r. The branch sizes give the least spread of ck to ckb skew over tt, ss and ff.
.subckt strobe_dly_split a ck ckb vdd vss
xn0 r a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both branches
xp0 r a vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ ratio as in the taps
xn1 p r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized with the pass gate for skew
xp1 p r vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ ratio as in the taps
xtn r vdd q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, delay close to xn1
xtp r vss q vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ always on, ratio as in the taps

* output drivers
xon1 ckb p vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ wider than xon2, trims ck to ckb skew toward zero over corners
xop1 ckb p vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ ratio as xon1
xon2 ck q vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ slicer clock and wire, about 20 fF
xop2 ck q vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ ratio as in the taps

Cw_r r vss 2.2f
Cw_p p vss 1.8f
Cw_q q vss 1.8f
.ends strobe_dly_split

* Fall stretcher
* The input is inverted. The falling edge of y waits for the delayed copy, the rising edge does not.
.subckt strobe_dly_stretch ab y vdd vss
xn0 a ab vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ restores the pass-gate node
xp0 a ab vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ restores the pass-gate node
xn1 d1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, the two stages hold the fall about 500 ps at tt
xp1 d1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay
xn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xn1
xp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.55 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel for delay

* or of a and its delayed copy
xna nor a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnb nor d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up
xpb nor d2 pm vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ stacked pull-up
xon y nor vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ drives the deser input
xop y nor vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ drives the deser input

Cw_a a vss 2.2f
Cw_d1 d1 vss 1.8f
Cw_d2 d2 vss 1.8f
Cw_pm pm vss 1.4f
Cw_nor nor vss 2.0f
.ends strobe_dly_stretch

.subckt strobe_dly in open ck ckb open_d vdd vss d0 d1 d2 d3 d4 d5 d6

* tap select lines
xdec_lo d3 d4 e0 e0b e1 e1b e2 e2b e3 e3b vdd vss strobe_dly_decode
xdec_hi d5 d6 h0 h0b h1 h1b h2 h2b h3 h3b vdd vss strobe_dly_decode

* strobe path
xfine in f vdd vss d0 d1 d2 strobe_dly_fine
xline f sel e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss strobe_dly_line
xsplit sel ck ckb vdd vss strobe_dly_split

* open path
* A plain buffer stands in for the fine stage, so open_d keeps the coarse code's delay.
xfront open of vdd vss strobe_dly_buf
xoline of osel e0 e0b e1 e1b e2 e2b e3 e3b h0 h0b h1 h1b h2 h2b h3 h3b vdd vss strobe_dly_open_line
xstretch osel open_d vdd vss strobe_dly_stretch

Cw_e0 e0 vss 3.6f
Cw_e0b e0b vss 3.0f
Cw_e1 e1 vss 3.6f
Cw_e1b e1b vss 3.0f
Cw_e2 e2 vss 3.6f
Cw_e2b e2b vss 3.0f
Cw_e3 e3 vss 3.6f
Cw_e3b e3b vss 3.0f
Cw_h0 h0 vss 2.4f
Cw_h0b h0b vss 1.8f
Cw_h1 h1 vss 2.4f
Cw_h1b h1b vss 1.8f
Cw_h2 h2 vss 2.4f
Cw_h2b h2b vss 1.8f
Cw_h3 h3 vss 2.4f
Cw_h3b h3b vss 1.8f
Cw_f f vss 3.2f
Cw_of of vss 1.8f
Cw_sel sel vss 3.0f
Cw_osel osel vss 3.0f
.ends strobe_dly
