* pukres_core fixture for transient benches: loop closed
* .param ain (peak differential input, V), fin (Hz), trst (reset release, s) must be set by the deck
.include "cells/pukres_core.spice"
.include "benches/core_nodesets.inc"
xdut vdd 0 inp inn clk rst_n ibias cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 q4 q3 q2 q1 q0 dith dith_en bit pukres_core

* supply, measured through vdd
vdd vdd 0 {vdd}

* platform bias: 1.2 V across a res_high_po of the same corner, mirrored into ibias
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fibias 0 ibias vbgr_sense 1

* codes, 0 or 1 each, set by .param code_<pin> (alterparam and reset in a search)
.param code_cap_t6=0 code_cap_t5=0 code_cap_t4=0 code_cap_t3=0 code_cap_t2=0 code_cap_t1=0 code_cap_t0=0 code_cap_b5=0 code_cap_b4=0 code_cap_b3=0 code_cap_b2=0 code_cap_b1=0 code_cap_b0=0 code_q4=0 code_q3=0 code_q2=0 code_q1=0 code_q0=0
vcap_t6 cap_t6 0 dc {code_cap_t6*vdd}
vcap_t5 cap_t5 0 dc {code_cap_t5*vdd}
vcap_t4 cap_t4 0 dc {code_cap_t4*vdd}
vcap_t3 cap_t3 0 dc {code_cap_t3*vdd}
vcap_t2 cap_t2 0 dc {code_cap_t2*vdd}
vcap_t1 cap_t1 0 dc {code_cap_t1*vdd}
vcap_t0 cap_t0 0 dc {code_cap_t0*vdd}
vcap_b5 cap_b5 0 dc {code_cap_b5*vdd}
vcap_b4 cap_b4 0 dc {code_cap_b4*vdd}
vcap_b3 cap_b3 0 dc {code_cap_b3*vdd}
vcap_b2 cap_b2 0 dc {code_cap_b2*vdd}
vcap_b1 cap_b1 0 dc {code_cap_b1*vdd}
vcap_b0 cap_b0 0 dc {code_cap_b0*vdd}
vq4 q4 0 dc {code_q4*vdd}
vq3 q3 0 dc {code_q3*vdd}
vq2 q2 0 dc {code_q2*vdd}
vq1 q1 0 dc {code_q1*vdd}
vq0 q0 0 dc {code_q0*vdd}

* sensor: 1 kOhm differential, common mode 0.95 V
vsp sp 0 dc 0.95 sin(0.95 {ain/2} {fin} 0 0 0)
vsn sn 0 dc 0.95 sin(0.95 {ain/2} {fin} 0 0 180)
rsp sp inp 500
rsn sn inn 500

* 8 MHz clock through 100 ohm with 200 ps edges, first rising edge at 62.5 ns
vclk clk_source 0 pulse(0 {vdd} 62.5n 200p 200p 62.3n 125n)
rclk clk_source clk 100
cclk clk 0 20f

* reset released between edges; the deck adds the dith and dith_en sources
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
