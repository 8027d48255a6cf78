* pukres_bias: IBIAS mirrors and the gmin replica that sets the DAC unit current
.subckt pukres_bias vdd vss ibias nbias pbias iref

* nbias: the 10 uA platform current into one NMOS unit, RC-filtered to the blocks
* Every tail and the DAC array hang on these gates, so the filter resistor's own noise must
* be small at 2 MHz: it falls as sqrt(4kT/R)/(wC) above the corner, hence 2 MOhm and 5 pF.
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; the nbias unit
xrfn ibias nbias vss sky130_fd_pr__res_high_po w=0.35 l=2147 ; 2 MOhm, no DC through it
xcfn nbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, corner 16 kHz

* pbias: one NMOS unit into the PMOS unit
xmn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; 10 uA
xmp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ; the pbias unit

* replica input: 10 uA through R_ref on top of R_cm, so V_ref = IBIAS * R_ref and the
* common mode IBIAS * R_cm = 0.9 V, both ratios of like resistors to the platform's own
xmp2 ra pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ; 10 uA
xrref ra rb vss sky130_fd_pr__res_high_po w=1.41 l=45.18 ; R_ref 10.7 kOhm, sets 2i = 6.4 uA
xrcm rb vss vss sky130_fd_pr__res_high_po w=0.69 l=189.7 ; R_cm 90 kOhm

* gmin replica at one fifth: same current density, five times the degeneration
xm1 da ra sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.3 as=2.3 pd=17 ps=17 ; gmin device over five
xm2 db rb sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.3 as=2.3 pd=17 ps=17
xrd1 sa s1 vss sky130_fd_pr__res_high_po w=1.41 l=15.7 ; five gmin degeneration resistors in series
xrd2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
xrd3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
xrd4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=15.7
xrd5 s4 sb vss sky130_fd_pr__res_high_po w=1.41 l=15.7
xmt1 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; one unit a side, as gmin's five
xmt2 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2

* difference current: the low side's current is mirrored onto the high side, and the
* rest, 2i = 2 Gm_in V_ref / 5, flows in the second diode; lvt keeps the drains above 0.8 V at 1.62 V
xmp3 db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ; carries I_t - i
xmp4 da db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ; mirrors I_t - i
xmp5 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ; carries 2i

* iref: 2i into two DAC units in parallel, so each unit carries i = 3.2 uA
xmp6 ir da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ; 1:1 copy of 2i
xmn2 ir ir vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ; DAC unit
xmn3 ir ir vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ; DAC unit
xrfi ir iref vss sky130_fd_pr__res_high_po w=0.35 l=2147 ; 2 MOhm
xcfi iref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF

* estimated wire load
cw1 da vss 20f
cw2 db vss 20f
.ends pukres_bias
