* pukres_core: analog top of the modulator
.subckt pukres_core vdd vss inp inn clk rst_n ibias
+ cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0
+ q4 q3 q2 q1 q0 dith dith_en bit

xbias vdd vss ibias nbias pbias iref pukres_bias
xgmin vdd vss inp inn n1p n1n nbias pbias pukres_gmin
xreso vdd vss n1p n1n n2p n2n q4 q3 q2 q1 q0 nbias pbias pukres_resonator
xbank vss n2p n2n cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0
+ cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0 pukres_capbank
xdac vdd vss bit bitb dith dith_en n1p n1n n2p n2n dp dn iref pukres_dac
xcomp vdd vss n2p n2n dp dn clk rst_n bit bitb pukres_comparator
.ends pukres_core
