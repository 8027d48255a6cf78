* pukres_bias: IBIAS mirrors and the gmin replica that sets the DAC unit current
.subckt pukres_bias vdd vss ibias nbias pbias iref

* nbias: IBIAS through R_ref into the nbias unit, RC-filtered to the blocks
* IBIAS itself makes V_ref = IBIAS * R_ref. A mirrored copy of it put 1.7 to 2 % of spread
* into the full scale, mostly the mismatch of the nbias unit against its copy.
xrref1 ibias rr1 vss sky130_fd_pr__res_high_po w=0.69 l=46.9 ; R_ref 22.5 kOhm, 3 x 3 units for 0.12 % of mismatch, trimmed for the degenerated iref units
xrref2 ibias rr1 vss sky130_fd_pr__res_high_po w=0.69 l=46.9 ; w=0.69 as the platform's resistor, so V_ref = 0.225 V at every corner
xrref3 ibias rr1 vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xrref4 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xrref5 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xrref6 rr1 rr2 vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xrref7 rr2 nb vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xrref8 rr2 nb vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xrref9 rr2 nb vss sky130_fd_pr__res_high_po w=0.69 l=46.9
xmn0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the nbias unit
* Every tail and the DAC array hang on these gates, so the filter resistor's own noise must
* be small at 2 MHz: it falls as sqrt(4kT/R)/(wC) above the corner, hence 2 MOhm and 5 pF.
xrfn nb nbias vss sky130_fd_pr__res_high_po w=0.35 l=2147 ; 2 MOhm, no DC through it
xcfn nbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, corner 16 kHz

* pbias: one nbias unit into the pbias unit, RC-filtered to the blocks
* The diode and its NMOS unit put 5 nV/rtHz at the input through the resonator's tails.
xmn1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA
xmp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; the pbias unit
xrfp pb pbias vss sky130_fd_pr__res_high_po w=0.35 l=2147 ; 2 MOhm, no DC through it
xcfp pbias vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF

* gmin replica at 3/10 of gmin's currents
* The same current density as gmin's pair (W/L 120 for 15 uA against 400 for 50 uA) and the
* same split degeneration at 10/3 of its resistance, so the replica follows the transistors'
* share of 1/Gm_in. At L=4 the pair's offset is 0.18 mV against 219 mV of V_ref.
xm1 da ibias sa vss sky130_fd_pr__nfet_01v8_lvt w=480 l=4 ad=139 as=139 pd=961 ps=961 ; carries I_t/2 + i
xm2 db nb sb vss sky130_fd_pr__nfet_01v8_lvt w=480 l=4 ad=139 as=139 pd=961 ps=961 ; carries I_t/2 - i
xra1 sa ra1 vss sky130_fd_pr__res_high_po w=5.7 l=11.1 ; ten of gmin's degeneration units a side
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra6 ra5 ra6 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra7 ra6 ra7 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra8 ra7 ra8 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra9 ra8 ra9 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xra10 ra9 rt vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb1 sb rb1 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xrb10 rb9 rt vss sky130_fd_pr__res_high_po w=5.7 l=11.1
xmt1 rt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; three nbias units at the midpoint, 30 uA
xmt2 rt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt3 rt nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* difference current: the high side's current is mirrored onto the low side's drain, and
* the rest, 2i = 2 (3 Gm_in/10) V_ref, flows into the iref diodes
* The mirror's error reaches 2i multiplied by (I_t/2 + i)/2i = 1.28, hence the large area and
* the degeneration. Its drop is kept small so that xm1 keeps 0.2 V of drain-source at ss_cold,
* where less made the full scale 1.5 % low.
xmpa da da spa vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=10 ad=92.8 as=92.8 pd=641 ps=641 ; weak inversion, 25 uA
xrpa vdd spa vss sky130_fd_pr__res_high_po w=5.7 l=90 ; 5.5 kOhm, 0.13 V
xmpb db da spb vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=10 ad=92.8 as=92.8 pd=641 ps=641
xrpb vdd spb vss sky130_fd_pr__res_high_po w=5.7 l=90

* iref: 2i into six DAC units, so each carries i/3 = 3.2 uA
* Each unit is the DAC's degenerated tail unit, 94 um of res_high_po under it.
* The units' mismatch against the DAC's 18 is the largest part of the full scale's spread left,
* which is why there are six of them rather than two.
xmd1 db db smd1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; DAC unit
xrmd1 smd1 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xmd2 db db smd2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd2 smd2 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xmd3 db db smd3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd3 smd3 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xmd4 db db smd4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd4 smd4 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xmd5 db db smd5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd5 smd5 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xmd6 db db smd6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmd6 smd6 vss vss sky130_fd_pr__res_high_po w=0.35 l=94
xrfi db iref vss sky130_fd_pr__res_high_po w=0.35 l=2147 ; 2 MOhm
xcfi iref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF

* estimated wire load
cw1 da vss 20f
cw2 db vss 20f
.ends pukres_bias
