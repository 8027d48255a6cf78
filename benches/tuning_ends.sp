pukres tuning ends: resonator centre at both ends of the capacitor codes and at a few codes between, Q code 0

.include "benches/core_ac.inc"

.control
set wr_singlescale
op
let supply = v(vdd)
set supply_value = "$&supply"
destroy all
save xdut.n2p xdut.n2n
foreach code 0 1 2 190 191 192 193 200 201 510 511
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
  ac dec 300 0.8meg 4.5meg
  wrdata ac_cap_{$code}.txt v(xdut.n2p)-v(xdut.n2n)
  destroy all
end
.endc
.end
