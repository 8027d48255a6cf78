* pukres_test, extracted by Magic
.subckt pukres_test d g s vss top bottom
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=4 l=2
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=4 l=2
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=2
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=2
X4 top bottom sky130_fd_pr__cap_mim_m3_1 l=8.25 w=8.25
X5 top bottom sky130_fd_pr__cap_mim_m3_1 l=8.25 w=8.25
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=8.25 w=8.25
X7 s mid vss sky130_fd_pr__res_high_po_0p35 l=27.2
Cw0 d s 1.5e-15
Cw1 top vss 2e-15
.ends pukres_test
