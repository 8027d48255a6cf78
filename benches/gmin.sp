pukres gmin: input transconductance, its linearity at full scale, and the DAC reference that tracks it

* platform bias, as in the core fixtures
vdd vdd 0 {vdd}
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fibias 0 ibias vbgr_sense 1
xbias vdd 0 ibias nbias pbias iref pukres_bias

* gmin into outputs held at the node common mode
xgmin vdd 0 inp inn outp outn nbias pbias pukres_gmin
voutp outp 0 1.0
voutn outn 0 1.0

* differential input about 0.95 V
vcm cm 0 0.95
vdiff inp cm 0
einn inn cm inp cm -1

* one DAC unit on iref, drain at the node common mode
vunit unit 0 1.0
xunit unit iref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
let unit_ua = -i(vunit)[44] * 1e6
* I1 drive = 18 units / 2 against 0.96 Gm_in V_FS
let dac_full_scale = (18 * unit_ua / 2) / (0.96 * gm_in_us * 0.2)
print gm_in_us gm_fs_us unit_ua dac_full_scale
.endc
.end
