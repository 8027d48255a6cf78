* Stand-in for core_ac.inc in the CMFB bench tests: two common-mode loops of known loop gain
*   node 1:            T1 = k1 / ((1 + s/w11) (1 + s/w12))
*   node 2, bank off:  T2 = k2 (1 + s/wz) w0^2 / ((s^2 - 2 zeta w0 s + w0^2) (1 + s/wp))
*   node 2, bank on:   the same with + 2 zeta w0 s and a pole at wb from the bank's capacitance
* With the bank off the opened node-2 loop has a right-half-plane pole pair of its own, and the
* closed loop is stable only because the locus circles -1 once, as the drawn core's node-2 loop does.
.param twopi=6.283185307179586
.param k1=20 f11=150k f12=6.5meg
.param k2=5 f0=300k zeta=0.4 fz=200k fp=4meg fb=20k

.subckt toy_reso cm1 cm2 fb1 fb2 bank
* control nets, opened by the bench's capacitors
gctl1 0 cmctl1 cm1 0 1u
rctl1 cmctl1 0 1meg
gctl2 0 cmctl2 cm2 0 1u
rctl2 cmctl2 0 1meg

* node 1: two real poles
gp11 0 p11 cmctl1 0 1
rp11 p11 0 1
cp11 p11 0 {1/(twopi*f11)}
gp12 0 fb1 p11 0 1
rp12 fb1 0 1
cp12 fb1 0 {1/(twopi*f12)}

* node 2: zero and pole
gz 0 z cmctl2 0 1
rz z 0 1
ebuf zbuf 0 cmctl2 0 1
cz zbuf zsense {1/(twopi*fz)}
vzsense zsense 0 0
fz 0 z vzsense 1
gp 0 p z 0 1
rp p 0 1
cp p 0 {1/(twopi*fp)}

* node 2: resonant pair, damping negative with the bank off
ga 0 a p 0 1
gab a 0 fb2 0 1
ca a 0 {1/(twopi*f0)}
gba 0 fb2 a 0 1
cb fb2 0 {1/(twopi*f0)}
bdamp 0 a i = v(a) * 2 * zeta * (v(bank) > 0.9 ? -1 : 1)
.ends toy_reso

.subckt toy_core cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0
xreso cm1 cm2 fb1 fb2 cap_t0 toy_reso

* node pairs: 1 Ohm each, common mode sensed into 1 Ohm
r1p n1p 0 1
r1n n1n 0 1
gs1p 0 cm1 n1p 0 0.5
gs1n 0 cm1 n1n 0 0.5
rcm1 cm1 0 1
r2p n2p 0 1
r2n n2n 0 1
gs2p 0 cm2 n2p 0 0.5
gs2n 0 cm2 n2n 0 0.5
rcm2 cm2 0 1

* feedback currents
gf1p n1p 0 fb1 0 {k1}
gf1n n1n 0 fb1 0 {k1}
gf2p n2p 0 fb2 0 {k2}
gf2n n2n 0 fb2 0 {k2}

* bank: switched capacitance on node 2
bsw2p n2p bank2p i = v(n2p,bank2p) * (v(cap_t0) > 0.9 ? 1e6 : 1e-12)
cbank2p bank2p 0 {1/(twopi*fb)}
bsw2n n2n bank2n i = v(n2n,bank2n) * (v(cap_t0) > 0.9 ? 1e6 : 1e-12)
cbank2n bank2n 0 {1/(twopi*fb)}
.ends toy_core

xdut cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 toy_core
vdd vdd 0 1.8
vcap_t6 cap_t6 0 0
vcap_t5 cap_t5 0 0
vcap_t4 cap_t4 0 0
vcap_t3 cap_t3 0 0
vcap_t2 cap_t2 0 0
vcap_t1 cap_t1 0 0
vcap_t0 cap_t0 0 0
vcap_b5 cap_b5 0 0
vcap_b4 cap_b4 0 0
vcap_b3 cap_b3 0 0
vcap_b2 cap_b2 0 0
vcap_b1 cap_b1 0 0
vcap_b0 cap_b0 0 0
