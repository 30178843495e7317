* Far-end driver edges and low level
.include corner.spice
.include cells.spice
.include ../channel/pod_driver.sp

.param rterm=40 cpad=200f tedge=30p
.include params.spice

Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* Drive in through 50 ohm with real edges
Vin src 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 3n {vdd} {3n+tedge} 0)
Rin src in 50

* Load the driver with the termination and the pad
Xdrv out in vdd 0 pod_driver
Rterm vddq out {rterm}
Cpad out 0 {cpad}

.control
set num_threads=1
tran 1p 5n

* Measure both edges between 20 and 80 % of the swing
meas tran vlow find v(out) at=2.8n
meas tran vhigh find v(vddq) at=2.8n
let v20 = vlow + 0.2*(vhigh - vlow)
let v80 = vlow + 0.8*(vhigh - vlow)
* Time each edge inside its own half, since gate kick-back puts small steps back on the edges.
meas tran tf80 when v(out)=$&v80 fall=1 from=1n to=3n
meas tran tf20 when v(out)=$&v20 fall=1 from=1n to=3n
meas tran tr20 when v(out)=$&v20 rise=1 from=3n to=5n
meas tran tr80 when v(out)=$&v80 rise=1 from=3n to=5n
meas tran vback find v(out) at=4.9n
let pod_fall = (tf20 - tf80)*1e12
let pod_rise = (tr80 - tr20)*1e12
let pod_ron = @rterm[resistance]*vlow/(vhigh - vlow)
let pod_edge = pod_rise
if pod_fall > pod_rise
  let pod_edge = pod_fall
end

* Time the slowest leg gate between 10 and 90 % of vdd
meas tran vgate find v(vdd) at=2.8n
let g10 = 0.1*vgate
let g90 = 0.9*vgate
meas tran g0r10 when v(xdrv.gate0)=$&g10 rise=1 from=1n to=3n
meas tran g0r90 when v(xdrv.gate0)=$&g90 rise=1 from=1n to=3n
meas tran g1r10 when v(xdrv.gate1)=$&g10 rise=1 from=1n to=3n
meas tran g1r90 when v(xdrv.gate1)=$&g90 rise=1 from=1n to=3n
meas tran g2r10 when v(xdrv.gate2)=$&g10 rise=1 from=1n to=3n
meas tran g2r90 when v(xdrv.gate2)=$&g90 rise=1 from=1n to=3n
meas tran g0f90 when v(xdrv.gate0)=$&g90 fall=1 from=3n to=5n
meas tran g0f10 when v(xdrv.gate0)=$&g10 fall=1 from=3n to=5n
meas tran g1f90 when v(xdrv.gate1)=$&g90 fall=1 from=3n to=5n
meas tran g1f10 when v(xdrv.gate1)=$&g10 fall=1 from=3n to=5n
meas tran g2f90 when v(xdrv.gate2)=$&g90 fall=1 from=3n to=5n
meas tran g2f10 when v(xdrv.gate2)=$&g10 fall=1 from=3n to=5n
let gate_edges = vector(6)
let gate_edges[0] = g0r90 - g0r10
let gate_edges[1] = g1r90 - g1r10
let gate_edges[2] = g2r90 - g2r10
let gate_edges[3] = g0f10 - g0f90
let gate_edges[4] = g1f10 - g1f90
let gate_edges[5] = g2f10 - g2f90
let pod_gate = vecmax(gate_edges)*1e12

echo "pod_edge_ps = $&pod_edge"
echo "pod_fall_ps = $&pod_fall"
echo "pod_rise_ps = $&pod_rise"
echo "pod_low_v = $&vlow"
echo "pod_high_v = $&vback"
echo "pod_ron_ohm = $&pod_ron"
echo "pod_gate_edge_ps = $&pod_gate"
wrdata pod_edge.txt v(out) v(in)
.endc
.end
