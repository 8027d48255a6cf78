pukres resonator_range: gm1 and gm2 driven at 2 MHz to 1.0 V with the other node held, transfer and linear range

* as resonator_hd, one amplitude beyond the loop's swing
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fnbias vdd nbias vbgr_sense 1
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
fpbias pbias 0 vbgr_sense 1
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdd vdd 0 {vdd}
vcm cm 0 1.0

xgm1 vdd 0 g1_1p g1_1n g1_2p g1_2n 0 0 0 0 0 nbias pbias pukres_resonator
vg1_1p g1_1p cm dc 0 ac 0.5 sin(0 0.5 2e6)
vg1_1n cm g1_1n dc 0 ac 0.5 sin(0 0.5 2e6)
vg1_2p g1_2p cm 0
vg1_2n g1_2n cm 0

xgm2 vdd 0 g2_1p g2_1n g2_2p g2_2n 0 0 0 0 0 nbias pbias pukres_resonator
vg2_2p g2_2p cm dc 0 ac 0.5 sin(0 0.5 2e6)
vg2_2n cm g2_2n dc 0 ac 0.5 sin(0 0.5 2e6)
vg2_1p g2_1p cm 0
vg2_1n g2_1n cm 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set wr_singlescale
ac lin 1 2e6 2e6
let gm1_ac = mag(vg1_2p#branch - vg1_2n#branch) / 2
let gm2_ac = mag(vg2_1p#branch - vg2_1n#branch) / 2
wrdata resonator_range_gm.txt gm1_ac gm2_ac
destroy all

save vg1_2p#branch vg1_2n#branch vg2_1p#branch vg2_1n#branch
tran 1n 3u 0 1n
let gm1_out = (vg1_2p#branch - vg1_2n#branch) / 2
let gm2_out = (vg2_1p#branch - vg2_1n#branch) / 2
wrdata resonator_range_1000.txt gm1_out gm2_out
.endc

.end
