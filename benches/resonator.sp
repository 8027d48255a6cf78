pukres resonator: saturation margins of the resonator at its operating point, and gm2's large-signal transfer

.include "benches/core_ac.inc"

* gm2 alone: a second resonator on its own bias block, node 1 held at 1.0 V, node 2 ramped
* differentially about 1.0 V. A slow transient ramp stands in for a DC sweep, which needs gmin
* stepping at every point at ss_cold. The ramp's capacitive current is under 1 nA.
fibias_gm 0 ibias_gm vbgr_sense 1
xbias_gm vdd 0 ibias_gm nbias_gm pbias_gm iref_gm pukres_bias
xgm vdd 0 gm1p gm1n gm2p gm2n 0 0 0 0 0 nbias_gm pbias_gm pukres_resonator
vgm1p gm1p 0 1.0
vgm1n gm1n 0 1.0
vgm_cm gm_cm 0 1.0
vgm2p gm2p gm_cm pwl(0 -0.25 100u 0.25)
egm2n gm2n gm_cm gm2p gm_cm -1

.control
op

* node common modes
let node1_cm_v = (v(xdut.n1p) + v(xdut.n1n)) / 2
let node2_cm_v = (v(xdut.n2p) + v(xdut.n2n)) / 2
print node1_cm_v node2_cm_v

* vds - vdsat of every saturated transistor, core at rest
* gm1 and its loads on node 2
let margin_m1p_mv = (abs(@m.xdut.xreso.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_m1n_mv = (abs(@m.xdut.xreso.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_t1_mv = (abs(@m.xdut.xreso.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xt1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_l2p_mv = (abs(@m.xdut.xreso.xl2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_l2n_mv = (abs(@m.xdut.xreso.xl2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
* gm2 and its loads on node 1
let margin_m2p_mv = (abs(@m.xdut.xreso.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_m2n_mv = (abs(@m.xdut.xreso.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_t2_mv = (abs(@m.xdut.xreso.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xt2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_l1p_mv = (abs(@m.xdut.xreso.xl1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_l1n_mv = (abs(@m.xdut.xreso.xl1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
* load bias
let margin_lb_mv = (abs(@m.xdut.xreso.xlb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_lbn_mv = (abs(@m.xdut.xreso.xlbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xlbn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
* Q pair and its tails
let margin_qp_mv = (abs(@m.xdut.xreso.xqp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_qn_mv = (abs(@m.xdut.xreso.xqn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xqn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_tqp_mv = (abs(@m.xdut.xreso.xtqp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xtqp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_tqn_mv = (abs(@m.xdut.xreso.xtqn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xtqn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
* common-mode reference
let margin_pref_mv = (abs(@m.xdut.xreso.xpref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xreso.xpref.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
* node 1 CMFB
let margin_e1s_mv = (abs(@m.xdut.xreso.xe1s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe1s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_e1r_mv = (abs(@m.xdut.xreso.xe1r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe1r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_te1_mv = (abs(@m.xdut.xreso.xte1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xte1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_d1s_mv = (abs(@m.xdut.xreso.xd1s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd1s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_d1r_mv = (abs(@m.xdut.xreso.xd1r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd1r.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i1p_mv = (abs(@m.xdut.xreso.xi1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i1n_mv = (abs(@m.xdut.xreso.xi1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
* node 2 CMFB
let margin_e2s_mv = (abs(@m.xdut.xreso.xe2s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe2s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_e2r_mv = (abs(@m.xdut.xreso.xe2r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe2r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_te2_mv = (abs(@m.xdut.xreso.xte2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xte2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_d2s_mv = (abs(@m.xdut.xreso.xd2s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd2s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_d2r_mv = (abs(@m.xdut.xreso.xd2r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd2r.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i2p_mv = (abs(@m.xdut.xreso.xi2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i2n_mv = (abs(@m.xdut.xreso.xi2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
print margin_m1p_mv margin_m1n_mv margin_t1_mv margin_l2p_mv margin_l2n_mv margin_m2p_mv margin_m2n_mv margin_t2_mv margin_l1p_mv margin_l1n_mv margin_lb_mv margin_lbn_mv margin_qp_mv margin_qn_mv margin_tqp_mv margin_tqn_mv margin_pref_mv margin_e1s_mv margin_e1r_mv margin_te1_mv margin_d1s_mv margin_d1r_mv margin_i1p_mv margin_i1n_mv margin_e2s_mv margin_e2r_mv margin_te2_mv margin_d2s_mv margin_d2r_mv margin_i2p_mv margin_i2n_mv

* gm2 transfer, node 2 from -0.5 V to 0.5 V differential
tran 0.2u 100u
let vd = 2 * (v(gm2p) - v(gm_cm))
let iout = (i(vgm1n) - i(vgm1p)) / 2
let gm = deriv(iout) / deriv(vd)
meas tran gm_small find gm when vd=0
let gm2_us = gm_small * 1e6
let gm_ratio = gm / gm_small
meas tran vd_low find vd when gm_ratio=0.9 cross=1
meas tran vd_high find vd when gm_ratio=0.9 cross=last
let gm2_lin_mv = 1000 * vd_high
if -vd_low < vd_high
  let gm2_lin_mv = -1000 * vd_low
end
print gm2_us gm2_lin_mv
.endc

.end
