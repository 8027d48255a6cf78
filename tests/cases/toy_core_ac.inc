* Stand-in for core_ac.inc in the search tests: an ideal gm-C resonator whose C2 and
* damping follow the fixture's code sources, with a known centre for every code
.subckt toy_core in cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 q4 q3 q2 q1 q0
vn2n n2n 0 0
gin 0 n1 in 0 150u
c1 n1 0 20p
rloss n1 0 99.5k
bq 0 n1 i = v(n1)*0.528u*(16*v(q4)+8*v(q3)+4*v(q2)+2*v(q1)+v(q0))/1.8
g1 0 n2p n1 0 250u
g2 n1 0 n2p 0 250u
c2 n2p 0 10p
bcap_t0 n2p scap_t0 i = v(n2p,scap_t0)*(v(cap_t0) > 0.9 ? 100 : 1e-12)
ccap_t0 scap_t0 0 4352f
bcap_t1 n2p scap_t1 i = v(n2p,scap_t1)*(v(cap_t1) > 0.9 ? 100 : 1e-12)
ccap_t1 scap_t1 0 4352f
bcap_t2 n2p scap_t2 i = v(n2p,scap_t2)*(v(cap_t2) > 0.9 ? 100 : 1e-12)
ccap_t2 scap_t2 0 4352f
bcap_t3 n2p scap_t3 i = v(n2p,scap_t3)*(v(cap_t3) > 0.9 ? 100 : 1e-12)
ccap_t3 scap_t3 0 4352f
bcap_t4 n2p scap_t4 i = v(n2p,scap_t4)*(v(cap_t4) > 0.9 ? 100 : 1e-12)
ccap_t4 scap_t4 0 4352f
bcap_t5 n2p scap_t5 i = v(n2p,scap_t5)*(v(cap_t5) > 0.9 ? 100 : 1e-12)
ccap_t5 scap_t5 0 4352f
bcap_t6 n2p scap_t6 i = v(n2p,scap_t6)*(v(cap_t6) > 0.9 ? 100 : 1e-12)
ccap_t6 scap_t6 0 4352f
bcap_b0 n2p scap_b0 i = v(n2p,scap_b0)*(v(cap_b0) > 0.9 ? 100 : 1e-12)
ccap_b0 scap_b0 0 68f
bcap_b1 n2p scap_b1 i = v(n2p,scap_b1)*(v(cap_b1) > 0.9 ? 100 : 1e-12)
ccap_b1 scap_b1 0 136f
bcap_b2 n2p scap_b2 i = v(n2p,scap_b2)*(v(cap_b2) > 0.9 ? 100 : 1e-12)
ccap_b2 scap_b2 0 272f
bcap_b3 n2p scap_b3 i = v(n2p,scap_b3)*(v(cap_b3) > 0.9 ? 100 : 1e-12)
ccap_b3 scap_b3 0 544f
bcap_b4 n2p scap_b4 i = v(n2p,scap_b4)*(v(cap_b4) > 0.9 ? 100 : 1e-12)
ccap_b4 scap_b4 0 1088f
bcap_b5 n2p scap_b5 i = v(n2p,scap_b5)*(v(cap_b5) > 0.9 ? 100 : 1e-12)
ccap_b5 scap_b5 0 2176f
.ends toy_core

xdut in cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 q4 q3 q2 q1 q0 toy_core
vcap_t6 cap_t6 0 dc 0
vcap_t5 cap_t5 0 dc 0
vcap_t4 cap_t4 0 dc 0
vcap_t3 cap_t3 0 dc 0
vcap_t2 cap_t2 0 dc 0
vcap_t1 cap_t1 0 dc 0
vcap_t0 cap_t0 0 dc 0
vcap_b5 cap_b5 0 dc 0
vcap_b4 cap_b4 0 dc 0
vcap_b3 cap_b3 0 dc 0
vcap_b2 cap_b2 0 dc 0
vcap_b1 cap_b1 0 dc 0
vcap_b0 cap_b0 0 dc 0
vq4 q4 0 dc 0
vq3 q3 0 dc 0
vq2 q2 0 dc 0
vq1 q1 0 dc 0
vq0 q0 0 dc 0
vin in 0 dc 0 ac 1
