pukres gmin: input transconductance, its linearity at full scale, and the DAC drive that tracks it

* platform bias, as in the core fixtures; gmin and the bias block on their own supplies
vdd vdd 0 {vdd}
vddg vddg 0 {vdd}
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fibias 0 ibias vbgr_sense 1
xbias vdd 0 ibias nbias pbias iref pukres_bias

* gmin into outputs held at the node common mode
xgmin vddg 0 inp inn outp outn nbias pbias pukres_gmin
voutp outp 0 1.0
voutn outn 0 1.0

* differential input about 0.95 V
vcm cm 0 0.95
vdiff inp cm 0
einn inn cm inp cm -1

* the DAC itself, its nodes held at the node common mode and bit set by DC levels
xdac vddd 0 bit bitb 0 0 n1p n1n n2p n2n dp dn iref pukres_dac
vddd vddd 0 {vdd}
vbit bit 0 0
vbitb bitb 0 {vdd}
vn1p n1p 0 1.0
vn1n n1n 0 1.0
vn2p n2p 0 1.0
vn2n n2n 0 1.0
vdp dp 0 {vdd}
vdn dn 0 {vdd}

* a pbias unit into 1.0 V, as the resonator's common-mode reference
vcopy copy 0 1.0
xcopy copy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
dc vdiff -0.11 0.11 0.0025
* single-ended drive into outp per differential volt: i = Gm (v+ - v-)
let vd = 2 * v(inp, cm)
let drive = (i(voutp) - i(voutn)) / 2
let gm = deriv(drive) / deriv(vd)
meas dc gm_small find gm at=0
meas dc drive_fs find drive when vd=0.2
let gm_in_us = gm_small * 1e6
let gm_fs_us = drive_fs / 0.2 * 1e6
* pbias unit's current over IBIAS, gmin's and the bias block's supply currents (less the copy)
let pbias_copy = i(vcopy)[44] / i(vbgr_sense)[44]
let gmin_ua = -i(vddg)[44] * 1e6
let bias_ua = (-i(vdd)[44] - i(vcopy)[44]) * 1e6
print gm_in_us gm_fs_us pbias_copy gmin_ua bias_ua
let supply = v(vdd)[0]
set supply_value = "$&supply"
set gm_value = "$&gm_in_us"

* I1 drive of the DAC, bit low and then high, against 0.96 Gm_in V_FS
op
let low = i(vn1p) - i(vn1n)
set low_value = "$&low"
alter vbit dc = $supply_value
alter vbitb dc = 0
op
let high = i(vn1p) - i(vn1n)
let i1_ua = abs(high - $low_value) / 4 * 1e6
let dac_full_scale = i1_ua / (0.96 * $gm_value * 0.2)
print i1_ua dac_full_scale
.endc
.end
