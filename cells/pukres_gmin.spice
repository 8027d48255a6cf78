* pukres_gmin: degenerated input transconductor into resonator node 1
.subckt pukres_gmin vdd vss inp inn outp outn nbias pbias

* input pair, drains crossed so that inp high pushes current into outp
xm1 outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81 ; lvt near weak inversion for source headroom at 0.9 V input common mode, 2/gm about 2.5 kOhm at 50 uA
xm2 outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=81 ps=81

* degeneration between the two tails, no DC across it
xrdeg sp sn vss sky130_fd_pr__res_high_po w=1.41 l=15.7 ; 4.1 kOhm, 1/Gm_in = 6.7 kOhm less the pair's 2/gm

* tails, 50 uA a side: linear to the 30 uA full-scale peak with margin
xmt1 sp nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 ; five nbias units
xmt2 sn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5

* load bias: one nbias unit into a fifth-scale copy of the degenerated load
xmbn pg nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ; 10 uA
xmbp pg pg ps_bias vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ; load device over five
xrbp vdd ps_bias vss sky130_fd_pr__res_high_po w=0.69 l=25.4 ; five times the load degeneration

* resistor-degenerated loads, 50 uA a side; 2.5 kOhm cuts their noise to under half of an undegenerated source
xml1 outp pg psp vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=5 ; 0.15 V of Vsd,sat leaves room for a 1.23 V node at 1.62 V
xml2 outn pg psn vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=5
xrl1 vdd psp vss sky130_fd_pr__res_high_po w=1.41 l=9.63 ; 2.5 kOhm, 125 mV drop
xrl2 vdd psn vss sky130_fd_pr__res_high_po w=1.41 l=9.63

* estimated wire load
cw1 outp vss 100f
cw2 outn vss 100f
cw3 sp vss 30f
cw4 sn vss 30f
.ends pukres_gmin
