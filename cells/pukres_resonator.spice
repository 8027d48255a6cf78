* pukres_resonator: gm-C resonator, Q enhancement with 5-bit switched-resistor control, two CMFB loops
.subckt pukres_resonator vdd vss n1p n1n n2p n2n q4 q3 q2 q1 q0 nbias pbias

* tail bias at a quarter of the nbias unit's current density, which halves the tails' Vdsat
xtbp taildiode pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the pbias unit, 10 uA
xtbn taildiode taildiode vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; diode, four nbias units wide
xrtb taildiode tailbias vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 kOhm into the tails' 15 pF of gate, keeps the diode's noise off the tails

* gm1, node 1 to node 2
xm1p n2n n1p s1p vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6 ; lvt in weak inversion, 2/gm about 0.65 kOhm, gate area of the W=150 L=1 pair
xm1n n2p n1n s1n vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6
xr1p s1p t1 vss sky130_fd_pr__res_high_po w=1.41 l=5.0 ; two 1.43 kOhm halves, Gm1 = 250 uS with the pair's 2/gm
xr1n t1 s1n vss sky130_fd_pr__res_high_po w=1.41 l=5.0
* One tail at the midpoint, so its noise reaches both sides equally and leaves as common mode.
* Separate tails sent about 20 nV/rtHz each to the input. The price is 0.19 V of DC across each half.
xt1 t1 tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=13 ; 130 uA, with the adaptive copies 250 uA at rest

* gm1 adaptive tail
* The tail grows with |v1| so that the falling side of the pair never starves. Two PMOS sides,
* their gates AC-coupled to n1p and n1n, and a third device C, its gate coupled to both, share
* a source node fed by a fixed current. A common-mode move shifts all three gates and the source
* node alike and changes no current. A differential swing turns the sides' degenerated currents
* up and down, and beyond a knee the falling side cuts off; C's share falls with the square of
* the swing near rest and the sides' sum grows by as much. The sum feeds one NMOS diode, which
* never runs dry, and its copies form part of the tail. Knee and slope are mostly resistor
* ratios, as Gm and the bias are; the sides' weak-inversion 1/gm leaves a spread of about 1 % in
* the correction from -40 to 85 C. The wiring on the gate nodes costs a few percent of coupling.
xa1cp a1p n1p sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 ; 0.96 pF onto a side's gate; bottom plate on the node
xa1cn a1n n1n sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xa1ccp a1c n1p sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=3 ; C's gate is six sides wide, so three times a side's cap from each node: the same share of the common mode
xa1ccn a1c n1n sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=3
xra1bp a1p sqbias vdd sky130_fd_pr__res_high_po w=0.35 l=1000 ; 1 MOhm, corner near 170 kHz with the cap
xra1bn a1n sqbias vdd sky130_fd_pr__res_high_po w=0.35 l=1000
xra1bc a1c sqbias vdd sky130_fd_pr__res_high_po w=0.35 l=167 ; 167 kOhm on six times the cap, the same corner, so a common-mode move reaches C as it reaches the sides
xa1p a1d a1p a1p_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 2.5 uA at rest, the bias copy's density
xa1n a1d a1n a1n_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra1p a1x a1p_source vss sky130_fd_pr__res_high_po w=1.41 l=42 ; 10 kOhm, knee and slope with the 2.5 uA rest current and the copies, trimmed on the extraction
xra1n a1x a1n_source vss sky130_fd_pr__res_high_po w=1.41 l=42
xa1c vss a1c a1c_source vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; six sides at their density, 15 uA at rest, so the sides can grow to 20 uA before C cuts off
xra1c a1x a1c_source vss sky130_fd_pr__res_high_po w=1.41 l=7 ; 1.7 kOhm, a sixth of a side's resistor
xa1s a1x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; two pbias units, 20 uA into the shared source node
xa1d a1d a1d vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA at rest, pole near 25 MHz with its copies (its gm over their gate area)
xa1t t1 a1d vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58 ; 24 times the diode, 120 uA of the tail at rest; L=1 keeps the tail's output resistance, which holds down the common-mode latch

* extra current returned to node 2 through the loads
* A copy of the diode adds to the load bias, so every load grows by about half the tail's
* average extra current and the CMFB injectors keep most of their range for the load-to-tail
* error. The loads' bias gate holds tens of pF, so only the average passes, and its noise is
* common mode. A larger share moved the loads with the squarer's vsd and left node 1 and
* node 2 80 mV under the reference at ss_cold.
xa1l pload a1d vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48 ; 0.29 of the diode, 1.5 uA of the load bias at rest

* gm2, node 2 to node 1, inverted
xm2p n1p n2p s2p vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6 ; as gm1
xm2n n1n n2n s2n vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6
xr2p s2p t2 vss sky130_fd_pr__res_high_po w=1.41 l=5.0 ; as gm1
xr2n t2 s2n vss sky130_fd_pr__res_high_po w=1.41 l=5.0
xt2 t2 tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=13 ; as gm1

* gm2 adaptive tail, as gm1 on node 2
xa2cp a2p n2p sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xa2cn a2n n2n sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8
xa2ccp a2c n2p sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=3
xa2ccn a2c n2n sky130_fd_pr__cap_mim_m3_1 w=21.8 l=21.8 m=3
xra2bp a2p sqbias vdd sky130_fd_pr__res_high_po w=0.35 l=1000
xra2bn a2n sqbias vdd sky130_fd_pr__res_high_po w=0.35 l=1000
xra2bc a2c sqbias vdd sky130_fd_pr__res_high_po w=0.35 l=167
xa2p a2d a2p a2p_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa2n a2d a2n a2n_source vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra2p a2x a2p_source vss sky130_fd_pr__res_high_po w=1.41 l=42
xra2n a2x a2n_source vss sky130_fd_pr__res_high_po w=1.41 l=42
xa2c vss a2c a2c_source vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1.5 ad=34.8 as=34.8 pd=240.58 ps=240.58
xra2c a2x a2c_source vss sky130_fd_pr__res_high_po w=1.41 l=7
xa2s a2x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2d a2d a2d vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xa2t t2 a2d vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58

* extra current returned to node 1, as gm1
xa2l pload a2d vss vss sky130_fd_pr__nfet_01v8_lvt w=1.45 l=1 ad=0.42 as=0.42 pd=3.48 ps=3.48

* squarer gate bias: a copy of two sides on 5 uA under 80 kOhm, so the shared source nodes rest
* about 0.4 V under vdd and their pbias units stay saturated at 1.62 V
xsqb sqbias sqbias sqb_source vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrsqb sqb_top sqb_source vss sky130_fd_pr__res_high_po w=1.41 l=21 ; half a side's resistor at twice its width
xrsqt vdd sqb_top vss sky130_fd_pr__res_high_po w=0.35 l=80 ; 80 kOhm, the pbias units' headroom against a rising common mode
xsqbn sqbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half an nbias unit
* loads, 10 uA units
* The loads supply 80 to 90 % of what the node sinks, so the CMFB injectors source 12 to 19 uA
* a side at rest and keep their 0 to 40 uA range for the load-to-tail error.
xl1p n1p pload l1p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=11 ; 110 uA for 125 uA of gm2 and 10 uA of Q pair, vsd,sat 0.11 V
xl1n n1n pload l1n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=11
xrl1p vdd l1p vss sky130_fd_pr__res_high_po w=0.69 l=39.3 m=11 ; 19 kOhm a unit, 0.19 V of drop leaves the loads saturated with the node 0.33 V up at ss_cold
xrl1n vdd l1n vss sky130_fd_pr__res_high_po w=0.69 l=39.3 m=11
xl2p n2p pload l2p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=10 ; 100 uA for 125 uA of gm1
xl2n n2n pload l2n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=10
xrl2p vdd l2p vss sky130_fd_pr__res_high_po w=0.69 l=39.3 m=10
xrl2n vdd l2n vss sky130_fd_pr__res_high_po w=0.69 l=39.3 m=10

* load bias, one degenerated unit on 10 uA
xlb pload pload lb vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrlb vdd lb vss sky130_fd_pr__res_high_po w=0.69 l=39.3
xlbn pload nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.9 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 7 uA, with the adaptive tails' 3 uA the unit's 10 uA; the unit's width holds the ratio over the corners

* Q enhancement on node 1
* Node 1 is chosen because its damping is referred to 1/Q through C1 alone, which moves
* by 11 % over the corners, where node 2 would add the square of the Gm spread.
xqp n1p n1n sqp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; Vgs splits the 0.65 V peak between this device and its tail
xqn n1n n1p sqn vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtqp sqp tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 10 uA at the tails' density, twice the degeneration current near zero damping
xtqn sqn tailbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrq sqp sqn vss sky130_fd_pr__res_high_po w=0.69 l=320 ; 150 kOhm, about 7 uS of negative conductance at code 0

* Q code, switched res_high_po between the Q-pair sources
* Resistors instead of triode units, whose gates at vdd moved the zero-damping code with the supply.
* Each bit is split in two halves with its switch in the middle, where the sources' common mode
* sits, so the switch carries no signal and its 0.6 to 0.9 kOhm is about 1.5 % of its bit.
xrq4a sqp q4a vss sky130_fd_pr__res_high_po w=0.35 l=27.2 ; 27.8 kOhm a half, q4 = 18 uS, so code 31 is undamped with res and cap high at 85 C
xsq4 q4a q4 q4b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrq4b q4b sqn vss sky130_fd_pr__res_high_po w=0.35 l=27.2
xrq3a sqp q3a vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xsq3 q3a q3 q3b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrq3b q3b sqn vss sky130_fd_pr__res_high_po w=0.35 l=54.4
xrq2a sqp q2a vss sky130_fd_pr__res_high_po w=0.35 l=108.9
xsq2 q2a q2 q2b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrq2b q2b sqn vss sky130_fd_pr__res_high_po w=0.35 l=108.9
xrq1a sqp q1a vss sky130_fd_pr__res_high_po w=0.35 l=217.8
xsq1 q1a q1 q1b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrq1b q1b sqn vss sky130_fd_pr__res_high_po w=0.35 l=217.8
xrq0a sqp q0a vss sky130_fd_pr__res_high_po w=0.35 l=435.6
xsq0 q0a q0 q0b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrq0b q0b sqn vss sky130_fd_pr__res_high_po w=0.35 l=435.6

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
xd1s e1s e1s d1s_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; balances the pair's drains
xrd1s vdd d1s_source vss sky130_fd_pr__res_high_po w=0.35 l=20
xd1r cmctl1 cmctl1 d1r_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 20 kOhm here and 5 kOhm under each injector keep the 4:1 ratio and cut the injectors' noise power by about 45 %
xrd1r vdd d1r_source vss sky130_fd_pr__res_high_po w=0.35 l=20
xi1p n1p cmctl1 i1p_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4:1, about 16 uA at balance, 0 to 40 uA of range
xri1p vdd i1p_source vss sky130_fd_pr__res_high_po w=0.35 l=5
xi1n n1n cmctl1 i1n_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xri1n vdd i1n_source vss sky130_fd_pr__res_high_po w=0.35 l=5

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
xd2s e2s e2s d2s_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2s vdd d2s_source vss sky130_fd_pr__res_high_po w=0.35 l=20
xd2r cmctl2 cmctl2 d2r_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrd2r vdd d2r_source vss sky130_fd_pr__res_high_po w=0.35 l=20
xi2p n2p cmctl2 i2p_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xri2p vdd i2p_source vss sky130_fd_pr__res_high_po w=0.35 l=5
xi2n n2n cmctl2 i2n_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xri2n vdd i2n_source vss sky130_fd_pr__res_high_po w=0.35 l=5

* C1 and the fixed part of C2, top plates alternated so each node sees half the bottom plates
* Each node also sees its squarer's coupling caps: C's gate stays still for a differential
* signal, so its three units from each node act as 1.44 pF across the node, and a side's unit
* adds about 0.1 pF through its gate. C1 and C2's fixed part are that much smaller than before
* the squarer, so the tuning range stays where it was.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6 m=10 ; 20 x 0.87 pF, C1 = 17.3 pF and 1.6 pF of the squarer, centres the range between the RC extremes
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=20.6 l=20.6 m=10
xc2a n2p n2n sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=5 ; 10 x 0.59 pF and 1.6 pF of the squarer, 135 bank LSBs with the parasitics as before
xc2b n2n n2p sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=5

.ends pukres_resonator
