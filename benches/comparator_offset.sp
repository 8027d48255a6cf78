pukres_comparator testbench: offset and hysteresis referred to node 2

xdut vdd 0 inp inn dp dn clk rst_n bit bitb pukres_comparator

vdd vdd 0 {vdd}

* node 2 stand-in: a 60 mV peak differential envelope that crosses zero upwards at 1 us and
* downwards at 19.75 us, on a 2.4 MHz carrier. At 0.3 of the clock the carrier's phase moves 108
* degrees a sample, so small inputs of either sign follow decisions of either value. The envelope
* covers five sigma of the mismatch offset (one sample at ff_hot went beyond 10 mV).
bsp sp 0 v = 1.0 + 30m * sin(2 * pi * 26.667k * (time - 1u)) * sin(2 * pi * 2.4meg * time)
bsn sn 0 v = 1.0 - 30m * sin(2 * pi * 26.667k * (time - 1u)) * sin(2 * pi * 2.4meg * time)
rsp sp inp 1k
rsn sn inn 1k
cnp inp 0 20p
cnn inn 0 20p

* dp and dn loaded as in the core
xdlp dp 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdln dn 0 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwdp dp 0 5f
cwdn dn 0 5f

* 8 MHz clock through 100 ohm with 100 ps edges, first rising edge at 62.5 ns
vclk clk_source 0 pulse(0 {vdd} 62.5n 100p 100p 62.4n 125n)
rclk clk_source clk 100
vrst rst_n 0 pwl(0 0 468.5n 0 468.7n {vdd})

* DAC switch gates as load
vtail tail 0 0.7
xlb1 tail bit tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb2 tail bit tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc1 tail bitb tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlc2 tail bitb tail 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(xdut.q)=0
.option method=gear

.control
set num_threads=1
set wr_singlescale
save v(clk) v(inp) v(inn) v(bit)
tran 0.5n 37.6u 0 100p
wrdata comparator_offset.txt v(clk) v(inp)-v(inn) v(bit)
.endc
.end
