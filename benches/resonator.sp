pukres resonator: saturation margins, transfers of gm1, gm2 and the Q pair, supply current and a quadrature swing check

.include "benches/core_ac.inc"

* Stand-alone resonators share one bias block of their own.
fibias_gm 0 ibias_gm vbgr_sense 1
xbias_gm vdd 0 ibias_gm nbias_gm pbias_gm iref_gm pukres_bias

* Transfers: one node pair held at 1.0 V, the other ramped differentially about 1.0 V.
* A slow transient ramp stands in for a DC sweep, which needs gmin stepping at every point
* at ss_cold. The ramp's capacitive current is under 1 nA.
* gm2: node 2 ramped, current into the held node 1
xgm2 vdd 0 gm2_1p gm2_1n gm2_2p gm2_2n 0 0 0 0 0 nbias_gm pbias_gm pukres_resonator
vgm2_1p gm2_1p 0 1.0
vgm2_1n gm2_1n 0 1.0
vgm2_cm gm2_cm 0 1.0
vgm2_2p gm2_2p gm2_cm pwl(0 -0.5 100u 0.5)
egm2_2n gm2_2n gm2_cm gm2_2p gm2_cm -1

* gm1: node 1 ramped, current into the held node 2. Q code 31, so the current into the node-1
* sources gives the large-signal conductance of node 1 with the Q pair at full strength.
xgm1 vdd 0 gm1_1p gm1_1n gm1_2p gm1_2n vdd vdd vdd vdd vdd nbias_gm pbias_gm pukres_resonator
vgm1_2p gm1_2p 0 1.0
vgm1_2n gm1_2n 0 1.0
vgm1_cm gm1_cm 0 1.0
vgm1_1p gm1_1p gm1_cm pwl(0 -0.5 100u 0.5)
egm1_1n gm1_1n gm1_cm gm1_1p gm1_cm -1

* node 1's own current at Q code 16, near the trimmed codes, from the same ramp
xq16 vdd 0 q16_1p q16_1n q16_2p q16_2n vdd 0 0 0 0 nbias_gm pbias_gm pukres_resonator
vq16_2p q16_2p 0 1.0
vq16_2n q16_2n 0 1.0
vq16_1p q16_1p gm1_cm pwl(0 -0.5 100u 0.5)
eq16_1n q16_1n gm1_cm q16_1p gm1_cm -1

* supply current: nodes free, Q code 0, a supply of its own
xfree vdd_free 0 free_1p free_1n free_2p free_2n 0 0 0 0 0 nbias_gm pbias_gm pukres_resonator
vdd_free vdd_free 0 {vdd}

* swing check: both node pairs driven in quadrature at 2 MHz, 0.65 V differential peak each,
* amplitudes set after the transfers so that the shared bias block is quiet during them
* The nodes are held by sources, which also feed the tails, so the current is read in the ground
* return: in the loop the loads and injectors supply the same average through vdd.
xsw vdd sw_ground sw_1p sw_1n sw_2p sw_2n 0 0 0 0 0 nbias_gm pbias_gm pukres_resonator
vsw_ground sw_ground 0 0
vsw_1p sw_1p 0 sin(1.0 0 2e6 0 0 90)
vsw_1n sw_1n 0 sin(1.0 0 2e6 0 0 90)
vsw_2p sw_2p 0 sin(1.0 0 2e6)
vsw_2n sw_2n 0 sin(1.0 0 2e6)

.control
op

* node common modes
let node1_cm_v = (v(xdut.n1p) + v(xdut.n1n)) / 2
let node2_cm_v = (v(xdut.n2p) + v(xdut.n2n)) / 2
print node1_cm_v node2_cm_v

* CMFB injectors: each side's current, and the share of the loop's tail in its control side
* A share near 0 or 1 leaves the loop at the end of its range.
let inj1_ua = @m.xdut.xreso.xi1p.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let inj2_ua = @m.xdut.xreso.xi2p.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let cmfb1_share = @m.xdut.xreso.xd1r.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xreso.xte1.msky130_fd_pr__nfet_01v8[id]
let cmfb2_share = @m.xdut.xreso.xd2r.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xreso.xte2.msky130_fd_pr__nfet_01v8[id]
print inj1_ua inj2_ua cmfb1_share cmfb2_share
set node1_cm = "$&node1_cm_v"
set node2_cm = "$&node2_cm_v"

* vds - vdsat of every saturated transistor, core at rest
let margin_tbp_mv = (abs(@m.xdut.xreso.xtbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xreso.xtbp.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_tbn_mv = (abs(@m.xdut.xreso.xtbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xtbn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_m1p_mv = (abs(@m.xdut.xreso.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_m1n_mv = (abs(@m.xdut.xreso.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_t1_mv = (abs(@m.xdut.xreso.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xt1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_m2p_mv = (abs(@m.xdut.xreso.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_m2n_mv = (abs(@m.xdut.xreso.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_t2_mv = (abs(@m.xdut.xreso.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xt2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_l1p_mv = (abs(@m.xdut.xreso.xl1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_l1n_mv = (abs(@m.xdut.xreso.xl1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_l2p_mv = (abs(@m.xdut.xreso.xl2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_l2n_mv = (abs(@m.xdut.xreso.xl2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xl2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_lb_mv = (abs(@m.xdut.xreso.xlb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_lbn_mv = (abs(@m.xdut.xreso.xlbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xlbn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_qp_mv = (abs(@m.xdut.xreso.xqp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_qn_mv = (abs(@m.xdut.xreso.xqn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xqn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_tqp_mv = (abs(@m.xdut.xreso.xtqp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xtqp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_tqn_mv = (abs(@m.xdut.xreso.xtqn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xtqn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_pref_mv = (abs(@m.xdut.xreso.xpref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xreso.xpref.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
let margin_e1s_mv = (abs(@m.xdut.xreso.xe1s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe1s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_e1r_mv = (abs(@m.xdut.xreso.xe1r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe1r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_te1_mv = (abs(@m.xdut.xreso.xte1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xte1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_d1s_mv = (abs(@m.xdut.xreso.xd1s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd1s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_d1r_mv = (abs(@m.xdut.xreso.xd1r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd1r.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i1p_mv = (abs(@m.xdut.xreso.xi1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i1n_mv = (abs(@m.xdut.xreso.xi1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_e2s_mv = (abs(@m.xdut.xreso.xe2s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe2s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_e2r_mv = (abs(@m.xdut.xreso.xe2r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xe2r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_te2_mv = (abs(@m.xdut.xreso.xte2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xte2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_d2s_mv = (abs(@m.xdut.xreso.xd2s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd2s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_d2r_mv = (abs(@m.xdut.xreso.xd2r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xd2r.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i2p_mv = (abs(@m.xdut.xreso.xi2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_i2n_mv = (abs(@m.xdut.xreso.xi2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xi2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
print margin_tbp_mv margin_tbn_mv margin_m1p_mv margin_m1n_mv margin_t1_mv margin_m2p_mv margin_m2n_mv margin_t2_mv
print margin_l1p_mv margin_l1n_mv margin_l2p_mv margin_l2n_mv margin_lb_mv margin_lbn_mv margin_qp_mv margin_qn_mv
print margin_tqp_mv margin_tqn_mv margin_pref_mv margin_e1s_mv margin_e1r_mv margin_te1_mv margin_d1s_mv margin_d1r_mv
print margin_i1p_mv margin_i1n_mv margin_e2s_mv margin_e2r_mv margin_te2_mv margin_d2s_mv margin_d2r_mv margin_i2p_mv
print margin_i2n_mv

* adaptive tails at rest

* adaptive tails at rest: margins, and the extra current of each
let margin_a1p_mv = (abs(@m.xdut.xreso.xa1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a1n_mv = (abs(@m.xdut.xreso.xa1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a1sp_mv = (abs(@m.xdut.xreso.xa1sp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xa1sp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_a1sn_mv = (abs(@m.xdut.xreso.xa1sn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xa1sn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_a1lp_mv = (abs(@m.xdut.xreso.xa1lp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1lp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a1ln_mv = (abs(@m.xdut.xreso.xa1ln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1ln.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a1cp_mv = (abs(@m.xdut.xreso.xa1cp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1cp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a1cn_mv = (abs(@m.xdut.xreso.xa1cn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1cn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a1tp_mv = (abs(@m.xdut.xreso.xa1tp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1tp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a1tn_mv = (abs(@m.xdut.xreso.xa1tn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa1tn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a2p_mv = (abs(@m.xdut.xreso.xa2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a2n_mv = (abs(@m.xdut.xreso.xa2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a2sp_mv = (abs(@m.xdut.xreso.xa2sp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xa2sp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_a2sn_mv = (abs(@m.xdut.xreso.xa2sn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xreso.xa2sn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
let margin_a2lp_mv = (abs(@m.xdut.xreso.xa2lp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2lp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a2ln_mv = (abs(@m.xdut.xreso.xa2ln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2ln.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a2cp_mv = (abs(@m.xdut.xreso.xa2cp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2cp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a2cn_mv = (abs(@m.xdut.xreso.xa2cn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2cn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
let margin_a2tp_mv = (abs(@m.xdut.xreso.xa2tp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2tp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
let margin_a2tn_mv = (abs(@m.xdut.xreso.xa2tn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xreso.xa2tn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
print margin_a1p_mv margin_a1n_mv margin_a1sp_mv margin_a1sn_mv margin_a1lp_mv margin_a1ln_mv margin_a1cp_mv margin_a1cn_mv margin_a1tp_mv margin_a1tn_mv
print margin_a2p_mv margin_a2n_mv margin_a2sp_mv margin_a2sn_mv margin_a2lp_mv margin_a2ln_mv margin_a2cp_mv margin_a2cn_mv margin_a2tp_mv margin_a2tn_mv
let adapt1_ua = (@m.xdut.xreso.xa1tp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xreso.xa1tn.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let adapt2_ua = (@m.xdut.xreso.xa2tp.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xreso.xa2tn.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
print adapt1_ua adapt2_ua

* gate-source voltages of a gm1 pair device and a load unit, the headroom a stacked
* NMOS and PMOS cell would need
let pair_vgs_v = @m.xdut.xreso.xm1p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let load_vsg_v = abs(@m.xdut.xreso.xl2p.msky130_fd_pr__pfet_01v8_lvt[vgs])
print pair_vgs_v load_vsg_v

* supply current of the resonator alone
let idd_ua = -i(vdd_free) * 1e6
print idd_ua
let free_node1_cm_v = (v(free_1p) + v(free_1n)) / 2
let free_node2_cm_v = (v(free_2p) + v(free_2n)) / 2
print free_node1_cm_v free_node2_cm_v

* gm2 transfer, node 2 from -1.0 V to 1.0 V differential
tran 0.2u 100u
let vd = 2 * (v(gm2_2p) - v(gm2_cm))
let iout = (i(vgm2_1n) - i(vgm2_1p)) / 2
let gm = deriv(iout) / deriv(vd)
meas tran gm_small find gm when vd=0
let gm2_us = gm_small * 1e6
let gm_ratio = gm / gm_small
meas tran vd_low find vd when gm_ratio=0.9 cross=1
meas tran vd_high find vd when gm_ratio=0.9 cross=last
let gm2_lin_mv = 1000 * vd_high
if -vd_low lt vd_high
  let gm2_lin_mv = -1000 * vd_low
end
set gm2_us = "$&gm2_us"
set gm2_lin_mv = "$&gm2_lin_mv"
* large-signal transfers for the sizing loop's budget, written into the run folder
set wr_singlescale
wrdata gm2_transfer.txt vd iout

* gm1 transfer from the same ramp on node 1, and node 1's own conductance at Q code 31
let vd = 2 * (v(gm1_1p) - v(gm1_cm))
let iout = (i(vgm1_2p) - i(vgm1_2n)) / 2
let gm = deriv(iout) / deriv(vd)
meas tran gm1_small find gm when vd=0
let gm1_us = gm1_small * 1e6
let gm1_ratio = gm / gm1_small
meas tran vd1_low find vd when gm1_ratio=0.9 cross=1
meas tran vd1_high find vd when gm1_ratio=0.9 cross=last
let gm1_lin_mv = 1000 * vd1_high
if -vd1_low lt vd1_high
  let gm1_lin_mv = -1000 * vd1_low
end
set gm1_us = "$&gm1_us"
set gm1_lin_mv = "$&gm1_lin_mv"
* conductance into node 1, negative while the Q pair outweighs the losses
let inode = (i(vgm1_1p) - i(egm1_1n)) / 2
let g = deriv(inode) / deriv(vd)
meas tran g_small find g when vd=0
let q31_g_us = -g_small * 1e6
let g_ratio = g / g_small
meas tran vq_low find vd when g_ratio=0.9 cross=1
meas tran vq_high find vd when g_ratio=0.9 cross=last
let q31_lin_mv = 1000 * vq_high
if -vq_low lt vq_high
  let q31_lin_mv = -1000 * vq_low
end
set q31_g_us = "$&q31_g_us"
set q31_lin_mv = "$&q31_lin_mv"
* what node 1's own devices sink: a source's current is what the circuit pushes into it
let node1_sink = -(i(vq16_1p) - i(eq16_1n)) / 2
wrdata gm1_transfer.txt vd iout
wrdata node1_transfer.txt vd node1_sink

* swing check: least vds - vdsat over the third and fourth cycle, node pairs in quadrature
save @m.xsw.xtbp.msky130_fd_pr__pfet_01v8[vds] @m.xsw.xtbp.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsw.xtbn.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xtbn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xt1.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xt1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xt2.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xt2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xl1p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xl1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xl1n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xl1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xl2p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xl2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xl2n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xl2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xlb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xlb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xlbn.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xlbn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xqp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xqn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xqn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xtqp.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xtqp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xtqn.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xtqn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xpref.msky130_fd_pr__pfet_01v8[vds] @m.xsw.xpref.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xsw.xe1s.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xe1s.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xe1r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xe1r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xte1.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xte1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xd1s.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xd1s.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xd1r.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xd1r.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xi1p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xi1p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xi1n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xi1n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xe2s.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xe2s.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xe2r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xe2r.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xte2.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xte2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xd2s.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xd2s.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xd2r.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xd2r.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xi2p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xi2p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xi2n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xi2n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa1n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa1sp.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xa1sp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xa1sn.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xa1sn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xa1lp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa1lp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa1ln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa1ln.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa1cp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa1cp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa1cn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa1cn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa1tp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa1tp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa1tn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa1tn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa2n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa2sp.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xa2sp.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xa2sn.msky130_fd_pr__nfet_01v8[vds] @m.xsw.xa2sn.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xsw.xa2lp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa2lp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa2ln.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa2ln.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa2cp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa2cp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa2cn.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xsw.xa2cn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xsw.xa2tp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa2tp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xsw.xa2tn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xsw.xa2tn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save i(vsw_ground)

* average current at the loop's 0.43 V peak swing
alter @vsw_1p[sin] = [ $node1_cm 0.215 2e6 0 0 90 ]
alter @vsw_1n[sin] = [ $node1_cm -0.215 2e6 0 0 90 ]
alter @vsw_2p[sin] = [ $node2_cm 0.215 2e6 ]
alter @vsw_2n[sin] = [ $node2_cm -0.215 2e6 ]
tran 2n 2u 1u
meas tran swing430_idd avg i(vsw_ground) from=1u to=2u
let swing430_idd_ua = swing430_idd * 1e6
set swing430_idd_ua = "$&swing430_idd_ua"

* the swing check runs about the core's node common modes
alter @vsw_1p[sin] = [ $node1_cm 0.325 2e6 0 0 90 ]
alter @vsw_1n[sin] = [ $node1_cm -0.325 2e6 0 0 90 ]
alter @vsw_2p[sin] = [ $node2_cm 0.325 2e6 ]
alter @vsw_2n[sin] = [ $node2_cm -0.325 2e6 ]
tran 2n 2u 1u
meas tran swing650_idd avg i(vsw_ground) from=1u to=2u
let swing650_idd_ua = swing650_idd * 1e6
set swing650_idd_ua = "$&swing650_idd_ua"
let swing_tbp = (abs(@m.xsw.xtbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsw.xtbp.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran swing_tbp_mv min swing_tbp
set swing_tbp_mv = "$&swing_tbp_mv"
let swing_tbn = (abs(@m.xsw.xtbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xtbn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_tbn_mv min swing_tbn
set swing_tbn_mv = "$&swing_tbn_mv"
let swing_m1p = (abs(@m.xsw.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_m1p_mv min swing_m1p
set swing_m1p_mv = "$&swing_m1p_mv"
let swing_m1n = (abs(@m.xsw.xm1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xm1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_m1n_mv min swing_m1n
set swing_m1n_mv = "$&swing_m1n_mv"
let swing_t1 = (abs(@m.xsw.xt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xt1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_t1_mv min swing_t1
set swing_t1_mv = "$&swing_t1_mv"
let swing_m2p = (abs(@m.xsw.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_m2p_mv min swing_m2p
set swing_m2p_mv = "$&swing_m2p_mv"
let swing_m2n = (abs(@m.xsw.xm2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xm2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_m2n_mv min swing_m2n
set swing_m2n_mv = "$&swing_m2n_mv"
let swing_t2 = (abs(@m.xsw.xt2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xt2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_t2_mv min swing_t2
set swing_t2_mv = "$&swing_t2_mv"
let swing_l1p = (abs(@m.xsw.xl1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xl1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_l1p_mv min swing_l1p
set swing_l1p_mv = "$&swing_l1p_mv"
let swing_l1n = (abs(@m.xsw.xl1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xl1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_l1n_mv min swing_l1n
set swing_l1n_mv = "$&swing_l1n_mv"
let swing_l2p = (abs(@m.xsw.xl2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xl2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_l2p_mv min swing_l2p
set swing_l2p_mv = "$&swing_l2p_mv"
let swing_l2n = (abs(@m.xsw.xl2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xl2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_l2n_mv min swing_l2n
set swing_l2n_mv = "$&swing_l2n_mv"
let swing_lb = (abs(@m.xsw.xlb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xlb.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_lb_mv min swing_lb
set swing_lb_mv = "$&swing_lb_mv"
let swing_lbn = (abs(@m.xsw.xlbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xlbn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_lbn_mv min swing_lbn
set swing_lbn_mv = "$&swing_lbn_mv"
let swing_qp = (abs(@m.xsw.xqp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xqp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_qp_mv min swing_qp
set swing_qp_mv = "$&swing_qp_mv"
let swing_qn = (abs(@m.xsw.xqn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xqn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_qn_mv min swing_qn
set swing_qn_mv = "$&swing_qn_mv"
let swing_tqp = (abs(@m.xsw.xtqp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xtqp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_tqp_mv min swing_tqp
set swing_tqp_mv = "$&swing_tqp_mv"
let swing_tqn = (abs(@m.xsw.xtqn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xtqn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_tqn_mv min swing_tqn
set swing_tqn_mv = "$&swing_tqn_mv"
let swing_pref = (abs(@m.xsw.xpref.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsw.xpref.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
meas tran swing_pref_mv min swing_pref
set swing_pref_mv = "$&swing_pref_mv"
let swing_e1s = (abs(@m.xsw.xe1s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xe1s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_e1s_mv min swing_e1s
set swing_e1s_mv = "$&swing_e1s_mv"
let swing_e1r = (abs(@m.xsw.xe1r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xe1r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_e1r_mv min swing_e1r
set swing_e1r_mv = "$&swing_e1r_mv"
let swing_te1 = (abs(@m.xsw.xte1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xte1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_te1_mv min swing_te1
set swing_te1_mv = "$&swing_te1_mv"
let swing_d1s = (abs(@m.xsw.xd1s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xd1s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_d1s_mv min swing_d1s
set swing_d1s_mv = "$&swing_d1s_mv"
let swing_d1r = (abs(@m.xsw.xd1r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xd1r.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_d1r_mv min swing_d1r
set swing_d1r_mv = "$&swing_d1r_mv"
let swing_i1p = (abs(@m.xsw.xi1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xi1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_i1p_mv min swing_i1p
set swing_i1p_mv = "$&swing_i1p_mv"
let swing_i1n = (abs(@m.xsw.xi1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xi1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_i1n_mv min swing_i1n
set swing_i1n_mv = "$&swing_i1n_mv"
let swing_e2s = (abs(@m.xsw.xe2s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xe2s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_e2s_mv min swing_e2s
set swing_e2s_mv = "$&swing_e2s_mv"
let swing_e2r = (abs(@m.xsw.xe2r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xe2r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_e2r_mv min swing_e2r
set swing_e2r_mv = "$&swing_e2r_mv"
let swing_te2 = (abs(@m.xsw.xte2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xte2.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_te2_mv min swing_te2
set swing_te2_mv = "$&swing_te2_mv"
let swing_d2s = (abs(@m.xsw.xd2s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xd2s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_d2s_mv min swing_d2s
set swing_d2s_mv = "$&swing_d2s_mv"
let swing_d2r = (abs(@m.xsw.xd2r.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xd2r.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_d2r_mv min swing_d2r
set swing_d2r_mv = "$&swing_d2r_mv"
let swing_i2p = (abs(@m.xsw.xi2p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xi2p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_i2p_mv min swing_i2p
set swing_i2p_mv = "$&swing_i2p_mv"
let swing_i2n = (abs(@m.xsw.xi2n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xi2n.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_i2n_mv min swing_i2n
set swing_i2n_mv = "$&swing_i2n_mv"
let swing_a1p = (abs(@m.xsw.xa1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1p_mv min swing_a1p
set swing_a1p_mv = "$&swing_a1p_mv"
let swing_a1n = (abs(@m.xsw.xa1n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa1n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1n_mv min swing_a1n
set swing_a1n_mv = "$&swing_a1n_mv"
let swing_a1sp = (abs(@m.xsw.xa1sp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xa1sp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_a1sp_mv min swing_a1sp
set swing_a1sp_mv = "$&swing_a1sp_mv"
let swing_a1sn = (abs(@m.xsw.xa1sn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xa1sn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_a1sn_mv min swing_a1sn
set swing_a1sn_mv = "$&swing_a1sn_mv"
let swing_a1lp = (abs(@m.xsw.xa1lp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa1lp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1lp_mv min swing_a1lp
set swing_a1lp_mv = "$&swing_a1lp_mv"
let swing_a1ln = (abs(@m.xsw.xa1ln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa1ln.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1ln_mv min swing_a1ln
set swing_a1ln_mv = "$&swing_a1ln_mv"
let swing_a1cp = (abs(@m.xsw.xa1cp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa1cp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1cp_mv min swing_a1cp
set swing_a1cp_mv = "$&swing_a1cp_mv"
let swing_a1cn = (abs(@m.xsw.xa1cn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa1cn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1cn_mv min swing_a1cn
set swing_a1cn_mv = "$&swing_a1cn_mv"
let swing_a1tp = (abs(@m.xsw.xa1tp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa1tp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1tp_mv min swing_a1tp
set swing_a1tp_mv = "$&swing_a1tp_mv"
let swing_a1tn = (abs(@m.xsw.xa1tn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa1tn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a1tn_mv min swing_a1tn
set swing_a1tn_mv = "$&swing_a1tn_mv"
let swing_a2p = (abs(@m.xsw.xa2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2p_mv min swing_a2p
set swing_a2p_mv = "$&swing_a2p_mv"
let swing_a2n = (abs(@m.xsw.xa2n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa2n.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2n_mv min swing_a2n
set swing_a2n_mv = "$&swing_a2n_mv"
let swing_a2sp = (abs(@m.xsw.xa2sp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xa2sp.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_a2sp_mv min swing_a2sp
set swing_a2sp_mv = "$&swing_a2sp_mv"
let swing_a2sn = (abs(@m.xsw.xa2sn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsw.xa2sn.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
meas tran swing_a2sn_mv min swing_a2sn
set swing_a2sn_mv = "$&swing_a2sn_mv"
let swing_a2lp = (abs(@m.xsw.xa2lp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa2lp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2lp_mv min swing_a2lp
set swing_a2lp_mv = "$&swing_a2lp_mv"
let swing_a2ln = (abs(@m.xsw.xa2ln.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa2ln.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2ln_mv min swing_a2ln
set swing_a2ln_mv = "$&swing_a2ln_mv"
let swing_a2cp = (abs(@m.xsw.xa2cp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa2cp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2cp_mv min swing_a2cp
set swing_a2cp_mv = "$&swing_a2cp_mv"
let swing_a2cn = (abs(@m.xsw.xa2cn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsw.xa2cn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2cn_mv min swing_a2cn
set swing_a2cn_mv = "$&swing_a2cn_mv"
let swing_a2tp = (abs(@m.xsw.xa2tp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa2tp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2tp_mv min swing_a2tp
set swing_a2tp_mv = "$&swing_a2tp_mv"
let swing_a2tn = (abs(@m.xsw.xa2tn.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsw.xa2tn.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1000
meas tran swing_a2tn_mv min swing_a2tn
set swing_a2tn_mv = "$&swing_a2tn_mv"

let gm2_us = $gm2_us
let gm2_lin_mv = $gm2_lin_mv
let gm1_us = $gm1_us
let gm1_lin_mv = $gm1_lin_mv
let q31_g_us = $q31_g_us
let q31_lin_mv = $q31_lin_mv
print gm1_us gm1_lin_mv gm2_us gm2_lin_mv q31_g_us q31_lin_mv
let swing_min_mv = $swing_tbp_mv
if $swing_tbn_mv lt swing_min_mv
  let swing_min_mv = $swing_tbn_mv
end
if $swing_m1p_mv lt swing_min_mv
  let swing_min_mv = $swing_m1p_mv
end
if $swing_m1n_mv lt swing_min_mv
  let swing_min_mv = $swing_m1n_mv
end
if $swing_t1_mv lt swing_min_mv
  let swing_min_mv = $swing_t1_mv
end
if $swing_m2p_mv lt swing_min_mv
  let swing_min_mv = $swing_m2p_mv
end
if $swing_m2n_mv lt swing_min_mv
  let swing_min_mv = $swing_m2n_mv
end
if $swing_t2_mv lt swing_min_mv
  let swing_min_mv = $swing_t2_mv
end
if $swing_l1p_mv lt swing_min_mv
  let swing_min_mv = $swing_l1p_mv
end
if $swing_l1n_mv lt swing_min_mv
  let swing_min_mv = $swing_l1n_mv
end
if $swing_l2p_mv lt swing_min_mv
  let swing_min_mv = $swing_l2p_mv
end
if $swing_l2n_mv lt swing_min_mv
  let swing_min_mv = $swing_l2n_mv
end
if $swing_lb_mv lt swing_min_mv
  let swing_min_mv = $swing_lb_mv
end
if $swing_lbn_mv lt swing_min_mv
  let swing_min_mv = $swing_lbn_mv
end
if $swing_qp_mv lt swing_min_mv
  let swing_min_mv = $swing_qp_mv
end
if $swing_qn_mv lt swing_min_mv
  let swing_min_mv = $swing_qn_mv
end
if $swing_tqp_mv lt swing_min_mv
  let swing_min_mv = $swing_tqp_mv
end
if $swing_tqn_mv lt swing_min_mv
  let swing_min_mv = $swing_tqn_mv
end
if $swing_pref_mv lt swing_min_mv
  let swing_min_mv = $swing_pref_mv
end
if $swing_e1s_mv lt swing_min_mv
  let swing_min_mv = $swing_e1s_mv
end
if $swing_e1r_mv lt swing_min_mv
  let swing_min_mv = $swing_e1r_mv
end
if $swing_te1_mv lt swing_min_mv
  let swing_min_mv = $swing_te1_mv
end
if $swing_d1s_mv lt swing_min_mv
  let swing_min_mv = $swing_d1s_mv
end
if $swing_d1r_mv lt swing_min_mv
  let swing_min_mv = $swing_d1r_mv
end
if $swing_i1p_mv lt swing_min_mv
  let swing_min_mv = $swing_i1p_mv
end
if $swing_i1n_mv lt swing_min_mv
  let swing_min_mv = $swing_i1n_mv
end
if $swing_e2s_mv lt swing_min_mv
  let swing_min_mv = $swing_e2s_mv
end
if $swing_e2r_mv lt swing_min_mv
  let swing_min_mv = $swing_e2r_mv
end
if $swing_te2_mv lt swing_min_mv
  let swing_min_mv = $swing_te2_mv
end
if $swing_d2s_mv lt swing_min_mv
  let swing_min_mv = $swing_d2s_mv
end
if $swing_d2r_mv lt swing_min_mv
  let swing_min_mv = $swing_d2r_mv
end
if $swing_i2p_mv lt swing_min_mv
  let swing_min_mv = $swing_i2p_mv
end
if $swing_i2n_mv lt swing_min_mv
  let swing_min_mv = $swing_i2n_mv
end
if $swing_a1p_mv lt swing_min_mv
  let swing_min_mv = $swing_a1p_mv
end
if $swing_a1n_mv lt swing_min_mv
  let swing_min_mv = $swing_a1n_mv
end
if $swing_a1sp_mv lt swing_min_mv
  let swing_min_mv = $swing_a1sp_mv
end
if $swing_a1sn_mv lt swing_min_mv
  let swing_min_mv = $swing_a1sn_mv
end
if $swing_a1lp_mv lt swing_min_mv
  let swing_min_mv = $swing_a1lp_mv
end
if $swing_a1ln_mv lt swing_min_mv
  let swing_min_mv = $swing_a1ln_mv
end
if $swing_a1cp_mv lt swing_min_mv
  let swing_min_mv = $swing_a1cp_mv
end
if $swing_a1cn_mv lt swing_min_mv
  let swing_min_mv = $swing_a1cn_mv
end
if $swing_a1tp_mv lt swing_min_mv
  let swing_min_mv = $swing_a1tp_mv
end
if $swing_a1tn_mv lt swing_min_mv
  let swing_min_mv = $swing_a1tn_mv
end
if $swing_a2p_mv lt swing_min_mv
  let swing_min_mv = $swing_a2p_mv
end
if $swing_a2n_mv lt swing_min_mv
  let swing_min_mv = $swing_a2n_mv
end
if $swing_a2sp_mv lt swing_min_mv
  let swing_min_mv = $swing_a2sp_mv
end
if $swing_a2sn_mv lt swing_min_mv
  let swing_min_mv = $swing_a2sn_mv
end
if $swing_a2lp_mv lt swing_min_mv
  let swing_min_mv = $swing_a2lp_mv
end
if $swing_a2ln_mv lt swing_min_mv
  let swing_min_mv = $swing_a2ln_mv
end
if $swing_a2cp_mv lt swing_min_mv
  let swing_min_mv = $swing_a2cp_mv
end
if $swing_a2cn_mv lt swing_min_mv
  let swing_min_mv = $swing_a2cn_mv
end
if $swing_a2tp_mv lt swing_min_mv
  let swing_min_mv = $swing_a2tp_mv
end
if $swing_a2tn_mv lt swing_min_mv
  let swing_min_mv = $swing_a2tn_mv
end
let swing_tbp_mv = $swing_tbp_mv
let swing_tbn_mv = $swing_tbn_mv
let swing_m1p_mv = $swing_m1p_mv
let swing_m1n_mv = $swing_m1n_mv
let swing_t1_mv = $swing_t1_mv
let swing_m2p_mv = $swing_m2p_mv
let swing_m2n_mv = $swing_m2n_mv
let swing_t2_mv = $swing_t2_mv
print swing_tbp_mv swing_tbn_mv swing_m1p_mv swing_m1n_mv swing_t1_mv swing_m2p_mv swing_m2n_mv swing_t2_mv
let swing_l1p_mv = $swing_l1p_mv
let swing_l1n_mv = $swing_l1n_mv
let swing_l2p_mv = $swing_l2p_mv
let swing_l2n_mv = $swing_l2n_mv
let swing_lb_mv = $swing_lb_mv
let swing_lbn_mv = $swing_lbn_mv
let swing_qp_mv = $swing_qp_mv
let swing_qn_mv = $swing_qn_mv
print swing_l1p_mv swing_l1n_mv swing_l2p_mv swing_l2n_mv swing_lb_mv swing_lbn_mv swing_qp_mv swing_qn_mv
let swing_tqp_mv = $swing_tqp_mv
let swing_tqn_mv = $swing_tqn_mv
let swing_pref_mv = $swing_pref_mv
let swing_e1s_mv = $swing_e1s_mv
let swing_e1r_mv = $swing_e1r_mv
let swing_te1_mv = $swing_te1_mv
let swing_d1s_mv = $swing_d1s_mv
let swing_d1r_mv = $swing_d1r_mv
print swing_tqp_mv swing_tqn_mv swing_pref_mv swing_e1s_mv swing_e1r_mv swing_te1_mv swing_d1s_mv swing_d1r_mv
let swing_i1p_mv = $swing_i1p_mv
let swing_i1n_mv = $swing_i1n_mv
let swing_e2s_mv = $swing_e2s_mv
let swing_e2r_mv = $swing_e2r_mv
let swing_te2_mv = $swing_te2_mv
let swing_d2s_mv = $swing_d2s_mv
let swing_d2r_mv = $swing_d2r_mv
let swing_i2p_mv = $swing_i2p_mv
print swing_i1p_mv swing_i1n_mv swing_e2s_mv swing_e2r_mv swing_te2_mv swing_d2s_mv swing_d2r_mv swing_i2p_mv
let swing_i2n_mv = $swing_i2n_mv
print swing_i2n_mv
let swing_a1p_mv = $swing_a1p_mv
let swing_a1n_mv = $swing_a1n_mv
let swing_a1sp_mv = $swing_a1sp_mv
let swing_a1sn_mv = $swing_a1sn_mv
let swing_a1lp_mv = $swing_a1lp_mv
let swing_a1ln_mv = $swing_a1ln_mv
let swing_a1cp_mv = $swing_a1cp_mv
let swing_a1cn_mv = $swing_a1cn_mv
let swing_a1tp_mv = $swing_a1tp_mv
let swing_a1tn_mv = $swing_a1tn_mv
let swing_a2p_mv = $swing_a2p_mv
let swing_a2n_mv = $swing_a2n_mv
let swing_a2sp_mv = $swing_a2sp_mv
let swing_a2sn_mv = $swing_a2sn_mv
let swing_a2lp_mv = $swing_a2lp_mv
let swing_a2ln_mv = $swing_a2ln_mv
let swing_a2cp_mv = $swing_a2cp_mv
let swing_a2cn_mv = $swing_a2cn_mv
let swing_a2tp_mv = $swing_a2tp_mv
let swing_a2tn_mv = $swing_a2tn_mv
print swing_a1p_mv swing_a1n_mv swing_a1sp_mv swing_a1sn_mv swing_a1lp_mv swing_a1ln_mv swing_a1cp_mv swing_a1cn_mv swing_a1tp_mv swing_a1tn_mv
print swing_a2p_mv swing_a2n_mv swing_a2sp_mv swing_a2sn_mv swing_a2lp_mv swing_a2ln_mv swing_a2cp_mv swing_a2cn_mv swing_a2tp_mv swing_a2tn_mv
let swing430_idd_ua = $swing430_idd_ua
let swing650_idd_ua = $swing650_idd_ua
print swing430_idd_ua swing650_idd_ua
print swing_min_mv
.endc

.end
