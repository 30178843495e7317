* Continuous-time linear equaliser

.subckt ctle in vref outp outn vdd vss nb c0 c1 c2 c3

* Input level shift
* Lift both gates toward vdd. With the gate at the pad's 0.57 V low (ss), a source
* follower would leave the tail no room.
XRupp vdd gp vss sky130_fd_pr__res_high_po_0p69 l=4.66 $ passes 0.44 of the swing, gate near 1.4 V at tt
XRdnp in gp vss sky130_fd_pr__res_high_po_0p69 l=6.23 $ with the upper leg, 1.5 kohm to the gate
XRupn vdd gn vss sky130_fd_pr__res_high_po_0p69 l=4.66 $ passes 0.44 of the swing, gate near 1.4 V at tt
XRdnn vref gn vss sky130_fd_pr__res_high_po_0p69 l=6.23 $ with the upper leg, 1.5 kohm to the gate

* Input pair and loads
XMinp outn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ wide lvt, gm near 2.8 mS at 0.2 mA with Vgs near 0.75 V
XMinn outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matched to XMinp
XRlp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=8.27 $ 0.2 mA gives about 0.45 V of drop, common mode near 1.35 V
XRln vdd outn vss sky130_fd_pr__res_high_po_1p41 l=8.27 $ matched to XRlp
XClp outp vss sky130_fd_pr__cap_mim_m3_1 w=5.27 l=5.27 $ tops up the slicer load to put the output pole near 1 GHz
XCln outn vss sky130_fd_pr__cap_mim_m3_1 w=5.27 l=5.27 $ matched to XClp

* Tails
XMtp sp nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 5 unit mirror devices, half the tail
XMtn sn nb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matched to XMtp
XRtp sp vss vss sky130_fd_pr__res_high_po_0p69 l=12.99 $ half the tail, so the load drop follows the resistor corner
XRtn sn vss vss sky130_fd_pr__res_high_po_0p69 l=12.99 $ matched to XRtp

* Degeneration resistor chain
XRbase sp r1 vss sky130_fd_pr__res_high_po_5p73 l=2.5 $ code 0 degeneration less the switches' on-resistance
XRseg0 r1 r2 vss sky130_fd_pr__res_high_po_5p73 l=0.5 $ step of c0, from the code fit
XMsseg0 r1 c0b r2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 ohm on, small against the segments
XRseg1 r2 r3 vss sky130_fd_pr__res_high_po_5p73 l=4.31 $ step of c1, from the code fit
XMsseg1 r2 c1b r3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 ohm on, small against the segments
XRseg2 r3 r4 vss sky130_fd_pr__res_high_po_5p73 l=7.27 $ step of c2, from the code fit
XMsseg2 r3 c2b r4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 ohm on, small against the segments
XRseg3 r4 r5 vss sky130_fd_pr__res_high_po_1p41 l=4.57 $ step of c3, from the code fit
XMsseg3 r4 c3b r5 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 ohm on, small against the segments
XRseg23 r5 sn vss sky130_fd_pr__res_high_po_1p41 l=3.38 $ extra step for codes 12 to 15, which need more than the sum, from the code fit
XMsseg23 r5 nand23 sn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 25 ohm on, small against the segments

* Peaking capacitors
XChp sp vss sky130_fd_pr__cap_mim_m3_1 w=20.12 l=20.12 $ sets Z1 of the top code
XChn sn vss sky130_fd_pr__cap_mim_m3_1 w=20.12 l=20.12 $ sets Z1 of the top code
XCk2p sp k2p sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91 $ lowers Z1 while c2 is low
XMk2p k2p c2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, about 200 ohm on, which the code fit includes
XCk2n sn k2n sky130_fd_pr__cap_mim_m3_1 w=8.91 l=8.91 $ lowers Z1 while c2 is low
XMk2n k2n c2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, about 200 ohm on, which the code fit includes
XCk3p sp k3p sky130_fd_pr__cap_mim_m3_1 w=14.16 l=14.16 $ lowers Z1 while c3 is low
XMk3p k3p c3b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, about 200 ohm on, which the code fit includes
XCk3n sn k3n sky130_fd_pr__cap_mim_m3_1 w=14.16 l=14.16 $ lowers Z1 while c3 is low
XMk3n k3n c3b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom-plate switch, about 200 ohm on, which the code fit includes

* Shelf branches
XRfap sp farp vss sky130_fd_pr__res_high_po_0p35 l=13.59 $ shelf for codes 4 and up
XCfap farp facp sky130_fd_pr__cap_mim_m3_1 w=11.39 l=11.39 $ shelf corner near 42 MHz with its resistor
XMfap facp or23 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with tens of kilohms, so its size hardly matters
XRfan sn farn vss sky130_fd_pr__res_high_po_0p35 l=13.59 $ shelf for codes 4 and up
XCfan farn facn sky130_fd_pr__cap_mim_m3_1 w=11.39 l=11.39 $ shelf corner near 42 MHz with its resistor
XMfan facn or23 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with tens of kilohms, so its size hardly matters
XRfbp sp fbrp vss sky130_fd_pr__res_high_po_0p35 l=45.39 $ more shelf for codes 8 and up
XCfbp fbrp fbcp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ shelf corner near 42 MHz with its resistor
XMfbp fbcp c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with tens of kilohms, so its size hardly matters
XRfbn sn fbrn vss sky130_fd_pr__res_high_po_0p35 l=45.39 $ more shelf for codes 8 and up
XCfbn fbrn fbcn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ shelf corner near 42 MHz with its resistor
XMfbn fbcn c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in series with tens of kilohms, so its size hardly matters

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
XMo23na or23 c2b or23_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice minimum
XMo23nb or23_x c3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked pair, twice minimum
XMo23pa or23 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter PMOS
XMo23pb or23 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as the inverter PMOS

* Wire load
Cw_nand23_x nand23_x vss 1.4f
Cw_c0b c0b vss 1.6f
Cw_c1b c1b vss 1.6f
Cw_c2b c2b vss 2.4f
Cw_c3b c3b vss 2.4f
Cw_facn facn vss 1.4f
Cw_facp facp vss 1.4f
Cw_farn farn vss 1.4f
Cw_farp farp vss 1.4f
Cw_fbcn fbcn vss 1.4f
Cw_fbcp fbcp vss 1.4f
Cw_fbrn fbrn vss 1.4f
Cw_fbrp fbrp vss 1.4f
Cw_gn gn vss 1.6f
Cw_gp gp vss 1.6f
Cw_k2n k2n vss 1.4f
Cw_k2p k2p vss 1.4f
Cw_k3n k3n vss 1.4f
Cw_k3p k3p vss 1.4f
Cw_nand23 nand23 vss 1.8f
Cw_or23 or23 vss 2.0f
Cw_or23_x or23_x vss 1.4f
Cw_r1 r1 vss 1.6f
Cw_r2 r2 vss 1.8f
Cw_r3 r3 vss 1.8f
Cw_r4 r4 vss 1.8f
Cw_r5 r5 vss 1.8f
Cw_sn sn vss 3.0f
Cw_sp sp vss 2.8f

.ends ctle
