* pukres_capbank: 9-bit switched MIM bank on resonator node 2

* k LSB cells: one MIM a side, bottom plates joined by a switch and tied to vss while on
* The weight k goes on every device as m, because ngspice does not pass an m given on this
* subcircuit's instance down to the kit's subcircuits. The MIMs also take mult = k, because the
* kit sizes a MIM's mismatch by its own mult and not by m.
.subckt pukres_capbank_cell vss top_p top_n gate k=1
xcp top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25 m={k} mult={k} ; 141 fF a side, 71 fF differential, 9 bits reach 1.83 MHz with res and cap low at -40 C
xcn top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25 m={k} mult={k}
xms bottom_p gate bottom_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 m={k} ; 0.6 kOhm, the LSB's own Q stays near 2000
xmp bottom_p gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={k} ; minimum, only holds the plates at vss
xmn bottom_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={k}
.ends pukres_capbank_cell

.subckt pukres_capbank vss n2p n2n cap_t6 cap_t5 cap_t4 cap_t3 cap_t2 cap_t1 cap_t0 cap_b5 cap_b4 cap_b3 cap_b2 cap_b1 cap_b0

* thermometer units of 64 LSB, one half in each of a mirrored pair of columns
xt6a vss n2p n2n cap_t6 pukres_capbank_cell k=32
xt6b vss n2p n2n cap_t6 pukres_capbank_cell k=32
xt5a vss n2p n2n cap_t5 pukres_capbank_cell k=32
xt5b vss n2p n2n cap_t5 pukres_capbank_cell k=32
xt4a vss n2p n2n cap_t4 pukres_capbank_cell k=32
xt4b vss n2p n2n cap_t4 pukres_capbank_cell k=32
xt3a vss n2p n2n cap_t3 pukres_capbank_cell k=32
xt3b vss n2p n2n cap_t3 pukres_capbank_cell k=32
xt2a vss n2p n2n cap_t2 pukres_capbank_cell k=32
xt2b vss n2p n2n cap_t2 pukres_capbank_cell k=32
xt1a vss n2p n2n cap_t1 pukres_capbank_cell k=32
xt1b vss n2p n2n cap_t1 pukres_capbank_cell k=32
xt0a vss n2p n2n cap_t0 pukres_capbank_cell k=32
xt0b vss n2p n2n cap_t0 pukres_capbank_cell k=32

* binary bits: b5 and b4 split over the two centre columns, each half with its own switches
xb5a vss n2p n2n cap_b5 pukres_capbank_cell k=16
xb5b vss n2p n2n cap_b5 pukres_capbank_cell k=16
xb4a vss n2p n2n cap_b4 pukres_capbank_cell k=8
xb4b vss n2p n2n cap_b4 pukres_capbank_cell k=8
xb3 vss n2p n2n cap_b3 pukres_capbank_cell k=8
xb2 vss n2p n2n cap_b2 pukres_capbank_cell k=4
xb1 vss n2p n2n cap_b1 pukres_capbank_cell k=2
xb0 vss n2p n2n cap_b0 pukres_capbank_cell k=1
.ends pukres_capbank
