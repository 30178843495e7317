* Constant-gm bias

.subckt bias vdd vss pd nb

* Reference pair, unit device at nb
XMref nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit mirror device, carries IU
XMdeg pg nb ns vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, so a unit gm is about 0.84/R
XRset ns vss vss sky130_fd_pr__res_high_po_0p69 l=12 $ about 6.2 kohm sets IU near 20 uA

* Decoupling over the bias devices
XCdec nb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, holds nb against kickback from consumer tails

* PMOS mirror
XMpd pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt and long channel, about 0.9 V of vsg at ss
XMpm nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMpd

* Start-up
XMspu st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, a few uA at ff
XMssn st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks IU once running, outweighs pull-up
XMsin pg st nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks current from pg into nb

* Power-down
XMpdi pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XMpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width
XMoffn nb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls nb to vss
XMoffp pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror off
XMoffs st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the kick device off

* Wire load
Cw_pg pg vss 2.2f
Cw_ns ns vss 1.4f
Cw_st st vss 1.8f
Cw_pdb pdb vss 1.6f

.ends bias
