* starting point for the core's operating point, a straight-line fit of the bias nets in vdd
* Without it every analysis after a code change needs gmin stepping, four times slower at ss_cold.
.nodeset v(xdut.n1p)=1 v(xdut.n1n)=1 v(xdut.n2p)=1 v(xdut.n2n)=1
.nodeset v(xdut.nbias)={0.755-0.16*(vdd-1.8)} v(xdut.pbias)={0.51+1.38*(vdd-1.8)} v(xdut.iref)={0.78-0.14*(vdd-1.8)}
.nodeset v(xdut.xreso.pload)={vdd-0.9} v(xdut.xreso.cmctl1)={vdd-0.75} v(xdut.xreso.cmctl2)={vdd-0.75}
