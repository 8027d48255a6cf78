pukres resonator_hd: gm1 and gm2 driven at 2 MHz with the other node held, distortion of the output current

* Each transconductor has a resonator of its own, biased as in the modulator from 1.2 V across
* a res_high_po of the corner. The driven node swings differentially about 1.0 V, the other
* node is held at 1.0 V, and the current into the held node's sources is the output.
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fnbias vdd nbias vbgr_sense 1
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
fpbias pbias 0 vbgr_sense 1
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vdd vdd 0 {vdd}
vcm cm 0 1.0

* gm1: node 1 driven, node 2 held
xgm1 vdd 0 g1_1p g1_1n g1_2p g1_2n 0 0 0 0 0 nbias pbias pukres_resonator
vg1_1p g1_1p cm dc 0 ac 0.5 sin(0 0.15 2e6)
vg1_1n cm g1_1n dc 0 ac 0.5 sin(0 0.15 2e6)
vg1_2p g1_2p cm 0
vg1_2n g1_2n cm 0

* gm2: node 2 driven, node 1 held
xgm2 vdd 0 g2_1p g2_1n g2_2p g2_2n 0 0 0 0 0 nbias pbias pukres_resonator
vg2_2p g2_2p cm dc 0 ac 0.5 sin(0 0.15 2e6)
vg2_2n cm g2_2n dc 0 ac 0.5 sin(0 0.15 2e6)
vg2_1p g2_1p cm 0
vg2_1n g2_1n cm 0

.options reltol=1e-5 abstol=1e-13 vntol=1e-7

.control
set wr_singlescale

* small-signal Gm at 2 MHz, 1 V differential
ac lin 1 2e6 2e6
let gm1_ac = mag(vg1_2p#branch - vg1_2n#branch) / 2
let gm2_ac = mag(vg2_1p#branch - vg2_1n#branch) / 2
wrdata resonator_hd_gm.txt gm1_ac gm2_ac
destroy all

* output current (I_p - I_n) / 2 at each peak differential amplitude in mV
* The drive starts at a zero crossing. Four cycles settle, the last two are analysed.
save vg1_2p#branch vg1_2n#branch vg2_1p#branch vg2_1n#branch
foreach amplitude 300 430 500
  let half_v = $amplitude / 2000
  set half = "$&half_v"
  alter @vg1_1p[sin] = [ 0 $half 2e6 ]
  alter @vg1_1n[sin] = [ 0 $half 2e6 ]
  alter @vg2_2p[sin] = [ 0 $half 2e6 ]
  alter @vg2_2n[sin] = [ 0 $half 2e6 ]
  tran 1n 3u 0 1n
  let gm1_out = (vg1_2p#branch - vg1_2n#branch) / 2
  let gm2_out = (vg2_1p#branch - vg2_1n#branch) / 2
  wrdata resonator_hd_{$amplitude}.txt gm1_out gm2_out
  destroy all
end
.endc

.end
