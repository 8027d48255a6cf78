pukres tuning: resonator centre at every capacitor code, Q code 0

.include "benches/core_ac.inc"

.control
set wr_singlescale
op
let supply = v(vdd)
set supply_value = "$&supply"
destroy all
save xdut.n2p xdut.n2n

* code = 64 x (thermometer units on) + binary part, cap_t0 on first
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
  ac dec 100 0.8meg 4.5meg
  wrdata ac_cap_{$code}.txt v(xdut.n2p)-v(xdut.n2n)
  let c = c + 1
  set code = "$&c"
  destroy all
end
.endc

.end
