* Per-bit strobe delay

* Two-input NAND of the delay line
* Two stacks in opposite order give both inputs the same edges. The return nand takes passing
* edges on one input and the turning edge on the other, and a stack that favoured one input
* gave even and odd coarse codes about 50 ps apart in duty cycle.
.subckt strobe_dly_nand a b y vdd vss wn=0.84 wp=2
xna1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ twice minimum, so wire load does not set the tap; about 120 ps a tap at tt
xnb1 m1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xna1
xnb2 y b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xna1, inputs swapped
xna2 m2 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ as xna1, inputs swapped
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ pull-up of one input as strong as the stacks
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ as xpa
Cw_m1 m1 vss 1.4f
Cw_m2 m2 vss 1.4f
.ends strobe_dly_nand

* Turn-back cell, one coarse tap
* With s high the edge goes on to the next cell and comes back through c; with s low it turns
* here through b and c, and the next cells see a static high. The forward and the return nand
* of a tap move the same way on a given edge, so a tap shifts the duty cycle by twice a nand's
* rise against its fall, and odd coarse codes sit about 5 ps (tt) to 10 ps (ss_cold) from even.
.subckt strobe_dly_cell f fn r rn s sb vdd vss
xa f s fn vdd vss strobe_dly_nand
xb f sb t vdd vss strobe_dly_nand
xc rn t r vdd vss strobe_dly_nand
Cw_t t vss 1.8f
.ends strobe_dly_cell

* First turn-back cell
* Its return nand drives the clock split and half of the fine load, so it is twice as wide.
.subckt strobe_dly_cell_first f fn r rn s sb vdd vss
xa f s fn vdd vss strobe_dly_nand
xb f sb t vdd vss strobe_dly_nand
xc rn t r vdd vss strobe_dly_nand wn=1.68 wp=4
Cw_t t vss 1.8f
.ends strobe_dly_cell_first

* Sixteen-tap turn-back line
* Cell k turns the edge back when the coarse code is k, so code 0 passes two nands.
* The line does not invert.
.subckt strobe_dly_line a x s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss
xc0 a f1 x r1 s0 sb0 vdd vss strobe_dly_cell_first
xc1 f1 f2 r1 r2 s1 sb1 vdd vss strobe_dly_cell
xc2 f2 f3 r2 r3 s2 sb2 vdd vss strobe_dly_cell
xc3 f3 f4 r3 r4 s3 sb3 vdd vss strobe_dly_cell
xc4 f4 f5 r4 r5 s4 sb4 vdd vss strobe_dly_cell
xc5 f5 f6 r5 r6 s5 sb5 vdd vss strobe_dly_cell
xc6 f6 f7 r6 r7 s6 sb6 vdd vss strobe_dly_cell
xc7 f7 f8 r7 r8 s7 sb7 vdd vss strobe_dly_cell
xc8 f8 f9 r8 r9 s8 sb8 vdd vss strobe_dly_cell
xc9 f9 f10 r9 r10 s9 sb9 vdd vss strobe_dly_cell
xc10 f10 f11 r10 r11 s10 sb10 vdd vss strobe_dly_cell
xc11 f11 f12 r11 r12 s11 sb11 vdd vss strobe_dly_cell
xc12 f12 f13 r12 r13 s12 sb12 vdd vss strobe_dly_cell
xc13 f13 f14 r13 r14 s13 sb13 vdd vss strobe_dly_cell
xc14 f14 f15 r14 r15 s14 sb14 vdd vss strobe_dly_cell
xc15 f15 f16 r15 vdd s15 sb15 vdd vss strobe_dly_cell

* Load the last forward output as the others are loaded
xdan spare f16 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ copy of two nand inputs
xdap spare f16 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of two nand inputs

Cw_f1 f1 vss 2.6f
Cw_f2 f2 vss 2.6f
Cw_f3 f3 vss 2.6f
Cw_f4 f4 vss 2.6f
Cw_f5 f5 vss 2.6f
Cw_f6 f6 vss 2.6f
Cw_f7 f7 vss 2.6f
Cw_f8 f8 vss 2.6f
Cw_f9 f9 vss 2.6f
Cw_f10 f10 vss 2.6f
Cw_f11 f11 vss 2.6f
Cw_f12 f12 vss 2.6f
Cw_f13 f13 vss 2.6f
Cw_f14 f14 vss 2.6f
Cw_f15 f15 vss 2.6f
Cw_f16 f16 vss 1.8f
Cw_r1 r1 vss 2.6f
Cw_r2 r2 vss 2.6f
Cw_r3 r3 vss 2.6f
Cw_r4 r4 vss 2.6f
Cw_r5 r5 vss 2.6f
Cw_r6 r6 vss 2.6f
Cw_r7 r7 vss 2.6f
Cw_r8 r8 vss 2.6f
Cw_r9 r9 vss 2.6f
Cw_r10 r10 vss 2.6f
Cw_r11 r11 vss 2.6f
Cw_r12 r12 vss 2.6f
Cw_r13 r13 vss 2.6f
Cw_r14 r14 vss 2.6f
Cw_r15 r15 vss 2.6f
Cw_spare spare vss 1.4f
.ends strobe_dly_line

* Static inverter
.subckt strobe_dly_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
.ends strobe_dly_inv

* Static nor and nand of two code bits
.subckt strobe_dly_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
Cw_m m vss 1.4f
.ends strobe_dly_nor2

.subckt strobe_dly_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Cw_m m vss 1.4f
.ends strobe_dly_nand2

* Turn-back select of one cell, s and its complement
* sb = not(a1 and a2 or b), so s is high where the coarse code passes the cell.
.subckt strobe_dly_pass a1 a2 b s sb vdd vss
xna1 sb a1 m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xna2 m a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnb sb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpb n b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
xpa1 sb a1 n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
xpa2 sb a2 n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, stacked pull-up
xi sb s vdd vss strobe_dly_inv
Cw_m m vss 1.4f
Cw_n n vss 1.8f
.ends strobe_dly_pass

* Coarse code to turn-back selects
* Cell 4h + l is passed when the upper pair d6 d5 exceeds h, or equals it while the lower
* pair d4 d3 exceeds l. An input tied high or low drops a term that the row does not have.
.subckt strobe_dly_decode d3 d4 d5 d6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss
xlo_or d3 d4 lo_nor vdd vss strobe_dly_nor2
xlo_ori lo_nor lo_gt0 vdd vss strobe_dly_inv
xlo_and d3 d4 lo_nand vdd vss strobe_dly_nand2
xlo_andi lo_nand lo_gt2 vdd vss strobe_dly_inv
xhi_or d5 d6 hi_nor vdd vss strobe_dly_nor2
xhi_ori hi_nor hi_gt0 vdd vss strobe_dly_inv
xhi_and d5 d6 hi_nand vdd vss strobe_dly_nand2
xhi_andi hi_nand hi_gt2 vdd vss strobe_dly_inv

* upper pair 0
xp0 vdd lo_gt0 hi_gt0 s0 sb0 vdd vss strobe_dly_pass
xp1 vdd d4 hi_gt0 s1 sb1 vdd vss strobe_dly_pass
xp2 vdd lo_gt2 hi_gt0 s2 sb2 vdd vss strobe_dly_pass
xp3 vss vss hi_gt0 s3 sb3 vdd vss strobe_dly_pass

* upper pair 1
xp4 hi_gt0 lo_gt0 d6 s4 sb4 vdd vss strobe_dly_pass
xp5 hi_gt0 d4 d6 s5 sb5 vdd vss strobe_dly_pass
xp6 hi_gt0 lo_gt2 d6 s6 sb6 vdd vss strobe_dly_pass
xp7 vss vss d6 s7 sb7 vdd vss strobe_dly_pass

* upper pair 2
xp8 d6 lo_gt0 hi_gt2 s8 sb8 vdd vss strobe_dly_pass
xp9 d6 d4 hi_gt2 s9 sb9 vdd vss strobe_dly_pass
xp10 d6 lo_gt2 hi_gt2 s10 sb10 vdd vss strobe_dly_pass
xp11 vss vss hi_gt2 s11 sb11 vdd vss strobe_dly_pass

* upper pair 3
xp12 hi_gt2 lo_gt0 vss s12 sb12 vdd vss strobe_dly_pass
xp13 hi_gt2 d4 vss s13 sb13 vdd vss strobe_dly_pass
xp14 hi_gt2 lo_gt2 vss s14 sb14 vdd vss strobe_dly_pass
xp15 vss vss vss s15 sb15 vdd vss strobe_dly_pass

Cw_lo_nor lo_nor vss 1.8f
Cw_lo_nand lo_nand vss 1.8f
Cw_hi_nor hi_nor vss 1.8f
Cw_hi_nand hi_nand vss 1.8f
Cw_lo_gt0 lo_gt0 vss 3.0f
Cw_lo_gt2 lo_gt2 vss 3.0f
Cw_hi_gt0 hi_gt0 vss 3.4f
Cw_hi_gt2 hi_gt2 vss 3.4f
.ends strobe_dly_decode

* Switched load, one binary unit
* A transmission gate joins the node to an nfet and a pfet gate capacitor, so the load is about
* even over the swing and the added delay is the same on both edges. Switched off, the node sees
* only the gate's junctions: a switch at the far plate would let the plate follow the node and
* clamp on its junction, which loads the node at every code.
.subckt strobe_dly_unit n f fb vdd vss ws=1 wc=0.9 lc=0.5
xtn n f c vss sky130_fd_pr__nfet_01v8 w={ws} l={0.15} ad={0.29*ws} as={0.29*ws} pd={2*(ws+0.29)} ps={2*(ws+0.29)} $ on-resistance well under the driver's, so the step tracks the taps over corners
xtp n fb c vdd sky130_fd_pr__pfet_01v8 w={2.2*ws} l={0.15} ad={0.29*2.2*ws} as={0.29*2.2*ws} pd={2*(2.2*ws+0.29)} ps={2*(2.2*ws+0.29)} $ as strong as xtn
xcn vss c vss vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)} $ gate capacitor
xcp vdd c vdd vdd sky130_fd_pr__pfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)} $ same area as xcn
Cw_c c vss 1.8f
.ends strobe_dly_unit

* Fine switch gate drive
.subckt strobe_dly_gate_drive a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the switch gates against the node's coupling
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=5.18 ps=5.18 $ as strong as xn
.ends strobe_dly_gate_drive

* Fine load on one node
* Binary units, half of each fine bit; the other half sits on the node's inverse.
.subckt strobe_dly_bank n fd0 fb0 fd1 fb1 fd2 fb2 vdd vss wcu=0.9
xu0 n fd0 fb0 vdd vss strobe_dly_unit ws=0.42 wc=0.42 lc={wcu/3} $ at minimum width, so a shorter gate
xu1 n fd1 fb1 vdd vss strobe_dly_unit ws=0.74 wc={max(0.42, 0.74*wcu)} lc={0.37*wcu/max(0.42, 0.74*wcu)} $ gate area 0.37 wcu
xu2 n fd2 fb2 vdd vss strobe_dly_unit ws=1.68 wc={max(0.42, 1.68*wcu)} lc={0.84*wcu/max(0.42, 1.68*wcu)} $ gate area 0.84 wcu
.ends strobe_dly_bank

* Complementary clock split
* A fixed-slope inverter feeds both branches, so they see the same edge at every fine code. An
* always-on pass gate stands in for the inverter of the other branch, so y and yb are each two
* stages from m. The drivers carry a slicer clock, the deser's clock inputs and wire.
.subckt strobe_dly_split a y yb vdd vss
xbn m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the fine node
xbp m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.72 l=0.15 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 $ ratio centres ckb against ck over the codes and corners
xn1 p m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay close to the pass gate's
xp1 p m vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ ratio as xp2
xtn m vdd q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ always on, delay close to xn1
xtp m vss q vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 ad=0.551 as=0.551 pd=4.38 ps=4.38 $ always on, as strong as xtn

* output drivers
xon1 yb p vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ slicer and deser clock load
xop1 yb p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ ratio as xon1
xon2 y q vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ wider than xon1 for the pass gate's slower edge
xop2 y q vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ ratio as xon2

Cw_m m vss 1.8f
Cw_p p vss 1.8f
Cw_q q vss 1.8f
.ends strobe_dly_split

* Fall stretcher
* The rising edge of y follows a at once, the falling edge waits for the delayed copy.
.subckt strobe_dly_stretch a y vdd vss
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

Cw_d1 d1 vss 1.8f
Cw_d2 d2 vss 1.8f
Cw_pm pm vss 1.4f
Cw_nor nor vss 2.0f
.ends strobe_dly_stretch

* Turn-back selects with their wires
* Both lines hang on these wires, so their loads count both lines' inputs.
.subckt strobe_dly_select d3 d4 d5 d6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss
xdec d3 d4 d5 d6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss strobe_dly_decode

Cw_s0 s0 vss 3.0f
Cw_s1 s1 vss 3.0f
Cw_s2 s2 vss 3.0f
Cw_s3 s3 vss 3.0f
Cw_s4 s4 vss 3.0f
Cw_s5 s5 vss 3.0f
Cw_s6 s6 vss 3.0f
Cw_s7 s7 vss 3.0f
Cw_s8 s8 vss 3.0f
Cw_s9 s9 vss 3.0f
Cw_s10 s10 vss 3.0f
Cw_s11 s11 vss 3.0f
Cw_s12 s12 vss 3.0f
Cw_s13 s13 vss 3.0f
Cw_s14 s14 vss 3.0f
Cw_s15 s15 vss 3.0f
Cw_sb0 sb0 vss 3.6f
Cw_sb1 sb1 vss 3.6f
Cw_sb2 sb2 vss 3.6f
Cw_sb3 sb3 vss 3.6f
Cw_sb4 sb4 vss 3.6f
Cw_sb5 sb5 vss 3.6f
Cw_sb6 sb6 vss 3.6f
Cw_sb7 sb7 vss 3.6f
Cw_sb8 sb8 vss 3.6f
Cw_sb9 sb9 vss 3.6f
Cw_sb10 sb10 vss 3.6f
Cw_sb11 sb11 vss 3.6f
Cw_sb12 sb12 vss 3.6f
Cw_sb13 sb13 vss 3.6f
Cw_sb14 sb14 vss 3.6f
Cw_sb15 sb15 vss 3.6f
.ends strobe_dly_select

* Strobe path
* One inverter takes the slow strobe wire at mid-rail. The line's output and its inverse each carry
* half of the fine load, so every edge meets one loaded rise and one loaded fall, and the fine code
* moves both edges of the clock alike without adding a stage in the line.
.subckt strobe_dly_strobe in ck ckb d0 d1 d2 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss

* fine bit drives
xi0 d0 fb0 vdd vss strobe_dly_gate_drive
xi1 d1 fb1 vdd vss strobe_dly_gate_drive
xi2 d2 fb2 vdd vss strobe_dly_gate_drive
xj0 fb0 fd0 vdd vss strobe_dly_gate_drive
xj1 fb1 fd1 vdd vss strobe_dly_gate_drive
xj2 fb2 fd2 vdd vss strobe_dly_gate_drive

* input inverter and line
xin_n f in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the lane's copies on the other strobe branches
xin_p f in vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ ratio as in the line, threshold near mid-rail
xline f sel s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss strobe_dly_line

* fine loads on the line's output and its inverse
xbank_sel sel fd0 fb0 fd1 fb1 fd2 fb2 vdd vss strobe_dly_bank
xsel_n selb sel vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the first cell's return nand, so its load steps match
xsel_p selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the first cell's return nand
xbank_selb selb fd0 fb0 fd1 fb1 fd2 fb2 vdd vss strobe_dly_bank

* The path so far does not invert, so the split's pass-gate branch gives ck
xsplit selb ck ckb vdd vss strobe_dly_split

Cw_f f vss 3.2f
Cw_fb0 fb0 vss 3.0f
Cw_fb1 fb1 vss 3.0f
Cw_fb2 fb2 vss 3.0f
Cw_fd0 fd0 vss 2.6f
Cw_fd1 fd1 vss 2.6f
Cw_fd2 fd2 vss 2.6f
Cw_sel sel vss 1.8f
Cw_selb selb vss 1.8f
.ends strobe_dly_strobe

* Open path
* The open wire drives its line copy straight, one inverter ahead of the strobe, so open_d
* rises before the first counted strobe edge. Open has no duty cycle to keep.
.subckt strobe_dly_open open open_d s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss
xoline open osel s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss strobe_dly_line
xstretch osel open_d vdd vss strobe_dly_stretch

Cw_osel osel vss 2.4f
.ends strobe_dly_open

.subckt strobe_dly in open ck ckb open_d vdd vss d0 d1 d2 d3 d4 d5 d6
xselect d3 d4 d5 d6 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss strobe_dly_select
xstrobe in ck ckb d0 d1 d2 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss strobe_dly_strobe
xopen open open_d s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vdd vss strobe_dly_open
.ends strobe_dly
