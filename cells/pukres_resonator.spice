* pukres_resonator: gm-C resonator, Q enhancement with 5-bit triode control, two CMFB loops
.subckt pukres_resonator vdd vss n1p n1n n2p n2n q4 q3 q2 q1 q0 nbias pbias

* tail bias at a quarter of the nbias unit's current density, which halves the tails' Vdsat
xtbp tailbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the pbias unit, 10 uA
xtbn tailbias tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; diode, four nbias units wide

* gm1, node 1 to node 2
xm1p n2n n1p s1p vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 ; lvt near weak inversion keeps the source 0.3 V up at ss_cold, 2/gm about 0.9 kOhm
xm1n n2p n1n s1n vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 ; l=1 for output resistance, which damps the node
xr1p s1p t1 vss sky130_fd_pr__res_high_po w=1.41 l=4.65 ; two 1.35 kOhm halves, Gm1 = 250 uS with the pair's 2/gm
xr1n t1 s1n vss sky130_fd_pr__res_high_po w=1.41 l=4.65
* One tail at the midpoint, so its noise reaches both sides equally and leaves as common mode.
* Separate tails sent about 20 nV/rtHz each to the input. The price is 0.19 V of DC across each half.
xt1 t1 tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=28 ; 280 uA, 140 uA a side above the 110 uA signal peak

* gm2, node 2 to node 1, inverted
xm2p n1p n2p s2p vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 ; as gm1
xm2n n1n n2n s2n vss sky130_fd_pr__nfet_01v8_lvt w=150 l=1 ad=43.5 as=43.5 pd=300.6 ps=300.6
xr2p s2p t2 vss sky130_fd_pr__res_high_po w=1.41 l=4.65 ; as gm1
xr2n t2 s2n vss sky130_fd_pr__res_high_po w=1.41 l=4.65
xt2 t2 tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=28 ; 280 uA, 140 uA a side above the 110 uA signal peak

* loads, 10 uA units
* The loads supply 80 to 90 % of what the node sinks, so the CMFB injectors always source
* 14 to 24 uA a side (ss_cold to ff_hot) and keep their 0 to 40 uA range for the load-to-tail error.
xl1p n1p pload l1p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=12 ; 120 uA for 130 uA of gm2 and 10 uA of Q pair, vsd,sat 0.11 V
xl1n n1n pload l1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=12
xrl1p vdd l1p vss sky130_fd_pr__res_high_po w=0.69 l=45.5 m=12 ; 22 kOhm a unit, 0.22 V drop cuts the load noise
xrl1n vdd l1n vss sky130_fd_pr__res_high_po w=0.69 l=45.5 m=12
xl2p n2p pload l2p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=11 ; 110 uA for 130 uA of gm1
xl2n n2n pload l2n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=11
xrl2p vdd l2p vss sky130_fd_pr__res_high_po w=0.69 l=45.5 m=11
xrl2n vdd l2n vss sky130_fd_pr__res_high_po w=0.69 l=45.5 m=11

* load bias, one degenerated unit on one nbias unit
xlb pload pload lb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrlb vdd lb vss sky130_fd_pr__res_high_po w=0.69 l=45.5
xlbn pload nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Q enhancement on node 1
* Node 1 is chosen because its damping is referred to 1/Q through C1 alone, which moves
* by 11 % over the corners, where node 2 would add the square of the Gm spread.
xqp n1p n1n sqp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; deep weak inversion lifts the sources, so the tails stay saturated under the node swing
xqn n1n n1p sqn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtqp sqp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA, twice the degeneration current near zero damping
xtqn sqn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrq sqp sqn vss sky130_fd_pr__res_high_po w=0.69 l=1000 ; 470 kOhm, about 2 uS of negative conductance at code 0

* Q code, triode units between the Q-pair sources
* Each unit is W=0.5 L=6.5, about 9 uS. Every bit is a stack of at least four units, so that no
* unit sees more than a quarter of the degeneration swing: q4 = 4 in series of 4 in parallel,
* q3 = 4 in series of 2, q2 = 4 in series, q1 = 8 in series, q0 = 16 in series.
xq4a sqp q4 q4a vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xq4b q4a q4 q4b vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xq4c q4b q4 q4c vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xq4d q4c q4 sqn vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xq3a sqp q3 q3a vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xq3b q3a q3 q3b vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xq3c q3b q3 q3c vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xq3d q3c q3 sqn vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xq2a sqp q2 q2a vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2b q2a q2 q2b vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2c q2b q2 q2c vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq2d q2c q2 sqn vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1a sqp q1 q1a vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1b q1a q1 q1b vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1c q1b q1 q1c vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1d q1c q1 q1d vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1e q1d q1 q1e vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1f q1e q1 q1f vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1g q1f q1 q1g vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq1h q1g q1 sqn vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0a sqp q0 q0a vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0b q0a q0 q0b vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0c q0b q0 q0c vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0d q0c q0 q0d vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0e q0d q0 q0e vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0f q0e q0 q0f vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0g q0f q0 q0g vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0h q0g q0 q0h vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0i q0h q0 q0i vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0j q0i q0 q0j vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0k q0j q0 q0k vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0l q0k q0 q0l vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0m q0l q0 q0m vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0n q0m q0 q0n vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0o q0n q0 q0o vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xq0p q0o q0 sqn vss sky130_fd_pr__nfet_01v8 w=0.5 l=6.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* common-mode reference, IBIAS times a like resistor
xpref vref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the pbias unit
xrref vref vss vss sky130_fd_pr__res_high_po w=0.69 l=219.5 ; 104 kOhm, 1.0 V at tt after the pbias copy's loss at low vsd

* node 1 common-mode feedback
* The sense resistors damp node 1 by 1 uS. Being res_high_po, that damping tracks Gm.
xrs1p n1p cm1 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 kOhm
xrs1n n1n cm1 vss sky130_fd_pr__res_high_po w=0.35 l=500
xcs1p n1p cm1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF bypass, keeps the sense pole out of the loop
xcs1n n1n cm1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xe1s e1s cm1 e1s_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 5 uA each in weak inversion
xe1r cmctl1 vref e1r_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xre1s e1s_source e1 vss sky130_fd_pr__res_high_po w=0.35 l=4 ; 5 kOhm, lowers the loop gain for phase margin
xre1r e1r_source e1 vss sky130_fd_pr__res_high_po w=0.35 l=4
xte1 e1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one nbias unit
xd1s e1s e1s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balances the pair's drains
xd1r cmctl1 cmctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1p n1p cmctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4:1, about 16 uA at balance, 0 to 40 uA of range
xi1n n1n cmctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* node 2 common-mode feedback, sized as node 1
xrs2p n2p cm2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xrs2n n2n cm2 vss sky130_fd_pr__res_high_po w=0.35 l=500
xcs2p n2p cm2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcs2n n2n cm2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xe2s e2s cm2 e2s_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xe2r cmctl2 vref e2r_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xre2s e2s_source e2 vss sky130_fd_pr__res_high_po w=0.35 l=4
xre2r e2r_source e2 vss sky130_fd_pr__res_high_po w=0.35 l=4
xte2 e2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2s e2s e2s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2r cmctl2 cmctl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p n2p cmctl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xi2n n2n cmctl2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* C1 and the fixed part of C2, top plates alternated so each node sees half the bottom plates
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=10 ; 20 x 0.98 pF, C1 = 19.6 pF
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=10
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 m=5 ; 10 x 0.80 pF, 138 bank LSBs with the parasitics, code 0 at 2.16 MHz with res and cap high at 85 C
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w=19.9 l=19.9 m=5

* estimated wire load
cw1p n1p vss 200f
cw1n n1n vss 200f
cw2p n2p vss 200f
cw2n n2n vss 200f
.ends pukres_resonator
