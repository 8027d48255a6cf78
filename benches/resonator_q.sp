pukres resonator_q: damping of the resonator alone at every Q code, from its node-1 admittance

* resonator fed by the bias block's 10 uA units, node 2 loaded with 10.9 pF of MIM, which puts
* the centre near 2 MHz at tt as the bank does in the modulator
xdut vdd 0 n1p n1n n2p n2n q4 q3 q2 q1 q0 nbias pbias pukres_resonator
xbank n2p n2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
vdd vdd 0 {vdd}
inb vdd nbias 10u
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ipb pbias 0 10u
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.nodeset v(xdut.pload)={vdd-0.9} v(xdut.cmctl1)={vdd-0.75} v(xdut.cmctl2)={vdd-0.75}

* The nodes are held at 1.0 V for DC only, by 10 H to a source (8 nS at 2 MHz). Alone, without the
* common-mode currents of gmin and the DAC, the resonator can settle with node 1 high and node 2
* low (found at ss_cold in one mismatch sample, gm2's tail in triode), where it has no resonance.
vhold hold 0 1.0
lh1p n1p hold 10
lh1n n1n hold 10
lh2p n2p hold 10
lh2n n2n hold 10

* 1 A differential test current into node 1
iin n1n n1p dc 0 ac 1

vq4 q4 0 0
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0

.control
set wr_singlescale
op
let supply = v(vdd)
set supply_value = "$&supply"
destroy all
save n1p n1n

set code = 0
repeat 32
  let c = $code
  alter vq0 dc = $supply_value * (floor(c / 1) - 2 * floor(c / 2))
  alter vq1 dc = $supply_value * (floor(c / 2) - 2 * floor(c / 4))
  alter vq2 dc = $supply_value * (floor(c / 4) - 2 * floor(c / 8))
  alter vq3 dc = $supply_value * (floor(c / 8) - 2 * floor(c / 16))
  alter vq4 dc = $supply_value * (floor(c / 16) - 2 * floor(c / 32))
  ac lin 401 1meg 5meg
  wrdata resonator_q_{$code}.txt v(n1p)-v(n1n)
  let c = c + 1
  set code = "$&c"
  destroy all
end
.endc

.end
