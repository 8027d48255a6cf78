* pukres_comparator: DC block, preamp, StrongARM, SR latch, falling-edge retiming, DAC drivers

.subckt pukres_comparator vdd vss inp inn dp dn clk rst_n bit bitb

* DC block
* 1.37 pF and 1.45 MOhm put the corner at 84 kHz at tt and 104 kHz at ff_hot (res and cap low),
* which keeps the phase at 2 MHz under 3 degrees.
xcbp inp gp sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xcbn inn gn sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrbp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=1440
xrbn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=1440

* preamp input common mode, 0.56 vdd from a 1.1 uA divider
* The 0.5 pF decoupling keeps kickback off the bias point that both DC-block resistors share.
xrdt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=700
xrdb vb vss vss sky130_fd_pr__res_high_po w=0.35 l=900
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* preamp
* dp is the drain of the pair device on gn, so dp rises when v(inp) > v(inn).
* The lvt pair runs in weak inversion (5 uA a side at tt, gm near 95 uS), so the 60 kOhm loads give
* a gain of 4.4 to 5.7 over the corners and a bandwidth above 160 MHz. The 40 kOhm tail sets the
* current from the divider's common mode. The gain also sets the dither step from the DAC.
xm1 dn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 dp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt tail vss vss sky130_fd_pr__res_high_po w=0.35 l=40
xrlp vdd dp vss sky130_fd_pr__res_high_po w=0.35 l=60
xrln vdd dn vss sky130_fd_pr__res_high_po w=0.35 l=60

* StrongARM, evaluates while clk is high
* outa falls when dp > dn. Minimum-length devices, since offset and noise here are shaped by the loop.
xsatail st clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsaina xa dp st vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsainb xb dn st vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsana outa outb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsanb outb outa xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsapb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaroa outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsarob outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsarxa xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsarxb xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
* The StrongARM outputs drive equal inverters rather than the SR latch, because the latch's gate
* load depends on its stored state. Driven directly, it gave about 20 mV of hysteresis at dp and dn.
xbfpa outai outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbfna outai outa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbfpb outbi outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbfnb outbi outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbfpc setb outai vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbfnc setb outai vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbfpd resetb outbi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbfnd resetb outbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* NAND SR latch, holds the decision while the StrongARM resets
* Minimum devices: the latch drives only the flip-flop's D pin and a matched dummy, and has a whole
* clock phase to settle.
xsrpa q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrpb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrna q setb srma vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xsrnb srma qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xsrpc qb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrpd qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrnc qb resetb srmb vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xsrnd srmb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* dummy gate on qb, the same load as the flip-flop's D pin
xdmn vss qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdmp vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* retiming on the falling edge, rst_n low clears q
xff clk q rst_n vdd vss vss vdd vdd ffq ffqn sky130_fd_sc_hd__dfbbn_1

* DAC drivers
* The strong pull-up moves the bit/bitb crossing to about 1.15 V, so one DAC switch turns on
* before the other turns off. At tt the DAC tail nodes then dip by no more than 0.2 V.
xdrpb bit ffqn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrnb bit ffqn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdrpc bitb ffq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrnc bitb ffq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
cwgp gp vss 2f
cwgn gn vss 2f
cwdp dp vss 5f
cwdn dn vss 5f
cwoa outa vss 2f
cwob outb vss 2f
cwq q vss 2f
cwqb qb vss 2f
cwbit bit vss 10f
cwbitb bitb vss 10f

.ends pukres_comparator
