* common bench fixture: supplies, reference, logic drive and the mixer load
* lowgain_on selects the mode (0 or 1)

.include ../design/lna.spice
.include supplies.spice

xdut rfin rfout vcc vddl iref en lowgain 0 lna

* mixer input
cmixer rfout 0 30f

* Newton starts from the enabled bias point at tt, rounded: the pins and test points, the
* bias block's nets and every HBT's thermal node (its temperature rise in K). Without the
* thermal nodes, Newton failed in nearly every deck, at ss_hot even from the converged values
* of the named nets (ngspice reported that the HBT's temperature limiting function received
* NaN), and the operating point hung on gmin stepping, which found none in one deck on
* another host. The extraction names the bias block's nets and unpaired transistors after the
* schematic, and numbers the transistors of the three parallel pairs: X170 and X171 the large
* helper, X172 and X173 Q1's halves, X174 and X175 Q2's halves. A node that a netlist lacks
* (inner nets under a planted layout fault, or a renumbered drawing) is ignored, and that deck
* falls back to gmin stepping. Plain numbers only: ngspice stops on an expression at a
* missing node. The model bench's stage decks take these lines without "xdut.".
.nodeset v(iref)=1.74 v(xdut.vb1)=1.02 v(xdut.vb2)=2.07 v(xdut.x)=1.21
.nodeset v(xdut.b1)=1.01 v(xdut.b1c)=1.01 v(xdut.e1)=0.18 v(xdut.e1l)=0.18 v(xdut.c1)=1.21
.nodeset v(xdut.b2)=2.07 v(xdut.b2c)=2.07 v(xdut.e2)=1.22 v(xdut.c2)=2.44 v(xdut.vccl)=2.45
.nodeset v(xdut.cr)=0.95 v(xdut.er)=0.18 v(xdut.ca)=1.31 v(xdut.rb)=0.98 v(xdut.cb)=1.76
.nodeset v(xdut.vd)=1.27 v(xdut.vm)=0.46
.nodeset v(xdut.xcore.xcore.xbias_br)=0.97 v(xdut.xcore.xcore.xbias_vsw)=2.33
.nodeset v(xdut.xcore.xcore.xbias_g)=0.07 v(xdut.xcore.xcore.xbias_d)=0.05
.nodeset v(xdut.xcore.xcore.xbias_dn)=0.03 v(xdut.xcore.xcore.xbias_ddelay)=0.05
.nodeset v(xdut.xcore.xcore.xbias_dslow)=0.02 v(xdut.xcore.xcore.xbias_enb)=0
.nodeset v(xdut.xcore.xcore.xbias_on2)=2.45 v(xdut.xcore.xcore.xbias_off2)=0
.nodeset v(xdut.xcore.xcore.xbias_sg)=2.45 v(xdut.xcore.xcore.xbias_xs)=0.09
.nodeset v(xdut.xcore.xcore.xbias_vb2t)=2.38
.nodeset v(xdut.xcore.xcore.xbias_xqrd.t)=0.9 v(xdut.xcore.xcore.xbias_xqr.t)=0.88
.nodeset v(xdut.xcore.xcore.xbias_xqa.t)=0.16 v(xdut.xcore.xcore.xbias_xqd1.t)=1.54
.nodeset v(xdut.xcore.xcore.xbias_xqd2.t)=1.54
.nodeset v(xdut.xcore.xcore.x170.t)=0.09 v(xdut.xcore.xcore.x171.t)=0.09
.nodeset v(xdut.xcore.xcore.x172.t)=5.21 v(xdut.xcore.xcore.x173.t)=5.21
.nodeset v(xdut.xcore.xcore.x174.t)=9.27 v(xdut.xcore.xcore.x175.t)=9.27
