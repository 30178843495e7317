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
XClp outp vss sky130_fd_pr__cap_mim_m3_1 w=5.86 l=5.86 $ 72 fF, with the slicers puts the output pole near 0.8 GHz
XCln outn vss sky130_fd_pr__cap_mim_m3_1 w=5.86 l=5.86 $ matched to XClp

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

* Degeneration string
* Each segment is in while its bit is high, so the resistance rises with the code.
XRbase sp r1 vss sky130_fd_pr__res_high_po_1p41 l=6.36 $ 1.74 kohm, code 0 less the shorted switches
XRseg0 r1 r2 vss sky130_fd_pr__res_high_po_5p73 l=4.73 $ c0 step, 340 ohm
XMseg0 r1 c0b r2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ about 80 ohm on, in the code fit
XRseg1 r2 r3 vss sky130_fd_pr__res_high_po_5p73 l=9.75 $ c1 step, 625 ohm
XMseg1 r2 c1b r3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ about 80 ohm on, in the code fit
XRseg2 r3 r4 vss sky130_fd_pr__res_high_po_1p41 l=3.14 $ c2 step, 1.0 kohm
XMseg2 r3 c2b r4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ about 80 ohm on, in the code fit
XRseg3 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=8.26 $ c3 step, 2.2 kohm
XMseg3 r4 c3b r5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ about 80 ohm on, in the code fit
XRseg23 r5 sn vss sky130_fd_pr__res_high_po_1p41 l=2.23 $ 790 ohm for codes 12 to 15, where the table's steps grow
XMseg23 r5 nand23 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=21.16 $ about 80 ohm on, in the code fit

* Peaking capacitor banks
* Each side's bank goes to vss through a bottom-plate switch, so no switch floats.
XCk0p sp k0p sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ c0 step, 10 fF a side
XMk0p k0p c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its off capacitance is in the fit
XCk0n sn k0n sky130_fd_pr__cap_mim_m3_1 w=2.11 l=2.11 $ matched to XCk0p
XMk0n k0n c0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMk0p
XCk1p sp k1p sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 $ c1 step, 16 fF a side
XMk1p k1p c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its off capacitance is in the fit
XCk1n sn k1n sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 $ matched to XCk1p
XMk1n k1n c1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMk1p
XCk2p sp k2p sky130_fd_pr__cap_mim_m3_1 w=3.61 l=3.61 $ c2 step, 28 fF a side
XMk2p k2p c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps its RC under 20 ps
XCk2n sn k2n sky130_fd_pr__cap_mim_m3_1 w=3.61 l=3.61 $ matched to XCk2p
XMk2n k2n c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMk2p
XCk3p sp k3p sky130_fd_pr__cap_mim_m3_1 w=5.18 l=5.18 $ c3 step, 57 fF a side
XMk3p k3p c3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ keeps its RC under 20 ps
XCk3n sn k3n sky130_fd_pr__cap_mim_m3_1 w=5.18 l=5.18 $ matched to XCk3p
XMk3n k3n c3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XMk3p

* Mid-band branch
XRmp sp mp vss sky130_fd_pr__res_high_po_1p41 l=3.88 $ 1.17 kohm a side, bypasses the string from about 770 MHz
XCmp mp vss sky130_fd_pr__cap_mim_m3_1 w=9.24 l=9.24 $ 176 fF a side
XRmn sn mn vss sky130_fd_pr__res_high_po_1p41 l=3.88 $ matched to XRmp
XCmn mn vss sky130_fd_pr__cap_mim_m3_1 w=9.24 l=9.24 $ matched to XCmp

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
XMa23na nand23 c2 nand23_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice minimum
XMa23nb nand23_x c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice minimum
XMa23pa nand23 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter PMOS
XMa23pb nand23 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter PMOS

* Wire load
Cw_pb pb vss 2.2f
Cw_gp gp vss 1.8f
Cw_gn gn vss 1.8f
Cw_nr nr vss 2.0f
Cw_pr pr vss 1.6f
Cw_sp sp vss 2.8f
Cw_sn sn vss 3.0f
Cw_r1 r1 vss 1.6f
Cw_r2 r2 vss 1.8f
Cw_r3 r3 vss 1.8f
Cw_r4 r4 vss 1.8f
Cw_r5 r5 vss 1.8f
Cw_k0p k0p vss 1.4f
Cw_k0n k0n vss 1.4f
Cw_k1p k1p vss 1.4f
Cw_k1n k1n vss 1.4f
Cw_k2p k2p vss 1.4f
Cw_k2n k2n vss 1.4f
Cw_k3p k3p vss 1.4f
Cw_k3n k3n vss 1.4f
Cw_mp mp vss 1.4f
Cw_mn mn vss 1.4f
Cw_hp hp vss 1.4f
Cw_hn hn vss 1.4f
Cw_c0b c0b vss 1.6f
Cw_c1b c1b vss 1.6f
Cw_c2b c2b vss 1.6f
Cw_c3b c3b vss 1.6f
Cw_nand23 nand23 vss 1.8f
Cw_nand23_x nand23_x vss 1.4f

.ends ctle
