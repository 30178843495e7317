* Continuous-time linear equaliser

.subckt ctle in vref outp outn vdd vss nb c0 c1 c2 c3

* Follower bias
XMpb pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one bias unit, about 20 uA
XMpd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide lvt diode, a low overdrive for sources left with 0.2 V at the DQ high
XMcp gp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ five units, 0.1 mA into the DQ follower
XMcn gn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ matched to XMcp

* Input followers
* The pins see only gates, so sixteen CTLEs leave Vref where the pad sets it. Each
* follower has its own n-well tied to its source: without the body effect the lift
* stays near 0.4 V, which keeps the DQ high clear of the current source at ss.
XMfp vss in gp gp sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6 $ wide for a low lift at 0.1 mA
XMfn vss vref gn gn sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=14.5 pd=111.6 ps=111.6 $ matched to XMfp, the whole load on Vref

* Input pair and loads
XMinp outn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ 1/gm near 370 ohm, part of the degeneration
XMinn outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ matched to XMinp
XRlp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=5.49 $ 1.54 kohm, about 0.46 V of drop at 0.3 mA
XRln vdd outn vss sky130_fd_pr__res_high_po_1p41 l=5.49 $ matched to XRlp
XClp outp vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ 20 fF, with the slicers puts the output pole near 1.4 GHz, 1.1 GHz at ss
XCln outn vss sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ matched to XClp

* Tail reference
* Take the tail current from vdd through a poly resistor of the load's kind, so the
* load drop follows vdd and not the bias's temperature drift: the output common mode
* then stays inside 1.2 to 1.5 V at every corner. The follower bias gates it, so the
* bias's power-down turns the tails off as well.
XMen pr pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ five times the reference current, so it drops only tens of mV
XRref pr nr vss sky130_fd_pr__res_high_po_0p35 l=63 $ about 63 kohm, 15 uA at tt
XMr nr nr vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tail unit
XMtp sp nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64 $ twenty units, 0.3 mA
XMtn sn nr vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64 $ matched to XMtp

* Degeneration legs
* Each leg runs from sp to a switch that closes onto sn, so every switch channel sits at
* sn, which follows Vref and hardly moves with DQ. A leg is in while its bit is low, so the
* resistance rises with the code. The switches are a few per cent of their legs.
XRbase sp sn vss sky130_fd_pr__res_high_po_0p35 l=7.1 $ 8.04 kohm, code 15 with every leg out
XRleg0 sp leg0 vss sky130_fd_pr__res_high_po_0p35 l=53.05 $ 53.8 kohm, one conductance step
XMleg0 leg0 c0b sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=2.16 ps=3.16 $ lvt, about 1 kohm on, 2 % of its leg
XRleg1 sp leg1 vss sky130_fd_pr__res_high_po_0p35 l=26.04 $ 26.9 kohm, two steps
XMleg1 leg1 c1b sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=2.16 ps=3.16 $ as XMleg0, 4 % of its leg
XRleg2 sp leg2 vss sky130_fd_pr__res_high_po_0p35 l=12.54 $ 13.5 kohm, four steps
XMleg2 leg2 c2b sn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=3.16 ps=5.16 $ twice XMleg1 for twice the conductance
XRleg3 sp leg3 vss sky130_fd_pr__res_high_po_0p35 l=5.79 $ 6.73 kohm, eight steps
XMleg3 leg3 c3b sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=5.16 ps=9.16 $ twice XMleg2

* Mid-band branch
XRmp sp mp vss sky130_fd_pr__res_high_po_1p41 l=3.15 $ 1.0 kohm a side, the degeneration left above 1 GHz, which sets the top gain
XCmp mp vss sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 $ 70 fF a side, always in, so code 0 peaks at every corner
XRmn sn mn vss sky130_fd_pr__res_high_po_1p41 l=3.15 $ matched to XRmp
XCmn mn vss sky130_fd_pr__cap_mim_m3_1 w=5.77 l=5.77 $ matched to XCmp

* Peaking capacitor banks
* Each side's bank goes to vss through a bottom-plate switch, so no switch floats. The
* banks hang from the mid-band node, so above 1 GHz the degeneration settles at the
* mid-band resistor and the gain falls with the output pole.
XCk0p mp k0p sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56 $ c0 step, 5.9 fF a side
XMk0p k0p c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its off capacitance is in the fit
XCk0n mn k0n sky130_fd_pr__cap_mim_m3_1 w=1.56 l=1.56 $ matched to XCk0p
XMk0n k0n c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMk0p
XCk1p mp k1p sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ c1 step, 20 fF a side, the output capacitor's size
XMk1p k1p c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its off capacitance is in the fit
XCk1n mn k1n sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ matched to XCk1p
XMk1n k1n c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMk1p
XCk2p mp k2p sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 $ c2 step, 48 fF a side
XMk2p k2p c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps its RC under 20 ps
XCk2n mn k2n sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 $ matched to XCk2p
XMk2n k2n c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMk2p
XCk3p mp k3p sky130_fd_pr__cap_mim_m3_1 w=8.99 l=8.99 $ c3 step, 167 fF a side, the shelf capacitor's size
XMk3p k3p c3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ its RC is about 30 ps, in the fit
XCk3n mn k3n sky130_fd_pr__cap_mim_m3_1 w=8.99 l=8.99 $ matched to XCk3p
XMk3n k3n c3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMk3p

* Shelf branch
XRhp sp hp vss sky130_fd_pr__res_high_po_0p35 l=20.57 $ 21 kohm a side, shelf corner near 45 MHz
XChp hp vss sky130_fd_pr__cap_mim_m3_1 w=8.99 l=8.99 $ 167 fF a side
XRhn sn hn vss sky130_fd_pr__res_high_po_0p35 l=20.57 $ matched to XRhp
XChn hn vss sky130_fd_pr__cap_mim_m3_1 w=8.99 l=8.99 $ matched to XChp

* Code decoding
XMi0n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMi0p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
XMi1n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMi1p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
XMi2n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMi2p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
XMi3n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMi3p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width

.ends ctle
