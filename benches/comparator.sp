pukres_comparator testbench: decision delay, resolution, supply current and bit polarity

xdut vdd 0 inp inn dp dn clk rst_n bit bitb pukres_comparator

vdd vdd 0 {vdd}

* node 2 stand-in: 1.0 V common mode, 10 mV peak differential at 1.95 MHz
* The tone sits just off fs/4, so the sampled inputs walk through zero in steps of about 0.4 mV.
* Each side has 20 pF to ground behind 1 kOhm, roughly the smallest node-2 capacitance.
vsp sp 0 dc 1.0 sin(1.0 5m 1.95meg 0 0 0)
vsn sn 0 dc 1.0 sin(1.0 5m 1.95meg 0 0 180)
rsp sp inp 1k
rsn sn inn 1k
cnp inp 0 20p
cnn inn 0 20p

* dp and dn loaded as in the core: the dither pair's drains (gates off here) and their wire
xdlp dp 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdln dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwdp dp 0 5f
cwdn dn 0 5f

* 8 MHz clock through 100 ohm with 100 ps edges, first rising edge at 62.5 ns
vclk clk_source 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
rclk clk_source clk 100

* reset released 31 ns after the fourth rising edge
vrst rst_n 0 pwl(0 0 468.5n 0 468.7n {vdd})

* DAC switch gates as load (2 um and 1 um a side), tail nodes near 0.7 V
vtail tail 0 0.7
xlb1 tail bit tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 tail bit tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc1 tail bitb tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc2 tail bitb tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the SR latch starts from an explicit state
.ic v(xdut.q)=0

* gear integration, as in the DAC testbench, where trapezoidal steps of 50 ps gave false slow tails
.option method=gear

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(bit) v(rst_n) v(vdd) i(vdd) v(xdut.outa) v(xdut.outb)
tran 0.5n 10.1u 0 100p

* reference levels
meas tran vsupply find v(vdd) at=1n
let vhalf = vsupply/2
let vd = v(inp) - v(inn)
let decision = (v(xdut.outa) + v(xdut.outb) - abs(v(xdut.outa) - v(xdut.outb)))/2

* bit held at 0 while rst_n is low
meas tran bit_reset_max max v(bit) from=0 to=468n

* rising edges 5 to 79: input at the edge, decision time, bit one clock later
let first = 5
let last = 79
let count = last - first + 1
let vin = vector(count)
let delay = vector(count)
let right = vector(count)
let k = first
while k le last
  meas tran tedge when v(clk)=vhalf rise=$&k
  meas tran tdecide when decision=vhalf fall=$&k
  meas tran vsample find vd at=$&tedge
  let tbit = tedge + 125n
  meas tran bsample find v(bit) at=$&tbit
  let index = k - first
  let vin[index] = vsample
  let delay[index] = tdecide - tedge
  let right[index] = ((bsample gt vhalf) & (vsample gt 0)) | ((bsample lt vhalf) & (vsample lt 0))
  let k = k + 1
end

* resolve_mv is the smallest input above which every decision is right. It is judged at inp and
* inn, so it includes the DC block's phase lead, about 0.3 mV near a zero crossing of this tone.
* delay_ns is the slowest decision among inputs of at least 1 mV.
let wrong_max = 0
let delay_max = 0
let wrong_large = 0
let index = 0
while index lt count
  let magnitude = abs(vin[index])
  if right[index] eq 0
    if magnitude gt wrong_max
      let wrong_max = magnitude
    end
    if magnitude ge 1m
      let wrong_large = wrong_large + 1
    end
  end
  if magnitude ge 1m
    if delay[index] gt delay_max
      let delay_max = delay[index]
    end
  end
  let index = index + 1
end
let resolve = 1
let index = 0
while index lt count
  let magnitude = abs(vin[index])
  if right[index] eq 1
    if magnitude gt wrong_max
      if magnitude lt resolve
        let resolve = magnitude
      end
    end
  end
  let index = index + 1
end

* supply current over 72 whole clocks after reset
meas tran idd avg i(vdd) from=562.5n to=9.5625u

let delay_ns = delay_max*1e9
let resolve_mv = resolve*1e3
let idd_ua = -idd*1e6
let bits_ok = (wrong_large eq 0) & (bit_reset_max lt 0.1*vsupply)
echo "delay_ns = $&delay_ns"
echo "resolve_mv = $&resolve_mv"
echo "idd_ua = $&idd_ua"
echo "bits_ok = $&bits_ok"
echo "wrong_decisions = $&wrong_large"
.endc
.end
