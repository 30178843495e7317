* Pad clamp diodes

.subckt esd pad vddq vss
* The drain junctions of off transistors are the clamps. The kit's diode cells carry a
* series resistance of picoohms that stalls the transient solver at the pad.
XMup pad vddq vddq vddq sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=40 as=6 pd=44 ps=26 $ p+ drain in the VDDQ well, about 35 fF at tt
XMdown pad vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=30 as=6 pd=34 ps=26 $ n+ drain in the substrate, about 35 fF at tt
.ends esd
