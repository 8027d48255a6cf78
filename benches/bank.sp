pukres bank: differential capacitance of the capacitor bank at every code, at 2 MHz

* top plates at node 2's common mode, driven differentially by 1 V
xdut 0 n2p n2n cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 pukres_capbank
vp n2p 0 dc 1.0 ac 0.5
vn n2n 0 dc 1.0 ac 0.5 180

vcap_t6 cap_t6 0 {vdd}
vcap_t5 cap_t5 0 {vdd}
vcap_t4 cap_t4 0 {vdd}
vcap_t3 cap_t3 0 {vdd}
vcap_t2 cap_t2 0 {vdd}
vcap_t1 cap_t1 0 {vdd}
vcap_t0 cap_t0 0 {vdd}
vcap_b5 cap_b5 0 {vdd}
vcap_b4 cap_b4 0 {vdd}
vcap_b3 cap_b3 0 {vdd}
vcap_b2 cap_b2 0 {vdd}
vcap_b1 cap_b1 0 {vdd}
vcap_b0 cap_b0 0 {vdd}

.control
set wr_singlescale
op
let supply = v(cap_t6)
set supply_value = "$&supply"
destroy all

* code = 64 x (thermometer units on) + binary part, cap_t0 on first, as in the tuning bench
* The current into n2p over the 1 V between the plates gives the differential capacitance plus half of
* each side's capacitance to vss, which is what node 2 sees.
set code = 0
repeat 512
  let c = $code
  let units = floor(c / 64)
  alter vcap_t0 dc = $supply_value * floor((units + 7) / 8)
  alter vcap_t1 dc = $supply_value * floor((units + 6) / 8)
  alter vcap_t2 dc = $supply_value * floor((units + 5) / 8)
  alter vcap_t3 dc = $supply_value * floor((units + 4) / 8)
  alter vcap_t4 dc = $supply_value * floor((units + 3) / 8)
  alter vcap_t5 dc = $supply_value * floor((units + 2) / 8)
  alter vcap_t6 dc = $supply_value * floor((units + 1) / 8)
  alter vcap_b0 dc = $supply_value * (floor(c / 1) - 2 * floor(c / 2))
  alter vcap_b1 dc = $supply_value * (floor(c / 2) - 2 * floor(c / 4))
  alter vcap_b2 dc = $supply_value * (floor(c / 4) - 2 * floor(c / 8))
  alter vcap_b3 dc = $supply_value * (floor(c / 8) - 2 * floor(c / 16))
  alter vcap_b4 dc = $supply_value * (floor(c / 16) - 2 * floor(c / 32))
  alter vcap_b5 dc = $supply_value * (floor(c / 32) - 2 * floor(c / 64))
  ac lin 1 2meg 2meg
  let cdiff = -imag(i(vp)) / (2 * pi * 2e6)
  let qinv = real(i(vp)) / imag(i(vp))
  wrdata bank_{$code}.txt cdiff qinv
  let c = c + 1
  set code = "$&c"
  destroy all
end
.endc

.end
