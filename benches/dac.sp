pukres_dac testbench: step currents, common-mode balance, differential error, settling and dither size

* The DAC has a supply of its own, so that vdac reads its current alone.
xdut vdac 0 bit bitb dith dith_en n1p n1n n2p n2n dp dn iref pukres_dac
vdac vdac 0 {vdd}

* the comparator drives bit and bitb and loads dp and dn, as in the core
xcmp vdd 0 inp inn dp dn clk rst_n bit bitb pukres_comparator
vdd vdd 0 {vdd}

* iref from the bias block, fed as in the core fixtures
* The platform current is 1.2 V across a res_high_po of the same corner, mirrored into ibias.
xbias vbias 0 ibias nbias pbias iref pukres_bias
vbias vbias 0 {vdd}
vbgr bgr 0 1.2
xrbgr bgr bgr_sense 0 sky130_fd_pr__res_high_po w=0.69 l=254
vbgr_sense bgr_sense 0 0
fibias 0 ibias vbgr_sense 1

* one DAC unit on iref with its drain at the node common mode, the scale for drive_gain
vunit unit 0 1.0
xunit unit iref sunit 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrunit sunit 0 0 sky130_fd_pr__res_high_po w=0.35 l=94

.nodeset v(iref)={0.78-0.14*(vdd-1.8)} v(nbias)={0.755-0.16*(vdd-1.8)} v(pbias)={0.51+1.38*(vdd-1.8)}

* resonator nodes held at 1.0 V, currents into the nodes read through the sources
vn1p n1p 0 1.0
vn1n n1n 0 1.0
vn2p n2p 0 1.0
vn2n n2n 0 1.0

* node-2 stand-in for the comparator: 2 MHz, 200 mV peak differential, 45 degrees off the clock
* The sampled input alternates two clocks positive and two negative, so bit toggles every 250 ns.
vsp sp 0 dc 1.0 ac 0.5 sin(1.0 0.1 2meg 0 0 0)
vsn sn 0 dc 1.0 ac 0.5 180 sin(1.0 0.1 2meg 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
cnp inp 0 20p
cnn inn 0 20p

* 8 MHz clock through 100 ohm with 100 ps edges, first rising edge at 62.5 ns
vclk clk_source 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
rclk clk_source clk 100

* reset released after two clocks, dither enabled, dith toggling every 500 ns
vrst rst_n 0 pwl(0 0 218.5n 0 218.7n {vdd})
vdith dith 0 dc 0 pulse(0 {vdd} 1.03u 100p 100p 500n 1u)
vdith_en dith_en 0 dc {vdd}

.ic v(xcmp.q)=0

* gear integration: trapezoidal at these steps left a false 30 ns tail on the switched node currents
.option method=gear

.control
set num_threads=1

* dither referred to node 2: half the preamp output step that dith makes, over the gain at 2 MHz
op
let vsupply = v(vdd)
set vsupply = "$&vsupply"
ac lin 1 2meg 2meg
let preamp_gain = mag(v(dp) - v(dn))
set preamp_gain = "$&preamp_gain"
dc vdith 0 $vsupply $vsupply
let dpdn = v(dp) - v(dn)
let dither_step = abs(dpdn[1] - dpdn[0])
let dither_mv = 1e3*dither_step/2/$preamp_gain
echo "dither_mv = $&dither_mv"

save v(clk) v(bit) i(vn1p) i(vn1n) i(vn2p) i(vn2n) i(vdd) i(vdac) i(vunit)
tran 0.5n 2.2u 0 50p

* settled currents: bit = 1 from 1.125 us to 1.375 us, bit = 0 from 1.375 us to 1.625 us
meas tran i1p_high find i(vn1p) at=1.37u
meas tran i1n_high find i(vn1n) at=1.37u
meas tran i2p_high find i(vn2p) at=1.37u
meas tran i2n_high find i(vn2n) at=1.37u
meas tran i1p_low find i(vn1p) at=1.62u
meas tran i1n_low find i(vn1n) at=1.62u
meas tran i2p_low find i(vn2p) at=1.62u
meas tran i2n_low find i(vn2n) at=1.62u
meas tran unit find i(vunit) at=1.37u
meas tran bit_high find v(bit) at=1.37u
meas tran bit_low find v(bit) at=1.62u

* A source current is what the DAC pushes into the node. i1 and i2 are the drives, the current
* into the positive node and out of the negative one for bit = 1, which is half the tail current.
let i1 = (i1p_high - i1p_low + i1n_low - i1n_high)/4
let i2 = (i2p_high - i2p_low + i2n_low - i2n_high)/4
let icm1_high = i1p_high + i1n_high
let icm1_low = i1p_low + i1n_low
let icm2_high = i2p_high + i2n_high
let icm2_low = i2p_low + i2n_low
* differential error: what bit = 1 pulls from n1n less what bit = 0 pulls from n1p, over the
* drive, which is the offset that a mismatch of the common-mode sources leaves on the node
let error1 = (i1p_low - i1n_high)/i1
let error2 = (i2p_low - i2n_high)/i2

let icm1 = icm1_high
if abs(icm1_low) gt abs(icm1_high)
  let icm1 = icm1_low
end
let icm2 = icm2_high
if abs(icm2_low) gt abs(icm2_high)
  let icm2 = icm2_low
end

* switching after the falling clock edges at 1.375 us (bit 1 to 0) and 1.625 us (bit 0 to 1)
* Both switch_ns and settle_ns (1 % of the n1n step) count from the clock edge, flip-flop included.
let i1n_mid = (i1n_high + i1n_low)/2
let band_fall = 0.01*abs(i1n_low - i1n_high)
let err_fall = abs(i(vn1n) - i1n_low)
let err_rise = abs(i(vn1n) - i1n_high)
meas tran t_edge_fall when v(clk)=$vsupply/2 fall=11
meas tran t_edge_rise when v(clk)=$vsupply/2 fall=13
meas tran t_switch_fall when i(vn1n)=i1n_mid cross=1 from=1.37u to=1.45u
meas tran t_settle_fall when err_fall=band_fall cross=last from=1.37u to=1.5u
meas tran t_settle_rise when err_rise=band_fall cross=last from=1.62u to=1.75u

let switch_ns = (t_switch_fall - t_edge_fall)*1e9
let settle_fall = t_settle_fall - t_edge_fall
let settle_rise = t_settle_rise - t_edge_rise
let settle_ns = settle_fall*1e9
if settle_rise gt settle_fall
  let settle_ns = settle_rise*1e9
end

* rise against fall: charge of the node-1 drive over one fall and one rise, from 1.375 us to
* 1.875 us, less the settled levels, per transition and in units of i1 times one clock
let id1 = (i(vn1p) - i(vn1n))/2
meas tran q_pair integ id1 from=1.375u to=1.875u
let id1_high = (i1p_high - i1n_high)/2
let id1_low = (i1p_low - i1n_low)/2
let dac_isi = (q_pair - 250n*(id1_high + id1_low))/(2*i1*125n)
let dac_isi_ppm = dac_isi*1e6

meas tran idd avg i(vdd) from=562.5n to=2.0625u
meas tran idd_dac avg i(vdac) from=562.5n to=2.0625u

let i1_ua = i1*1e6
let i2_ua = i2*1e6
let ratio = i2/i1
* drive over nine unit currents, 1 when the tails copy iref exactly
* With mismatch samples it also carries xunit's own draw.
let drive_gain = -i1/(9*unit)
let icm1_ua = icm1*1e6
let icm2_ua = icm2*1e6
let idd_ua = -(idd + idd_dac)*1e6
let dac_idd_ua = -idd_dac*1e6
let error1_pct = error1*100
let error2_pct = error2*100
let bits_seen = (bit_high gt $vsupply/2) & (bit_low lt $vsupply/2)
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "ratio = $&ratio"
echo "drive_gain = $&drive_gain"
echo "error1_pct = $&error1_pct"
echo "error2_pct = $&error2_pct"
echo "icm1_ua = $&icm1_ua"
echo "icm2_ua = $&icm2_ua"
echo "settle_ns = $&settle_ns"
echo "dac_isi_ppm = $&dac_isi_ppm"
echo "switch_ns = $&switch_ns"
echo "idd_ua = $&idd_ua"
echo "dac_idd_ua = $&dac_idd_ua"
echo "bits_seen = $&bits_seen"
.endc
.end
