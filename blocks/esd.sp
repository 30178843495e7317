* Pad clamp diodes

.subckt esd pad vddq vss
XDup pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=80 perim=84 $ 2 by 40 um stripe, about 55 fF at tt
XDdown vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=64 $ 2 by 30 um stripe, about 55 fF at tt
.ends esd
