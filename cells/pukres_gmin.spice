* pukres_gmin: degenerated input transconductor into resonator node 1
.subckt pukres_gmin vdd vss inp inn outp outn nbias pbias

* input pair, drains crossed so that inp high pushes current into outp
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=401 ps=401 ; lvt in weak inversion lifts the sources for the tail's headroom, 2/gm about 1 kOhm at 50 uA
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=401 ps=401

* degeneration in two halves, 1/Gm_in = 6.7 kOhm less the pair's 2/gm
xrd1 sp d1 vss sky130_fd_pr__res_high_po w=5.7 l=11.1 ; 2.2 kOhm a half, three units that the replica in pukres_bias repeats ten times
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=5.7 l=11.1 ; wide, so their mismatch moves Gm_in by about 0.1 %
xrd3 d2 t vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrd4 t d3 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrd5 d3 d4 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrd6 d4 sn vss sky130_fd_pr__res_high_po w=5.7 l=11.1

* One tail at the midpoint, so its noise reaches both sides equally and leaves as common mode.
* Two tails sent 16 nV/rtHz to the input. At ss_cold and 0.9 V in, 0.21 V is left for a 0.14 V Vdsat.
xmt1 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; ten nbias units, 50 uA a side, drawn apart so that their mismatch averages
xmt2 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt4 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt5 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt6 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt7 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt8 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt9 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt10 t nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load bias: one nbias unit into one load unit
xmbn pg nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xmbp pg pg ps_bias vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrbp vdd ps_bias vss sky130_fd_pr__res_high_po w=0.69 l=45.5 ; 22 kOhm

* degenerated loads, five units a side
* 0.22 V across the degeneration, as on the resonator's loads: at ss_cold the loads stay
* saturated up to a node voltage of 1.33 V, the 1.5 times peak of node 1.
xml1 outp pg psp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=5 ; vsd,sat 0.08 V at ss_cold
xml2 outn pg psn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=5
xrl1 vdd psp vss sky130_fd_pr__res_high_po w=0.69 l=45.5 m=5
xrl2 vdd psn vss sky130_fd_pr__res_high_po w=0.69 l=45.5 m=5

* estimated wire load
cw1 outp vss 100f
cw2 outn vss 100f
cw3 sp vss 30f
cw4 sn vss 30f
.ends pukres_gmin
