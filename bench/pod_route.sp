* Far-end driver through the 6 dB route
.include corner.spice
.include cells.spice
.include ../channel/pod_driver.sp
.include ../channel/route.sp

.param rterm=40 cpad=200f
.include params.spice

Vdd vdd 0 {vdd}
Vq vddq 0 {vddq}

* Drive PRBS7 from the all-ones seed, 200 bits of 500 ps with 30 ps edges
Vin src 0 pwl(
+ 0p 0 3000p 0 3030p {vdd} 3500p {vdd} 3530p 0 6000p 0 6030p {vdd} 7000p {vdd} 7030p 0 9000p 0
+ 9030p {vdd} 9500p {vdd} 9530p 0 10000p 0 10030p {vdd} 10500p {vdd} 10530p 0 12000p 0 12030p
+ {vdd} 14000p {vdd} 14030p 0 15000p 0 15030p {vdd} 15500p {vdd} 15530p 0 17000p 0 17030p {vdd}
+ 17500p {vdd} 17530p 0 18000p 0 18030p {vdd} 19000p {vdd} 19030p 0 20000p 0 20030p {vdd} 21500p
+ {vdd} 21530p 0 22000p 0 22030p {vdd} 22500p {vdd} 22530p 0 23000p 0 23030p {vdd} 23500p {vdd}
+ 23530p 0 24500p 0 24530p {vdd} 27000p {vdd} 27030p 0 27500p 0 27530p {vdd} 28000p {vdd} 28030p 0
+ 30000p 0 30030p {vdd} 31500p {vdd} 31530p 0 33000p 0 33030p {vdd} 33500p {vdd} 33530p 0 34500p 0
+ 34530p {vdd} 35000p {vdd} 35030p 0 36000p 0 36030p {vdd} 37000p {vdd} 37030p 0 37500p 0 37530p
+ {vdd} 38500p {vdd} 38530p 0 39000p 0 39030p {vdd} 39500p {vdd} 39530p 0 40000p 0 40030p {vdd}
+ 41000p {vdd} 41030p 0 41500p 0 41530p {vdd} 43500p {vdd} 43530p 0 44000p 0 44030p {vdd} 45000p
+ {vdd} 45030p 0 46500p 0 46530p {vdd} 47500p {vdd} 47530p 0 48000p 0 48030p {vdd} 48500p {vdd}
+ 48530p 0 49500p 0 49530p {vdd} 50000p {vdd} 50030p 0 50500p 0 50530p {vdd} 52000p {vdd} 52030p 0
+ 52500p 0 52530p {vdd} 54000p {vdd} 54030p 0 55000p 0 55030p {vdd} 56000p {vdd} 56030p 0 57000p 0
+ 57030p {vdd} 57500p {vdd} 57530p 0 58000p 0 58030p {vdd} 58500p {vdd} 58530p 0 59000p 0 59030p
+ {vdd} 59500p {vdd} 59530p 0 60000p 0 60030p {vdd} 63500p {vdd} 63530p 0 66500p 0 66530p {vdd}
+ 67000p {vdd} 67030p 0 69500p 0 69530p {vdd} 70500p {vdd} 70530p 0 72500p 0 72530p {vdd} 73000p
+ {vdd} 73030p 0 73500p 0 73530p {vdd} 74000p {vdd} 74030p 0 75500p 0 75530p {vdd} 77500p {vdd}
+ 77530p 0 78500p 0 78530p {vdd} 79000p {vdd} 79030p 0 80500p 0 80530p {vdd} 81000p {vdd} 81030p 0
+ 81500p 0 81530p {vdd} 82500p {vdd} 82530p 0 83500p 0 83530p {vdd} 85000p {vdd} 85030p 0 85500p 0
+ 85530p {vdd} 86000p {vdd} 86030p 0 86500p 0 86530p {vdd} 87000p {vdd} 87030p 0 88000p 0 88030p
+ {vdd} 90500p {vdd} 90530p 0 91000p 0 91030p {vdd} 91500p {vdd} 91530p 0 93500p 0 93530p {vdd}
+ 95000p {vdd} 95030p 0 96500p 0 96530p {vdd} 97000p {vdd} 97030p 0 98000p 0 98030p {vdd} 98500p
+ {vdd} 98530p 0 99500p 0 99530p {vdd}
+ )
Rin src in 50

* Join the driver, the route and the receiver's pad and termination
Xdrv far in vdd 0 pod_driver
Cfar far 0 {cpad}
Xroute far pad route6
Cpad pad 0 {cpad}
Rterm vddq pad {rterm}

.control
set num_threads=1
tran 5p 100n

* Take the pad's extremes after the first bits
meas tran pad_low min v(pad) from=5n to=100n
meas tran pad_high max v(pad) from=5n to=100n
echo "route_pad_low_v = $&pad_low"
echo "route_pad_high_v = $&pad_high"
wrdata pod_route.txt v(pad) v(far)
.endc
.end
