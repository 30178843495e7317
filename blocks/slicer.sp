* StrongARM slicer with SR latch

.subckt slicer inp inn clk vdd vss q qb

* tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the integration current, 8 um against the 12 um pair keeps clk near 17 fF

* input pair
xinp fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 3 um2 each, so the pair offset sigma is 4.5 mV
xinn fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matched to xinp

* regenerative pair
xnp sap san fp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt and wide for regeneration gm at the low common mode
xnn san sap fn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xnp
xpp sap san vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so the losing side recovers from the low common mode
xpn san sap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xpp

* precharge
xrp sap clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ also recharges the tail through the pair, so 2 um for 200 ps
xrn san clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xrp

* precharge equaliser
* Short the outputs while precharging so that both sides rise together. An uneven
* recovery couples through the input pair into the shared inputs and moves the
* other slicer's decision, which samples at this very edge. The pair's drains are
* not precharged: they charge to a threshold below vdd through the latch, which
* shortens the common-mode fall by about 40 ps.
xeqf fp clk fn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evens out the drains' recovery, which the pair couples back
xeqs sap clk san vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, the two sides only need to meet

* output latch
* Buffer both StrongARM nodes before the latch. The first inverters start from the
* same state every cycle, so the latch's previous state cannot load the regenerating
* nodes unevenly and lend the next decision a memory.
xsbp sapb sap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of three into the next stage
xsbn sapb sap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsbp
xrbp sanb san vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsbp
xrbn sanb san vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsbn
xsdp sapd sapb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 3 um pull-up gate
xsdn sapd sapb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsdp
xrdp sand sanb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsdp
xrdn sand sanb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xsdn
xqup q sapd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ overpowers the keeper and drives the deser input
xqdn q sanb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of xqup for equal edges
xbup qb sand vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xqup
xbdn qb sapb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xqdn

* keeper
xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, holds q through precharge only
xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, as xkqp
xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xkqp
xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xkqn

* wire loads
Cw_tail tail vss 1.6f
Cw_fp fp vss 1.6f
Cw_fn fn vss 1.6f
Cw_sap sap vss 2.6f
Cw_san san vss 2.6f
Cw_sapb sapb vss 2.2f
Cw_sanb sanb vss 2.2f
Cw_sapd sapd vss 1.8f
Cw_sand sand vss 1.8f
.ends slicer
