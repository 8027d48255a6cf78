pukres cmfb: loop gain and phase margin of both common-mode feedback loops

.include "benches/core_ac.inc"

* common-mode test current into each node pair
icm1p 0 xdut.n1p dc 0 ac 0
icm1n 0 xdut.n1n dc 0 ac 0
icm2p 0 xdut.n2p dc 0 ac 0
icm2n 0 xdut.n2n dc 0 ac 0

* A large capacitor on a loop's control net opens that loop for AC and leaves its operating point.
copen1 xdut.xreso.cmctl1 0 1e-18
copen2 xdut.xreso.cmctl2 0 1e-18

.control
op
let supply = v(vdd)
set supply_value = "$&supply"
save xdut.n1p xdut.n1n xdut.n2p xdut.n2n

* Blackman: Z(closed) = Z(open) / (1 + T). The sweep starts at 1 Hz, below every pole of
* either loop, so the locus starts on the real axis; tools/post.py cmfb reads the margins.
* node 1
alter icm1p ac = 1
alter icm1n ac = 1
ac dec 40 1 1g
let zclosed = (v(xdut.n1p) + v(xdut.n1n)) / 2
set closed = $curplot
alter copen1 c = 1
ac dec 40 1 1g
let loop = (v(xdut.n1p) + v(xdut.n1n)) / 2 / {$closed}.zclosed - 1
wrdata cmfb_loop1.txt loop
alter copen1 c = 1e-18
alter icm1p ac = 0
alter icm1n ac = 0

* node 2, with the bank all off (least node capacitance) and all on
alter icm2p ac = 1
alter icm2n ac = 1
foreach level 0 1
  alter vcap_t6 dc = $supply_value * $level
  alter vcap_t5 dc = $supply_value * $level
  alter vcap_t4 dc = $supply_value * $level
  alter vcap_t3 dc = $supply_value * $level
  alter vcap_t2 dc = $supply_value * $level
  alter vcap_t1 dc = $supply_value * $level
  alter vcap_t0 dc = $supply_value * $level
  alter vcap_b5 dc = $supply_value * $level
  alter vcap_b4 dc = $supply_value * $level
  alter vcap_b3 dc = $supply_value * $level
  alter vcap_b2 dc = $supply_value * $level
  alter vcap_b1 dc = $supply_value * $level
  alter vcap_b0 dc = $supply_value * $level
  alter copen2 c = 1e-18
  ac dec 40 1 1g
  let zclosed = (v(xdut.n2p) + v(xdut.n2n)) / 2
  set closed = $curplot
  alter copen2 c = 1
  ac dec 40 1 1g
  let loop = (v(xdut.n2p) + v(xdut.n2n)) / 2 / {$closed}.zclosed - 1
  wrdata cmfb_loop2_bank{$level}.txt loop
end
.endc

.end
