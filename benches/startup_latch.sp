pukres startup_latch: the core released from the resonator's latched state, supply already up

.include "cells/pukres_core.spice"
xdut vdd 0 inp inn clk rst_n ibias cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 q4 q3 q2 q1 q0 dith dith_en bit pukres_core

vdd vdd 0 {vdd}

* platform bias, 1.2 V across a res_high_po, mirrored into ibias
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fibias 0 ibias vbgr_sense 1

* capacitor code 148, Q code 14
* The high pins are tied to vdd, so they rise with the supply as the register's outputs would.
vcap_t6 cap_t6 0 0
vcap_t5 cap_t5 0 0
vcap_t4 cap_t4 0 0
vcap_t3 cap_t3 0 0
vcap_t2 cap_t2 0 0
vcap_t1 cap_t1 vdd 0
vcap_t0 cap_t0 vdd 0
vcap_b5 cap_b5 0 0
vcap_b4 cap_b4 vdd 0
vcap_b3 cap_b3 0 0
vcap_b2 cap_b2 vdd 0
vcap_b1 cap_b1 0 0
vcap_b0 cap_b0 0 0
vq4 q4 0 0
vq3 q3 vdd 0
vq2 q2 vdd 0
vq1 q1 vdd 0
vq0 q0 0 0

* dither off
vdith dith 0 0
vdith_en dith_en 0 0

* sensor at rest: 1 kOhm differential, common mode 0.95 V
vsp sp 0 0.95
vsn sn 0 0.95
rsp sp inp 500
rsn sn inn 500

* 8 MHz clock through 100 ohm with 200 ps edges
vclk clk_source 0 pulse(0 {vdd} 62.5n 200p 200p 62.3n 125n)
rclk clk_source clk 100
cclk clk 0 20f

* reset released between edges
.param trst={62.5n + 2*125n - 31.25n}
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})

* 50 nA into the preamp's load, about 0.6 mV of comparator offset referred to node 2
* Without it the nominal sample keeps the StrongARM exactly balanced until reset is released, and
* the transient stops with a timestep too small at a clock edge.
ioffset 0 xdut.dp 50n

* Sparse 1.3 rather than KLU, which stopped with a timestep too small at tt while the core sat
* still for tens of microseconds.
.options sparse

* the latched state, held for the operating point and released at 0
.ic v(xdut.n1p)=1.5 v(xdut.n1n)=1.5 v(xdut.n2p)=0.6 v(xdut.n2n)=0.6

.control
set num_threads=1
save v(vdd) v(bit) v(clk) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.xreso.t1) v(xdut.xreso.t2) v(xdut.nbias) v(xdut.pbias) v(xdut.iref) v(xdut.xreso.cmctl1) v(xdut.xreso.cmctl2) v(xdut.xreso.tailbias)
tran 0.5n 60u 0 2n

* window: the last 5 us, 40 clocks
let tstop = 60u
let tfrom = tstop - 5u
let tlast = tstop - 1n
meas tran vsupply find v(vdd) at=$&tlast

* common modes and tails
let node1 = (v(xdut.n1p) + v(xdut.n1n))/2
let node2 = (v(xdut.n2p) + v(xdut.n2n))/2
meas tran node1_cm avg node1 from=$&tfrom to=$&tstop
meas tran node2_cm avg node2 from=$&tfrom to=$&tstop
meas tran tail1 avg v(xdut.xreso.t1) from=$&tfrom to=$&tstop
meas tran tail2 avg v(xdut.xreso.t2) from=$&tfrom to=$&tstop
meas tran cmctl1 avg v(xdut.xreso.cmctl1) from=$&tfrom to=$&tstop
meas tran cmctl2 avg v(xdut.xreso.cmctl2) from=$&tfrom to=$&tstop
meas tran nbias find v(xdut.nbias) at=$&tlast
meas tran pbias find v(xdut.pbias) at=$&tlast

* recovery: the last time the node-1 common mode was above 1.2 V
let recover_us = vecmax(time * (node1 gt 1.2))*1e6

* node-2 common mode, second half of the window less the first
let tmid = tfrom + 2.5u
meas tran node2_first avg node2 from=$&tfrom to=$&tmid
let node2_drift_mv = 1000*(node2_cm - node2_first)*2

* node-2 swing
let node2_diff = v(xdut.n2p) - v(xdut.n2n)
meas tran node2_max max node2_diff from=$&tfrom to=$&tstop
meas tran node2_min min node2_diff from=$&tfrom to=$&tstop
let node2_swing_mv = 1000*(node2_max - node2_min)/2

* bit toggles in the window, counted as crossings of half the supply
let vhalf = vsupply/2
let high = v(bit) gt vhalf
let points = length(high)
let last = points - 1
let before = points - 2
set last = "$&last"
set before = "$&before"
let change = abs(high[1,$last] - high[0,$before]) * (time[1,$last] gt tfrom)
let toggles = mean(change) * length(change)

echo "recover_us = $&recover_us"
echo "node2_drift_mv = $&node2_drift_mv"
echo "node2_swing_mv = $&node2_swing_mv"
echo "toggles = $&toggles"
.endc

.end
