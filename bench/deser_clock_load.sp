* Deserialiser clock inputs as a load

* The deser's clock inputs at skip 0: the phase pass gates, the phase buffers' first inverters
* with their next stage, and the two skip flops held in reset. The rest of the deser hangs behind
* these and is left out, because no edge of ck or ckb reaches it directly.
.subckt deser_clock_load ck ckb vdd vss
vds0 dsk0 vss 0
vds0b dsk0b vss {vdd}
xdpa0 ck dpamux dsk0b dsk0 vdd vss deser_tg wn=1 wp=2
xdpa1 ckb dpamux dsk0 dsk0b vdd vss deser_tg wn=1 wp=2
xdpb0 ckb dpbmux dsk0b dsk0 vdd vss deser_tg wn=1 wp=2
xdpb1 ck dpbmux dsk0 dsk0b vdd vss deser_tg wn=1 wp=2
xdpa1b dpamux dpa1 vdd vss deser_inv wn=2 wp=4
xdpa dpa1 dpa vdd vss deser_inv wn=8 wp=16
xdpb1b dpbmux dpb1 vdd vss deser_inv wn=2 wp=4
xdpb dpb1 dpb vdd vss deser_inv wn=8 wp=16
vdrst drst vss {vdd}
vdrstb drstb vss 0
xdsk1 vss ck ckb drst drstb dsk1 dsk1b vdd vss deser_dff
xdsk2 dsk1 ckb ck drst drstb dsk2 dsk2b vdd vss deser_dff
cdpa dpa vss 100f
cdpb dpb vss 100f
.ends deser_clock_load
