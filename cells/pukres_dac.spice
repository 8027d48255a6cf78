* pukres_dac: NRZ current DAC into both resonator nodes, common-mode sources and the dither leg

.subckt pukres_dac vdd vss bit bitb dith dith_en n1p n1n n2p n2n dp dn iref

* common-mode reference, one DAC unit on iref into a diode of one source unit
xcmn pgate iref scm vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcmn scm vss vss sky130_fd_pr__res_high_po w=0.35 l=94 ; degenerated like the iref units, so it copies 3.2 uA
xcmd pgate pgate pdiode vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrcmd vdd pdiode vdd sky130_fd_pr__res_high_po w=0.35 l=47

* node-1 tails, 18 units of 3.2 uA
* A steered pair of tail I drives I/2 into each side, so 57.6 uA of tail gives the 28.8 uA drive.
* Each unit has its own 94 um res_high_po (0.30 V at tt), which cuts its noise at 2 MHz from 1.0
* to 0.4 pA/rtHz. At ss_cold, with the node at its lowest (0.675 V), the units keep 0.10 V or
* more above their saturation voltage. The bias block's iref diodes are the same degenerated unit,
* so the tails hang on iref directly and add no mirror of their own to the full scale's spread.
xt1_1 tail1 iref st1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_1 st1_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_2 tail1 iref st1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_2 st1_2 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_3 tail1 iref st1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_3 st1_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_4 tail1 iref st1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_4 st1_4 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_5 tail1 iref st1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_5 st1_5 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_6 tail1 iref st1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_6 st1_6 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_7 tail1 iref st1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_7 st1_7 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_8 tail1 iref st1_8 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_8 st1_8 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_9 tail1 iref st1_9 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_9 st1_9 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_10 tail1 iref st1_10 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_10 st1_10 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_11 tail1 iref st1_11 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_11 st1_11 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_12 tail1 iref st1_12 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_12 st1_12 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_13 tail1 iref st1_13 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_13 st1_13 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_14 tail1 iref st1_14 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_14 st1_14 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_15 tail1 iref st1_15 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_15 st1_15 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_16 tail1 iref st1_16 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_16 st1_16 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_17 tail1 iref st1_17 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_17 st1_17 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt1_18 tail1 iref st1_18 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1_18 st1_18 vss vss sky130_fd_pr__res_high_po w=0.35 l=94

* node-2 tails, 10 units for the 16 uA drive
xt2_1 tail2 iref st2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_1 st2_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_2 tail2 iref st2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_2 st2_2 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_3 tail2 iref st2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_3 st2_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_4 tail2 iref st2_4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_4 st2_4 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_5 tail2 iref st2_5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_5 st2_5 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_6 tail2 iref st2_6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_6 st2_6 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_7 tail2 iref st2_7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_7 st2_7 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_8 tail2 iref st2_8 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_8 st2_8 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_9 tail2 iref st2_9 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_9 st2_9 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xt2_10 tail2 iref st2_10 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt2_10 st2_10 vss vss sky130_fd_pr__res_high_po w=0.35 l=94

* switches, bit = 1 pulls from n1n and n2n
* Widths of 4 um (57.6 uA) and 2 um (32 uA) drop 0.07 and 0.09 V at ss_cold with the node at
* 0.675 V, which leaves the tails their degeneration.
xs1p n1p bitb tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1n n1n bit tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2p n2p bitb tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n n2n bit tail2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode sources, 3.2 uA units: nine into each node-1 side, five into each node-2 side
* lvt at 32 um by 8 um runs in weak inversion and stays saturated with the node at 1.25 V at ss_cold
* (0.21 V across it). The 47 um res_high_po drops 0.15 V. More drop would not fit at ss_cold, and
* a wider device does not help, because its gate capacitance bypasses the resistor at 2 MHz.
xpn1p_1 n1p pgate psn1p_1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_1 vdd psn1p_1 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_2 n1p pgate psn1p_2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_2 vdd psn1p_2 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_3 n1p pgate psn1p_3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_3 vdd psn1p_3 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_4 n1p pgate psn1p_4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_4 vdd psn1p_4 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_5 n1p pgate psn1p_5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_5 vdd psn1p_5 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_6 n1p pgate psn1p_6 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_6 vdd psn1p_6 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_7 n1p pgate psn1p_7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_7 vdd psn1p_7 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_8 n1p pgate psn1p_8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_8 vdd psn1p_8 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1p_9 n1p pgate psn1p_9 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1p_9 vdd psn1p_9 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_1 n1n pgate psn1n_1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_1 vdd psn1n_1 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_2 n1n pgate psn1n_2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_2 vdd psn1n_2 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_3 n1n pgate psn1n_3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_3 vdd psn1n_3 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_4 n1n pgate psn1n_4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_4 vdd psn1n_4 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_5 n1n pgate psn1n_5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_5 vdd psn1n_5 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_6 n1n pgate psn1n_6 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_6 vdd psn1n_6 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_7 n1n pgate psn1n_7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_7 vdd psn1n_7 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_8 n1n pgate psn1n_8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_8 vdd psn1n_8 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn1n_9 n1n pgate psn1n_9 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn1n_9 vdd psn1n_9 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2p_1 n2p pgate psn2p_1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2p_1 vdd psn2p_1 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2p_2 n2p pgate psn2p_2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2p_2 vdd psn2p_2 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2p_3 n2p pgate psn2p_3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2p_3 vdd psn2p_3 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2p_4 n2p pgate psn2p_4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2p_4 vdd psn2p_4 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2p_5 n2p pgate psn2p_5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2p_5 vdd psn2p_5 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2n_1 n2n pgate psn2n_1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2n_1 vdd psn2n_1 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2n_2 n2n pgate psn2n_2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2n_2 vdd psn2n_2 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2n_3 n2n pgate psn2n_3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2n_3 vdd psn2n_3 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2n_4 n2n pgate psn2n_4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2n_4 vdd psn2n_4 vdd sky130_fd_pr__res_high_po w=0.35 l=47
xpn2n_5 n2n pgate psn2n_5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrn2n_5 vdd psn2n_5 vdd sky130_fd_pr__res_high_po w=0.35 l=47

* dither leg, one DAC unit steered into the preamp load
* dith high pulls it from dp. Over the preamp gain it offsets the comparator by 30 to 46 mV either
* way, referred to node 2. dith_en low opens the leg, so it draws nothing outside calibration.
* Minimum switches keep dp and dn light.
xtd taild iref std vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrtd std vss vss sky130_fd_pr__res_high_po w=0.35 l=94 ; as a tail unit
xden steer dith_en taild vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xddp dp dith steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xddn dn dithb steer vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* dither inverter
xinp dithb dith vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinn dithb dith vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
cwn1p n1p vss 20f
cwn1n n1n vss 20f
cwn2p n2p vss 20f
cwn2n n2n vss 20f
cwdp dp vss 5f
cwdn dn vss 5f
cwt1 tail1 vss 8f
cwt2 tail2 vss 5f
cwpg pgate vss 15f
cwir iref vss 15f

.ends pukres_dac
